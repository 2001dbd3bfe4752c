* phasegen_steps
* ----------------------------------------------------------------------------
* phasegen_steps.sp : step timing, CMFB phases and gating of pairsw
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies, clock and references
* ----------------------------------------------------------------------------
vpg   vpg   0 {vdd}
vdda  vdda  0 {vdd}
vcmr  vcm   0 {vcm}
vrp   vrefp 0 {vrefp}
vrn   vrefn 0 {vrefn}

* 2 MHz, rising edges at 100 ns + k 500 ns
vclk clk_src 0 pulse(0 {vdd} 100n 1n 1n 249n 500n)
rclk clk_src clk 50

* ----------------------------------------------------------------------------
* Phase generator and its loads
* ----------------------------------------------------------------------------
xdut vpg 0 clk s1 s3 s4 s5 s6 s7 stb cm1 cm1b cm2 cm2b phasegen

* the two comparators on STB, deciding an input held above +Vref/4
vcip  cip_src 0 {vcm + 0.15}
vcin  cin_src 0 {vcm - 0.15}
rcip  cip_src cip 1k
rcin  cin_src cin 1k
xladder 0 vrefp vrefn vcm vthp vthn refladder
xcmphi  vdda 0 cip cin vthp vthn stb chi chib comparator
xcmplo  vdda 0 cin cip vthp vthn stb clo clob comparator

* digit latch on S7, driving HI and LO of both pairs as in the core
xdig  vdda 0 s7 chi clo hi lo digitlatch

* reset switches on S3 and S4, set for cycle 3 only
vwr   wr_src 0 pwl(0 0 850n 0 851n {vdd} 1350n {vdd} 1351n 0)
rwr   wr_src wr 50
xrst  vdda 0 wr s3 s4 vcm vcm vcm vcm otareset

* wire estimates of the core
cwstb  stb  0 8f
cwchi  chi  0 3f
cwclo  clo  0 3f
cwhi   hi   0 6f
cwlo   lo   0 6f
* CMFB switch gates, wire estimate
cwcm1  cm1  0 10f
cwcm1b cm1b 0 10f
cwcm2  cm2  0 10f
cwcm2b cm2b 0 10f

* load pair with constant W, idle as in TRACK
xload vdda 0 vdda 0 0 0 vdda 0 s1 s3 s4 s5 s6 s7 0 0
+ vcm vcm vrefp vrefn vcm vcm vcm vcm vcm ltp ltn lsp lsn lfp lfn pairsw
cltp ltp 0 200f
cltn ltn 0 200f
clsp lsp 0 200f
clsn lsn 0 200f
clfp lfp 0 200f
clfn lfn 0 200f

* exercised pair, W presented at each falling edge:
* cycle 1 TRACK, cycle 2 SAMP, cycle 3 HOLD, cycle 4 AMP with d = +1
vwtc  wtc_src  0 pwl(0 {vdd} 850n {vdd} 851n 0)
vwti  wti_src  0 pwl(0 0 850n 0 851n {vdd})
vwfo  wfo_src  0 pwl(0 0 350n 0 351n {vdd})
vwso  wso_src  0 pwl(0 0 350n 0 351n {vdd} 1350n {vdd} 1351n 0)
vwvi  wvi_src  0 pwl(0 {vdd} 350n {vdd} 351n 0)
vwamp wamp_src 0 pwl(0 0 1350n 0 1351n {vdd})
rwtc  wtc_src  wtc  50
rwti  wti_src  wti  50
rwfo  wfo_src  wfo  50
rwso  wso_src  wso  50
rwvi  wvi_src  wvi  50
rwamp wamp_src wamp 50
xsw vdda 0 wtc wti wfo wso wvi wamp s1 s3 s4 s5 s6 s7 hi lo
+ vcm vcm vrefp vrefn vcm vcm vcm vcm vcm tp tn sp sn fp fn pairsw
ctp tp 0 200f
ctn tn 0 200f
csp sp 0 200f
csn sn 0 200f
cfp fp 0 200f
cfn fn 0 200f

.control
set num_threads=1
save vpg vdda clk s1 s3 s4 s5 s6 s7 stb cm1 cm2 i(vpg) i(vdda)
+ xsw.tc_q xsw.tc_qb xsw.ti_n xsw.ti_p xsw.vi_q xsw.vi_qb xsw.fo_n xsw.fo_p
+ xsw.so_n xsw.so_p xsw.dp xsw.dp_b
+ xsw.tc_q xsw.tc_qb xsw.ti_q xsw.ti_qb xsw.fo_q xsw.fo_qb
+ xsw.so_q xsw.so_qb xsw.vi_q xsw.vi_qb xsw.amp_q xsw.amp_qb
+ hi lo xrst.rs_q
tran 0.2n 2.1u
let half = 0.5 * v(vpg)[0]

* ----------------------------------------------------------------------------
* Steps after the rising edge at 600 ns
* ----------------------------------------------------------------------------
meas tran t_clk when v(clk)=half rise=1 td=550n
meas tran e_s1  when v(s1)=half  rise=1 td=550n
meas tran e_stb when v(stb)=half rise=1 td=550n
meas tran e_s3  when v(s3)=half  rise=1 td=550n
meas tran e_s4  when v(s4)=half  rise=1 td=550n
meas tran e_s5  when v(s5)=half  rise=1 td=550n
meas tran e_s6  when v(s6)=half  rise=1 td=550n
meas tran e_s7  when v(s7)=half  rise=1 td=550n
meas tran f_s1  when v(s1)=half  fall=1 td=550n
meas tran f_s3  when v(s3)=half  fall=1 td=550n
meas tran f_s4  when v(s4)=half  fall=1 td=550n
meas tran f_s5  when v(s5)=half  fall=1 td=550n
meas tran f_s6  when v(s6)=half  fall=1 td=550n
meas tran f_s7  when v(s7)=half  fall=1 td=550n

let t_s1  = (e_s1  - t_clk) * 1e9
let t_stb = (e_stb - t_clk) * 1e9
let t_s3  = (e_s3  - t_clk) * 1e9
let t_s4  = (e_s4  - t_clk) * 1e9
let t_s5  = (e_s5  - t_clk) * 1e9
let t_s6  = (e_s6  - t_clk) * 1e9
let t_s7  = (e_s7  - t_clk) * 1e9
let gap_min = min(min(min(t_stb - t_s1, t_s3 - t_stb), min(t_s4 - t_s3, t_s5 - t_s4)), min(t_s6 - t_s5, t_s7 - t_s6))
let width_min = min(min(min(f_s1 - e_s1, f_s3 - e_s3), min(f_s4 - e_s4, f_s5 - e_s5)), min(f_s6 - e_s6, f_s7 - e_s7)) * 1e9
let s_end = (max(max(max(f_s1, f_s3), max(f_s4, f_s5)), max(f_s6, f_s7)) - t_clk) * 1e9

* ----------------------------------------------------------------------------
* CMFB phases around the falling edge at 850 ns and the rising edge at 1100 ns
* ----------------------------------------------------------------------------
meas tran cm2_fall when v(cm2)=half fall=1 td=800n
meas tran cm1_rise when v(cm1)=half rise=1 td=800n
meas tran cm1_fall when v(cm1)=half fall=1 td=1050n
meas tran cm2_rise when v(cm2)=half rise=1 td=1050n
let cm_gap = min(cm1_rise - cm2_fall, cm2_rise - cm1_fall) * 1e9

* step lines while CLK is low, 851 ns to 1099 ns
meas tran g_s1 max v(s1) from=852n to=1099n
meas tran g_s3 max v(s3) from=852n to=1099n
meas tran g_s4 max v(s4) from=852n to=1099n
meas tran g_s5 max v(s5) from=852n to=1099n
meas tran g_s6 max v(s6) from=852n to=1099n
meas tran g_s7 max v(s7) from=852n to=1099n
let glitch = max(max(max(g_s1, g_s3), max(g_s4, g_s5)), max(g_s6, g_s7)) * 1e3

* phase generator current over two whole periods
meas tran i_avg avg i(vpg) from=600n to=1600n
let idd = -i_avg * 1e6
meas tran i_pair avg i(vdda) from=600n to=2100n
let idd_pair = -i_pair * 1e6

* ----------------------------------------------------------------------------
* Gating of the exercised pair: a switch is off once both gates have crossed
* half supply, and on once either has
* ----------------------------------------------------------------------------
* cycle 2 (rising edge 600 ns): VI off at S3, FO on at S4
meas tran c2     when v(clk)=half rise=1 td=550n
meas tran vi_n   when v(xsw.vi_q)=half fall=1 td=550n
meas tran vi_p   when v(xsw.vi_qb)=half rise=1 td=550n
meas tran fo_n   when v(xsw.fo_n)=half rise=1 td=550n
meas tran fo_p   when v(xsw.fo_p)=half fall=1 td=550n
* cycle 3 (1100 ns): TC off at S1, TI on at S4
meas tran c3     when v(clk)=half rise=1 td=1050n
meas tran tc_n   when v(xsw.tc_q)=half fall=1 td=1050n
meas tran tc_p   when v(xsw.tc_qb)=half rise=1 td=1050n
meas tran ti_n   when v(xsw.ti_n)=half rise=1 td=1050n
meas tran ti_p   when v(xsw.ti_p)=half fall=1 td=1050n
* cycle 4 (1600 ns): SO off at S6, DAC (d = +1) on at S7
meas tran c4     when v(clk)=half rise=1 td=1550n
meas tran so_n   when v(xsw.so_n)=half fall=1 td=1550n
meas tran so_p   when v(xsw.so_p)=half rise=1 td=1550n
meas tran dp_n   when v(xsw.dp)=half rise=1 td=1550n
meas tran dp_p   when v(xsw.dp_b)=half fall=1 td=1550n

let t_vi_off  = (max(vi_n, vi_p) - c2) * 1e9
let t_fo_on   = (min(fo_n, fo_p) - c2) * 1e9
let t_tc_off  = (max(tc_n, tc_p) - c3) * 1e9
let t_ti_on   = (min(ti_n, ti_p) - c3) * 1e9
let t_so_off  = (max(so_n, so_p) - c4) * 1e9
let t_dac_on  = (min(dp_n, dp_p) - c4) * 1e9
let bbm_min = min(min(t_fo_on - t_vi_off, t_ti_on - t_tc_off), t_dac_on - t_so_off)

* gates that must hold while W changes at the falling edges (350, 850, 1350 ns)
meas tran h_fo  max v(xsw.fo_n) from=340n to=598n
meas tran h_vi  min v(xsw.vi_q) from=340n to=598n
meas tran h_ti  max v(xsw.ti_n) from=840n to=1098n
meas tran h_tc  min v(xsw.tc_q) from=840n to=1098n
meas tran h_dp  max v(xsw.dp)   from=1340n to=1598n
meas tran h_so  min v(xsw.so_n) from=1340n to=1598n
let hold_err = max(max(max(h_fo, h_ti), h_dp), 2 * half - min(min(h_vi, h_tc), h_so)) * 1e3

* ----------------------------------------------------------------------------
* Latch margin: each latch of the exercised pair must sit at the rails from
* 40 ns after a rising edge to the next one, W changes included
* ----------------------------------------------------------------------------
let sep = abs(v(xsw.tc_q) - v(xsw.tc_qb))
let sep_next = abs(v(xsw.ti_q) - v(xsw.ti_qb))
let sep = (sep lt sep_next) * sep + (sep ge sep_next) * sep_next
let sep_next = abs(v(xsw.fo_q) - v(xsw.fo_qb))
let sep = (sep lt sep_next) * sep + (sep ge sep_next) * sep_next
let sep_next = abs(v(xsw.so_q) - v(xsw.so_qb))
let sep = (sep lt sep_next) * sep + (sep ge sep_next) * sep_next
let sep_next = abs(v(xsw.vi_q) - v(xsw.vi_qb))
let sep = (sep lt sep_next) * sep + (sep ge sep_next) * sep_next
let sep_next = abs(v(xsw.amp_q) - v(xsw.amp_qb))
let sep = (sep lt sep_next) * sep + (sep ge sep_next) * sep_next
meas tran sep_c2 min sep from=640n to=1099n
meas tran sep_c3 min sep from=1140n to=1599n
meas tran sep_c4 min sep from=1640n to=2099n
let latch_sep = min(min(sep_c2, sep_c3), sep_c4) / v(vdda)[0]

* ----------------------------------------------------------------------------
* Latch states 40 ns after the edges at 600, 1100 and 1600 ns
* ----------------------------------------------------------------------------
* expected Q of TC TI FO SO VI AMP of the exercised pair, then HI, LO and the
* reset latch, one row per edge
compose expect values 1 0 1 1 0 0 1 0 0  0 1 1 1 0 0 1 0 1  0 1 1 0 0 1 1 0 0
let latch_errors = 0
let row = 0
foreach edge 640n 1140n 1640n
  let col = 0
  foreach node xsw.tc_q xsw.ti_q xsw.fo_q xsw.so_q xsw.vi_q xsw.amp_q hi lo xrst.rs_q
    let level = -1
    meas tran level find v($node) at=$edge
    if level < -0.5
      echo "error: no level of $node at $edge"
      quit 1
    end
    let state = level gt half
    let index = 9 * row + col
    if state ne expect[index]
      echo "latch_state_error $node at $edge"
      let latch_errors = latch_errors + 1
    end
    let col = col + 1
  end
  let row = row + 1
end

echo "t_s1_ns = $&t_s1"
echo "t_stb_ns = $&t_stb"
echo "t_s3_ns = $&t_s3"
echo "t_s4_ns = $&t_s4"
echo "t_s5_ns = $&t_s5"
echo "t_s6_ns = $&t_s6"
echo "t_s7_ns = $&t_s7"
echo "gap_min_ns = $&gap_min"
echo "width_min_ns = $&width_min"
echo "steps_end_ns = $&s_end"
echo "cm_gap_ns = $&cm_gap"
echo "step_low_max_mv = $&glitch"
echo "idd_ua = $&idd"
echo "idd_pairs_ua = $&idd_pair"
echo "t_vi_off_ns = $&t_vi_off"
echo "t_fo_on_ns = $&t_fo_on"
echo "t_tc_off_ns = $&t_tc_off"
echo "t_ti_on_ns = $&t_ti_on"
echo "t_so_off_ns = $&t_so_off"
echo "t_dac_on_ns = $&t_dac_on"
echo "bbm_min_ns = $&bbm_min"
echo "gate_hold_err_mv = $&hold_err"
echo "latch_sep_min_frac = $&latch_sep"
echo "latch_errors = $&latch_errors"
.endc
.end
