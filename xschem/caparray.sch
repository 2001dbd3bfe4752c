v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CsA P: four 50 fF units, 4.85 um square} -420 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=TAP}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=SAP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 0 0 0 {name=C2 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l3 lab=TAP}
C {lab_pin.sym} 120 30 0 1 {name=l4 lab=SAP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 0 0 0 {name=C3 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 -30 0 1 {name=l5 lab=TAP}
C {lab_pin.sym} 240 30 0 1 {name=l6 lab=SAP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 0 0 0 {name=C4 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 -30 0 1 {name=l7 lab=TAP}
C {lab_pin.sym} 360 30 0 1 {name=l8 lab=SAP}
T {CfA P: four 50 fF units, 4.85 um square} -420 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 160 0 0 {name=C5 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 130 0 1 {name=l9 lab=TAP}
C {lab_pin.sym} 0 190 0 1 {name=l10 lab=FAP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 160 0 0 {name=C6 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 120 130 0 1 {name=l11 lab=TAP}
C {lab_pin.sym} 120 190 0 1 {name=l12 lab=FAP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 160 0 0 {name=C7 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 130 0 1 {name=l13 lab=TAP}
C {lab_pin.sym} 240 190 0 1 {name=l14 lab=FAP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 160 0 0 {name=C8 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 130 0 1 {name=l15 lab=TAP}
C {lab_pin.sym} 360 190 0 1 {name=l16 lab=FAP}
T {CsA N: four 50 fF units, 4.85 um square} -420 310 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 320 0 0 {name=C9 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 290 0 1 {name=l17 lab=TAN}
C {lab_pin.sym} 0 350 0 1 {name=l18 lab=SAN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 320 0 0 {name=C10 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 120 290 0 1 {name=l19 lab=TAN}
C {lab_pin.sym} 120 350 0 1 {name=l20 lab=SAN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 320 0 0 {name=C11 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 290 0 1 {name=l21 lab=TAN}
C {lab_pin.sym} 240 350 0 1 {name=l22 lab=SAN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 320 0 0 {name=C12 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 290 0 1 {name=l23 lab=TAN}
C {lab_pin.sym} 360 350 0 1 {name=l24 lab=SAN}
T {CfA N: four 50 fF units, 4.85 um square} -420 470 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 480 0 0 {name=C13 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 450 0 1 {name=l25 lab=TAN}
C {lab_pin.sym} 0 510 0 1 {name=l26 lab=FAN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 480 0 0 {name=C14 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 120 450 0 1 {name=l27 lab=TAN}
C {lab_pin.sym} 120 510 0 1 {name=l28 lab=FAN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 480 0 0 {name=C15 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 450 0 1 {name=l29 lab=TAN}
C {lab_pin.sym} 240 510 0 1 {name=l30 lab=FAN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 480 0 0 {name=C16 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 450 0 1 {name=l31 lab=TAN}
C {lab_pin.sym} 360 510 0 1 {name=l32 lab=FAN}
T {CsB P: four 50 fF units, 4.85 um square} -420 630 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 640 0 0 {name=C17 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 610 0 1 {name=l33 lab=TBP}
C {lab_pin.sym} 0 670 0 1 {name=l34 lab=SBP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 640 0 0 {name=C18 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 120 610 0 1 {name=l35 lab=TBP}
C {lab_pin.sym} 120 670 0 1 {name=l36 lab=SBP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 640 0 0 {name=C19 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 610 0 1 {name=l37 lab=TBP}
C {lab_pin.sym} 240 670 0 1 {name=l38 lab=SBP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 640 0 0 {name=C20 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 610 0 1 {name=l39 lab=TBP}
C {lab_pin.sym} 360 670 0 1 {name=l40 lab=SBP}
T {CfB P: four 50 fF units, 4.85 um square} -420 790 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=C21 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 1 {name=l41 lab=TBP}
C {lab_pin.sym} 0 830 0 1 {name=l42 lab=FBP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 800 0 0 {name=C22 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 120 770 0 1 {name=l43 lab=TBP}
C {lab_pin.sym} 120 830 0 1 {name=l44 lab=FBP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 800 0 0 {name=C23 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 770 0 1 {name=l45 lab=TBP}
C {lab_pin.sym} 240 830 0 1 {name=l46 lab=FBP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 800 0 0 {name=C24 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 770 0 1 {name=l47 lab=TBP}
C {lab_pin.sym} 360 830 0 1 {name=l48 lab=FBP}
T {CsB N: four 50 fF units, 4.85 um square} -420 950 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 960 0 0 {name=C25 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 930 0 1 {name=l49 lab=TBN}
C {lab_pin.sym} 0 990 0 1 {name=l50 lab=SBN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 960 0 0 {name=C26 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 120 930 0 1 {name=l51 lab=TBN}
C {lab_pin.sym} 120 990 0 1 {name=l52 lab=SBN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 960 0 0 {name=C27 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 930 0 1 {name=l53 lab=TBN}
C {lab_pin.sym} 240 990 0 1 {name=l54 lab=SBN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 960 0 0 {name=C28 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 930 0 1 {name=l55 lab=TBN}
C {lab_pin.sym} 360 990 0 1 {name=l56 lab=SBN}
T {CfB N: four 50 fF units, 4.85 um square} -420 1110 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1120 0 0 {name=C29 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1090 0 1 {name=l57 lab=TBN}
C {lab_pin.sym} 0 1150 0 1 {name=l58 lab=FBN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 1120 0 0 {name=C30 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 120 1090 0 1 {name=l59 lab=TBN}
C {lab_pin.sym} 120 1150 0 1 {name=l60 lab=FBN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 1120 0 0 {name=C31 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 1090 0 1 {name=l61 lab=TBN}
C {lab_pin.sym} 240 1150 0 1 {name=l62 lab=FBN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 1120 0 0 {name=C32 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 1090 0 1 {name=l63 lab=TBN}
C {lab_pin.sym} 360 1150 0 1 {name=l64 lab=FBN}
C {iopin.sym} -700 -200 0 0 {name=p1 lab=VSSA}
C {iopin.sym} -700 -170 0 0 {name=p2 lab=TAP}
C {iopin.sym} -700 -140 0 0 {name=p3 lab=TAN}
C {iopin.sym} -700 -110 0 0 {name=p4 lab=TBP}
C {iopin.sym} -700 -80 0 0 {name=p5 lab=TBN}
C {iopin.sym} -700 -50 0 0 {name=p6 lab=SAP}
C {iopin.sym} -700 -20 0 0 {name=p7 lab=FAP}
C {iopin.sym} -700 10 0 0 {name=p8 lab=SAN}
C {iopin.sym} -700 40 0 0 {name=p9 lab=FAN}
C {iopin.sym} -700 70 0 0 {name=p10 lab=SBP}
C {iopin.sym} -700 100 0 0 {name=p11 lab=FBP}
C {iopin.sym} -700 130 0 0 {name=p12 lab=SBN}
C {iopin.sym} -700 160 0 0 {name=p13 lab=FBN}
