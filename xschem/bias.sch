v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=SLOW}
C {opin.sym} -400 -280 0 0 {name=p4 lab=IOTA}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 L=4 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VG}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=VSSA}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VG}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSSA}
T {core diode, one unit, weak inversion} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN2 L=4 W=64 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=VGP}
C {lab_pin.sym} 20 230 0 1 {name=l6 lab=NR1}
C {lab_pin.sym} -20 200 0 0 {name=l7 lab=VG}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VSSA}
T {eight units, K = 8} -60 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=MP3 L=2 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=VDDA}
C {lab_pin.sym} 20 430 0 1 {name=l10 lab=VGP}
C {lab_pin.sym} -20 400 0 0 {name=l11 lab=VGP}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=VDDA}
T {LVT, headroom at ss_cold} -60 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MP4 L=2 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l13 lab=VDDA}
C {lab_pin.sym} 20 630 0 1 {name=l14 lab=VG}
C {lab_pin.sym} -20 600 0 0 {name=l15 lab=VGP}
C {lab_pin.sym} 20 600 0 1 {name=l16 lab=VDDA}
T {matches MP3} -60 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 800 0 0 {name=R11 L=48 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 770 0 1 {name=l17 lab=NR1}
C {lab_pin.sym} 0 830 0 1 {name=l18 lab=NR1_1}
C {lab_pin.sym} -20 800 0 0 {name=l19 lab=VSSA}
T {R1, 8 x 48 um, 0.22 uA core} -60 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 0 0 0 {name=R12 L=48 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 260 -30 0 1 {name=l20 lab=NR1_1}
C {lab_pin.sym} 260 30 0 1 {name=l21 lab=NR1_2}
C {lab_pin.sym} 240 0 0 0 {name=l22 lab=VSSA}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 200 0 0 {name=R13 L=48 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 260 170 0 1 {name=l23 lab=NR1_2}
C {lab_pin.sym} 260 230 0 1 {name=l24 lab=NR1_3}
C {lab_pin.sym} 240 200 0 0 {name=l25 lab=VSSA}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 400 0 0 {name=R14 L=48 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 260 370 0 1 {name=l26 lab=NR1_3}
C {lab_pin.sym} 260 430 0 1 {name=l27 lab=NR1_4}
C {lab_pin.sym} 240 400 0 0 {name=l28 lab=VSSA}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 600 0 0 {name=R15 L=48 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 260 570 0 1 {name=l29 lab=NR1_4}
C {lab_pin.sym} 260 630 0 1 {name=l30 lab=NR1_5}
C {lab_pin.sym} 240 600 0 0 {name=l31 lab=VSSA}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 800 0 0 {name=R16 L=48 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 260 770 0 1 {name=l32 lab=NR1_5}
C {lab_pin.sym} 260 830 0 1 {name=l33 lab=NR1_6}
C {lab_pin.sym} 240 800 0 0 {name=l34 lab=VSSA}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 0 0 0 {name=R17 L=48 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 520 -30 0 1 {name=l35 lab=NR1_6}
C {lab_pin.sym} 520 30 0 1 {name=l36 lab=NR1_7}
C {lab_pin.sym} 500 0 0 0 {name=l37 lab=VSSA}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 200 0 0 {name=R18 L=48 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 520 170 0 1 {name=l38 lab=NR1_7}
C {lab_pin.sym} 520 230 0 1 {name=l39 lab=VSSA}
C {lab_pin.sym} 500 200 0 0 {name=l40 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 400 0 0 {name=MP8 L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 370 0 1 {name=l41 lab=VDDA}
C {lab_pin.sym} 540 430 0 1 {name=l42 lab=Y}
C {lab_pin.sym} 500 400 0 0 {name=l43 lab=VGP}
C {lab_pin.sym} 540 400 0 1 {name=l44 lab=VDDA}
T {half the core current} 460 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 600 0 0 {name=MN5 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 570 0 1 {name=l45 lab=Y}
C {lab_pin.sym} 540 630 0 1 {name=l46 lab=VSSA}
C {lab_pin.sym} 500 600 0 0 {name=l47 lab=X}
C {lab_pin.sym} 540 600 0 1 {name=l48 lab=VSSA}
T {VGS reference, long and narrow} 460 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 800 0 0 {name=MN6 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 770 0 1 {name=l49 lab=SUM}
C {lab_pin.sym} 540 830 0 1 {name=l50 lab=X}
C {lab_pin.sym} 500 800 0 0 {name=l51 lab=Y}
C {lab_pin.sym} 540 800 0 1 {name=l52 lab=VSSA}
T {LVT follower, Y below VDDA} 460 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 0 0 0 {name=MPS L=2 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l53 lab=VDDA}
C {lab_pin.sym} 800 30 0 1 {name=l54 lab=SUM}
C {lab_pin.sym} 760 0 0 0 {name=l55 lab=SUM}
C {lab_pin.sym} 800 0 0 1 {name=l56 lab=VDDA}
T {output unit diode, 1 uA} 720 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 200 0 0 {name=MO1 L=2 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=l57 lab=VDDA}
C {lab_pin.sym} 800 230 0 1 {name=l58 lab=OC1}
C {lab_pin.sym} 760 200 0 0 {name=l59 lab=SUM}
C {lab_pin.sym} 800 200 0 1 {name=l60 lab=VDDA}
T {one unit, both modes} 720 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 400 0 0 {name=MC1 L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 370 0 1 {name=l61 lab=OC1}
C {lab_pin.sym} 800 430 0 1 {name=l62 lab=IOTA}
C {lab_pin.sym} 760 400 0 0 {name=l63 lab=VSSA}
C {lab_pin.sym} 800 400 0 1 {name=l64 lab=VDDA}
T {always on, matches MC2} 720 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 600 0 0 {name=MO2 L=2 W=90 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 570 0 1 {name=l65 lab=VDDA}
C {lab_pin.sym} 800 630 0 1 {name=l66 lab=OC2}
C {lab_pin.sym} 760 600 0 0 {name=l67 lab=SUM}
C {lab_pin.sym} 800 600 0 1 {name=l68 lab=VDDA}
T {nine units, fast mode} 720 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 800 0 0 {name=MC2 L=0.5 W=45 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 770 0 1 {name=l69 lab=OC2}
C {lab_pin.sym} 800 830 0 1 {name=l70 lab=IOTA}
C {lab_pin.sym} 760 800 0 0 {name=l71 lab=SLOWD}
C {lab_pin.sym} 800 800 0 1 {name=l72 lab=VDDA}
T {fast-mode switch} 720 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 0 0 0 {name=R21 L=112 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1040 -30 0 1 {name=l73 lab=X}
C {lab_pin.sym} 1040 30 0 1 {name=l74 lab=X_1}
C {lab_pin.sym} 1020 0 0 0 {name=l75 lab=VSSA}
T {R2, 8 x 112 um, VGS / R2 = 0.7 uA} 980 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 200 0 0 {name=R22 L=112 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1040 170 0 1 {name=l76 lab=X_1}
C {lab_pin.sym} 1040 230 0 1 {name=l77 lab=X_2}
C {lab_pin.sym} 1020 200 0 0 {name=l78 lab=VSSA}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 400 0 0 {name=R23 L=112 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1040 370 0 1 {name=l79 lab=X_2}
C {lab_pin.sym} 1040 430 0 1 {name=l80 lab=X_3}
C {lab_pin.sym} 1020 400 0 0 {name=l81 lab=VSSA}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 600 0 0 {name=R24 L=112 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1040 570 0 1 {name=l82 lab=X_3}
C {lab_pin.sym} 1040 630 0 1 {name=l83 lab=X_4}
C {lab_pin.sym} 1020 600 0 0 {name=l84 lab=VSSA}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 800 0 0 {name=R25 L=112 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1040 770 0 1 {name=l85 lab=X_4}
C {lab_pin.sym} 1040 830 0 1 {name=l86 lab=X_5}
C {lab_pin.sym} 1020 800 0 0 {name=l87 lab=VSSA}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 0 0 0 {name=R26 L=112 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 -30 0 1 {name=l88 lab=X_5}
C {lab_pin.sym} 1300 30 0 1 {name=l89 lab=X_6}
C {lab_pin.sym} 1280 0 0 0 {name=l90 lab=VSSA}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 200 0 0 {name=R27 L=112 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 170 0 1 {name=l91 lab=X_6}
C {lab_pin.sym} 1300 230 0 1 {name=l92 lab=X_7}
C {lab_pin.sym} 1280 200 0 0 {name=l93 lab=VSSA}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 400 0 0 {name=R28 L=112 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 370 0 1 {name=l94 lab=X_7}
C {lab_pin.sym} 1300 430 0 1 {name=l95 lab=VSSA}
C {lab_pin.sym} 1280 400 0 0 {name=l96 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1300 600 0 0 {name=MSU1 L=10 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 570 0 1 {name=l97 lab=VDDA}
C {lab_pin.sym} 1320 630 0 1 {name=l98 lab=SUA}
C {lab_pin.sym} 1280 600 0 0 {name=l99 lab=Q}
C {lab_pin.sym} 1320 600 0 1 {name=l100 lab=VDDA}
T {weak pull-up, two L 10 in series} 1240 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1000 0 0 {name=MSU5 L=10 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 970 0 1 {name=l301 lab=SUA}
C {lab_pin.sym} 1320 1030 0 1 {name=l302 lab=SU}
C {lab_pin.sym} 1280 1000 0 0 {name=l303 lab=Q}
C {lab_pin.sym} 1320 1000 0 1 {name=l304 lab=VDDA}
T {second half of the stack} 1240 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 800 0 0 {name=MSU4 L=10 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 770 0 1 {name=l101 lab=SU}
C {lab_pin.sym} 1320 830 0 1 {name=l102 lab=SUB}
C {lab_pin.sym} 1280 800 0 0 {name=l103 lab=Q}
C {lab_pin.sym} 1320 800 0 1 {name=l104 lab=VDDA}
T {weak pull-up, two L 10 in series} 1240 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1200 0 0 {name=MSU6 L=10 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1170 0 1 {name=l305 lab=SUB}
C {lab_pin.sym} 1320 1230 0 1 {name=l306 lab=ST}
C {lab_pin.sym} 1280 1200 0 0 {name=l307 lab=Q}
C {lab_pin.sym} 1320 1200 0 1 {name=l308 lab=VDDA}
T {second half of the stack} 1240 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=MSU2 L=1 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l105 lab=ST}
C {lab_pin.sym} 1580 30 0 1 {name=l106 lab=VSSA}
C {lab_pin.sym} 1540 0 0 0 {name=l107 lab=VG}
C {lab_pin.sym} 1580 0 0 1 {name=l108 lab=VSSA}
T {sinks more than the pull-up} 1500 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 200 0 0 {name=MSU3 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 170 0 1 {name=l109 lab=VGP}
C {lab_pin.sym} 1580 230 0 1 {name=l110 lab=VG}
C {lab_pin.sym} 1540 200 0 0 {name=l111 lab=ST}
C {lab_pin.sym} 1580 200 0 1 {name=l112 lab=VSSA}
T {injection into the core} 1500 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 400 0 0 {name=MSQ L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 370 0 1 {name=l113 lab=Q}
C {lab_pin.sym} 1580 430 0 1 {name=l114 lab=VSSA}
C {lab_pin.sym} 1540 400 0 0 {name=l115 lab=ST}
C {lab_pin.sym} 1580 400 0 1 {name=l116 lab=VSSA}
T {holds Q low while ST is high} 1500 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 600 0 0 {name=MSP L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 570 0 1 {name=l117 lab=VDDA}
C {lab_pin.sym} 1580 630 0 1 {name=l118 lab=QP}
C {lab_pin.sym} 1540 600 0 0 {name=l119 lab=VGP}
C {lab_pin.sym} 1580 600 0 1 {name=l120 lab=VDDA}
T {sets Q from the core} 1500 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 800 0 0 {name=MSR L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 770 0 1 {name=l121 lab=QP}
C {lab_pin.sym} 1580 830 0 1 {name=l122 lab=Q}
C {lab_pin.sym} 1540 800 0 0 {name=l123 lab=ST}
C {lab_pin.sym} 1580 800 0 1 {name=l124 lab=VDDA}
T {set only once ST is low} 1500 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 0 0 0 {name=CST model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l125 lab=VDDA}
C {lab_pin.sym} 1820 30 0 1 {name=l126 lab=ST}
T {ST follows fast ramps} 1760 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 200 0 0 {name=CQ model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l127 lab=Q}
C {lab_pin.sym} 1820 230 0 1 {name=l128 lab=VSSA}
T {Q held low on fast ramps} 1760 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 400 0 0 {name=CGP model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l129 lab=VDDA}
C {lab_pin.sym} 1820 430 0 1 {name=l130 lab=VGP}
T {PMOS gates follow fast ramps} 1760 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 600 0 0 {name=MI1N L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 570 0 1 {name=l131 lab=SLOWB}
C {lab_pin.sym} 1840 630 0 1 {name=l132 lab=VSSA}
C {lab_pin.sym} 1800 600 0 0 {name=l133 lab=SLOW}
C {lab_pin.sym} 1840 600 0 1 {name=l134 lab=VSSA}
T {restores SLOW to VDDA level} 1760 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 800 0 0 {name=MI1P L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 770 0 1 {name=l135 lab=VDDA}
C {lab_pin.sym} 1840 830 0 1 {name=l136 lab=SLOWB}
C {lab_pin.sym} 1800 800 0 0 {name=l137 lab=SLOW}
C {lab_pin.sym} 1840 800 0 1 {name=l138 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2080 0 0 0 {name=MI2N L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l139 lab=SLOWD}
C {lab_pin.sym} 2100 30 0 1 {name=l140 lab=VSSA}
C {lab_pin.sym} 2060 0 0 0 {name=l141 lab=SLOWB}
C {lab_pin.sym} 2100 0 0 1 {name=l142 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 2080 200 0 0 {name=MI2P L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 170 0 1 {name=l143 lab=VDDA}
C {lab_pin.sym} 2100 230 0 1 {name=l144 lab=SLOWD}
C {lab_pin.sym} 2060 200 0 0 {name=l145 lab=SLOWB}
C {lab_pin.sym} 2100 200 0 1 {name=l146 lab=VDDA}
C {capa.sym} 2080 400 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2080 370 0 1 {name=l147 lab=VG}
C {lab_pin.sym} 2080 430 0 1 {name=l148 lab=VSSA}
T {wire estimates} 2020 445 0 0 0.2 0.2 {}
C {capa.sym} 2080 600 0 0 {name=Cw2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2080 570 0 1 {name=l149 lab=VGP}
C {lab_pin.sym} 2080 630 0 1 {name=l150 lab=VSSA}
C {capa.sym} 2080 800 0 0 {name=Cw3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2080 770 0 1 {name=l151 lab=SUM}
C {lab_pin.sym} 2080 830 0 1 {name=l152 lab=VSSA}
C {capa.sym} 2340 0 0 0 {name=Cw4 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2340 -30 0 1 {name=l153 lab=IOTA}
C {lab_pin.sym} 2340 30 0 1 {name=l154 lab=VSSA}
T {route to the OTA} 2280 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 200 0 0 {name=MN7 L=4 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 170 0 1 {name=l160 lab=SUM}
C {lab_pin.sym} 2360 230 0 1 {name=l161 lab=VSSA}
C {lab_pin.sym} 2320 200 0 0 {name=l162 lab=VG}
C {lab_pin.sym} 2360 200 0 1 {name=l163 lab=VSSA}
T {PTAT share, 1.25 x the core diode} 2280 245 0 0 0.2 0.2 {}
