v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {xschem/swlatch.sym} 600 220 0 0 {name=xrs}
C {lab_pin.sym} 520 180 0 0 {name=lrsvdda lab=VDDA}
C {lab_pin.sym} 520 260 0 0 {name=lrsvssa lab=VSSA}
C {lab_pin.sym} 520 200 0 0 {name=lrswr lab=WR}
C {lab_pin.sym} 520 220 0 0 {name=lrss4 lab=S4}
C {lab_pin.sym} 520 240 0 0 {name=lrss3 lab=S3}
C {lab_pin.sym} 680 210 0 1 {name=lrsrs_q lab=rs_q}
C {lab_pin.sym} 680 230 0 1 {name=lrsrs_qb lab=rs_qb}
T {reset latch, set at S4, reset at S3} -80 150 0 0 0.35 0.35 {}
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
