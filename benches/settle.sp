* settle
* ----------------------------------------------------------------------------
* settle.sp : residue settling at the end of the amplify phase
* ----------------------------------------------------------------------------
* The same input is converted again and again. In the conversion after the
* warm-up, cycle 1 (the first amplify) is held ten times longer, and the
* residue at its end is compared with that of the conversion before.

.param tclk  = 500n
.param slow  = 0
.param nwarm = 3
.param tmax  = 10n
.param gear  = 0
.param reltol = 1e-4
.param vin   = {34 * (vrefp - vrefn) / 128}
.param t0    = {1.5 * tclk}
.param tnorm = {t0 + nwarm * 8 * tclk + 2 * tclk}
.param tlong = {tnorm + 8 * tclk}
.param tlend = {tlong + 9 * tclk}
.param tend  = {tlend + 10n}
.csparam tnorm = {tnorm - 1n}
.csparam tlend = {tlend - 1n}
.csparam tclk  = {tclk}
.csparam tend  = {tend}
.csparam tmax  = {tmax}
.csparam gear  = {gear}
.csparam reltol = {reltol}

.include $ROOT/spice/aticyc_core.spice
.include $ROOT/benches/core_fixture.spice

* leaf netlists, replaced by signoff for every cell that a configuration lists
.include $ROOT/build/xschem/ota.spice
.include $ROOT/build/xschem/cmfb.spice
.include $ROOT/build/xschem/pairsw.spice
.include $ROOT/build/xschem/swlatch.spice
.include $ROOT/build/xschem/otareset.spice
.include $ROOT/build/xschem/digitlatch.spice
.include $ROOT/build/xschem/comparator.spice
.include $ROOT/build/xschem/refladder.spice
.include $ROOT/build/xschem/phasegen.spice
.include $ROOT/build/xschem/bias.spice

* input 2 LSB above +Vref/4, for 98 % of the largest first residue step
* The common mode of the hold moves the threshold by up to 6 mV at ss_cold,
* which 1 LSB above it would not clear.
vinp  vinp_src 0 {vcm + vin / 2}
vinn  vinn_src 0 {vcm - vin / 2}

* 2 MHz clock with cycle 1 of the last conversion held ten times longer
* The source is switched only where both clocks are high or both low.
vcka  cka 0 pulse(0 {vdd} {tclk / 2} 1n 1n {tclk / 2 - 1n} {tclk})
vckl  ckl 0 pulse(0 {vdd} {tlong - tclk} 1n 1n {5 * tclk - 1n} {10 * tclk})
vckc  ckc 0 pulse(0 {vdd} {tclk / 2 + 9 * tclk} 1n 1n {tclk / 2 - 1n} {tclk})
bclk  clk_src 0 v = time < {tlong - tclk + 100n} ? v(cka) : (time < {tlong + 9 * tclk - 100n} ? v(ckl) : v(ckc))

.control
* At the default reltol the step control can resolve the StrongARM latch of
* the first strobe against an input 100 mV beyond its threshold, so this
* deck, whose figure needs digit +1, runs at reltol 1e-4.
if gear gt 0.5
  option method=gear
end
option reltol=$&reltol

save xcore.outp xcore.outn
tran 1n $&tend 0 $&tmax
let vod = v(xcore.outp) - v(xcore.outn)
let v_normal = 1e9
let v_long = -1e9
meas tran v_normal find vod at=$&tnorm
meas tran v_long find vod at=$&tlend
let error_mv = abs(v_normal - v_long) * 1e3
let residue_mv = v_long * 1e3

* both residues must follow digit +1, or the figure compares unlike steps
let digit_plus = (v_normal lt 0) * (v_long lt 0)
if digit_plus gt 0.5
  echo "error_mv = $&error_mv"
  echo "residue_mv = $&residue_mv"
else
  echo "settle: the first digit was not +1 in both conversions ($&v_normal, $&v_long)"
end
.endc

.end
