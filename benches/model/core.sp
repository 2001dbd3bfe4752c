* model core
* ----------------------------------------------------------------------------
* core.sp : thresholds, step times and floating-input loss in the core
* ----------------------------------------------------------------------------

.param tclk   = 500n
.param nwarm  = 1
.param nzero  = 6
.param step0  = 32m
.param vconv  = 0.63
.param ntran  = 7
.param dvref  = {vrefp - vrefn}
.param thr    = {dvref / 4}
.param tmax   = 10n
.param reltol = 3e-4

* amplify strobes at t1 + j tper, even j upper threshold, odd j lower; a
* conversion of vconv follows the last strobe, with its hold at tlast
.param tper  = {2 * tclk}
.param t1    = {3.5 * tclk}
.param mend  = {nwarm + nzero}
.param tlast = {t1 + (2 * mend - 1) * tper}
.param tin   = {tlast - tper + 300n}
.param tconv = {tlast + tclk / 2}
.param tend  = {tlast + (ntran + 1) * tclk + 250n}
.csparam tclk   = {tclk}
.csparam tper   = {tper}
.csparam t1     = {t1}
.csparam tend   = {tend}
.csparam tlast  = {tlast}
.csparam ntran  = {ntran}
.csparam nwarm  = {nwarm}
.csparam mend   = {mend}
.csparam thr    = {thr}
.csparam tmax   = {tmax}
.csparam reltol = {reltol}
.csparam vth    = {vdd / 2}

.include $ROOT/spice/aticyc_core.spice

* ----------------------------------------------------------------------------
* Supply, references, input and clock
* ----------------------------------------------------------------------------

vdda  vdda      0 {vdd}
vrefp vrefp_src 0 {vrefp}
vrefn vrefn_src 0 {vrefn}
vcm   vcm_src   0 {vcm}
vslow slowq     0 0
rrefp vrefp_src vrefp 100
rrefn vrefn_src vrefn 100
rcm   vcm_src   vcm   100
rinp  vinp_src  vinp  10k
rinn  vinn_src  vinn  10k
rclk  clk_src   clk   50

vclk  clk_src 0 pulse(0 {vdd} {tclk / 2} 1n 1n {tclk / 2 - 1n} {tclk})

* ----------------------------------------------------------------------------
* Roles
* ----------------------------------------------------------------------------

* Roles change at the falling edges, as the sequencer's bridges drive them.
* The first cycle is a reset, and then the hold of pair A with pair B
* sampling alternates with the amplify of pair B with pair A tracking.
vhold hold 0 pulse(0 {vdd} {tclk} 0.3n 0.3n {tclk - 0.3n} {tper})
vamp  amp  0 pulse(0 {vdd} {2 * tclk} 0.3n 0.3n {tclk - 0.3n} {tper})
vlow  low  0 0
vhigh high 0 {vdd}

* After the hold at tlast the pairs take turns as in cycles 1 to 6 of a
* conversion, A amplifying while odd is high and B while it is low.
vconv conv 0 pwl(0 0 {tconv} 0 {tconv + 0.3n} 1)
vodd  odd  0 pulse(0 1 {tconv} 0.3n 0.3n {tclk - 0.3n} {tper})
bwatc  watc  0 v = v(conv) * (1 - v(odd)) * {vdd} + (1 - v(conv)) * ({vdd} - v(hold))
bwati  wati  0 v = v(conv) * v(odd) * {vdd} + (1 - v(conv)) * v(hold)
bwafo  wafo  0 v = v(conv) * {vdd} + (1 - v(conv)) * v(hold)
bwaso  waso  0 v = v(conv) * (1 - v(odd)) * {vdd} + (1 - v(conv)) * v(hold)
bwavi  wavi  0 v = (1 - v(conv)) * ({vdd} - v(hold))
bwaamp waamp 0 v = v(conv) * v(odd) * {vdd}
bwbtc  wbtc  0 v = v(conv) * v(odd) * {vdd} + (1 - v(conv)) * ({vdd} - v(amp))
bwbti  wbti  0 v = v(conv) * (1 - v(odd)) * {vdd} + (1 - v(conv)) * v(amp)
bwbso  wbso  0 v = v(conv) * v(odd) * {vdd} + (1 - v(conv)) * ({vdd} - v(amp))
bwbamp wbamp 0 v = v(conv) * (1 - v(odd)) * {vdd} + (1 - v(conv)) * v(amp)
breset reset 0 v = (1 - v(conv)) * ({vdd} - v(hold) - v(amp))

xcore vdda 0 vinp vinn vrefp vrefn vcm clk slowq
+     watc wati wafo waso wavi waamp wbtc wbti high wbso low wbamp reset hi lo aticyc_core

* The switched-capacitor CMFB leaves CMC without a DC path, so the operating
* point puts the output common mode far off and the CMFB takes about eight
* cycles to recover. CMC is held at VBCM through 1 kohm for the operating
* point, which charges every CMFB capacitor to its settled value, and let go
* over the first 100 ns.
bcmc  xcore.cmc xcore.vbcm i = (v(xcore.cmc) - v(xcore.vbcm)) * 1m * max(0, 1 - time / 100n)

* ----------------------------------------------------------------------------
* Search
* ----------------------------------------------------------------------------

* One successive search for each threshold, as in the in-core threshold
* testbench, with digit 0 at every hold. The step halves at every strobe,
* so that six strobes reach 62 mV from the nominal threshold, which a
* mismatch sample at ss_cold needs. The state is kept on capacitors,
* computed in window A after the digit latch has taken the decision and
* copied in window B, both while pair A holds.
.subckt search up first step wa wb acc
bcntd cntd 0 v = v(first) > 0.5 ? 0 : v(cnt) + 1
baccd accd 0 v = v(acc) + (v(up) > 0.5 ? -1 : 1) * v(step) * pow(0.5, v(cntd))
bcntm 0 cntm i = 1m * v(wa) * (v(cntd) - v(cntm))
baccm 0 accm i = 1m * v(wa) * (v(accd) - v(accm))
bcnt  0 cnt  i = 1m * v(wb) * (v(cntm) - v(cnt))
bacc  0 acc  i = 1m * v(wb) * (v(accm) - v(acc))
ccntm cntm 0 1p
caccm accm 0 1p
ccnt  cnt  0 1p
cacc  acc  0 1p
rcntm cntm 0 1e15
raccm accm 0 1e15
rcnt  cnt  0 1e15
racc  acc  0 1e15
.ends search

* strobe j in the update windows and its index m within its threshold
bidx  idx   0 v = floor((time - ({t1})) / ({tper}) + 0.5)
bm    mnum  0 v = floor(v(idx) / 2 + 0.25)
bfst  first 0 v = abs(v(mnum) - ({nwarm})) < 0.5 ? 1 : 0
vstep step  0 {step0}

* decisions, 1 for an output above the threshold
bup0  up0 0 v = v(hi) > ({vdd / 2}) ? 1 : 0
bup1  up1 0 v = v(lo) > ({vdd / 2}) ? 0 : 1

* sel is high while the level of the lower threshold is applied
vsel  sel 0 pulse(0 1 {t1 - 750n} 5n 5n {tper - 5n} {2 * tper})
vwa   wa  0 pulse(0 1 {t1 + 60n} 5n 5n 70n {tper})
vwb   wb  0 pulse(0 1 {t1 + 160n} 5n 5n 70n {tper})
bwa0  wa0 0 v = time > ({t1 + (2 * nwarm - 0.5) * tper}) ? v(wa) * v(sel) : 0
bwb0  wb0 0 v = time > ({t1 + (2 * nwarm - 0.5) * tper}) ? v(wb) * v(sel) : 0
bwa1  wa1 0 v = time > ({t1 + (2 * nwarm - 0.5) * tper}) ? v(wa) * (1 - v(sel)) : 0
bwb1  wb1 0 v = time > ({t1 + (2 * nwarm - 0.5) * tper}) ? v(wb) * (1 - v(sel)) : 0
xshi  up0 first step wa0 wb0 acchi search
xslo  up1 first step wa1 wb1 acclo search

* The input of the conversion is taken at tlast.
bvd   vdiff 0 v = time > ({tin}) ? ({vconv})
+               : (1 - v(sel)) * (({thr}) + v(acchi)) / 2 + v(sel) * (-({thr}) + v(acclo)) / 2
bvinp vinp_src 0 v = ({vcm}) + v(vdiff) / 2
bvinn vinn_src 0 v = ({vcm}) - v(vdiff) / 2

.control
* The latch of the strobe regenerates within a fraction of a nanosecond, and
* at the default reltol the step control can decide it against the input.
option reltol=$&reltol

save xcore.outp xcore.outn xcore.inp xcore.inn xcore.stb xcore.s3 xcore.s5 xcore.s7 xcore.chi xcore.clo clk hi lo
tran 1n $&tend 0 $&tmax
let vod = v(xcore.outp) - v(xcore.outn)
let voc = (v(xcore.outp) + v(xcore.outn)) / 2
let vid = v(xcore.inp) - v(xcore.inn)

let sentinel = -1e30
let failed = 0

* ----------------------------------------------------------------------------
* Thresholds
* ----------------------------------------------------------------------------

* comparator 0 upper and 1 lower
let below = unitvec(2) * (-1e30)
let above = unitvec(2) * 1e30
let cm_min = 1e30
let cm_max = -1e30
let delay = 0

let j = 2 * nwarm
while j lt 2 * mend
  let n = j - 2 * floor(j / 2)
  let tedge = t1 + j * tper

  * held output at the strobe crossing, decision after step 7
  let tstb = sentinel
  meas tran tstb when v(xcore.stb)=$&vth rise=1 td=$&tedge
  let vheld = sentinel
  let vcom = sentinel
  let dec = sentinel
  let tdec = tedge + 200e-9
  if tstb = sentinel
    let failed = 1
  else
    meas tran vheld find vod at=$&tstb
    meas tran vcom find voc at=$&tstb
  end
  if n = 0
    meas tran dec find v(hi) at=$&tdec
  else
    meas tran dec find v(lo) at=$&tdec
  end
  if vheld = sentinel
    let failed = 1
  end
  if vcom = sentinel
    let failed = 1
  end
  if dec = sentinel
    let failed = 1
  end

  * the hold before must give digit 0
  let thold = tedge - tclk + 200e-9
  let dhi = sentinel
  let dlo = sentinel
  meas tran dhi find v(hi) at=$&thold
  meas tran dlo find v(lo) at=$&thold
  if dhi = sentinel
    let failed = 1
  end
  if dlo = sentinel
    let failed = 1
  end
  if (dhi gt vth) + (dlo gt vth) gt 0
    echo "error: digit not 0 at the hold before strobe $&j"
    let failed = 1
  end

  * the lower comparator is high below its threshold
  let up = dec gt vth
  if n = 1
    let up = 1 - up
  end
  let vheld_mv = vheld * 1e3
  let vcom_mv = vcom * 1e3
  echo "core: strobe $&j comparator $&n held $&vheld_mv mV, common mode $&vcom_mv mV, decision $&up"
  if vcom lt cm_min
    let cm_min = vcom
  end

  * Both comparators decided low at the hold before, so the one that
  * decides high here drives its output up: delay from STB, worst of all
  if up = 1 - n
    let tout = sentinel
    if n = 0
      meas tran tout when v(xcore.chi)=$&vth rise=1 td=$&tstb
    else
      meas tran tout when v(xcore.clo)=$&vth rise=1 td=$&tstb
    end
    if tout = sentinel
      let failed = 1
    else
      if tout - tstb gt 100e-9
        echo "error: comparator $&n output $&tout s after its strobe"
        let failed = 1
      end
      if tout - tstb gt delay
        let delay = tout - tstb
      end
    end
  end
  if vcom gt cm_max
    let cm_max = vcom
  end
  if up
    if vheld lt above[$&n]
      let above[$&n] = vheld
    end
  else
    if vheld gt below[$&n]
      let below[$&n] = vheld
    end
  end
  let j = j + 1
end

* both sides reached, and the bracket no wider than 6 mV
let thr_case = unitvec(2) * sentinel
let res_mv = 0
let n = 0
while n lt 2
  if below[$&n] gt -1e29
    if above[$&n] lt 1e29
      let thr_case[$&n] = (above[$&n] + below[$&n]) / 2
      let res = (above[$&n] - below[$&n]) * 1e3
      if abs(res) gt res_mv
        let res_mv = abs(res)
      end
      if res lt -1
        echo "error: threshold $&n crossed by $&res mV"
        let failed = 1
      end
    end
  end
  if thr_case[$&n] = sentinel
    echo "error: threshold $&n did not turn within the search"
    let failed = 1
  end
  let n = n + 1
end
if res_mv gt 6
  echo "error: threshold bracket of $&res_mv mV"
  let failed = 1
end

* ----------------------------------------------------------------------------
* Steps and floating inputs at every transfer of the conversion
* ----------------------------------------------------------------------------

* At each transfer the amplifying pair leaves the loop and the sampling pair
* joins it, as in cycles 1 to 6. The leaving pair opens its TI switches at
* S3 and the joining pair closes its own at S5. The differential input moves
* by the charge that the float leaves on Cpi, read from the crossing of S3
* to 0.5 ns before that of S5. Each transfer is printed with the output at
* S3 and the digit of its strobe, since the kickback of the deciding
* comparator is still on the outputs at S3.
let nb = ntran
let t_s7 = 0
let t_stb = 0
let b = 0
while b lt nb
  let tedge = tlast + (b + 2) * tclk - 20e-9
  let tdec = tedge + 220e-9
  let tc = sentinel
  let t3 = sentinel
  let t5 = sentinel
  let t7 = sentinel
  let ts = sentinel
  let dhi = sentinel
  let dlo = sentinel
  meas tran tc when v(clk)=$&vth rise=1 td=$&tedge
  meas tran t3 when v(xcore.s3)=$&vth rise=1 td=$&tedge
  meas tran t5 when v(xcore.s5)=$&vth rise=1 td=$&tedge
  meas tran t7 when v(xcore.s7)=$&vth rise=1 td=$&tedge
  meas tran ts when v(xcore.stb)=$&vth rise=1 td=$&tedge
  meas tran dhi find v(hi) at=$&tdec
  meas tran dlo find v(lo) at=$&tdec
  if tc = sentinel
    let failed = 1
  end
  if t3 = sentinel
    let failed = 1
  end
  if t5 = sentinel
    let failed = 1
  end
  if t7 = sentinel
    let failed = 1
  end
  if ts = sentinel
    let failed = 1
  end
  if dhi = sentinel
    let failed = 1
  end
  if dlo = sentinel
    let failed = 1
  end
  let v3 = sentinel
  let v5 = sentinel
  let vo = sentinel
  if failed = 0
    meas tran v3 find vid at=$&t3
    let tend5 = t5 - 0.5e-9
    meas tran v5 find vid at=$&tend5
    meas tran vo find vod at=$&t3
  end
  if v3 = sentinel
    let failed = 1
  end
  if v5 = sentinel
    let failed = 1
  end
  if vo = sentinel
    let failed = 1
  end
  let level_mv = vo * 1e3
  let loss_mv = (v5 - v3) * 1e3
  let digit = (dhi gt vth) - (dlo gt vth)
  echo "core_float: $&level_mv $&digit $&loss_mv"
  let t_s7 = t_s7 + (t7 - tc) * 1e9 / nb
  let t_stb = t_stb + (ts - tc) * 1e9 / nb
  let b = b + 1
end

if failed gt 0
  echo "error: a measurement did not run"
  quit 1
end

let thr_hi_mv = thr_case[0] * 1e3
let thr_lo_mv = thr_case[1] * 1e3
echo "thr_hi_mv = $&thr_hi_mv"
echo "thr_lo_mv = $&thr_lo_mv"
echo "thr_res_mv = $&res_mv"
let cm_min_mv = cm_min * 1e3
let cm_max_mv = cm_max * 1e3
echo "cm_min_mv = $&cm_min_mv"
echo "cm_max_mv = $&cm_max_mv"
echo "t_s7_ns = $&t_s7"
echo "t_stb_ns = $&t_stb"
let delay_ns = delay * 1e9
echo "delay_ns = $&delay_ns"
echo "core_done = 1"
.endc

.end
