v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reset latch, set at S4, reset at S3} -80 150 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l57 lab=wr_b}
C {lab_pin.sym} -20 220 0 0 {name=l58 lab=WR}
C {lab_pin.sym} 20 250 0 1 {name=l59 lab=VSSA}
C {lab_pin.sym} 20 220 0 1 {name=l60 lab=VSSA}
T {W complement} -40 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 220 0 0 {name=M16 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 190 0 1 {name=l61 lab=VDDA}
C {lab_pin.sym} 280 220 0 0 {name=l62 lab=WR}
C {lab_pin.sym} 320 250 0 1 {name=l63 lab=wr_b}
C {lab_pin.sym} 320 220 0 1 {name=l64 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 600 220 0 0 {name=M17 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 190 0 1 {name=l65 lab=rs_qb}
C {lab_pin.sym} 580 220 0 0 {name=l66 lab=WR}
C {lab_pin.sym} 620 250 0 1 {name=l67 lab=rs_set_n}
C {lab_pin.sym} 620 220 0 1 {name=l68 lab=VSSA}
T {set side, W and step, 1.26 beats keeper} 560 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 220 0 0 {name=M18 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 190 0 1 {name=l69 lab=rs_set_n}
C {lab_pin.sym} 880 220 0 0 {name=l70 lab=S4}
C {lab_pin.sym} 920 250 0 1 {name=l71 lab=VSSA}
C {lab_pin.sym} 920 220 0 1 {name=l72 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 220 0 0 {name=M19 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 190 0 1 {name=l73 lab=rs_qb}
C {lab_pin.sym} 1180 220 0 0 {name=l74 lab=rs_q}
C {lab_pin.sym} 1220 250 0 1 {name=l75 lab=VSSA}
C {lab_pin.sym} 1220 220 0 1 {name=l76 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1500 220 0 0 {name=M20 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 190 0 1 {name=l77 lab=VDDA}
C {lab_pin.sym} 1480 220 0 0 {name=l78 lab=WR}
C {lab_pin.sym} 1520 250 0 1 {name=l79 lab=rs_set_p}
C {lab_pin.sym} 1520 220 0 1 {name=l80 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1800 220 0 0 {name=M21 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 190 0 1 {name=l81 lab=VDDA}
C {lab_pin.sym} 1780 220 0 0 {name=l82 lab=S4}
C {lab_pin.sym} 1820 250 0 1 {name=l83 lab=rs_set_p}
C {lab_pin.sym} 1820 220 0 1 {name=l84 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2100 220 0 0 {name=M22 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 190 0 1 {name=l85 lab=rs_set_p}
C {lab_pin.sym} 2080 220 0 0 {name=l86 lab=rs_q}
C {lab_pin.sym} 2120 250 0 1 {name=l87 lab=rs_qb}
C {lab_pin.sym} 2120 220 0 1 {name=l88 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2400 220 0 0 {name=M23 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 190 0 1 {name=l89 lab=rs_q}
C {lab_pin.sym} 2380 220 0 0 {name=l90 lab=wr_b}
C {lab_pin.sym} 2420 250 0 1 {name=l91 lab=rs_reset_n}
C {lab_pin.sym} 2420 220 0 1 {name=l92 lab=VSSA}
T {reset side, W low and step, 1.26 beats keeper} 2360 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 220 0 0 {name=M24 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 190 0 1 {name=l93 lab=rs_reset_n}
C {lab_pin.sym} 2680 220 0 0 {name=l94 lab=S3}
C {lab_pin.sym} 2720 250 0 1 {name=l95 lab=VSSA}
C {lab_pin.sym} 2720 220 0 1 {name=l96 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 3000 220 0 0 {name=M25 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 190 0 1 {name=l97 lab=rs_q}
C {lab_pin.sym} 2980 220 0 0 {name=l98 lab=rs_qb}
C {lab_pin.sym} 3020 250 0 1 {name=l99 lab=VSSA}
C {lab_pin.sym} 3020 220 0 1 {name=l100 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 3300 220 0 0 {name=M26 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 190 0 1 {name=l101 lab=VDDA}
C {lab_pin.sym} 3280 220 0 0 {name=l102 lab=wr_b}
C {lab_pin.sym} 3320 250 0 1 {name=l103 lab=rs_reset_p}
C {lab_pin.sym} 3320 220 0 1 {name=l104 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 3600 220 0 0 {name=M27 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 190 0 1 {name=l105 lab=VDDA}
C {lab_pin.sym} 3580 220 0 0 {name=l106 lab=S3}
C {lab_pin.sym} 3620 250 0 1 {name=l107 lab=rs_reset_p}
C {lab_pin.sym} 3620 220 0 1 {name=l108 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 3900 220 0 0 {name=M28 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 190 0 1 {name=l109 lab=rs_reset_p}
C {lab_pin.sym} 3880 220 0 0 {name=l110 lab=rs_qb}
C {lab_pin.sym} 3920 250 0 1 {name=l111 lab=rs_q}
C {lab_pin.sym} 3920 220 0 1 {name=l112 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 4200 220 0 0 {name=M29 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 190 0 1 {name=l113 lab=rs_n}
C {lab_pin.sym} 4180 220 0 0 {name=l114 lab=rs_qb}
C {lab_pin.sym} 4220 250 0 1 {name=l115 lab=VSSA}
C {lab_pin.sym} 4220 220 0 1 {name=l116 lab=VSSA}
T {nMOS gate driver} 4160 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 220 0 0 {name=M30 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 190 0 1 {name=l117 lab=VDDA}
C {lab_pin.sym} 4480 220 0 0 {name=l118 lab=rs_qb}
C {lab_pin.sym} 4520 250 0 1 {name=l119 lab=rs_n}
C {lab_pin.sym} 4520 220 0 1 {name=l120 lab=VDDA}
T {sized for 30 fF} 4460 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 220 0 0 {name=M31 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 190 0 1 {name=l121 lab=rs_p}
C {lab_pin.sym} 4780 220 0 0 {name=l122 lab=rs_q}
C {lab_pin.sym} 4820 250 0 1 {name=l123 lab=VSSA}
C {lab_pin.sym} 4820 220 0 1 {name=l124 lab=VSSA}
T {pMOS gate driver} 4760 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5100 220 0 0 {name=M32 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5120 190 0 1 {name=l125 lab=VDDA}
C {lab_pin.sym} 5080 220 0 0 {name=l126 lab=rs_q}
C {lab_pin.sym} 5120 250 0 1 {name=l127 lab=rs_p}
C {lab_pin.sym} 5120 220 0 1 {name=l128 lab=VDDA}
T {sized for 110 fF} 5060 265 0 0 0.2 0.2 {}
T {unity-feedback switches, OUT to opposite IN} -80 1690 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1760 0 0 {name=M129 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1730 0 1 {name=l513 lab=OUTP}
C {lab_pin.sym} -20 1760 0 0 {name=l514 lab=rs_n}
C {lab_pin.sym} 20 1790 0 1 {name=l515 lab=INN}
C {lab_pin.sym} 20 1760 0 1 {name=l516 lab=VSSA}
T {as the TI switches of pairsw} -40 1805 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1760 0 0 {name=M130 L=0.35 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1730 0 1 {name=l517 lab=INN}
C {lab_pin.sym} 280 1760 0 0 {name=l518 lab=rs_p}
C {lab_pin.sym} 320 1790 0 1 {name=l519 lab=OUTP}
C {lab_pin.sym} 320 1760 0 1 {name=l520 lab=VDDA}
T {covers the upper half} 260 1805 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1760 0 0 {name=M131 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1730 0 1 {name=l521 lab=OUTN}
C {lab_pin.sym} 580 1760 0 0 {name=l522 lab=rs_n}
C {lab_pin.sym} 620 1790 0 1 {name=l523 lab=INP}
C {lab_pin.sym} 620 1760 0 1 {name=l524 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1760 0 0 {name=M132 L=0.35 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 1730 0 1 {name=l525 lab=INP}
C {lab_pin.sym} 880 1760 0 0 {name=l526 lab=rs_p}
C {lab_pin.sym} 920 1790 0 1 {name=l527 lab=OUTN}
C {lab_pin.sym} 920 1760 0 1 {name=l528 lab=VDDA}
C {iopin.sym} -400 -640 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -600 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=WR}
C {ipin.sym} -400 -520 0 0 {name=p4 lab=S3}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=S4}
C {iopin.sym} -400 -440 0 0 {name=p6 lab=INP}
C {iopin.sym} -400 -400 0 0 {name=p7 lab=INN}
C {iopin.sym} -400 -360 0 0 {name=p8 lab=OUTP}
C {iopin.sym} -400 -320 0 0 {name=p9 lab=OUTN}
C {sky130_fd_pr/nfet_01v8.sym} 5400 220 0 0 {name=M33 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 190 0 1 {name=lcM331 lab=rs_set_n}
C {lab_pin.sym} 5380 220 0 0 {name=lcM332 lab=wr_b}
C {lab_pin.sym} 5420 250 0 1 {name=lcM333 lab=VSSA}
C {lab_pin.sym} 5420 220 0 1 {name=lcM334 lab=VSSA}
T {holds the idle set node at ground} 5360 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5700 220 0 0 {name=M34 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5720 190 0 1 {name=lcM341 lab=rs_reset_n}
C {lab_pin.sym} 5680 220 0 0 {name=lcM342 lab=WR}
C {lab_pin.sym} 5720 250 0 1 {name=lcM343 lab=VSSA}
C {lab_pin.sym} 5720 220 0 1 {name=lcM344 lab=VSSA}
T {holds the idle reset node at ground} 5660 265 0 0 0.2 0.2 {}
T {keeper, L 1, cannot flip the pair in one step} 1160 265 0 0 0.2 0.2 {}
T {keeper, L 1, cannot flip the pair in one step} 2960 265 0 0 0.2 0.2 {}
