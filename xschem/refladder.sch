v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VSSA}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=VREFP}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=VREFN}
C {ipin.sym} -400 -180 0 0 {name=p6 lab=VCM}
C {opin.sym} -400 -140 0 0 {name=p4 lab=VTHP}
C {opin.sym} -400 -100 0 0 {name=p5 lab=VTHN}
T {two ladders from VCM, four equal units each} -80 -110 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=R1 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=VREFP}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=N1}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VSSA}
T {100 mV, 1.65 uA} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 250 0 0 0 {name=R2 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 250 -30 0 1 {name=l4 lab=N1}
C {lab_pin.sym} 250 30 0 1 {name=l5 lab=N2}
C {lab_pin.sym} 230 0 0 0 {name=l6 lab=VSSA}
T {100 mV, 1.65 uA} 190 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 0 0 0 {name=R3 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 500 -30 0 1 {name=l7 lab=N2}
C {lab_pin.sym} 500 30 0 1 {name=l8 lab=VTHP}
C {lab_pin.sym} 480 0 0 0 {name=l9 lab=VSSA}
T {100 mV, 1.65 uA} 440 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 750 0 0 0 {name=R4 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 750 -30 0 1 {name=l10 lab=VTHP}
C {lab_pin.sym} 750 30 0 1 {name=l11 lab=VCM}
C {lab_pin.sym} 730 0 0 0 {name=l12 lab=VSSA}
T {100 mV, 1.65 uA} 690 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 0 0 0 {name=R5 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -30 0 1 {name=l13 lab=VCM}
C {lab_pin.sym} 1000 30 0 1 {name=l14 lab=VTHN}
C {lab_pin.sym} 980 0 0 0 {name=l15 lab=VSSA}
T {100 mV, 1.65 uA} 940 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1250 0 0 0 {name=R6 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1250 -30 0 1 {name=l16 lab=VTHN}
C {lab_pin.sym} 1250 30 0 1 {name=l17 lab=N6}
C {lab_pin.sym} 1230 0 0 0 {name=l18 lab=VSSA}
T {100 mV, 1.65 uA} 1190 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 0 0 0 {name=R7 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 -30 0 1 {name=l19 lab=N6}
C {lab_pin.sym} 1500 30 0 1 {name=l20 lab=N7}
C {lab_pin.sym} 1480 0 0 0 {name=l21 lab=VSSA}
T {100 mV, 1.65 uA} 1440 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1750 0 0 0 {name=R8 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1750 -30 0 1 {name=l22 lab=N7}
C {lab_pin.sym} 1750 30 0 1 {name=l23 lab=VREFN}
C {lab_pin.sym} 1730 0 0 0 {name=l24 lab=VSSA}
T {100 mV, 1.65 uA} 1690 45 0 0 0.2 0.2 {}
T {tap decoupling} -80 190 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=C1 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 1 {name=l25 lab=VTHP}
C {lab_pin.sym} 0 330 0 1 {name=l26 lab=VSSA}
T {about 0.3 pF} -60 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 300 0 0 {name=C2 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 250 270 0 1 {name=l27 lab=VTHN}
C {lab_pin.sym} 250 330 0 1 {name=l28 lab=VSSA}
T {about 0.3 pF} 190 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 300 0 0 {name=C3 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 270 0 1 {name=l29 lab=VTHP}
C {lab_pin.sym} 500 330 0 1 {name=l30 lab=VTHN}
T {differential kick} 440 345 0 0 0.2 0.2 {}
