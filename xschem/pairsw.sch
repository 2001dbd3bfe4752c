v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {xschem/swlatch.sym} 600 0 0 0 {name=xtc}
C {lab_pin.sym} 520 -40 0 0 {name=ltcvdda lab=VDDA}
C {lab_pin.sym} 520 40 0 0 {name=ltcvssa lab=VSSA}
C {lab_pin.sym} 520 -20 0 0 {name=ltcwtc lab=WTC}
C {lab_pin.sym} 520 0 0 0 {name=ltcs5 lab=S5}
C {lab_pin.sym} 520 20 0 0 {name=ltcs1 lab=S1}
C {lab_pin.sym} 680 -10 0 1 {name=ltctc_q lab=tc_q}
C {lab_pin.sym} 680 10 0 1 {name=ltctc_qb lab=tc_qb}
C {xschem/swlatch.sym} 600 220 0 0 {name=xti}
C {lab_pin.sym} 520 180 0 0 {name=ltivdda lab=VDDA}
C {lab_pin.sym} 520 260 0 0 {name=ltivssa lab=VSSA}
C {lab_pin.sym} 520 200 0 0 {name=ltiwti lab=WTI}
C {lab_pin.sym} 520 220 0 0 {name=ltis5 lab=S5}
C {lab_pin.sym} 520 240 0 0 {name=ltis3 lab=S3}
C {lab_pin.sym} 680 210 0 1 {name=ltiti_q lab=ti_q}
C {lab_pin.sym} 680 230 0 1 {name=ltiti_qb lab=ti_qb}
C {xschem/swlatch.sym} 600 440 0 0 {name=xfo}
C {lab_pin.sym} 520 400 0 0 {name=lfovdda lab=VDDA}
C {lab_pin.sym} 520 480 0 0 {name=lfovssa lab=VSSA}
C {lab_pin.sym} 520 420 0 0 {name=lfowfo lab=WFO}
C {lab_pin.sym} 520 440 0 0 {name=lfos4 lab=S4}
C {lab_pin.sym} 520 460 0 0 {name=lfos4 lab=S4}
C {lab_pin.sym} 680 430 0 1 {name=lfofo_q lab=fo_q}
C {lab_pin.sym} 680 450 0 1 {name=lfofo_qb lab=fo_qb}
C {xschem/swlatch.sym} 600 660 0 0 {name=xso}
C {lab_pin.sym} 520 620 0 0 {name=lsovdda lab=VDDA}
C {lab_pin.sym} 520 700 0 0 {name=lsovssa lab=VSSA}
C {lab_pin.sym} 520 640 0 0 {name=lsowso lab=WSO}
C {lab_pin.sym} 520 660 0 0 {name=lsos5 lab=S5}
C {lab_pin.sym} 520 680 0 0 {name=lsos4 lab=S4}
C {lab_pin.sym} 680 650 0 1 {name=lsoso_q lab=so_q}
C {lab_pin.sym} 680 670 0 1 {name=lsoso_qb lab=so_qb}
C {xschem/swlatch.sym} 600 880 0 0 {name=xvi}
C {lab_pin.sym} 520 840 0 0 {name=lvivdda lab=VDDA}
C {lab_pin.sym} 520 920 0 0 {name=lvivssa lab=VSSA}
C {lab_pin.sym} 520 860 0 0 {name=lviwvi lab=WVI}
C {lab_pin.sym} 520 880 0 0 {name=lvis5 lab=S5}
C {lab_pin.sym} 520 900 0 0 {name=lvis3 lab=S3}
C {lab_pin.sym} 680 870 0 1 {name=lvivi_q lab=vi_q}
C {lab_pin.sym} 680 890 0 1 {name=lvivi_qb lab=vi_qb}
C {xschem/swlatch.sym} 600 1100 0 0 {name=xamp}
C {lab_pin.sym} 520 1060 0 0 {name=lampvdda lab=VDDA}
C {lab_pin.sym} 520 1140 0 0 {name=lampvssa lab=VSSA}
C {lab_pin.sym} 520 1080 0 0 {name=lampwamp lab=WAMP}
C {lab_pin.sym} 520 1100 0 0 {name=lamps7 lab=S7}
C {lab_pin.sym} 520 1120 0 0 {name=lamps4 lab=S4}
C {lab_pin.sym} 680 1090 0 1 {name=lampamp_q lab=amp_q}
C {lab_pin.sym} 680 1110 0 1 {name=lampamp_qb lab=amp_qb}
T {TC latch, set at S5, reset at S1} -80 -70 0 0 0.35 0.35 {}
T {TI latch, set at S5, reset at S3} -80 150 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 220 0 0 {name=M31 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 190 0 1 {name=l121 lab=ti_n}
C {lab_pin.sym} 4180 220 0 0 {name=l122 lab=ti_qb}
C {lab_pin.sym} 4220 250 0 1 {name=l123 lab=VSSA}
C {lab_pin.sym} 4220 220 0 1 {name=l124 lab=VSSA}
T {weak pull-down, TI opens over 1.5 ns} 4160 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 220 0 0 {name=M32 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 190 0 1 {name=l125 lab=VDDA}
C {lab_pin.sym} 4480 220 0 0 {name=l126 lab=ti_qb}
C {lab_pin.sym} 4520 250 0 1 {name=l127 lab=ti_n}
C {lab_pin.sym} 4520 220 0 1 {name=l128 lab=VDDA}
T {sized for 30 fF} 4460 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 220 0 0 {name=M33 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 190 0 1 {name=l129 lab=ti_p}
C {lab_pin.sym} 4780 220 0 0 {name=l130 lab=ti_q}
C {lab_pin.sym} 4820 250 0 1 {name=l131 lab=VSSA}
C {lab_pin.sym} 4820 220 0 1 {name=l132 lab=VSSA}
T {pMOS gate driver} 4760 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5100 220 0 0 {name=M34 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5120 190 0 1 {name=l133 lab=VDDA}
C {lab_pin.sym} 5080 220 0 0 {name=l134 lab=ti_q}
C {lab_pin.sym} 5120 250 0 1 {name=l135 lab=ti_p}
C {lab_pin.sym} 5120 220 0 1 {name=l136 lab=VDDA}
T {weak pull-up, TI opens over 1.5 ns} 5060 265 0 0 0.2 0.2 {}
T {FO latch, set at S4, reset at S4} -80 370 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 440 0 0 {name=M51 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 410 0 1 {name=l201 lab=fo_n}
C {lab_pin.sym} 4180 440 0 0 {name=l202 lab=fo_qb}
C {lab_pin.sym} 4220 470 0 1 {name=l203 lab=VSSA}
C {lab_pin.sym} 4220 440 0 1 {name=l204 lab=VSSA}
T {nMOS gate driver} 4160 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 440 0 0 {name=M52 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 410 0 1 {name=l205 lab=VDDA}
C {lab_pin.sym} 4480 440 0 0 {name=l206 lab=fo_qb}
C {lab_pin.sym} 4520 470 0 1 {name=l207 lab=fo_n}
C {lab_pin.sym} 4520 440 0 1 {name=l208 lab=VDDA}
T {sized for 30 fF} 4460 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 440 0 0 {name=M53 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 410 0 1 {name=l209 lab=fo_p}
C {lab_pin.sym} 4780 440 0 0 {name=l210 lab=fo_q}
C {lab_pin.sym} 4820 470 0 1 {name=l211 lab=VSSA}
C {lab_pin.sym} 4820 440 0 1 {name=l212 lab=VSSA}
T {pMOS gate driver} 4760 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5100 440 0 0 {name=M54 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5120 410 0 1 {name=l213 lab=VDDA}
C {lab_pin.sym} 5080 440 0 0 {name=l214 lab=fo_q}
C {lab_pin.sym} 5120 470 0 1 {name=l215 lab=fo_p}
C {lab_pin.sym} 5120 440 0 1 {name=l216 lab=VDDA}
T {sized for 110 fF} 5060 485 0 0 0.2 0.2 {}
T {SO latch, set at S5, reset at S4} -80 590 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 660 0 0 {name=M71 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 630 0 1 {name=l281 lab=so_n}
C {lab_pin.sym} 4180 660 0 0 {name=l282 lab=so_qb}
C {lab_pin.sym} 4220 690 0 1 {name=l283 lab=VSSA}
C {lab_pin.sym} 4220 660 0 1 {name=l284 lab=VSSA}
T {nMOS gate driver} 4160 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 660 0 0 {name=M72 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 630 0 1 {name=l285 lab=VDDA}
C {lab_pin.sym} 4480 660 0 0 {name=l286 lab=so_qb}
C {lab_pin.sym} 4520 690 0 1 {name=l287 lab=so_n}
C {lab_pin.sym} 4520 660 0 1 {name=l288 lab=VDDA}
T {sized for 30 fF} 4460 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 660 0 0 {name=M73 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 630 0 1 {name=l289 lab=so_p}
C {lab_pin.sym} 4780 660 0 0 {name=l290 lab=so_q}
C {lab_pin.sym} 4820 690 0 1 {name=l291 lab=VSSA}
C {lab_pin.sym} 4820 660 0 1 {name=l292 lab=VSSA}
T {pMOS gate driver} 4760 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5100 660 0 0 {name=M74 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5120 630 0 1 {name=l293 lab=VDDA}
C {lab_pin.sym} 5080 660 0 0 {name=l294 lab=so_q}
C {lab_pin.sym} 5120 690 0 1 {name=l295 lab=so_p}
C {lab_pin.sym} 5120 660 0 1 {name=l296 lab=VDDA}
T {sized for 110 fF} 5060 705 0 0 0.2 0.2 {}
T {VI latch, set at S5, reset at S3} -80 810 0 0 0.35 0.35 {}
T {AMP latch, set at S7, reset at S4} -80 1030 0 0 0.35 0.35 {}
T {DAC decode, gated by AMP} -80 1250 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1320 0 0 {name=M109 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l433 lab=hi_b}
C {lab_pin.sym} -20 1320 0 0 {name=l434 lab=HI}
C {lab_pin.sym} 20 1350 0 1 {name=l435 lab=VSSA}
C {lab_pin.sym} 20 1320 0 1 {name=l436 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 300 1320 0 0 {name=M110 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1290 0 1 {name=l437 lab=VDDA}
C {lab_pin.sym} 280 1320 0 0 {name=l438 lab=HI}
C {lab_pin.sym} 320 1350 0 1 {name=l439 lab=hi_b}
C {lab_pin.sym} 320 1320 0 1 {name=l440 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 600 1320 0 0 {name=M111 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1290 0 1 {name=l441 lab=lo_b}
C {lab_pin.sym} 580 1320 0 0 {name=l442 lab=LO}
C {lab_pin.sym} 620 1350 0 1 {name=l443 lab=VSSA}
C {lab_pin.sym} 620 1320 0 1 {name=l444 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 900 1320 0 0 {name=M112 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1290 0 1 {name=l445 lab=VDDA}
C {lab_pin.sym} 880 1320 0 0 {name=l446 lab=LO}
C {lab_pin.sym} 920 1350 0 1 {name=l447 lab=lo_b}
C {lab_pin.sym} 920 1320 0 1 {name=l448 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1320 0 0 {name=M113 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1290 0 1 {name=l449 lab=dp_b}
C {lab_pin.sym} 1180 1320 0 0 {name=l450 lab=amp_q}
C {lab_pin.sym} 1220 1350 0 1 {name=l451 lab=dp_m1}
C {lab_pin.sym} 1220 1320 0 1 {name=l452 lab=VSSA}
T {d = +1} 1160 1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1320 0 0 {name=M114 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1290 0 1 {name=l453 lab=dp_m1}
C {lab_pin.sym} 1480 1320 0 0 {name=l454 lab=HI}
C {lab_pin.sym} 1520 1350 0 1 {name=l455 lab=dp_m2}
C {lab_pin.sym} 1520 1320 0 1 {name=l456 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1320 0 0 {name=M115 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1290 0 1 {name=l457 lab=dp_m2}
C {lab_pin.sym} 1780 1320 0 0 {name=l458 lab=lo_b}
C {lab_pin.sym} 1820 1350 0 1 {name=l459 lab=VSSA}
C {lab_pin.sym} 1820 1320 0 1 {name=l460 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1320 0 0 {name=M116 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1290 0 1 {name=l461 lab=VDDA}
C {lab_pin.sym} 2080 1320 0 0 {name=l462 lab=amp_q}
C {lab_pin.sym} 2120 1350 0 1 {name=l463 lab=dp_b}
C {lab_pin.sym} 2120 1320 0 1 {name=l464 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1320 0 0 {name=M117 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1290 0 1 {name=l465 lab=VDDA}
C {lab_pin.sym} 2380 1320 0 0 {name=l466 lab=HI}
C {lab_pin.sym} 2420 1350 0 1 {name=l467 lab=dp_b}
C {lab_pin.sym} 2420 1320 0 1 {name=l468 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2700 1320 0 0 {name=M118 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 1290 0 1 {name=l469 lab=VDDA}
C {lab_pin.sym} 2680 1320 0 0 {name=l470 lab=lo_b}
C {lab_pin.sym} 2720 1350 0 1 {name=l471 lab=dp_b}
C {lab_pin.sym} 2720 1320 0 1 {name=l472 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1320 0 0 {name=M119 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1290 0 1 {name=l473 lab=dp}
C {lab_pin.sym} 2980 1320 0 0 {name=l474 lab=dp_b}
C {lab_pin.sym} 3020 1350 0 1 {name=l475 lab=VSSA}
C {lab_pin.sym} 3020 1320 0 1 {name=l476 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 3300 1320 0 0 {name=M120 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 1290 0 1 {name=l477 lab=VDDA}
C {lab_pin.sym} 3280 1320 0 0 {name=l478 lab=dp_b}
C {lab_pin.sym} 3320 1350 0 1 {name=l479 lab=dp}
C {lab_pin.sym} 3320 1320 0 1 {name=l480 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1320 0 0 {name=M121 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 1290 0 1 {name=l481 lab=dn_b}
C {lab_pin.sym} 3580 1320 0 0 {name=l482 lab=amp_q}
C {lab_pin.sym} 3620 1350 0 1 {name=l483 lab=dn_m1}
C {lab_pin.sym} 3620 1320 0 1 {name=l484 lab=VSSA}
T {d = -1} 3560 1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 1320 0 0 {name=M122 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 1290 0 1 {name=l485 lab=dn_m1}
C {lab_pin.sym} 3880 1320 0 0 {name=l486 lab=LO}
C {lab_pin.sym} 3920 1350 0 1 {name=l487 lab=dn_m2}
C {lab_pin.sym} 3920 1320 0 1 {name=l488 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 4200 1320 0 0 {name=M123 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 1290 0 1 {name=l489 lab=dn_m2}
C {lab_pin.sym} 4180 1320 0 0 {name=l490 lab=hi_b}
C {lab_pin.sym} 4220 1350 0 1 {name=l491 lab=VSSA}
C {lab_pin.sym} 4220 1320 0 1 {name=l492 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 4500 1320 0 0 {name=M124 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 1290 0 1 {name=l493 lab=VDDA}
C {lab_pin.sym} 4480 1320 0 0 {name=l494 lab=amp_q}
C {lab_pin.sym} 4520 1350 0 1 {name=l495 lab=dn_b}
C {lab_pin.sym} 4520 1320 0 1 {name=l496 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 4800 1320 0 0 {name=M125 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 1290 0 1 {name=l497 lab=VDDA}
C {lab_pin.sym} 4780 1320 0 0 {name=l498 lab=LO}
C {lab_pin.sym} 4820 1350 0 1 {name=l499 lab=dn_b}
C {lab_pin.sym} 4820 1320 0 1 {name=l500 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 5100 1320 0 0 {name=M126 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5120 1290 0 1 {name=l501 lab=VDDA}
C {lab_pin.sym} 5080 1320 0 0 {name=l502 lab=hi_b}
C {lab_pin.sym} 5120 1350 0 1 {name=l503 lab=dn_b}
C {lab_pin.sym} 5120 1320 0 1 {name=l504 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 5400 1320 0 0 {name=M127 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 1290 0 1 {name=l505 lab=dn}
C {lab_pin.sym} 5380 1320 0 0 {name=l506 lab=dn_b}
C {lab_pin.sym} 5420 1350 0 1 {name=l507 lab=VSSA}
C {lab_pin.sym} 5420 1320 0 1 {name=l508 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 5700 1320 0 0 {name=M128 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5720 1290 0 1 {name=l509 lab=VDDA}
C {lab_pin.sym} 5680 1320 0 0 {name=l510 lab=dn_b}
C {lab_pin.sym} 5720 1350 0 1 {name=l511 lab=dn}
C {lab_pin.sym} 5720 1320 0 1 {name=l512 lab=VDDA}
T {DZ = AMP and (HI xnor LO)} -80 1470 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1540 0 0 {name=M129 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1510 0 1 {name=l513 lab=dz}
C {lab_pin.sym} -20 1540 0 0 {name=l514 lab=amp_qb}
C {lab_pin.sym} 20 1570 0 1 {name=l515 lab=VSSA}
C {lab_pin.sym} 20 1540 0 1 {name=l516 lab=VSSA}
T {AMP off clears DZ} -40 1585 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1540 0 0 {name=M130 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1510 0 1 {name=l517 lab=dz}
C {lab_pin.sym} 280 1540 0 0 {name=l518 lab=HI}
C {lab_pin.sym} 320 1570 0 1 {name=l519 lab=dz_m1}
C {lab_pin.sym} 320 1540 0 1 {name=l520 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 600 1540 0 0 {name=M131 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1510 0 1 {name=l521 lab=dz_m1}
C {lab_pin.sym} 580 1540 0 0 {name=l522 lab=lo_b}
C {lab_pin.sym} 620 1570 0 1 {name=l523 lab=VSSA}
C {lab_pin.sym} 620 1540 0 1 {name=l524 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 900 1540 0 0 {name=M132 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1510 0 1 {name=l525 lab=dz}
C {lab_pin.sym} 880 1540 0 0 {name=l526 lab=LO}
C {lab_pin.sym} 920 1570 0 1 {name=l527 lab=dz_m2}
C {lab_pin.sym} 920 1540 0 1 {name=l528 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1540 0 0 {name=M133 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1510 0 1 {name=l529 lab=dz_m2}
C {lab_pin.sym} 1180 1540 0 0 {name=l530 lab=hi_b}
C {lab_pin.sym} 1220 1570 0 1 {name=l531 lab=VSSA}
C {lab_pin.sym} 1220 1540 0 1 {name=l532 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1540 0 0 {name=M134 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1510 0 1 {name=l533 lab=VDDA}
C {lab_pin.sym} 1480 1540 0 0 {name=l534 lab=amp_qb}
C {lab_pin.sym} 1520 1570 0 1 {name=l535 lab=dz_p1}
C {lab_pin.sym} 1520 1540 0 1 {name=l536 lab=VDDA}
T {three-high stack, widened} 1460 1585 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1540 0 0 {name=M135 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1510 0 1 {name=l537 lab=dz_p1}
C {lab_pin.sym} 1780 1540 0 0 {name=l538 lab=HI}
C {lab_pin.sym} 1820 1570 0 1 {name=l539 lab=dz_p2}
C {lab_pin.sym} 1820 1540 0 1 {name=l540 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1540 0 0 {name=M136 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1510 0 1 {name=l541 lab=dz_p1}
C {lab_pin.sym} 2080 1540 0 0 {name=l542 lab=lo_b}
C {lab_pin.sym} 2120 1570 0 1 {name=l543 lab=dz_p2}
C {lab_pin.sym} 2120 1540 0 1 {name=l544 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1540 0 0 {name=M137 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1510 0 1 {name=l545 lab=dz_p2}
C {lab_pin.sym} 2380 1540 0 0 {name=l546 lab=LO}
C {lab_pin.sym} 2420 1570 0 1 {name=l547 lab=dz}
C {lab_pin.sym} 2420 1540 0 1 {name=l548 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2700 1540 0 0 {name=M138 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 1510 0 1 {name=l549 lab=dz_p2}
C {lab_pin.sym} 2680 1540 0 0 {name=l550 lab=hi_b}
C {lab_pin.sym} 2720 1570 0 1 {name=l551 lab=dz}
C {lab_pin.sym} 2720 1540 0 1 {name=l552 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1540 0 0 {name=M139 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1510 0 1 {name=l553 lab=dz_b}
C {lab_pin.sym} 2980 1540 0 0 {name=l554 lab=dz}
C {lab_pin.sym} 3020 1570 0 1 {name=l555 lab=VSSA}
C {lab_pin.sym} 3020 1540 0 1 {name=l556 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 3300 1540 0 0 {name=M140 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 1510 0 1 {name=l557 lab=VDDA}
C {lab_pin.sym} 3280 1540 0 0 {name=l558 lab=dz}
C {lab_pin.sym} 3320 1570 0 1 {name=l559 lab=dz_b}
C {lab_pin.sym} 3320 1540 0 1 {name=l560 lab=VDDA}
T {loop switches TI, FO, SO} -80 1690 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1760 0 0 {name=M141 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1730 0 1 {name=l561 lab=TP}
C {lab_pin.sym} -20 1760 0 0 {name=l562 lab=ti_n}
C {lab_pin.sym} 20 1790 0 1 {name=l563 lab=INN}
C {lab_pin.sym} 20 1760 0 1 {name=l564 lab=VSSA}
T {1.6 kohm at ss_cold} -40 1805 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1760 0 0 {name=M142 L=0.35 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1730 0 1 {name=l565 lab=INN}
C {lab_pin.sym} 280 1760 0 0 {name=l566 lab=ti_p}
C {lab_pin.sym} 320 1790 0 1 {name=l567 lab=TP}
C {lab_pin.sym} 320 1760 0 1 {name=l568 lab=VDDA}
T {covers 0.85 V to 1.2 V} 260 1805 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1760 0 0 {name=M143 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1730 0 1 {name=l569 lab=TN}
C {lab_pin.sym} 580 1760 0 0 {name=l570 lab=ti_n}
C {lab_pin.sym} 620 1790 0 1 {name=l571 lab=INP}
C {lab_pin.sym} 620 1760 0 1 {name=l572 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1760 0 0 {name=M144 L=0.35 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 1730 0 1 {name=l573 lab=INP}
C {lab_pin.sym} 880 1760 0 0 {name=l574 lab=ti_p}
C {lab_pin.sym} 920 1790 0 1 {name=l575 lab=TN}
C {lab_pin.sym} 920 1760 0 1 {name=l576 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1760 0 0 {name=M145 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1730 0 1 {name=l577 lab=FP}
C {lab_pin.sym} 1180 1760 0 0 {name=l578 lab=fo_n}
C {lab_pin.sym} 1220 1790 0 1 {name=l579 lab=OUTP}
C {lab_pin.sym} 1220 1760 0 1 {name=l580 lab=VSSA}
T {same as TI} 1160 1805 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1760 0 0 {name=M146 L=0.35 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 1730 0 1 {name=l581 lab=OUTP}
C {lab_pin.sym} 1480 1760 0 0 {name=l582 lab=fo_p}
C {lab_pin.sym} 1520 1790 0 1 {name=l583 lab=FP}
C {lab_pin.sym} 1520 1760 0 1 {name=l584 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1760 0 0 {name=M147 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1730 0 1 {name=l585 lab=FN}
C {lab_pin.sym} 1780 1760 0 0 {name=l586 lab=fo_n}
C {lab_pin.sym} 1820 1790 0 1 {name=l587 lab=OUTN}
C {lab_pin.sym} 1820 1760 0 1 {name=l588 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1760 0 0 {name=M148 L=0.35 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 1730 0 1 {name=l589 lab=OUTN}
C {lab_pin.sym} 2080 1760 0 0 {name=l590 lab=fo_p}
C {lab_pin.sym} 2120 1790 0 1 {name=l591 lab=FN}
C {lab_pin.sym} 2120 1760 0 1 {name=l592 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 1760 0 0 {name=M149 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 1730 0 1 {name=l593 lab=SP}
C {lab_pin.sym} 2380 1760 0 0 {name=l594 lab=so_n}
C {lab_pin.sym} 2420 1790 0 1 {name=l595 lab=OUTP}
C {lab_pin.sym} 2420 1760 0 1 {name=l596 lab=VSSA}
T {same as TI} 2360 1805 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 1760 0 0 {name=M150 L=0.35 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 1730 0 1 {name=l597 lab=OUTP}
C {lab_pin.sym} 2680 1760 0 0 {name=l598 lab=so_p}
C {lab_pin.sym} 2720 1790 0 1 {name=l599 lab=SP}
C {lab_pin.sym} 2720 1760 0 1 {name=l600 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 1760 0 0 {name=M151 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 1730 0 1 {name=l601 lab=SN}
C {lab_pin.sym} 2980 1760 0 0 {name=l602 lab=so_n}
C {lab_pin.sym} 3020 1790 0 1 {name=l603 lab=OUTN}
C {lab_pin.sym} 3020 1760 0 1 {name=l604 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 1760 0 0 {name=M152 L=0.35 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3320 1730 0 1 {name=l605 lab=OUTN}
C {lab_pin.sym} 3280 1760 0 0 {name=l606 lab=so_p}
C {lab_pin.sym} 3320 1790 0 1 {name=l607 lab=SN}
C {lab_pin.sym} 3320 1760 0 1 {name=l608 lab=VDDA}
T {top-plate reset TC and input switches VI} -80 1910 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1980 0 0 {name=M153 L=0.15 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1950 0 1 {name=l609 lab=TP}
C {lab_pin.sym} -20 1980 0 0 {name=l610 lab=tc_q}
C {lab_pin.sym} 20 2010 0 1 {name=l611 lab=VCM}
C {lab_pin.sym} 20 1980 0 1 {name=l612 lab=VSSA}
T {nMOS-heavy, passes VCM only} -40 2025 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1980 0 0 {name=M154 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1950 0 1 {name=l613 lab=VCM}
C {lab_pin.sym} 280 1980 0 0 {name=l614 lab=tc_qb}
C {lab_pin.sym} 320 2010 0 1 {name=l615 lab=TP}
C {lab_pin.sym} 320 1980 0 1 {name=l616 lab=VDDA}
T {balances injection} 260 2025 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1980 0 0 {name=M155 L=0.15 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1950 0 1 {name=l617 lab=TN}
C {lab_pin.sym} 580 1980 0 0 {name=l618 lab=tc_q}
C {lab_pin.sym} 620 2010 0 1 {name=l619 lab=VCM}
C {lab_pin.sym} 620 1980 0 1 {name=l620 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1980 0 0 {name=M156 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 1950 0 1 {name=l621 lab=VCM}
C {lab_pin.sym} 880 1980 0 0 {name=l622 lab=tc_qb}
C {lab_pin.sym} 920 2010 0 1 {name=l623 lab=TN}
C {lab_pin.sym} 920 1980 0 1 {name=l624 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1980 0 0 {name=M157 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1950 0 1 {name=l625 lab=FP}
C {lab_pin.sym} 1180 1980 0 0 {name=l626 lab=vi_q}
C {lab_pin.sym} 1220 2010 0 1 {name=l627 lab=VINP}
C {lab_pin.sym} 1220 1980 0 1 {name=l628 lab=VSSA}
T {14 kohm worst at ss_cold} 1160 2025 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1980 0 0 {name=M158 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 1950 0 1 {name=l629 lab=VINP}
C {lab_pin.sym} 1480 1980 0 0 {name=l630 lab=vi_qb}
C {lab_pin.sym} 1520 2010 0 1 {name=l631 lab=FP}
C {lab_pin.sym} 1520 1980 0 1 {name=l632 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1980 0 0 {name=M159 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1950 0 1 {name=l633 lab=SP}
C {lab_pin.sym} 1780 1980 0 0 {name=l634 lab=vi_q}
C {lab_pin.sym} 1820 2010 0 1 {name=l635 lab=VINP}
C {lab_pin.sym} 1820 1980 0 1 {name=l636 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1980 0 0 {name=M160 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 1950 0 1 {name=l637 lab=VINP}
C {lab_pin.sym} 2080 1980 0 0 {name=l638 lab=vi_qb}
C {lab_pin.sym} 2120 2010 0 1 {name=l639 lab=SP}
C {lab_pin.sym} 2120 1980 0 1 {name=l640 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 1980 0 0 {name=M161 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 1950 0 1 {name=l641 lab=FN}
C {lab_pin.sym} 2380 1980 0 0 {name=l642 lab=vi_q}
C {lab_pin.sym} 2420 2010 0 1 {name=l643 lab=VINN}
C {lab_pin.sym} 2420 1980 0 1 {name=l644 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 1980 0 0 {name=M162 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 1950 0 1 {name=l645 lab=VINN}
C {lab_pin.sym} 2680 1980 0 0 {name=l646 lab=vi_qb}
C {lab_pin.sym} 2720 2010 0 1 {name=l647 lab=FN}
C {lab_pin.sym} 2720 1980 0 1 {name=l648 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 1980 0 0 {name=M163 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 1950 0 1 {name=l649 lab=SN}
C {lab_pin.sym} 2980 1980 0 0 {name=l650 lab=vi_q}
C {lab_pin.sym} 3020 2010 0 1 {name=l651 lab=VINN}
C {lab_pin.sym} 3020 1980 0 1 {name=l652 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 1980 0 0 {name=M164 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3320 1950 0 1 {name=l653 lab=VINN}
C {lab_pin.sym} 3280 1980 0 0 {name=l654 lab=vi_qb}
C {lab_pin.sym} 3320 2010 0 1 {name=l655 lab=SN}
C {lab_pin.sym} 3320 1980 0 1 {name=l656 lab=VDDA}
T {DAC switches on the Cs bottom plates} -80 2130 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2200 0 0 {name=M165 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l657 lab=SP}
C {lab_pin.sym} -20 2200 0 0 {name=l658 lab=dp}
C {lab_pin.sym} 20 2230 0 1 {name=l659 lab=VREFP}
C {lab_pin.sym} 20 2200 0 1 {name=l660 lab=VSSA}
T {6 kohm worst, tau 1.2 ns} -40 2245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 2200 0 0 {name=M166 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 2170 0 1 {name=l661 lab=VREFP}
C {lab_pin.sym} 280 2200 0 0 {name=l662 lab=dp_b}
C {lab_pin.sym} 320 2230 0 1 {name=l663 lab=SP}
C {lab_pin.sym} 320 2200 0 1 {name=l664 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 2200 0 0 {name=M167 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 2170 0 1 {name=l665 lab=SP}
C {lab_pin.sym} 580 2200 0 0 {name=l666 lab=dz}
C {lab_pin.sym} 620 2230 0 1 {name=l667 lab=VCM}
C {lab_pin.sym} 620 2200 0 1 {name=l668 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 2200 0 0 {name=M168 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 2170 0 1 {name=l669 lab=VCM}
C {lab_pin.sym} 880 2200 0 0 {name=l670 lab=dz_b}
C {lab_pin.sym} 920 2230 0 1 {name=l671 lab=SP}
C {lab_pin.sym} 920 2200 0 1 {name=l672 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 2200 0 0 {name=M169 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 2170 0 1 {name=l673 lab=SP}
C {lab_pin.sym} 1180 2200 0 0 {name=l674 lab=dn}
C {lab_pin.sym} 1220 2230 0 1 {name=l675 lab=VREFN}
C {lab_pin.sym} 1220 2200 0 1 {name=l676 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 2200 0 0 {name=M170 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 2170 0 1 {name=l677 lab=VREFN}
C {lab_pin.sym} 1480 2200 0 0 {name=l678 lab=dn_b}
C {lab_pin.sym} 1520 2230 0 1 {name=l679 lab=SP}
C {lab_pin.sym} 1520 2200 0 1 {name=l680 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 2200 0 0 {name=M171 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 2170 0 1 {name=l681 lab=SN}
C {lab_pin.sym} 1780 2200 0 0 {name=l682 lab=dp}
C {lab_pin.sym} 1820 2230 0 1 {name=l683 lab=VREFN}
C {lab_pin.sym} 1820 2200 0 1 {name=l684 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 2200 0 0 {name=M172 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 2170 0 1 {name=l685 lab=VREFN}
C {lab_pin.sym} 2080 2200 0 0 {name=l686 lab=dp_b}
C {lab_pin.sym} 2120 2230 0 1 {name=l687 lab=SN}
C {lab_pin.sym} 2120 2200 0 1 {name=l688 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 2200 0 0 {name=M173 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 2170 0 1 {name=l689 lab=SN}
C {lab_pin.sym} 2380 2200 0 0 {name=l690 lab=dz}
C {lab_pin.sym} 2420 2230 0 1 {name=l691 lab=VCM}
C {lab_pin.sym} 2420 2200 0 1 {name=l692 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 2200 0 0 {name=M174 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 2170 0 1 {name=l693 lab=VCM}
C {lab_pin.sym} 2680 2200 0 0 {name=l694 lab=dz_b}
C {lab_pin.sym} 2720 2230 0 1 {name=l695 lab=SN}
C {lab_pin.sym} 2720 2200 0 1 {name=l696 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 2200 0 0 {name=M175 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 2170 0 1 {name=l697 lab=SN}
C {lab_pin.sym} 2980 2200 0 0 {name=l698 lab=dn}
C {lab_pin.sym} 3020 2230 0 1 {name=l699 lab=VREFP}
C {lab_pin.sym} 3020 2200 0 1 {name=l700 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 2200 0 0 {name=M176 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3320 2170 0 1 {name=l701 lab=VREFP}
C {lab_pin.sym} 3280 2200 0 0 {name=l702 lab=dn_b}
C {lab_pin.sym} 3320 2230 0 1 {name=l703 lab=SN}
C {lab_pin.sym} 3320 2200 0 1 {name=l704 lab=VDDA}
C {iopin.sym} -400 -1640 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -1600 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -400 -1560 0 0 {name=p3 lab=WTC}
C {ipin.sym} -400 -1520 0 0 {name=p4 lab=WTI}
C {ipin.sym} -400 -1480 0 0 {name=p5 lab=WFO}
C {ipin.sym} -400 -1440 0 0 {name=p6 lab=WSO}
C {ipin.sym} -400 -1400 0 0 {name=p7 lab=WVI}
C {ipin.sym} -400 -1360 0 0 {name=p8 lab=WAMP}
C {ipin.sym} -400 -1320 0 0 {name=p9 lab=S1}
C {ipin.sym} -400 -1280 0 0 {name=p10 lab=S3}
C {ipin.sym} -400 -1240 0 0 {name=p11 lab=S4}
C {ipin.sym} -400 -1200 0 0 {name=p12 lab=S5}
C {ipin.sym} -400 -1160 0 0 {name=p13 lab=S6}
C {ipin.sym} -400 -1120 0 0 {name=p14 lab=S7}
C {ipin.sym} -400 -1080 0 0 {name=p15 lab=HI}
C {ipin.sym} -400 -1040 0 0 {name=p16 lab=LO}
C {iopin.sym} -400 -1000 0 0 {name=p17 lab=VINP}
C {iopin.sym} -400 -960 0 0 {name=p18 lab=VINN}
C {iopin.sym} -400 -920 0 0 {name=p19 lab=VREFP}
C {iopin.sym} -400 -880 0 0 {name=p20 lab=VREFN}
C {iopin.sym} -400 -840 0 0 {name=p21 lab=VCM}
C {iopin.sym} -400 -800 0 0 {name=p22 lab=INP}
C {iopin.sym} -400 -760 0 0 {name=p23 lab=INN}
C {iopin.sym} -400 -720 0 0 {name=p24 lab=OUTP}
C {iopin.sym} -400 -680 0 0 {name=p25 lab=OUTN}
C {iopin.sym} -400 -640 0 0 {name=p26 lab=TP}
C {iopin.sym} -400 -600 0 0 {name=p27 lab=TN}
C {iopin.sym} -400 -560 0 0 {name=p28 lab=SP}
C {iopin.sym} -400 -520 0 0 {name=p29 lab=SN}
C {iopin.sym} -400 -480 0 0 {name=p30 lab=FP}
C {iopin.sym} -400 -440 0 0 {name=p31 lab=FN}
