v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {set side, pulls QB low on W and SET} -80 -70 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=w_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=W}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSSA}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSSA}
T {W complement} -40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=VDDA}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=W}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=w_b}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=QB}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=W}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=set_n}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VSSA}
T {set stack, 1.26, beats keeper} 560 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M4 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=set_n}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=SET}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=VSSA}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=VSSA}
T {step device at ground, see note} 860 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M5 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=QB}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=Q}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=VSSA}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=VSSA}
T {keeper, L 1, cannot flip the pair in one step} 1160 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M6 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=VDDA}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=W}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=set_p}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M7 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l25 lab=VDDA}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=SET}
C {lab_pin.sym} 1820 30 0 1 {name=l27 lab=set_p}
C {lab_pin.sym} 1820 0 0 1 {name=l28 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l29 lab=set_p}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=Q}
C {lab_pin.sym} 2120 30 0 1 {name=l31 lab=QB}
C {lab_pin.sym} 2120 0 0 1 {name=l32 lab=VDDA}
T {feedback pMOS, raises the follower node} 2060 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l33 lab=set_n}
C {lab_pin.sym} 2380 0 0 0 {name=l34 lab=w_b}
C {lab_pin.sym} 2420 30 0 1 {name=l35 lab=VSSA}
C {lab_pin.sym} 2420 0 0 1 {name=l36 lab=VSSA}
T {holds the idle set node at ground} 2360 45 0 0 0.2 0.2 {}
T {reset side, pulls Q low on W low and RESET} -80 150 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=M10 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l37 lab=Q}
C {lab_pin.sym} -20 220 0 0 {name=l38 lab=w_b}
C {lab_pin.sym} 20 250 0 1 {name=l39 lab=reset_n}
C {lab_pin.sym} 20 220 0 1 {name=l40 lab=VSSA}
T {reset stack, 1.26, beats keeper} -40 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 220 0 0 {name=M11 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 190 0 1 {name=l41 lab=reset_n}
C {lab_pin.sym} 280 220 0 0 {name=l42 lab=RESET}
C {lab_pin.sym} 320 250 0 1 {name=l43 lab=VSSA}
C {lab_pin.sym} 320 220 0 1 {name=l44 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 600 220 0 0 {name=M12 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 190 0 1 {name=l45 lab=Q}
C {lab_pin.sym} 580 220 0 0 {name=l46 lab=QB}
C {lab_pin.sym} 620 250 0 1 {name=l47 lab=VSSA}
C {lab_pin.sym} 620 220 0 1 {name=l48 lab=VSSA}
T {keeper, L 1} 560 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 220 0 0 {name=M13 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 190 0 1 {name=l49 lab=VDDA}
C {lab_pin.sym} 880 220 0 0 {name=l50 lab=w_b}
C {lab_pin.sym} 920 250 0 1 {name=l51 lab=reset_p}
C {lab_pin.sym} 920 220 0 1 {name=l52 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1200 220 0 0 {name=M14 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 190 0 1 {name=l53 lab=VDDA}
C {lab_pin.sym} 1180 220 0 0 {name=l54 lab=RESET}
C {lab_pin.sym} 1220 250 0 1 {name=l55 lab=reset_p}
C {lab_pin.sym} 1220 220 0 1 {name=l56 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1500 220 0 0 {name=M15 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 190 0 1 {name=l57 lab=reset_p}
C {lab_pin.sym} 1480 220 0 0 {name=l58 lab=QB}
C {lab_pin.sym} 1520 250 0 1 {name=l59 lab=Q}
C {lab_pin.sym} 1520 220 0 1 {name=l60 lab=VDDA}
T {feedback pMOS} 1460 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 220 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 190 0 1 {name=l61 lab=reset_n}
C {lab_pin.sym} 1780 220 0 0 {name=l62 lab=W}
C {lab_pin.sym} 1820 250 0 1 {name=l63 lab=VSSA}
C {lab_pin.sym} 1820 220 0 1 {name=l64 lab=VSSA}
T {holds the idle reset node at ground} 1760 265 0 0 0.2 0.2 {}
C {iopin.sym} -400 -640 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -600 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=W}
C {ipin.sym} -400 -520 0 0 {name=p4 lab=SET}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=RESET}
C {opin.sym} -400 -440 0 0 {name=p6 lab=Q}
C {opin.sym} -400 -400 0 0 {name=p7 lab=QB}
T {Keep the step devices at ground and the clamps on the idle stacks. With a step device at Q or QB, the step
edges reached the latch nodes of every idle latch on that line, and a latch flipped in one time step
of the conversion testbench. A ratioed form without the parallel pMOS failed conv_fast at ff_hot.} -80 -330 0 0 0.25 0.25 {}
T {swlatch.sch : set and reset step latch of the switch groups} -80 -420 0 0 0.4 0.4 {}
