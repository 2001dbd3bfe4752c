v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {xschem/swlatch.sym} 600 220 0 0 {name=xhl}
C {lab_pin.sym} 520 180 0 0 {name=lhlvdda lab=VDDA}
C {lab_pin.sym} 520 260 0 0 {name=lhlvssa lab=VSSA}
C {lab_pin.sym} 520 200 0 0 {name=lhlhi lab=HI}
C {lab_pin.sym} 520 220 0 0 {name=lhls7 lab=S7}
C {lab_pin.sym} 520 240 0 0 {name=lhls7 lab=S7}
C {lab_pin.sym} 680 210 0 1 {name=lhlhl_q lab=hl_q}
C {lab_pin.sym} 680 230 0 1 {name=lhlhl_qb lab=hl_qb}
C {xschem/swlatch.sym} 600 440 0 0 {name=xll}
C {lab_pin.sym} 520 400 0 0 {name=lllvdda lab=VDDA}
C {lab_pin.sym} 520 480 0 0 {name=lllvssa lab=VSSA}
C {lab_pin.sym} 520 420 0 0 {name=llllo lab=LO}
C {lab_pin.sym} 520 440 0 0 {name=llls7 lab=S7}
C {lab_pin.sym} 520 460 0 0 {name=llls7 lab=S7}
C {lab_pin.sym} 680 430 0 1 {name=lllll_q lab=ll_q}
C {lab_pin.sym} 680 450 0 1 {name=lllll_qb lab=ll_qb}
T {HI latch, open while S7 is high} -80 150 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 220 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 190 0 1 {name=l57 lab=HIL}
C {lab_pin.sym} 4180 220 0 0 {name=l58 lab=hl_qb}
C {lab_pin.sym} 4220 250 0 1 {name=l59 lab=VSSA}
C {lab_pin.sym} 4220 220 0 1 {name=l60 lab=VSSA}
T {output buffer} 4160 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 220 0 0 {name=M16 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 190 0 1 {name=l61 lab=VDDA}
C {lab_pin.sym} 4480 220 0 0 {name=l62 lab=hl_qb}
C {lab_pin.sym} 4520 250 0 1 {name=l63 lab=HIL}
C {lab_pin.sym} 4520 220 0 1 {name=l64 lab=VDDA}
T {drives both pairsw} 4460 265 0 0 0.2 0.2 {}
T {LO latch, open while S7 is high} -80 370 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 440 0 0 {name=M115 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 410 0 1 {name=l257 lab=LOL}
C {lab_pin.sym} 4180 440 0 0 {name=l258 lab=ll_qb}
C {lab_pin.sym} 4220 470 0 1 {name=l259 lab=VSSA}
C {lab_pin.sym} 4220 440 0 1 {name=l260 lab=VSSA}
T {output buffer} 4160 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 440 0 0 {name=M116 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 410 0 1 {name=l261 lab=VDDA}
C {lab_pin.sym} 4480 440 0 0 {name=l262 lab=ll_qb}
C {lab_pin.sym} 4520 470 0 1 {name=l263 lab=LOL}
C {lab_pin.sym} 4520 440 0 1 {name=l264 lab=VDDA}
T {drives both pairsw} 4460 485 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=S7}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=HI}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=LO}
C {opin.sym} -400 -200 0 0 {name=p6 lab=HIL}
C {opin.sym} -400 -160 0 0 {name=p7 lab=LOL}
