v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=OUTP}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=VCM}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=VBCM}
C {opin.sym} -400 -160 0 0 {name=p7 lab=CMC}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=CM1}
C {ipin.sym} -400 -80 0 0 {name=p9 lab=CM1B}
C {ipin.sym} -400 -40 0 0 {name=p10 lab=CM2}
C {ipin.sym} -400 0 0 0 {name=p11 lab=CM2B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CS1 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=OUTP}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=CMC}
T {sense, OUTP side, 72 fF, below the refresh for settling} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=CS2 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l3 lab=OUTN}
C {lab_pin.sym} 0 230 0 1 {name=l4 lab=CMC}
T {sense, OUTN side, 72 fF, below the refresh for settling} -60 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=CR1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=l5 lab=AP}
C {lab_pin.sym} 0 430 0 1 {name=l6 lab=BP}
T {refresh, OUTP side, 1.4 x the sense} -60 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=CR2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 1 {name=l7 lab=AN}
C {lab_pin.sym} 0 630 0 1 {name=l8 lab=BN}
T {refresh, OUTN side, 1.4 x the sense} -60 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MSN1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l9 lab=AP}
C {lab_pin.sym} 280 30 0 1 {name=l10 lab=VCM}
C {lab_pin.sym} 240 0 0 0 {name=l11 lab=CM1}
C {lab_pin.sym} 280 0 0 1 {name=l12 lab=VSSA}
T {AP-VCM switch, CM1} 200 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 200 0 0 {name=MSP1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 170 0 1 {name=l13 lab=AP}
C {lab_pin.sym} 280 230 0 1 {name=l14 lab=VCM}
C {lab_pin.sym} 240 200 0 0 {name=l15 lab=CM1B}
C {lab_pin.sym} 280 200 0 1 {name=l16 lab=VDDA}
T {AP-VCM switch, CM1B} 200 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MSN2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l17 lab=BP}
C {lab_pin.sym} 540 30 0 1 {name=l18 lab=VBCM}
C {lab_pin.sym} 500 0 0 0 {name=l19 lab=CM1}
C {lab_pin.sym} 540 0 0 1 {name=l20 lab=VSSA}
T {BP-VBCM switch, CM1} 460 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 200 0 0 {name=MSP2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l21 lab=BP}
C {lab_pin.sym} 540 230 0 1 {name=l22 lab=VBCM}
C {lab_pin.sym} 500 200 0 0 {name=l23 lab=CM1B}
C {lab_pin.sym} 540 200 0 1 {name=l24 lab=VDDA}
T {BP-VBCM switch, CM1B} 460 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MSN3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l25 lab=AP}
C {lab_pin.sym} 800 30 0 1 {name=l26 lab=OUTP}
C {lab_pin.sym} 760 0 0 0 {name=l27 lab=CM2}
C {lab_pin.sym} 800 0 0 1 {name=l28 lab=VSSA}
T {AP-OUTP switch, CM2} 720 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 200 0 0 {name=MSP3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=l29 lab=AP}
C {lab_pin.sym} 800 230 0 1 {name=l30 lab=OUTP}
C {lab_pin.sym} 760 200 0 0 {name=l31 lab=CM2B}
C {lab_pin.sym} 800 200 0 1 {name=l32 lab=VDDA}
T {AP-OUTP switch, CM2B} 720 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MSN4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l33 lab=BP}
C {lab_pin.sym} 1060 30 0 1 {name=l34 lab=CMC}
C {lab_pin.sym} 1020 0 0 0 {name=l35 lab=CM2}
C {lab_pin.sym} 1060 0 0 1 {name=l36 lab=VSSA}
T {BP-CMC switch, CM2} 980 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 200 0 0 {name=MSP4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l37 lab=BP}
C {lab_pin.sym} 1060 230 0 1 {name=l38 lab=CMC}
C {lab_pin.sym} 1020 200 0 0 {name=l39 lab=CM2B}
C {lab_pin.sym} 1060 200 0 1 {name=l40 lab=VDDA}
T {BP-CMC switch, CM2B} 980 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 400 0 0 {name=MSN5 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 370 0 1 {name=l41 lab=AN}
C {lab_pin.sym} 280 430 0 1 {name=l42 lab=VCM}
C {lab_pin.sym} 240 400 0 0 {name=l43 lab=CM1}
C {lab_pin.sym} 280 400 0 1 {name=l44 lab=VSSA}
T {AN-VCM switch, CM1} 200 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 600 0 0 {name=MSP5 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 570 0 1 {name=l45 lab=AN}
C {lab_pin.sym} 280 630 0 1 {name=l46 lab=VCM}
C {lab_pin.sym} 240 600 0 0 {name=l47 lab=CM1B}
C {lab_pin.sym} 280 600 0 1 {name=l48 lab=VDDA}
T {AN-VCM switch, CM1B} 200 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 400 0 0 {name=MSN6 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 370 0 1 {name=l49 lab=BN}
C {lab_pin.sym} 540 430 0 1 {name=l50 lab=VBCM}
C {lab_pin.sym} 500 400 0 0 {name=l51 lab=CM1}
C {lab_pin.sym} 540 400 0 1 {name=l52 lab=VSSA}
T {BN-VBCM switch, CM1} 460 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 600 0 0 {name=MSP6 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 570 0 1 {name=l53 lab=BN}
C {lab_pin.sym} 540 630 0 1 {name=l54 lab=VBCM}
C {lab_pin.sym} 500 600 0 0 {name=l55 lab=CM1B}
C {lab_pin.sym} 540 600 0 1 {name=l56 lab=VDDA}
T {BN-VBCM switch, CM1B} 460 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 400 0 0 {name=MSN7 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 370 0 1 {name=l57 lab=AN}
C {lab_pin.sym} 800 430 0 1 {name=l58 lab=OUTN}
C {lab_pin.sym} 760 400 0 0 {name=l59 lab=CM2}
C {lab_pin.sym} 800 400 0 1 {name=l60 lab=VSSA}
T {AN-OUTN switch, CM2} 720 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 600 0 0 {name=MSP7 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 570 0 1 {name=l61 lab=AN}
C {lab_pin.sym} 800 630 0 1 {name=l62 lab=OUTN}
C {lab_pin.sym} 760 600 0 0 {name=l63 lab=CM2B}
C {lab_pin.sym} 800 600 0 1 {name=l64 lab=VDDA}
T {AN-OUTN switch, CM2B} 720 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 400 0 0 {name=MSN8 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 370 0 1 {name=l65 lab=BN}
C {lab_pin.sym} 1060 430 0 1 {name=l66 lab=CMC}
C {lab_pin.sym} 1020 400 0 0 {name=l67 lab=CM2}
C {lab_pin.sym} 1060 400 0 1 {name=l68 lab=VSSA}
T {BN-CMC switch, CM2} 980 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 600 0 0 {name=MSP8 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 570 0 1 {name=l69 lab=BN}
C {lab_pin.sym} 1060 630 0 1 {name=l70 lab=CMC}
C {lab_pin.sym} 1020 600 0 0 {name=l71 lab=CM2B}
C {lab_pin.sym} 1060 600 0 1 {name=l72 lab=VDDA}
T {BN-CMC switch, CM2B} 980 645 0 0 0.2 0.2 {}
