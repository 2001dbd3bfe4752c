v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock input} -80 -70 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=clk_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSSA}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSSA}
T {drives chain and four gates} -40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M2 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=VDDA}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=clk_b}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=clk_buf}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=clk_b}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=VSSA}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M4 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=VDDA}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=clk_b}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=clk_buf}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=VDDA}
T {delay chain, one long-channel inverter per edge} -80 150 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=M5 L=1.85 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l17 lab=stb_start}
C {lab_pin.sym} -20 220 0 0 {name=l18 lab=clk_buf}
C {lab_pin.sym} 20 250 0 1 {name=l19 lab=VSSA}
C {lab_pin.sym} 20 220 0 1 {name=l20 lab=VSSA}
T {stb start, L sets delay} -40 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 220 0 0 {name=M6 L=1.85 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 190 0 1 {name=l21 lab=VDDA}
C {lab_pin.sym} 280 220 0 0 {name=l22 lab=clk_buf}
C {lab_pin.sym} 320 250 0 1 {name=l23 lab=stb_start}
C {lab_pin.sym} 320 220 0 1 {name=l24 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 600 220 0 0 {name=M7 L=0.75 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 190 0 1 {name=l25 lab=s1_end}
C {lab_pin.sym} 580 220 0 0 {name=l26 lab=stb_start}
C {lab_pin.sym} 620 250 0 1 {name=l27 lab=VSSA}
C {lab_pin.sym} 620 220 0 1 {name=l28 lab=VSSA}
T {s1 end, L sets delay} 560 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 220 0 0 {name=M8 L=0.75 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 190 0 1 {name=l29 lab=VDDA}
C {lab_pin.sym} 880 220 0 0 {name=l30 lab=stb_start}
C {lab_pin.sym} 920 250 0 1 {name=l31 lab=s1_end}
C {lab_pin.sym} 920 220 0 1 {name=l32 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 220 0 0 {name=M9 L=1.29 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 190 0 1 {name=l33 lab=s3_start}
C {lab_pin.sym} 1180 220 0 0 {name=l34 lab=s1_end}
C {lab_pin.sym} 1220 250 0 1 {name=l35 lab=VSSA}
C {lab_pin.sym} 1220 220 0 1 {name=l36 lab=VSSA}
T {s3 start, L sets delay} 1160 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 220 0 0 {name=M10 L=1.29 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 190 0 1 {name=l37 lab=VDDA}
C {lab_pin.sym} 1480 220 0 0 {name=l38 lab=s1_end}
C {lab_pin.sym} 1520 250 0 1 {name=l39 lab=s3_start}
C {lab_pin.sym} 1520 220 0 1 {name=l40 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1800 220 0 0 {name=M11 L=1.78 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 190 0 1 {name=l41 lab=s3_end}
C {lab_pin.sym} 1780 220 0 0 {name=l42 lab=s3_start}
C {lab_pin.sym} 1820 250 0 1 {name=l43 lab=VSSA}
C {lab_pin.sym} 1820 220 0 1 {name=l44 lab=VSSA}
T {s3 end, L sets delay} 1760 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 220 0 0 {name=M12 L=1.78 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 190 0 1 {name=l45 lab=VDDA}
C {lab_pin.sym} 2080 220 0 0 {name=l46 lab=s3_start}
C {lab_pin.sym} 2120 250 0 1 {name=l47 lab=s3_end}
C {lab_pin.sym} 2120 220 0 1 {name=l48 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2400 220 0 0 {name=M13 L=0.65 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 190 0 1 {name=l49 lab=s4_start}
C {lab_pin.sym} 2380 220 0 0 {name=l50 lab=s3_end}
C {lab_pin.sym} 2420 250 0 1 {name=l51 lab=VSSA}
C {lab_pin.sym} 2420 220 0 1 {name=l52 lab=VSSA}
T {s4 start, L sets delay} 2360 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 220 0 0 {name=M14 L=0.65 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 190 0 1 {name=l53 lab=VDDA}
C {lab_pin.sym} 2680 220 0 0 {name=l54 lab=s3_end}
C {lab_pin.sym} 2720 250 0 1 {name=l55 lab=s4_start}
C {lab_pin.sym} 2720 220 0 1 {name=l56 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 3000 220 0 0 {name=M15 L=1.73 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 190 0 1 {name=l57 lab=s4_end}
C {lab_pin.sym} 2980 220 0 0 {name=l58 lab=s4_start}
C {lab_pin.sym} 3020 250 0 1 {name=l59 lab=VSSA}
C {lab_pin.sym} 3020 220 0 1 {name=l60 lab=VSSA}
T {s4 end, L sets delay} 2960 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 220 0 0 {name=M16 L=1.73 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 190 0 1 {name=l61 lab=VDDA}
C {lab_pin.sym} 3280 220 0 0 {name=l62 lab=s4_start}
C {lab_pin.sym} 3320 250 0 1 {name=l63 lab=s4_end}
C {lab_pin.sym} 3320 220 0 1 {name=l64 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 3600 220 0 0 {name=M17 L=0.77 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 190 0 1 {name=l65 lab=s5_start}
C {lab_pin.sym} 3580 220 0 0 {name=l66 lab=s4_end}
C {lab_pin.sym} 3620 250 0 1 {name=l67 lab=VSSA}
C {lab_pin.sym} 3620 220 0 1 {name=l68 lab=VSSA}
T {s5 start, L sets delay} 3560 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 220 0 0 {name=M18 L=0.77 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 190 0 1 {name=l69 lab=VDDA}
C {lab_pin.sym} 3880 220 0 0 {name=l70 lab=s4_end}
C {lab_pin.sym} 3920 250 0 1 {name=l71 lab=s5_start}
C {lab_pin.sym} 3920 220 0 1 {name=l72 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 4200 220 0 0 {name=M19 L=1.22 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 190 0 1 {name=l73 lab=s5_end}
C {lab_pin.sym} 4180 220 0 0 {name=l74 lab=s5_start}
C {lab_pin.sym} 4220 250 0 1 {name=l75 lab=VSSA}
C {lab_pin.sym} 4220 220 0 1 {name=l76 lab=VSSA}
T {s5 end, L sets delay} 4160 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 220 0 0 {name=M20 L=1.22 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 190 0 1 {name=l77 lab=VDDA}
C {lab_pin.sym} 4480 220 0 0 {name=l78 lab=s5_start}
C {lab_pin.sym} 4520 250 0 1 {name=l79 lab=s5_end}
C {lab_pin.sym} 4520 220 0 1 {name=l80 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 4800 220 0 0 {name=M21 L=2.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 190 0 1 {name=l81 lab=s6_delay1}
C {lab_pin.sym} 4780 220 0 0 {name=l82 lab=s5_end}
C {lab_pin.sym} 4820 250 0 1 {name=l83 lab=VSSA}
C {lab_pin.sym} 4820 220 0 1 {name=l84 lab=VSSA}
T {S5 to S6 gap, first third} 4760 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5100 220 0 0 {name=M22 L=2.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5120 190 0 1 {name=l85 lab=VDDA}
C {lab_pin.sym} 5080 220 0 0 {name=l86 lab=s5_end}
C {lab_pin.sym} 5120 250 0 1 {name=l87 lab=s6_delay1}
C {lab_pin.sym} 5120 220 0 1 {name=l88 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 5400 220 0 0 {name=M23 L=2.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 190 0 1 {name=l89 lab=s6_delay2}
C {lab_pin.sym} 5380 220 0 0 {name=l90 lab=s6_delay1}
C {lab_pin.sym} 5420 250 0 1 {name=l91 lab=VSSA}
C {lab_pin.sym} 5420 220 0 1 {name=l92 lab=VSSA}
T {S5 to S6 gap, second third} 5360 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5700 220 0 0 {name=M24 L=2.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5720 190 0 1 {name=l93 lab=VDDA}
C {lab_pin.sym} 5680 220 0 0 {name=l94 lab=s6_delay1}
C {lab_pin.sym} 5720 250 0 1 {name=l95 lab=s6_delay2}
C {lab_pin.sym} 5720 220 0 1 {name=l96 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 6000 220 0 0 {name=M25 L=2.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6020 190 0 1 {name=l97 lab=s6_start}
C {lab_pin.sym} 5980 220 0 0 {name=l98 lab=s6_delay2}
C {lab_pin.sym} 6020 250 0 1 {name=l99 lab=VSSA}
C {lab_pin.sym} 6020 220 0 1 {name=l100 lab=VSSA}
T {s6 start, L sets delay} 5960 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6300 220 0 0 {name=M26 L=2.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6320 190 0 1 {name=l101 lab=VDDA}
C {lab_pin.sym} 6280 220 0 0 {name=l102 lab=s6_delay2}
C {lab_pin.sym} 6320 250 0 1 {name=l103 lab=s6_start}
C {lab_pin.sym} 6320 220 0 1 {name=l104 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 6600 220 0 0 {name=M27 L=1.18 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6620 190 0 1 {name=l105 lab=s6_end}
C {lab_pin.sym} 6580 220 0 0 {name=l106 lab=s6_start}
C {lab_pin.sym} 6620 250 0 1 {name=l107 lab=VSSA}
C {lab_pin.sym} 6620 220 0 1 {name=l108 lab=VSSA}
T {s6 end, L sets delay} 6560 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6900 220 0 0 {name=M28 L=1.18 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6920 190 0 1 {name=l109 lab=VDDA}
C {lab_pin.sym} 6880 220 0 0 {name=l110 lab=s6_start}
C {lab_pin.sym} 6920 250 0 1 {name=l111 lab=s6_end}
C {lab_pin.sym} 6920 220 0 1 {name=l112 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 7200 220 0 0 {name=M29 L=2.55 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7220 190 0 1 {name=l113 lab=s7_start}
C {lab_pin.sym} 7180 220 0 0 {name=l114 lab=s6_end}
C {lab_pin.sym} 7220 250 0 1 {name=l115 lab=VSSA}
C {lab_pin.sym} 7220 220 0 1 {name=l116 lab=VSSA}
T {s7 start, L sets delay} 7160 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7500 220 0 0 {name=M30 L=2.55 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7520 190 0 1 {name=l117 lab=VDDA}
C {lab_pin.sym} 7480 220 0 0 {name=l118 lab=s6_end}
C {lab_pin.sym} 7520 250 0 1 {name=l119 lab=s7_start}
C {lab_pin.sym} 7520 220 0 1 {name=l120 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 7800 220 0 0 {name=M31 L=1.98 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7820 190 0 1 {name=l121 lab=s7_end}
C {lab_pin.sym} 7780 220 0 0 {name=l122 lab=s7_start}
C {lab_pin.sym} 7820 250 0 1 {name=l123 lab=VSSA}
C {lab_pin.sym} 7820 220 0 1 {name=l124 lab=VSSA}
T {s7 end, L sets delay} 7760 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8100 220 0 0 {name=M32 L=1.98 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8120 190 0 1 {name=l125 lab=VDDA}
C {lab_pin.sym} 8080 220 0 0 {name=l126 lab=s7_start}
C {lab_pin.sym} 8120 250 0 1 {name=l127 lab=s7_end}
C {lab_pin.sym} 8120 220 0 1 {name=l128 lab=VDDA}
T {step pulses, each from a falling and the next rising tap} -80 370 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=M33 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l129 lab=S1}
C {lab_pin.sym} -20 440 0 0 {name=l130 lab=clk_b}
C {lab_pin.sym} 20 470 0 1 {name=l131 lab=VSSA}
C {lab_pin.sym} 20 440 0 1 {name=l132 lab=VSSA}
T {S1, drives two pairsw} -40 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 440 0 0 {name=M34 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 410 0 1 {name=l133 lab=S1}
C {lab_pin.sym} 280 440 0 0 {name=l134 lab=s1_end}
C {lab_pin.sym} 320 470 0 1 {name=l135 lab=VSSA}
C {lab_pin.sym} 320 440 0 1 {name=l136 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 600 440 0 0 {name=M35 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 410 0 1 {name=l137 lab=VDDA}
C {lab_pin.sym} 580 440 0 0 {name=l138 lab=clk_b}
C {lab_pin.sym} 620 470 0 1 {name=l139 lab=s1_mid}
C {lab_pin.sym} 620 440 0 1 {name=l140 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 900 440 0 0 {name=M36 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 410 0 1 {name=l141 lab=s1_mid}
C {lab_pin.sym} 880 440 0 0 {name=l142 lab=s1_end}
C {lab_pin.sym} 920 470 0 1 {name=l143 lab=S1}
C {lab_pin.sym} 920 440 0 1 {name=l144 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 440 0 0 {name=M37 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 410 0 1 {name=l145 lab=S3}
C {lab_pin.sym} 1180 440 0 0 {name=l146 lab=s3_start}
C {lab_pin.sym} 1220 470 0 1 {name=l147 lab=VSSA}
C {lab_pin.sym} 1220 440 0 1 {name=l148 lab=VSSA}
T {S3, drives two pairsw} 1160 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 440 0 0 {name=M38 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 410 0 1 {name=l149 lab=S3}
C {lab_pin.sym} 1480 440 0 0 {name=l150 lab=s3_end}
C {lab_pin.sym} 1520 470 0 1 {name=l151 lab=VSSA}
C {lab_pin.sym} 1520 440 0 1 {name=l152 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1800 440 0 0 {name=M39 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 410 0 1 {name=l153 lab=VDDA}
C {lab_pin.sym} 1780 440 0 0 {name=l154 lab=s3_start}
C {lab_pin.sym} 1820 470 0 1 {name=l155 lab=s3_mid}
C {lab_pin.sym} 1820 440 0 1 {name=l156 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2100 440 0 0 {name=M40 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 410 0 1 {name=l157 lab=s3_mid}
C {lab_pin.sym} 2080 440 0 0 {name=l158 lab=s3_end}
C {lab_pin.sym} 2120 470 0 1 {name=l159 lab=S3}
C {lab_pin.sym} 2120 440 0 1 {name=l160 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2400 440 0 0 {name=M41 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 410 0 1 {name=l161 lab=S4}
C {lab_pin.sym} 2380 440 0 0 {name=l162 lab=s4_start}
C {lab_pin.sym} 2420 470 0 1 {name=l163 lab=VSSA}
C {lab_pin.sym} 2420 440 0 1 {name=l164 lab=VSSA}
T {S4, drives two pairsw} 2360 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 440 0 0 {name=M42 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 410 0 1 {name=l165 lab=S4}
C {lab_pin.sym} 2680 440 0 0 {name=l166 lab=s4_end}
C {lab_pin.sym} 2720 470 0 1 {name=l167 lab=VSSA}
C {lab_pin.sym} 2720 440 0 1 {name=l168 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 3000 440 0 0 {name=M43 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 410 0 1 {name=l169 lab=VDDA}
C {lab_pin.sym} 2980 440 0 0 {name=l170 lab=s4_start}
C {lab_pin.sym} 3020 470 0 1 {name=l171 lab=s4_mid}
C {lab_pin.sym} 3020 440 0 1 {name=l172 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 3300 440 0 0 {name=M44 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 410 0 1 {name=l173 lab=s4_mid}
C {lab_pin.sym} 3280 440 0 0 {name=l174 lab=s4_end}
C {lab_pin.sym} 3320 470 0 1 {name=l175 lab=S4}
C {lab_pin.sym} 3320 440 0 1 {name=l176 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 3600 440 0 0 {name=M45 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 410 0 1 {name=l177 lab=S5}
C {lab_pin.sym} 3580 440 0 0 {name=l178 lab=s5_start}
C {lab_pin.sym} 3620 470 0 1 {name=l179 lab=VSSA}
C {lab_pin.sym} 3620 440 0 1 {name=l180 lab=VSSA}
T {S5, drives two pairsw} 3560 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 440 0 0 {name=M46 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 410 0 1 {name=l181 lab=S5}
C {lab_pin.sym} 3880 440 0 0 {name=l182 lab=s5_end}
C {lab_pin.sym} 3920 470 0 1 {name=l183 lab=VSSA}
C {lab_pin.sym} 3920 440 0 1 {name=l184 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 4200 440 0 0 {name=M47 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 410 0 1 {name=l185 lab=VDDA}
C {lab_pin.sym} 4180 440 0 0 {name=l186 lab=s5_start}
C {lab_pin.sym} 4220 470 0 1 {name=l187 lab=s5_mid}
C {lab_pin.sym} 4220 440 0 1 {name=l188 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 4500 440 0 0 {name=M48 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 410 0 1 {name=l189 lab=s5_mid}
C {lab_pin.sym} 4480 440 0 0 {name=l190 lab=s5_end}
C {lab_pin.sym} 4520 470 0 1 {name=l191 lab=S5}
C {lab_pin.sym} 4520 440 0 1 {name=l192 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 4800 440 0 0 {name=M49 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 410 0 1 {name=l193 lab=S6}
C {lab_pin.sym} 4780 440 0 0 {name=l194 lab=s6_start}
C {lab_pin.sym} 4820 470 0 1 {name=l195 lab=VSSA}
C {lab_pin.sym} 4820 440 0 1 {name=l196 lab=VSSA}
T {S6, drives two pairsw} 4760 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5100 440 0 0 {name=M50 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5120 410 0 1 {name=l197 lab=S6}
C {lab_pin.sym} 5080 440 0 0 {name=l198 lab=s6_end}
C {lab_pin.sym} 5120 470 0 1 {name=l199 lab=VSSA}
C {lab_pin.sym} 5120 440 0 1 {name=l200 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 5400 440 0 0 {name=M51 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 410 0 1 {name=l201 lab=VDDA}
C {lab_pin.sym} 5380 440 0 0 {name=l202 lab=s6_start}
C {lab_pin.sym} 5420 470 0 1 {name=l203 lab=s6_mid}
C {lab_pin.sym} 5420 440 0 1 {name=l204 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 5700 440 0 0 {name=M52 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5720 410 0 1 {name=l205 lab=s6_mid}
C {lab_pin.sym} 5680 440 0 0 {name=l206 lab=s6_end}
C {lab_pin.sym} 5720 470 0 1 {name=l207 lab=S6}
C {lab_pin.sym} 5720 440 0 1 {name=l208 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 6000 440 0 0 {name=M53 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6020 410 0 1 {name=l209 lab=S7}
C {lab_pin.sym} 5980 440 0 0 {name=l210 lab=s7_start}
C {lab_pin.sym} 6020 470 0 1 {name=l211 lab=VSSA}
C {lab_pin.sym} 6020 440 0 1 {name=l212 lab=VSSA}
T {S7, drives two pairsw} 5960 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6300 440 0 0 {name=M54 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6320 410 0 1 {name=l213 lab=S7}
C {lab_pin.sym} 6280 440 0 0 {name=l214 lab=s7_end}
C {lab_pin.sym} 6320 470 0 1 {name=l215 lab=VSSA}
C {lab_pin.sym} 6320 440 0 1 {name=l216 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 6600 440 0 0 {name=M55 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6620 410 0 1 {name=l217 lab=VDDA}
C {lab_pin.sym} 6580 440 0 0 {name=l218 lab=s7_start}
C {lab_pin.sym} 6620 470 0 1 {name=l219 lab=s7_mid}
C {lab_pin.sym} 6620 440 0 1 {name=l220 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 6900 440 0 0 {name=M56 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6920 410 0 1 {name=l221 lab=s7_mid}
C {lab_pin.sym} 6880 440 0 0 {name=l222 lab=s7_end}
C {lab_pin.sym} 6920 470 0 1 {name=l223 lab=S7}
C {lab_pin.sym} 6920 440 0 1 {name=l224 lab=VDDA}
T {strobe and CMFB phases} -80 590 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=M57 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l225 lab=STB}
C {lab_pin.sym} -20 660 0 0 {name=l226 lab=clk_b}
C {lab_pin.sym} 20 690 0 1 {name=l227 lab=VSSA}
C {lab_pin.sym} 20 660 0 1 {name=l228 lab=VSSA}
T {STB, 40 fF of comparators} -40 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 660 0 0 {name=M58 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 630 0 1 {name=l229 lab=STB}
C {lab_pin.sym} 280 660 0 0 {name=l230 lab=stb_start}
C {lab_pin.sym} 320 690 0 1 {name=l231 lab=VSSA}
C {lab_pin.sym} 320 660 0 1 {name=l232 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 600 660 0 0 {name=M59 L=0.15 W=2.52 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 630 0 1 {name=l233 lab=VDDA}
C {lab_pin.sym} 580 660 0 0 {name=l234 lab=clk_b}
C {lab_pin.sym} 620 690 0 1 {name=l235 lab=stb_mid}
C {lab_pin.sym} 620 660 0 1 {name=l236 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 900 660 0 0 {name=M60 L=0.15 W=2.52 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 630 0 1 {name=l237 lab=stb_mid}
C {lab_pin.sym} 880 660 0 0 {name=l238 lab=stb_start}
C {lab_pin.sym} 920 690 0 1 {name=l239 lab=STB}
C {lab_pin.sym} 920 660 0 1 {name=l240 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 660 0 0 {name=M61 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 630 0 1 {name=l241 lab=CM2}
C {lab_pin.sym} 1180 660 0 0 {name=l242 lab=clk_b}
C {lab_pin.sym} 1220 690 0 1 {name=l243 lab=VSSA}
C {lab_pin.sym} 1220 660 0 1 {name=l244 lab=VSSA}
T {CM2 from S5 to CLK fall} 1160 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 660 0 0 {name=M62 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 630 0 1 {name=l245 lab=CM2}
C {lab_pin.sym} 1480 660 0 0 {name=l246 lab=s5_start}
C {lab_pin.sym} 1520 690 0 1 {name=l247 lab=VSSA}
C {lab_pin.sym} 1520 660 0 1 {name=l248 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1800 660 0 0 {name=M63 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 630 0 1 {name=l249 lab=VDDA}
C {lab_pin.sym} 1780 660 0 0 {name=l250 lab=clk_b}
C {lab_pin.sym} 1820 690 0 1 {name=l251 lab=cm2_mid}
C {lab_pin.sym} 1820 660 0 1 {name=l252 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2100 660 0 0 {name=M64 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 630 0 1 {name=l253 lab=cm2_mid}
C {lab_pin.sym} 2080 660 0 0 {name=l254 lab=s5_start}
C {lab_pin.sym} 2120 690 0 1 {name=l255 lab=CM2}
C {lab_pin.sym} 2120 660 0 1 {name=l256 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2400 660 0 0 {name=M65 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 630 0 1 {name=l257 lab=CM2B}
C {lab_pin.sym} 2380 660 0 0 {name=l258 lab=CM2}
C {lab_pin.sym} 2420 690 0 1 {name=l259 lab=VSSA}
C {lab_pin.sym} 2420 660 0 1 {name=l260 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 2700 660 0 0 {name=M66 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 630 0 1 {name=l261 lab=VDDA}
C {lab_pin.sym} 2680 660 0 0 {name=l262 lab=CM2}
C {lab_pin.sym} 2720 690 0 1 {name=l263 lab=CM2B}
C {lab_pin.sym} 2720 660 0 1 {name=l264 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 3000 660 0 0 {name=M67 L=0.8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 630 0 1 {name=l265 lab=cm2_late}
C {lab_pin.sym} 2980 660 0 0 {name=l266 lab=CM2B}
C {lab_pin.sym} 3020 690 0 1 {name=l267 lab=VSSA}
C {lab_pin.sym} 3020 660 0 1 {name=l268 lab=VSSA}
T {non-overlap delay} 2960 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 660 0 0 {name=M68 L=0.8 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 630 0 1 {name=l269 lab=VDDA}
C {lab_pin.sym} 3280 660 0 0 {name=l270 lab=CM2B}
C {lab_pin.sym} 3320 690 0 1 {name=l271 lab=cm2_late}
C {lab_pin.sym} 3320 660 0 1 {name=l272 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 3600 660 0 0 {name=M69 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 630 0 1 {name=l273 lab=CM1}
C {lab_pin.sym} 3580 660 0 0 {name=l274 lab=clk_buf}
C {lab_pin.sym} 3620 690 0 1 {name=l275 lab=VSSA}
C {lab_pin.sym} 3620 660 0 1 {name=l276 lab=VSSA}
T {CM1 while CLK low} 3560 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 660 0 0 {name=M70 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 630 0 1 {name=l277 lab=CM1}
C {lab_pin.sym} 3880 660 0 0 {name=l278 lab=cm2_late}
C {lab_pin.sym} 3920 690 0 1 {name=l279 lab=VSSA}
C {lab_pin.sym} 3920 660 0 1 {name=l280 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 4200 660 0 0 {name=M71 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 630 0 1 {name=l281 lab=VDDA}
C {lab_pin.sym} 4180 660 0 0 {name=l282 lab=clk_buf}
C {lab_pin.sym} 4220 690 0 1 {name=l283 lab=cm1_mid}
C {lab_pin.sym} 4220 660 0 1 {name=l284 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 4500 660 0 0 {name=M72 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 630 0 1 {name=l285 lab=cm1_mid}
C {lab_pin.sym} 4480 660 0 0 {name=l286 lab=cm2_late}
C {lab_pin.sym} 4520 690 0 1 {name=l287 lab=CM1}
C {lab_pin.sym} 4520 660 0 1 {name=l288 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 4800 660 0 0 {name=M73 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 630 0 1 {name=l289 lab=CM1B}
C {lab_pin.sym} 4780 660 0 0 {name=l290 lab=CM1}
C {lab_pin.sym} 4820 690 0 1 {name=l291 lab=VSSA}
C {lab_pin.sym} 4820 660 0 1 {name=l292 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 5100 660 0 0 {name=M74 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5120 630 0 1 {name=l293 lab=VDDA}
C {lab_pin.sym} 5080 660 0 0 {name=l294 lab=CM1}
C {lab_pin.sym} 5120 690 0 1 {name=l295 lab=CM1B}
C {lab_pin.sym} 5120 660 0 1 {name=l296 lab=VDDA}
C {iopin.sym} -400 -960 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -920 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -400 -880 0 0 {name=p3 lab=CLK}
C {opin.sym} -400 -840 0 0 {name=p4 lab=S1}
C {opin.sym} -400 -800 0 0 {name=p5 lab=S3}
C {opin.sym} -400 -760 0 0 {name=p6 lab=S4}
C {opin.sym} -400 -720 0 0 {name=p7 lab=S5}
C {opin.sym} -400 -680 0 0 {name=p8 lab=S6}
C {opin.sym} -400 -640 0 0 {name=p9 lab=S7}
C {opin.sym} -400 -600 0 0 {name=p10 lab=STB}
C {opin.sym} -400 -560 0 0 {name=p11 lab=CM1}
C {opin.sym} -400 -520 0 0 {name=p12 lab=CM1B}
C {opin.sym} -400 -480 0 0 {name=p13 lab=CM2}
C {opin.sym} -400 -440 0 0 {name=p14 lab=CM2B}
