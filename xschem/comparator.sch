v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=INN}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=REFP}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=REFN}
C {ipin.sym} -400 -60 0 0 {name=p7 lab=CLK}
C {opin.sym} -400 -20 0 0 {name=p8 lab=Q}
C {opin.sym} -400 20 0 0 {name=p9 lab=QB}
T {reset and regeneration} -80 90 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} 20 230 0 1 {name=l2 lab=OL}
C {lab_pin.sym} 20 200 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} -20 200 0 0 {name=l4 lab=CLK}
T {reset, minimum size} -60 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 200 0 0 {name=M8 L=0.3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 170 0 1 {name=l5 lab=VDDA}
C {lab_pin.sym} 270 230 0 1 {name=l6 lab=OL}
C {lab_pin.sym} 270 200 0 1 {name=l7 lab=VDDA}
C {lab_pin.sym} 230 200 0 0 {name=l8 lab=OR}
T {latch PMOS} 190 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 200 0 0 {name=M9 L=0.3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l9 lab=VDDA}
C {lab_pin.sym} 520 230 0 1 {name=l10 lab=OR}
C {lab_pin.sym} 520 200 0 1 {name=l11 lab=VDDA}
C {lab_pin.sym} 480 200 0 0 {name=l12 lab=OL}
T {latch PMOS} 440 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 200 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 170 0 1 {name=l13 lab=VDDA}
C {lab_pin.sym} 770 230 0 1 {name=l14 lab=OR}
C {lab_pin.sym} 770 200 0 1 {name=l15 lab=VDDA}
C {lab_pin.sym} 730 200 0 0 {name=l16 lab=CLK}
T {reset, minimum size} 690 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 400 0 0 {name=M6 L=0.3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 370 0 1 {name=l17 lab=OL}
C {lab_pin.sym} 270 430 0 1 {name=l18 lab=DL}
C {lab_pin.sym} 270 400 0 1 {name=l19 lab=VSSA}
C {lab_pin.sym} 230 400 0 0 {name=l20 lab=OR}
T {latch NMOS} 190 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=M7 L=0.3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 370 0 1 {name=l21 lab=OR}
C {lab_pin.sym} 520 430 0 1 {name=l22 lab=DR}
C {lab_pin.sym} 520 400 0 1 {name=l23 lab=VSSA}
C {lab_pin.sym} 480 400 0 0 {name=l24 lab=OL}
T {latch NMOS} 440 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l25 lab=VDDA}
C {lab_pin.sym} 20 430 0 1 {name=l26 lab=DL}
C {lab_pin.sym} 20 400 0 1 {name=l27 lab=VDDA}
C {lab_pin.sym} -20 400 0 0 {name=l28 lab=CLK}
T {drain reset, no memory} -60 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 400 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 370 0 1 {name=l29 lab=VDDA}
C {lab_pin.sym} 770 430 0 1 {name=l30 lab=DR}
C {lab_pin.sym} 770 400 0 1 {name=l31 lab=VDDA}
C {lab_pin.sym} 730 400 0 0 {name=l32 lab=CLK}
T {drain reset, no memory} 690 445 0 0 0.2 0.2 {}
T {input and reference pairs} -80 490 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=M1 L=2 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l33 lab=DL}
C {lab_pin.sym} 20 630 0 1 {name=l34 lab=TAIL}
C {lab_pin.sym} 20 600 0 1 {name=l35 lab=VSSA}
C {lab_pin.sym} -20 600 0 0 {name=l36 lab=GP}
T {1 um2, narrow for overdrive} -60 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 600 0 0 {name=M2 L=2 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 270 570 0 1 {name=l37 lab=DL}
C {lab_pin.sym} 270 630 0 1 {name=l38 lab=TAIL}
C {lab_pin.sym} 270 600 0 1 {name=l39 lab=VSSA}
C {lab_pin.sym} 230 600 0 0 {name=l40 lab=GRN}
T {same as signal pair} 190 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 600 0 0 {name=M3 L=2 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=l41 lab=DR}
C {lab_pin.sym} 520 630 0 1 {name=l42 lab=TAIL}
C {lab_pin.sym} 520 600 0 1 {name=l43 lab=VSSA}
C {lab_pin.sym} 480 600 0 0 {name=l44 lab=GRP}
T {same as signal pair} 440 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 600 0 0 {name=M4 L=2 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 770 570 0 1 {name=l45 lab=DR}
C {lab_pin.sym} 770 630 0 1 {name=l46 lab=TAIL}
C {lab_pin.sym} 770 600 0 1 {name=l47 lab=VSSA}
C {lab_pin.sym} 730 600 0 0 {name=l48 lab=GN}
T {1 um2, narrow for overdrive} 690 645 0 0 0.2 0.2 {}
T {input isolation} -80 890 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1000 0 0 {name=R1 L=24 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 970 0 1 {name=l49 lab=INP}
C {lab_pin.sym} 0 1030 0 1 {name=l50 lab=GP}
C {lab_pin.sym} -20 1000 0 0 {name=l51 lab=VSSA}
T {about 22 kohm} -60 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 1 {name=l52 lab=GP}
C {lab_pin.sym} 0 1230 0 1 {name=l53 lab=VSSA}
T {about 54 fF, holds kick charge} -60 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 250 1000 0 0 {name=R2 L=24 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 250 970 0 1 {name=l54 lab=REFN}
C {lab_pin.sym} 250 1030 0 1 {name=l55 lab=GRN}
C {lab_pin.sym} 230 1000 0 0 {name=l56 lab=VSSA}
T {about 22 kohm} 190 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 1200 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 250 1170 0 1 {name=l57 lab=GRN}
C {lab_pin.sym} 250 1230 0 1 {name=l58 lab=VSSA}
T {about 54 fF, holds kick charge} 190 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 1000 0 0 {name=R3 L=24 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 500 970 0 1 {name=l59 lab=REFP}
C {lab_pin.sym} 500 1030 0 1 {name=l60 lab=GRP}
C {lab_pin.sym} 480 1000 0 0 {name=l61 lab=VSSA}
T {about 22 kohm} 440 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 1200 0 0 {name=C3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 1170 0 1 {name=l62 lab=GRP}
C {lab_pin.sym} 500 1230 0 1 {name=l63 lab=VSSA}
T {about 54 fF, holds kick charge} 440 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 750 1000 0 0 {name=R4 L=24 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 750 970 0 1 {name=l64 lab=INN}
C {lab_pin.sym} 750 1030 0 1 {name=l65 lab=GN}
C {lab_pin.sym} 730 1000 0 0 {name=l66 lab=VSSA}
T {about 22 kohm} 690 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 1200 0 0 {name=C4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 750 1170 0 1 {name=l67 lab=GN}
C {lab_pin.sym} 750 1230 0 1 {name=l68 lab=VSSA}
T {about 54 fF, holds kick charge} 690 1245 0 0 0.2 0.2 {}
T {kickback dummies} -80 1290 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1400 0 0 {name=M26 L=2 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l69 lab=KC}
C {lab_pin.sym} 20 1430 0 1 {name=l70 lab=KC}
C {lab_pin.sym} 20 1400 0 1 {name=l71 lab=VSSA}
C {lab_pin.sym} -20 1400 0 0 {name=l72 lab=GP}
T {cancels channel charge} -60 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 1400 0 0 {name=M27 L=2 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 270 1370 0 1 {name=l73 lab=KC}
C {lab_pin.sym} 270 1430 0 1 {name=l74 lab=KC}
C {lab_pin.sym} 270 1400 0 1 {name=l75 lab=VSSA}
C {lab_pin.sym} 230 1400 0 0 {name=l76 lab=GRN}
T {cancels channel charge} 190 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 1400 0 0 {name=M28 L=2 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 1370 0 1 {name=l77 lab=KC}
C {lab_pin.sym} 520 1430 0 1 {name=l78 lab=KC}
C {lab_pin.sym} 520 1400 0 1 {name=l79 lab=VSSA}
C {lab_pin.sym} 480 1400 0 0 {name=l80 lab=GRP}
T {cancels channel charge} 440 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 1400 0 0 {name=M29 L=2 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 770 1370 0 1 {name=l81 lab=KC}
C {lab_pin.sym} 770 1430 0 1 {name=l82 lab=KC}
C {lab_pin.sym} 770 1400 0 1 {name=l83 lab=VSSA}
C {lab_pin.sym} 730 1400 0 0 {name=l84 lab=GN}
T {cancels channel charge} 690 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1400 0 0 {name=M30 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1370 0 1 {name=l85 lab=VDDA}
C {lab_pin.sym} 1020 1430 0 1 {name=l86 lab=CLKB}
C {lab_pin.sym} 1020 1400 0 1 {name=l87 lab=VDDA}
C {lab_pin.sym} 980 1400 0 0 {name=l88 lab=CLK}
T {drives dummy channels} 940 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1600 0 0 {name=M31 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1570 0 1 {name=l89 lab=CLKB}
C {lab_pin.sym} 1020 1630 0 1 {name=l90 lab=VSSA}
C {lab_pin.sym} 1020 1600 0 1 {name=l91 lab=VSSA}
C {lab_pin.sym} 980 1600 0 0 {name=l92 lab=CLK}
T {drives dummy channels} 940 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 1400 0 0 {name=M32 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 1370 0 1 {name=l93 lab=VDDA}
C {lab_pin.sym} 1270 1430 0 1 {name=l94 lab=KC}
C {lab_pin.sym} 1270 1400 0 1 {name=l95 lab=VDDA}
C {lab_pin.sym} 1230 1400 0 0 {name=l96 lab=CLKB}
T {drives dummy channels} 1190 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 1600 0 0 {name=M33 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 1570 0 1 {name=l97 lab=KC}
C {lab_pin.sym} 1270 1630 0 1 {name=l98 lab=VSSA}
C {lab_pin.sym} 1270 1600 0 1 {name=l99 lab=VSSA}
C {lab_pin.sym} 1230 1600 0 0 {name=l100 lab=CLKB}
T {drives dummy channels} 1190 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 375 800 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 395 770 0 1 {name=l101 lab=TAIL}
C {lab_pin.sym} 395 830 0 1 {name=l102 lab=VSSA}
C {lab_pin.sym} 395 800 0 1 {name=l103 lab=VSSA}
C {lab_pin.sym} 355 800 0 0 {name=l104 lab=CLK}
T {tail switch, strong} 315 845 0 0 0.2 0.2 {}
T {output buffers and SR latch} 1040 90 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 200 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 170 0 1 {name=l105 lab=VDDA}
C {lab_pin.sym} 1120 230 0 1 {name=l106 lab=SL}
C {lab_pin.sym} 1120 200 0 1 {name=l107 lab=VDDA}
C {lab_pin.sym} 1080 200 0 0 {name=l108 lab=OL}
T {weak, low threshold} 1040 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 400 0 0 {name=M15 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 370 0 1 {name=l109 lab=SL}
C {lab_pin.sym} 1120 430 0 1 {name=l110 lab=VSSA}
C {lab_pin.sym} 1120 400 0 1 {name=l111 lab=VSSA}
C {lab_pin.sym} 1080 400 0 0 {name=l112 lab=OL}
T {strong, low threshold} 1040 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1350 200 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 170 0 1 {name=l113 lab=VDDA}
C {lab_pin.sym} 1370 230 0 1 {name=l114 lab=SR}
C {lab_pin.sym} 1370 200 0 1 {name=l115 lab=VDDA}
C {lab_pin.sym} 1330 200 0 0 {name=l116 lab=OR}
T {weak, low threshold} 1290 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 400 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 370 0 1 {name=l117 lab=SR}
C {lab_pin.sym} 1370 430 0 1 {name=l118 lab=VSSA}
C {lab_pin.sym} 1370 400 0 1 {name=l119 lab=VSSA}
C {lab_pin.sym} 1330 400 0 0 {name=l120 lab=OR}
T {strong, low threshold} 1290 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 200 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 170 0 1 {name=l121 lab=VDDA}
C {lab_pin.sym} 1720 230 0 1 {name=l122 lab=PQ}
C {lab_pin.sym} 1720 200 0 1 {name=l123 lab=VDDA}
C {lab_pin.sym} 1680 200 0 0 {name=l124 lab=SR}
T {NOR stack} 1640 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 400 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 370 0 1 {name=l125 lab=PQ}
C {lab_pin.sym} 1720 430 0 1 {name=l126 lab=Q}
C {lab_pin.sym} 1720 400 0 1 {name=l127 lab=VDDA}
C {lab_pin.sym} 1680 400 0 0 {name=l128 lab=QB}
T {NOR stack} 1640 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 600 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 570 0 1 {name=l129 lab=Q}
C {lab_pin.sym} 1720 630 0 1 {name=l130 lab=VSSA}
C {lab_pin.sym} 1720 600 0 1 {name=l131 lab=VSSA}
C {lab_pin.sym} 1680 600 0 0 {name=l132 lab=SR}
T {NOR pull-down} 1640 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1950 600 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1970 570 0 1 {name=l133 lab=Q}
C {lab_pin.sym} 1970 630 0 1 {name=l134 lab=VSSA}
C {lab_pin.sym} 1970 600 0 1 {name=l135 lab=VSSA}
C {lab_pin.sym} 1930 600 0 0 {name=l136 lab=QB}
T {NOR pull-down} 1890 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 200 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 170 0 1 {name=l137 lab=VDDA}
C {lab_pin.sym} 2320 230 0 1 {name=l138 lab=PQB}
C {lab_pin.sym} 2320 200 0 1 {name=l139 lab=VDDA}
C {lab_pin.sym} 2280 200 0 0 {name=l140 lab=SL}
T {NOR stack} 2240 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 400 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 370 0 1 {name=l141 lab=PQB}
C {lab_pin.sym} 2320 430 0 1 {name=l142 lab=QB}
C {lab_pin.sym} 2320 400 0 1 {name=l143 lab=VDDA}
C {lab_pin.sym} 2280 400 0 0 {name=l144 lab=Q}
T {NOR stack} 2240 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 600 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 570 0 1 {name=l145 lab=QB}
C {lab_pin.sym} 2320 630 0 1 {name=l146 lab=VSSA}
C {lab_pin.sym} 2320 600 0 1 {name=l147 lab=VSSA}
C {lab_pin.sym} 2280 600 0 0 {name=l148 lab=SL}
T {NOR pull-down} 2240 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2550 600 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2570 570 0 1 {name=l149 lab=QB}
C {lab_pin.sym} 2570 630 0 1 {name=l150 lab=VSSA}
C {lab_pin.sym} 2570 600 0 1 {name=l151 lab=VSSA}
C {lab_pin.sym} 2530 600 0 0 {name=l152 lab=Q}
T {NOR pull-down} 2490 645 0 0 0.2 0.2 {}
