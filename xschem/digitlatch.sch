v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {HI latch, open while S7 is high} -80 150 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l1 lab=whl_b}
C {lab_pin.sym} -20 220 0 0 {name=l2 lab=HI}
C {lab_pin.sym} 20 250 0 1 {name=l3 lab=VSSA}
C {lab_pin.sym} 20 220 0 1 {name=l4 lab=VSSA}
T {input complement} -40 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 220 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 190 0 1 {name=l5 lab=VDDA}
C {lab_pin.sym} 280 220 0 0 {name=l6 lab=HI}
C {lab_pin.sym} 320 250 0 1 {name=l7 lab=whl_b}
C {lab_pin.sym} 320 220 0 1 {name=l8 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 600 220 0 0 {name=M3 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 190 0 1 {name=l9 lab=hl_qb}
C {lab_pin.sym} 580 220 0 0 {name=l10 lab=HI}
C {lab_pin.sym} 620 250 0 1 {name=l11 lab=hl_set_n}
C {lab_pin.sym} 620 220 0 1 {name=l12 lab=VSSA}
T {set side, input and S7, 1.26 beats keeper} 560 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 220 0 0 {name=M4 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 190 0 1 {name=l13 lab=hl_set_n}
C {lab_pin.sym} 880 220 0 0 {name=l14 lab=S7}
C {lab_pin.sym} 920 250 0 1 {name=l15 lab=VSSA}
C {lab_pin.sym} 920 220 0 1 {name=l16 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 220 0 0 {name=M5 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 190 0 1 {name=l17 lab=hl_qb}
C {lab_pin.sym} 1180 220 0 0 {name=l18 lab=hl_q}
C {lab_pin.sym} 1220 250 0 1 {name=l19 lab=VSSA}
C {lab_pin.sym} 1220 220 0 1 {name=l20 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1500 220 0 0 {name=M6 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 190 0 1 {name=l21 lab=VDDA}
C {lab_pin.sym} 1480 220 0 0 {name=l22 lab=HI}
C {lab_pin.sym} 1520 250 0 1 {name=l23 lab=hl_set_p}
C {lab_pin.sym} 1520 220 0 1 {name=l24 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1800 220 0 0 {name=M7 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 190 0 1 {name=l25 lab=VDDA}
C {lab_pin.sym} 1780 220 0 0 {name=l26 lab=S7}
C {lab_pin.sym} 1820 250 0 1 {name=l27 lab=hl_set_p}
C {lab_pin.sym} 1820 220 0 1 {name=l28 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2100 220 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 190 0 1 {name=l29 lab=hl_set_p}
C {lab_pin.sym} 2080 220 0 0 {name=l30 lab=hl_q}
C {lab_pin.sym} 2120 250 0 1 {name=l31 lab=hl_qb}
C {lab_pin.sym} 2120 220 0 1 {name=l32 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2400 220 0 0 {name=M9 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 190 0 1 {name=l33 lab=hl_q}
C {lab_pin.sym} 2380 220 0 0 {name=l34 lab=whl_b}
C {lab_pin.sym} 2420 250 0 1 {name=l35 lab=hl_reset_n}
C {lab_pin.sym} 2420 220 0 1 {name=l36 lab=VSSA}
T {reset side, input low and S7, 1.26 beats keeper} 2360 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 220 0 0 {name=M10 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 190 0 1 {name=l37 lab=hl_reset_n}
C {lab_pin.sym} 2680 220 0 0 {name=l38 lab=S7}
C {lab_pin.sym} 2720 250 0 1 {name=l39 lab=VSSA}
C {lab_pin.sym} 2720 220 0 1 {name=l40 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 3000 220 0 0 {name=M11 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 190 0 1 {name=l41 lab=hl_q}
C {lab_pin.sym} 2980 220 0 0 {name=l42 lab=hl_qb}
C {lab_pin.sym} 3020 250 0 1 {name=l43 lab=VSSA}
C {lab_pin.sym} 3020 220 0 1 {name=l44 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 3300 220 0 0 {name=M12 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 190 0 1 {name=l45 lab=VDDA}
C {lab_pin.sym} 3280 220 0 0 {name=l46 lab=whl_b}
C {lab_pin.sym} 3320 250 0 1 {name=l47 lab=hl_reset_p}
C {lab_pin.sym} 3320 220 0 1 {name=l48 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 3600 220 0 0 {name=M13 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 190 0 1 {name=l49 lab=VDDA}
C {lab_pin.sym} 3580 220 0 0 {name=l50 lab=S7}
C {lab_pin.sym} 3620 250 0 1 {name=l51 lab=hl_reset_p}
C {lab_pin.sym} 3620 220 0 1 {name=l52 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 3900 220 0 0 {name=M14 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 190 0 1 {name=l53 lab=hl_reset_p}
C {lab_pin.sym} 3880 220 0 0 {name=l54 lab=hl_qb}
C {lab_pin.sym} 3920 250 0 1 {name=l55 lab=hl_q}
C {lab_pin.sym} 3920 220 0 1 {name=l56 lab=VDDA}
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
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=M101 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l201 lab=wll_b}
C {lab_pin.sym} -20 440 0 0 {name=l202 lab=LO}
C {lab_pin.sym} 20 470 0 1 {name=l203 lab=VSSA}
C {lab_pin.sym} 20 440 0 1 {name=l204 lab=VSSA}
T {input complement} -40 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 440 0 0 {name=M102 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 410 0 1 {name=l205 lab=VDDA}
C {lab_pin.sym} 280 440 0 0 {name=l206 lab=LO}
C {lab_pin.sym} 320 470 0 1 {name=l207 lab=wll_b}
C {lab_pin.sym} 320 440 0 1 {name=l208 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 600 440 0 0 {name=M103 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 410 0 1 {name=l209 lab=ll_qb}
C {lab_pin.sym} 580 440 0 0 {name=l210 lab=LO}
C {lab_pin.sym} 620 470 0 1 {name=l211 lab=ll_set_n}
C {lab_pin.sym} 620 440 0 1 {name=l212 lab=VSSA}
T {set side, input and S7, 1.26 beats keeper} 560 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 440 0 0 {name=M104 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 410 0 1 {name=l213 lab=ll_set_n}
C {lab_pin.sym} 880 440 0 0 {name=l214 lab=S7}
C {lab_pin.sym} 920 470 0 1 {name=l215 lab=VSSA}
C {lab_pin.sym} 920 440 0 1 {name=l216 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 440 0 0 {name=M105 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 410 0 1 {name=l217 lab=ll_qb}
C {lab_pin.sym} 1180 440 0 0 {name=l218 lab=ll_q}
C {lab_pin.sym} 1220 470 0 1 {name=l219 lab=VSSA}
C {lab_pin.sym} 1220 440 0 1 {name=l220 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1500 440 0 0 {name=M106 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 410 0 1 {name=l221 lab=VDDA}
C {lab_pin.sym} 1480 440 0 0 {name=l222 lab=LO}
C {lab_pin.sym} 1520 470 0 1 {name=l223 lab=ll_set_p}
C {lab_pin.sym} 1520 440 0 1 {name=l224 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1800 440 0 0 {name=M107 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 410 0 1 {name=l225 lab=VDDA}
C {lab_pin.sym} 1780 440 0 0 {name=l226 lab=S7}
C {lab_pin.sym} 1820 470 0 1 {name=l227 lab=ll_set_p}
C {lab_pin.sym} 1820 440 0 1 {name=l228 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2100 440 0 0 {name=M108 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 410 0 1 {name=l229 lab=ll_set_p}
C {lab_pin.sym} 2080 440 0 0 {name=l230 lab=ll_q}
C {lab_pin.sym} 2120 470 0 1 {name=l231 lab=ll_qb}
C {lab_pin.sym} 2120 440 0 1 {name=l232 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2400 440 0 0 {name=M109 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 410 0 1 {name=l233 lab=ll_q}
C {lab_pin.sym} 2380 440 0 0 {name=l234 lab=wll_b}
C {lab_pin.sym} 2420 470 0 1 {name=l235 lab=ll_reset_n}
C {lab_pin.sym} 2420 440 0 1 {name=l236 lab=VSSA}
T {reset side, input low and S7, 1.26 beats keeper} 2360 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 440 0 0 {name=M110 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 410 0 1 {name=l237 lab=ll_reset_n}
C {lab_pin.sym} 2680 440 0 0 {name=l238 lab=S7}
C {lab_pin.sym} 2720 470 0 1 {name=l239 lab=VSSA}
C {lab_pin.sym} 2720 440 0 1 {name=l240 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 3000 440 0 0 {name=M111 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 410 0 1 {name=l241 lab=ll_q}
C {lab_pin.sym} 2980 440 0 0 {name=l242 lab=ll_qb}
C {lab_pin.sym} 3020 470 0 1 {name=l243 lab=VSSA}
C {lab_pin.sym} 3020 440 0 1 {name=l244 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 3300 440 0 0 {name=M112 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 410 0 1 {name=l245 lab=VDDA}
C {lab_pin.sym} 3280 440 0 0 {name=l246 lab=wll_b}
C {lab_pin.sym} 3320 470 0 1 {name=l247 lab=ll_reset_p}
C {lab_pin.sym} 3320 440 0 1 {name=l248 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 3600 440 0 0 {name=M113 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 410 0 1 {name=l249 lab=VDDA}
C {lab_pin.sym} 3580 440 0 0 {name=l250 lab=S7}
C {lab_pin.sym} 3620 470 0 1 {name=l251 lab=ll_reset_p}
C {lab_pin.sym} 3620 440 0 1 {name=l252 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 3900 440 0 0 {name=M114 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 410 0 1 {name=l253 lab=ll_reset_p}
C {lab_pin.sym} 3880 440 0 0 {name=l254 lab=ll_qb}
C {lab_pin.sym} 3920 470 0 1 {name=l255 lab=ll_q}
C {lab_pin.sym} 3920 440 0 1 {name=l256 lab=VDDA}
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
C {sky130_fd_pr/nfet_01v8.sym} 4800 220 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 190 0 1 {name=lcM171 lab=hl_set_n}
C {lab_pin.sym} 4780 220 0 0 {name=lcM172 lab=whl_b}
C {lab_pin.sym} 4820 250 0 1 {name=lcM173 lab=VSSA}
C {lab_pin.sym} 4820 220 0 1 {name=lcM174 lab=VSSA}
T {holds the idle set node at ground} 4760 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5100 220 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5120 190 0 1 {name=lcM181 lab=hl_reset_n}
C {lab_pin.sym} 5080 220 0 0 {name=lcM182 lab=HI}
C {lab_pin.sym} 5120 250 0 1 {name=lcM183 lab=VSSA}
C {lab_pin.sym} 5120 220 0 1 {name=lcM184 lab=VSSA}
T {holds the idle reset node at ground} 5060 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 440 0 0 {name=M117 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 410 0 1 {name=lcM1171 lab=ll_set_n}
C {lab_pin.sym} 4780 440 0 0 {name=lcM1172 lab=wll_b}
C {lab_pin.sym} 4820 470 0 1 {name=lcM1173 lab=VSSA}
C {lab_pin.sym} 4820 440 0 1 {name=lcM1174 lab=VSSA}
T {holds the idle set node at ground} 4760 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5100 440 0 0 {name=M118 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5120 410 0 1 {name=lcM1181 lab=ll_reset_n}
C {lab_pin.sym} 5080 440 0 0 {name=lcM1182 lab=LO}
C {lab_pin.sym} 5120 470 0 1 {name=lcM1183 lab=VSSA}
C {lab_pin.sym} 5120 440 0 1 {name=lcM1184 lab=VSSA}
T {holds the idle reset node at ground} 5060 485 0 0 0.2 0.2 {}
T {keeper, L 1, cannot flip the pair in one step} 1160 265 0 0 0.2 0.2 {}
T {keeper, L 1, cannot flip the pair in one step} 2960 265 0 0 0.2 0.2 {}
T {keeper, L 1, cannot flip the pair in one step} 1160 485 0 0 0.2 0.2 {}
T {keeper, L 1, cannot flip the pair in one step} 2960 485 0 0 0.2 0.2 {}
