* ----------------------------------------------------------------------------
* conv_harness.spice : whole converter with sequencer for DC conversions
* ----------------------------------------------------------------------------
* The including deck sets tclk, slow, nwarm, nlev, the integration settings
* gear (0 or 1), reltol, xtrtol and the largest time step tmax, and the differential
* input source vdiff (one level per conversion, changed in cycle 4).

.param lsb   = {(vrefp - vrefn) / 128}
.param tconv = {8 * tclk}
.param t0    = {1.5 * tclk}
.param tend  = {t0 + (nwarm + nlev + 1) * tconv + tclk / 2}
.csparam tclk  = {tclk}
.csparam tconv = {tconv}
.csparam t0    = {t0}
.csparam tend  = {tend}
.csparam nwarm = {nwarm}
.csparam nlev  = {nlev}
.csparam lsb   = {lsb}
.csparam tmax  = {tmax}
.csparam gear  = {gear}
.csparam reltol = {reltol}
.csparam xtrtol = {xtrtol}
.csparam vth   = {vdd / 2}

.include $ROOT/benches/core_fixture.spice

* input and clock with 1 ns edges
bvinp vinp_src 0 v = {vcm} + v(vdiff) / 2
bvinn vinn_src 0 v = {vcm} - v(vdiff) / 2
vclk  clk_src  0 pulse(0 {vdd} {tclk / 2} 1n 1n {tclk / 2 - 1n} {tclk})

.control
* integration settings, here so that a configuration's corner parameters
* can replace those of the deck
if gear gt 0.5
  option method=gear
end
option reltol=$&reltol
option xtrtol=$&xtrtol

save vdda#branch vrefp#branch vrefn#branch vcm#branch vrefp_src vrefn_src vcm_src vdiff dvalid q7 q6 q5 q4 q3 q2 q1 q0 xcore.outp xcore.outn
tran 1n $&tend 0 $&tmax
let vod = v(xcore.outp) - v(xcore.outn)

* supply current over whole converted conversions
let t_from = t0 + nwarm * tconv
let t_to   = t0 + (nwarm + nlev) * tconv
meas tran idd_avg avg vdda#branch from=$&t_from to=$&t_to
let idd_ua = -idd_avg * 1e6
echo "idd_ua = $&idd_ua"

* power drawn from the references, their 100 ohm source resistors included
let p_ref = -(v(vrefp_src) * vrefp#branch + v(vrefn_src) * vrefn#branch + v(vcm_src) * vcm#branch)
meas tran pref_avg avg p_ref from=$&t_from to=$&t_to
let pref_uw = pref_avg * 1e6
echo "pref_uw = $&pref_uw"

* input held on the OTA output in cycle 0 of the middle level
let t_hold = t0 + (nwarm + nlev / 2) * tconv + tclk / 2
let vdiff_hold = 1e9
let vout_hold = -1e9
meas tran vdiff_hold find v(vdiff) at=$&t_hold
meas tran vout_hold find vod at=$&t_hold
let hold_err_mv = (vout_hold - vdiff_hold) * 1e3
echo "hold_err_mv = $&hold_err_mv"

* each result is out at the start of the next conversion
let k = 0
while k < nlev
  let t_in  = t0 + (nwarm + k) * tconv
  let t_out = t_in + tconv + tclk / 5

  * a failed measure keeps its old value, so each starts from a sentinel
  let lev = 1e9
  let b7 = -100
  let b6 = -100
  let b5 = -100
  let b4 = -100
  let b3 = -100
  let b2 = -100
  let b1 = -100
  let b0 = -100
  let dv = -100
  meas tran lev find v(vdiff) at=$&t_in
  meas tran b7 find v(q7) at=$&t_out
  meas tran b6 find v(q6) at=$&t_out
  meas tran b5 find v(q5) at=$&t_out
  meas tran b4 find v(q4) at=$&t_out
  meas tran b3 find v(q3) at=$&t_out
  meas tran b2 find v(q2) at=$&t_out
  meas tran b1 find v(q1) at=$&t_out
  meas tran b0 find v(q0) at=$&t_out
  meas tran dv find v(dvalid) at=$&t_out
  let code = 128 * (b7 gt vth) + 64 * (b6 gt vth) + 32 * (b5 gt vth) + 16 * (b4 gt vth)
  let code = code + 8 * (b3 gt vth) + 4 * (b2 gt vth) + 2 * (b1 gt vth) + (b0 gt vth)
  let missed = (b7 lt -50) + (b6 lt -50) + (b5 lt -50) + (b4 lt -50) + (b3 lt -50) + (b2 lt -50) + (b1 lt -50) + (b0 lt -50)
  if missed gt 0
    let code = -1
  end
  let level = lev / lsb
  let valid = dv gt vth
  echo "conv_sample $&k $&level $&code $&valid"

  * held residue 1 ns before each strobe, cycles 0 to 6
  let cycle = 0
  while cycle < 7
    let t_strobe = t_in + (cycle + 1) * tclk - 1n
    let residue = 1e9
    meas tran residue find vod at=$&t_strobe
    let residue_mv = residue * 1e3
    echo "conv_residue $&k $&cycle $&residue_mv"
    let cycle = cycle + 1
  end
  let k = k + 1
end
echo "conv_expect $&nlev"
.endc
