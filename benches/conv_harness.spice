* ----------------------------------------------------------------------------
* conv_harness.spice : whole converter with sequencer for DC conversions
* ----------------------------------------------------------------------------
* The including deck sets tclk, slow, nwarm, nlev and the differential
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
.csparam vth   = {vdd / 2}

* supplies and references through their source impedance
vdda  vdda 0 {vdd}
vrefp vrefp_src 0 {vrefp}
vrefn vrefn_src 0 {vrefn}
vcm   vcm_src   0 {vcm}
rrefp vrefp_src vrefp 100
rrefn vrefn_src vrefn 100
rcm   vcm_src   vcm   100

* input through 10 kohm
bvinp vinp_src 0 v = {vcm} + v(vdiff) / 2
bvinn vinn_src 0 v = {vcm} - v(vdiff) / 2
rinp  vinp_src vinp 10k
rinn  vinn_src vinn 10k

* clock through 50 ohm with 1 ns edges, reset and mode
vclk  clk_src 0 pulse(0 {vdd} {tclk / 2} 1n 1n {tclk / 2 - 1n} {tclk})
rclk  clk_src clk 50
vrst  rst_n 0 pwl(0 0 100n 0 101n {vdd})
vslow slow  0 {slow * vdd}

* sequencer in Icarus
aadc  [clk rst_n slow hi lo] [d_clk d_rst_n d_slow d_hi d_lo] bridge_in
aseq  [d_clk d_rst_n d_slow d_hi d_lo]
+     [d_watc d_wati d_wafo d_waso d_wavi d_waamp d_wbtc d_wbti d_wbfo d_wbso d_wbvi d_wbamp
+      d_slowq d_dvalid d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0] sequencer
adac  [d_watc d_wati d_wafo d_waso d_wavi d_waamp d_wbtc d_wbti d_wbfo d_wbso d_wbvi d_wbamp
+      d_slowq d_dvalid d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0]
+     [watc wati wafo waso wavi waamp wbtc wbti wbfo wbso wbvi wbamp
+      slowq dvalid q7 q6 q5 q4 q3 q2 q1 q0] bridge_out
.model bridge_in  adc_bridge(in_low = {vdd / 2} in_high = {vdd / 2})
.model bridge_out dac_bridge(out_low = 0 out_high = {vdd} t_rise = 0.3n t_fall = 0.3n)
.model sequencer  d_cosim simulation = "ivlng" sim_args = ["$ROOT/build/rtl/aticyc_seq.vvp"]

xcore vdda 0 vinp vinn vrefp vrefn vcm clk slowq
+     watc wati wafo waso wavi waamp wbtc wbti wbfo wbso wbvi wbamp hi lo aticyc_core

.control
save vdda#branch vrefp_src vrefn_src vdiff dvalid q7 q6 q5 q4 q3 q2 q1 q0 xcore.outp xcore.outn
tran 1n $&tend

* supply current over whole converted conversions
let t_from = t0 + nwarm * tconv
let t_to   = t0 + (nwarm + nlev) * tconv
meas tran idd_avg avg vdda#branch from=$&t_from to=$&t_to
let idd_ua = -idd_avg * 1e6
echo "idd_ua = $&idd_ua"

* input held on the OTA output in cycle 0 of the middle level
let t_hold = t0 + (nwarm + nlev / 2) * tconv + tclk / 2
meas tran vdiff_hold find v(vdiff) at=$&t_hold
meas tran vout_hold find v(xcore.outp, xcore.outn) at=$&t_hold
let hold_err_mv = (vout_hold - vdiff_hold) * 1e3
echo "hold_err_mv = $&hold_err_mv"

* each result is out at the start of the next conversion
let k = 0
while k < nlev
  let t_in  = t0 + (nwarm + k) * tconv
  let t_out = t_in + tconv + tclk / 5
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
  let code = 128 * (b7 > vth) + 64 * (b6 > vth) + 32 * (b5 > vth) + 16 * (b4 > vth)
  let code = code + 8 * (b3 > vth) + 4 * (b2 > vth) + 2 * (b1 > vth) + (b0 > vth)
  let level = lev / lsb
  let valid = dv > vth
  echo "conv_sample $&k $&level $&code $&valid"
  let k = k + 1
end
echo "conv_expect $&nlev"
.endc
