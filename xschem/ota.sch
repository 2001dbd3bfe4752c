v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=INN}
C {opin.sym} -400 -240 0 0 {name=p5 lab=OUTP}
C {opin.sym} -400 -200 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=CMC}
C {opin.sym} -400 -120 0 0 {name=p8 lab=VBCM}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=IBIAS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=6 W=192 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=FP}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VBP}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
T {folding source, 1152 um2, L = 6 for the FP pole} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPC1 L=0.5 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=FP}
C {lab_pin.sym} 20 230 0 1 {name=l6 lab=OUTP}
C {lab_pin.sym} -20 200 0 0 {name=l7 lab=VBPC}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VDDA}
T {PMOS cascode, short L for FP pole} -60 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M2 L=1.25 W=96 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=FP}
C {lab_pin.sym} 20 430 0 1 {name=l10 lab=TAIL}
C {lab_pin.sym} -20 400 0 0 {name=l11 lab=INN}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=VSSA}
T {input pair, 120 um2, weak inversion} -60 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNC1 L=1 W=32 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l13 lab=OUTP}
C {lab_pin.sym} 20 630 0 1 {name=l14 lab=SP}
C {lab_pin.sym} -20 600 0 0 {name=l15 lab=VBNC}
C {lab_pin.sym} 20 600 0 1 {name=l16 lab=VSSA}
T {NMOS cascode, 32/1 for slow-mode gain} -60 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MN1 L=9 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l17 lab=SP}
C {lab_pin.sym} 20 830 0 1 {name=l18 lab=VSSA}
C {lab_pin.sym} -20 800 0 0 {name=l19 lab=VBCM}
C {lab_pin.sym} 20 800 0 1 {name=l20 lab=VSSA}
T {main sink on VBCM, 73 % of the current} -60 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=MP2 L=6 W=192 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l21 lab=VDDA}
C {lab_pin.sym} 280 30 0 1 {name=l22 lab=FN}
C {lab_pin.sym} 240 0 0 0 {name=l23 lab=VBP}
C {lab_pin.sym} 280 0 0 1 {name=l24 lab=VDDA}
T {folding source, 1152 um2, L = 6 for the FP pole} 200 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 200 0 0 {name=MPC2 L=0.5 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 170 0 1 {name=l25 lab=FN}
C {lab_pin.sym} 280 230 0 1 {name=l26 lab=OUTN}
C {lab_pin.sym} 240 200 0 0 {name=l27 lab=VBPC}
C {lab_pin.sym} 280 200 0 1 {name=l28 lab=VDDA}
T {PMOS cascode, short L for FP pole} 200 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 400 0 0 {name=M1 L=1.25 W=96 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 370 0 1 {name=l29 lab=FN}
C {lab_pin.sym} 280 430 0 1 {name=l30 lab=TAIL}
C {lab_pin.sym} 240 400 0 0 {name=l31 lab=INP}
C {lab_pin.sym} 280 400 0 1 {name=l32 lab=VSSA}
T {input pair, 120 um2, weak inversion} 200 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 600 0 0 {name=MNC2 L=1 W=32 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 570 0 1 {name=l33 lab=OUTN}
C {lab_pin.sym} 280 630 0 1 {name=l34 lab=SN}
C {lab_pin.sym} 240 600 0 0 {name=l35 lab=VBNC}
C {lab_pin.sym} 280 600 0 1 {name=l36 lab=VSSA}
T {NMOS cascode, 32/1 for slow-mode gain} 200 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 800 0 0 {name=MN2 L=9 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 770 0 1 {name=l37 lab=SN}
C {lab_pin.sym} 280 830 0 1 {name=l38 lab=VSSA}
C {lab_pin.sym} 240 800 0 0 {name=l39 lab=VBCM}
C {lab_pin.sym} 280 800 0 1 {name=l40 lab=VSSA}
T {main sink on VBCM, 73 % of the current} 200 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 400 0 0 {name=MT L=3 W=128 nf=64 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 370 0 1 {name=l41 lab=TAIL}
C {lab_pin.sym} 540 430 0 1 {name=l42 lab=VSSA}
C {lab_pin.sym} 500 400 0 0 {name=l43 lab=IBIAS}
C {lab_pin.sym} 540 400 0 1 {name=l44 lab=VSSA}
T {tail, 8/3 x IBIAS, gm for fcl at 85 C} 460 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 0 0 0 {name=MB2 L=0.75 W=32 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=l45 lab=IBIAS}
C {lab_pin.sym} 900 30 0 1 {name=l46 lab=NB1}
C {lab_pin.sym} 860 0 0 0 {name=l47 lab=VBNC}
C {lab_pin.sym} 900 0 0 1 {name=l48 lab=VSSA}
T {reference cascode} 820 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 200 0 0 {name=MB1 L=3 W=48 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 170 0 1 {name=l49 lab=NB1}
C {lab_pin.sym} 900 230 0 1 {name=l50 lab=VSSA}
C {lab_pin.sym} 860 200 0 0 {name=l51 lab=IBIAS}
C {lab_pin.sym} 900 200 0 1 {name=l52 lab=VSSA}
T {IBIAS diode, 12 units, all branches 4/3 x} 820 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 400 0 0 {name=MB5 L=6 W=24 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 370 0 1 {name=l53 lab=VDDA}
C {lab_pin.sym} 900 430 0 1 {name=l54 lab=NP1}
C {lab_pin.sym} 860 400 0 0 {name=l55 lab=VBP}
C {lab_pin.sym} 900 400 0 1 {name=l56 lab=VDDA}
T {VBP diode, 1/8 of a source, sets the VBP time constant} 820 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 600 0 0 {name=MB6 L=0.75 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 570 0 1 {name=l57 lab=NP1}
C {lab_pin.sym} 900 630 0 1 {name=l58 lab=VBP}
C {lab_pin.sym} 860 600 0 0 {name=l59 lab=VBPC}
C {lab_pin.sym} 900 600 0 1 {name=l60 lab=VDDA}
T {VBP diode cascode} 820 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 800 0 0 {name=MB4 L=0.75 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 770 0 1 {name=l61 lab=VBP}
C {lab_pin.sym} 900 830 0 1 {name=l62 lab=NB4}
C {lab_pin.sym} 860 800 0 0 {name=l63 lab=VDDA}
C {lab_pin.sym} 900 800 0 1 {name=l64 lab=VSSA}
T {VBP sink, gate on VDDA so IBIAS alone starts it} 820 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 0 0 0 {name=MB3 L=3 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 -30 0 1 {name=l65 lab=NB4}
C {lab_pin.sym} 1160 30 0 1 {name=l66 lab=VSSA}
C {lab_pin.sym} 1120 0 0 0 {name=l67 lab=IBIAS}
C {lab_pin.sym} 1160 0 0 1 {name=l68 lab=VSSA}
T {VBP sink, IBIAS / 3} 1080 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 200 0 0 {name=MB7 L=6 W=12 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 170 0 1 {name=l69 lab=VDDA}
C {lab_pin.sym} 1160 230 0 1 {name=l70 lab=VBNC}
C {lab_pin.sym} 1120 200 0 0 {name=l71 lab=VBP}
C {lab_pin.sym} 1160 200 0 1 {name=l72 lab=VDDA}
T {VBNC source, IBIAS / 6} 1080 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 400 0 0 {name=MB8 L=0.75 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 370 0 1 {name=l73 lab=VBNC}
C {lab_pin.sym} 1160 430 0 1 {name=l74 lab=NB8}
C {lab_pin.sym} 1120 400 0 0 {name=l75 lab=VBNC}
C {lab_pin.sym} 1160 400 0 1 {name=l76 lab=VSSA}
T {VBNC diode, cascode density} 1080 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 600 0 0 {name=MB9 L=6 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 570 0 1 {name=l77 lab=NB8}
C {lab_pin.sym} 1160 630 0 1 {name=l78 lab=VSSA}
C {lab_pin.sym} 1120 600 0 0 {name=l79 lab=VBNC}
C {lab_pin.sym} 1160 600 0 1 {name=l80 lab=VSSA}
T {sets sink VDS, L=6 for slow mode} 1080 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 800 0 0 {name=MB13 L=0.75 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 770 0 1 {name=l81 lab=PB12}
C {lab_pin.sym} 1160 830 0 1 {name=l82 lab=VBPC}
C {lab_pin.sym} 1120 800 0 0 {name=l83 lab=VBPC}
C {lab_pin.sym} 1160 800 0 1 {name=l84 lab=VDDA}
T {VBPC diode, cascode density} 1080 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MB12 L=6 W=1.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l85 lab=VDDA}
C {lab_pin.sym} 1420 30 0 1 {name=l86 lab=PB12}
C {lab_pin.sym} 1380 0 0 0 {name=l87 lab=VBPC}
C {lab_pin.sym} 1420 0 0 1 {name=l88 lab=VDDA}
T {sets source VDS, 1.75/6 for swing at 85 C} 1340 45 0 0 0.2 0.2 {}
T {VBPC sink cascode} 1340 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=MB10 L=3 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l93 lab=VBPC}
C {lab_pin.sym} 1420 430 0 1 {name=l94 lab=VSSA}
C {lab_pin.sym} 1380 400 0 0 {name=l95 lab=IBIAS}
C {lab_pin.sym} 1420 400 0 1 {name=l96 lab=VSSA}
T {VBPC sink, no cascode for headroom} 1340 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 600 0 0 {name=MR1 L=6 W=52 nf=13 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 570 0 1 {name=l97 lab=VDDA}
C {lab_pin.sym} 1420 630 0 1 {name=l98 lab=RF}
C {lab_pin.sym} 1380 600 0 0 {name=l99 lab=VBP}
C {lab_pin.sym} 1420 600 0 1 {name=l100 lab=VDDA}
T {replica source, 52/192 of MP1, 7.2 uA} 1340 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 800 0 0 {name=MR4 L=0.5 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 770 0 1 {name=l101 lab=RF}
C {lab_pin.sym} 1420 830 0 1 {name=l102 lab=VBCM}
C {lab_pin.sym} 1380 800 0 0 {name=l103 lab=VBPC}
C {lab_pin.sym} 1420 800 0 1 {name=l104 lab=VDDA}
T {replica PMOS cascode} 1340 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 0 0 0 {name=MR3 L=1 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 -30 0 1 {name=l105 lab=RF}
C {lab_pin.sym} 1680 30 0 1 {name=l106 lab=RS}
C {lab_pin.sym} 1640 0 0 0 {name=l107 lab=VBNC}
C {lab_pin.sym} 1680 0 0 1 {name=l108 lab=VSSA}
T {replica input cascode} 1600 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 200 0 0 {name=MR2 L=3 W=17 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 170 0 1 {name=l109 lab=RS}
C {lab_pin.sym} 1680 230 0 1 {name=l110 lab=VSSA}
C {lab_pin.sym} 1640 200 0 0 {name=l111 lab=IBIAS}
C {lab_pin.sym} 1680 200 0 1 {name=l112 lab=VSSA}
T {replica input current, 3.54 uA, trims VBCM} 1600 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 400 0 0 {name=MR5 L=1 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 370 0 1 {name=l113 lab=VBCM}
C {lab_pin.sym} 1680 430 0 1 {name=l114 lab=RN}
C {lab_pin.sym} 1640 400 0 0 {name=l115 lab=VBNC}
C {lab_pin.sym} 1680 400 0 1 {name=l116 lab=VSSA}
T {replica NMOS cascode} 1600 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 600 0 0 {name=MR6 L=9 W=12 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 570 0 1 {name=l117 lab=RN}
C {lab_pin.sym} 1680 630 0 1 {name=l118 lab=VSSA}
C {lab_pin.sym} 1640 600 0 0 {name=l119 lab=VBCM}
C {lab_pin.sym} 1680 600 0 1 {name=l120 lab=VSSA}
T {replica sink, copy of MN3 and MN4, VBCM diode} 1600 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MN3 L=9 W=12 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l125 lab=SP}
C {lab_pin.sym} 20 1030 0 1 {name=l126 lab=VSSA}
C {lab_pin.sym} -20 1000 0 0 {name=l127 lab=CMC}
C {lab_pin.sym} 20 1000 0 1 {name=l128 lab=VSSA}
T {CMFB control sink, 27 % of the current} -60 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1000 0 0 {name=MN4 L=9 W=12 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 970 0 1 {name=l129 lab=SN}
C {lab_pin.sym} 280 1030 0 1 {name=l130 lab=VSSA}
C {lab_pin.sym} 240 1000 0 0 {name=l131 lab=CMC}
C {lab_pin.sym} 280 1000 0 1 {name=l132 lab=VSSA}
T {CMFB control sink, 27 % of the current} 200 1045 0 0 0.2 0.2 {}
