* settle
* ----------------------------------------------------------------------------
* settle.sp : residue settling at the end of the amplify phase
* ----------------------------------------------------------------------------
* Two conversions of the same input. The second holds cycle 1, the first
* amplify, ten times longer, and the residues at the end of that cycle are
* compared. Icarus runs one sequencer per simulation, so the two cases run
* one after the other on one core.

.param vin = {40 * (vrefp - vrefn) / 128}
.include $ROOT/spice/aticyc_core.spice

* supplies, references and input through their source impedance
vdda  vdda 0 {vdd}
vrefp vrefp_src 0 {vrefp}
vrefn vrefn_src 0 {vrefn}
vcm   vcm_src   0 {vcm}
rrefp vrefp_src vrefp 100
rrefn vrefn_src vrefn 100
rcm   vcm_src   vcm   100
vinp  vinp_src  0 {vcm + vin / 2}
vinn  vinn_src  0 {vcm - vin / 2}
rinp  vinp_src  vinp 10k
rinn  vinn_src  vinn 10k
vrst  rst_n 0 pwl(0 0 100n 0 101n {vdd})
vslow slow  0 0

* 2 MHz clock, cycle 1 of the second conversion lasts 5 us
vclk  clk_src 0 pwl(0 0
+     250n 0 251n {vdd} 500n {vdd} 501n 0 750n 0 751n {vdd}
+     1000n {vdd} 1001n 0 1250n 0 1251n {vdd} 1500n {vdd} 1501n 0
+     1750n 0 1751n {vdd} 2000n {vdd} 2001n 0 2250n 0 2251n {vdd}
+     2500n {vdd} 2501n 0 2750n 0 2751n {vdd} 3000n {vdd} 3001n 0
+     3250n 0 3251n {vdd} 3500n {vdd} 3501n 0 3750n 0 3751n {vdd}
+     4000n {vdd} 4001n 0 4250n 0 4251n {vdd} 4500n {vdd} 4501n 0
+     4750n 0 4751n {vdd} 5000n {vdd} 5001n 0 5250n 0 5251n {vdd}
+     7750n {vdd} 7751n 0 10250n 0 10251n {vdd})
rclk  clk_src clk 50

* sequencer in Icarus
aadc  [clk rst_n slow hi lo] [d_clk d_rst_n d_slow d_hi d_lo] bridge_in
aseq  [d_clk d_rst_n d_slow d_hi d_lo]
+     [d_watc d_wati d_wafo d_waso d_wavi d_waamp d_wbtc d_wbti d_wbfo d_wbso d_wbvi d_wbamp
+      d_slowq d_dvalid d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0] sequencer
adac  [d_watc d_wati d_wafo d_waso d_wavi d_waamp d_wbtc d_wbti d_wbfo d_wbso d_wbvi d_wbamp d_slowq]
+     [watc wati wafo waso wavi waamp wbtc wbti wbfo wbso wbvi wbamp slowq] bridge_out
.model bridge_in  adc_bridge(in_low = {vdd / 2} in_high = {vdd / 2})
.model bridge_out dac_bridge(out_low = 0 out_high = {vdd} t_rise = 0.3n t_fall = 0.3n)
.model sequencer  d_cosim simulation = "ivlng" sim_args = ["$ROOT/build/rtl/aticyc_seq.vvp"]

xcore vdda 0 vinp vinn vrefp vrefn vcm clk slowq
+     watc wati wafo waso wavi waamp wbtc wbti wbfo wbso wbvi wbamp hi lo aticyc_core

.control
save xcore.outp xcore.outn
tran 1n 10260n
meas tran v_normal find v(xcore.outp, xcore.outn) at=1750n
meas tran v_long find v(xcore.outp, xcore.outn) at=10250n
let error_mv = abs(v_normal - v_long) * 1e3
let residue_mv = v_long * 1e3
echo "error_mv = $&error_mv"
echo "residue_mv = $&residue_mv"
.endc

.end
