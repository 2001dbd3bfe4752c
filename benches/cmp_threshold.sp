* cmp_threshold
* ----------------------------------------------------------------------------
* cmp_threshold.sp : effective comparator thresholds inside the core
* ----------------------------------------------------------------------------
* Two cycles repeat: the hold of pair A with pair B sampling the held input,
* as in cycle 0, and the amplify of pair B with pair A tracking, as in cycle
* 6, which gives the last digit. The amplify strobes alternate between the
* upper and the lower threshold, and each comparator is searched after digit
* 0, +1 and -1 at the hold before its strobe.

.param tclk   = 500n
.param slow   = 0
.param nwarm  = 2
.param nzero  = 6
.param nside  = 5
.param step0  = 16m
.param step1  = 16m
.param dvref  = {vrefp - vrefn}
.param thr    = {dvref / 4}
.param tmax   = 10n
.param reltol = 3e-4

* amplify strobes at t1 + j tper, even j upper threshold, odd j lower
.param tper  = {2 * tclk}
.param t1    = {3.5 * tclk}
.param mplus = {nwarm + nzero}
.param mminus = {mplus + nside}
.param mend  = {mminus + nside}
.param tend  = {t1 + (2 * mend - 1) * tper + 250n}
.param tplus = {t1 + (2 * mplus - 2) * tper + 250n}
.param tminus = {t1 + (2 * mminus - 2) * tper + 250n}
.csparam tclk   = {tclk}
.csparam tper   = {tper}
.csparam t1     = {t1}
.csparam tend   = {tend}
.csparam nwarm  = {nwarm}
.csparam nzero  = {nzero}
.csparam nside  = {nside}
.csparam mplus  = {mplus}
.csparam mminus = {mminus}
.csparam mend   = {mend}
.csparam thr    = {thr}
.csparam tmax   = {tmax}
.csparam reltol = {reltol}
.csparam vth    = {vdd / 2}

.include $ROOT/spice/aticyc_core.spice

* leaf netlists, replaced by signoff for every cell that a configuration lists
.include $ROOT/build/xschem/ota.spice
.include $ROOT/build/xschem/cmfb.spice
.include $ROOT/build/xschem/caparray.spice
.include $ROOT/build/xschem/pairsw.spice
.include $ROOT/build/xschem/swlatch.spice
.include $ROOT/build/xschem/otareset.spice
.include $ROOT/build/xschem/digitlatch.spice
.include $ROOT/build/xschem/comparator.spice
.include $ROOT/build/xschem/refladder.spice
.include $ROOT/build/xschem/phasegen.spice
.include $ROOT/build/xschem/bias.spice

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
* Only the first cycle is a reset, so pair A samples the input at every
* amplify strobe and the level of each strobe is set two strobes ahead.
vhold hold 0 pulse(0 {vdd} {tclk} 0.3n 0.3n {tclk - 0.3n} {tper})
vamp  amp  0 pulse(0 {vdd} {2 * tclk} 0.3n 0.3n {tclk - 0.3n} {tper})
bnhld nhold 0 v = ({vdd}) - v(hold)
bnamp namp  0 v = ({vdd}) - v(amp)
breset reset 0 v = ({vdd}) - v(hold) - v(amp)
vlow  low  0 0
vhigh high 0 {vdd}

xcore vdda 0 vinp vinn vrefp vrefn vcm clk slowq
+     nhold hold hold hold nhold low namp amp high namp low amp reset hi lo aticyc_core

* ----------------------------------------------------------------------------
* Search
* ----------------------------------------------------------------------------

* One successive search for each threshold, in output volts from the nominal
* threshold. Each case starts where the one before ended, steps by its start
* step until the decision turns, then halves the step at every strobe. The
* state is kept on capacitors, computed in window A after the digit latch has
* taken the decision and copied in window B, both while pair A holds.
.subckt search up first step wa wb acc
brev  rev  0 v = v(first) > 0.5 ? 0 : abs(v(up) - v(prv))
bbrkd brkd 0 v = v(first) > 0.5 ? 0 : (v(brk) + v(rev) > 0.5 ? 1 : 0)
bcntd cntd 0 v = (v(first) > 0.5 ? 0 : v(cnt)) + v(brkd)
baccd accd 0 v = v(acc) + (v(up) > 0.5 ? -1 : 1) * v(step) * pow(0.5, v(cntd))
bbrkm 0 brkm i = 1m * v(wa) * (v(brkd) - v(brkm))
bcntm 0 cntm i = 1m * v(wa) * (v(cntd) - v(cntm))
baccm 0 accm i = 1m * v(wa) * (v(accd) - v(accm))
bprvm 0 prvm i = 1m * v(wa) * (v(up) - v(prvm))
bbrk  0 brk  i = 1m * v(wb) * (v(brkm) - v(brk))
bcnt  0 cnt  i = 1m * v(wb) * (v(cntm) - v(cnt))
bacc  0 acc  i = 1m * v(wb) * (v(accm) - v(acc))
bprv  0 prv  i = 1m * v(wb) * (v(prvm) - v(prv))
cbrkm brkm 0 1p
ccntm cntm 0 1p
caccm accm 0 1p
cprvm prvm 0 1p
cbrk  brk  0 1p
ccnt  cnt  0 1p
cacc  acc  0 1p
cprv  prv  0 1p
rbrkm brkm 0 1e15
rcntm cntm 0 1e15
raccm accm 0 1e15
rprvm prvm 0 1e15
rbrk  brk  0 1e15
rcnt  cnt  0 1e15
racc  acc  0 1e15
rprv  prv  0 1e15
.ends search

* strobe j in the update windows, its index m within its threshold, and the
* case start and start step
bidx  idx   0 v = floor((time - ({t1})) / ({tper}) + 0.5)
bm    mnum  0 v = floor(v(idx) / 2 + 0.25)
bfst  first 0 v = (abs(v(mnum) - ({nwarm})) < 0.5) + (abs(v(mnum) - ({mplus})) < 0.5) + (abs(v(mnum) - ({mminus})) < 0.5)
bstep step  0 v = v(mnum) < ({mplus}) - 0.5 ? ({step0}) : ({step1})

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

* digit at the hold: 0, then +1, then -1
vdig  dig 0 pwl(0 0 {tplus} 0 {tplus + 5n} 1 {tminus} 1 {tminus + 5n} -1)

bvd   vdiff 0 v = (1 - v(sel)) * ({thr} + v(acchi) + v(dig) * ({dvref})) / 2
+                 + v(sel) * (-({thr}) + v(acclo) + v(dig) * ({dvref})) / 2
bvinp vinp_src 0 v = ({vcm}) + v(vdiff) / 2
bvinn vinn_src 0 v = ({vcm}) - v(vdiff) / 2

.control
* The latch of the strobe regenerates within a fraction of a nanosecond, and
* at the default reltol the step control can decide it against the input.
* At 3e-4 the thresholds stay within their brackets of those at reltol 1e-4
* with a 2 ns largest step (comparator notes, section 7).
option reltol=$&reltol

save xcore.outp xcore.outn xcore.stb hi lo
tran 1n $&tend 0 $&tmax
let vod = v(xcore.outp) - v(xcore.outn)
let voc = (v(xcore.outp) + v(xcore.outn)) / 2

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

* case k = 3 * comparator + c, comparator 0 upper and 1 lower, c = 0, 1, 2
* for digit 0, +1 and -1 at the hold
let sentinel = -1e30
let failed = 0
let below = unitvec(6) * (-1e30)
let above = unitvec(6) * 1e30
let thr_case = unitvec(6) * sentinel
let res_case = unitvec(6) * sentinel
let cm_min = 1e30
let cm_max = -1e30

let j = 0
while j lt 2 * mend
  let n = j - 2 * floor(j / 2)
  let m = floor(j / 2)
  let c = 0
  if m ge mplus
    let c = 1
  end
  if m ge mminus
    let c = 2
  end
  let k = 3 * n + c
  let tedge = t1 + j * tper

  * held output at the strobe crossing, decision after step 7
  let tstb = sentinel
  meas tran tstb when v(xcore.stb)=$&vth rise=1 td=$&tedge
  if tstb = sentinel
    let failed = 1
    let tstb = tedge
  end
  let vheld = sentinel
  let vcom = sentinel
  let dec = sentinel
  let tdec = tedge + 200e-9
  meas tran vheld find vod at=$&tstb
  meas tran vcom find voc at=$&tstb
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

  * the digit of the hold before sets the reference step of the amplify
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
  let digit = (dhi gt vth) - (dlo gt vth)
  let want = c - 3 * floor(c / 2)
  if digit ne want
    echo "error: digit $&digit in place of $&want at the hold before strobe $&j"
    let failed = 1
  end

  * the lower comparator is high below its threshold
  let up = dec gt vth
  if n = 1
    let up = 1 - up
  end
  let vheld_mv = vheld * 1e3
  let vcom_mv = vcom * 1e3
  echo "cmp_threshold: strobe $&j comparator $&n digit $&want held $&vheld_mv mV, common mode $&vcom_mv mV, decision $&up"
  if m ge nwarm
    if up
      if vheld lt above[$&k]
        let above[$&k] = vheld
      end
    else
      if vheld gt below[$&k]
        let below[$&k] = vheld
      end
    end
    if vcom lt cm_min
      let cm_min = vcom
    end
    if vcom gt cm_max
      let cm_max = vcom
    end
  end
  let j = j + 1
end

* both sides reached, so the decision turned within the search
let error_mv = 0
let res_mv = 0
let k = 0
while k lt 6
  if below[$&k] gt -1e29
    if above[$&k] lt 1e29
      let thr_case[$&k] = (above[$&k] + below[$&k]) / 2
      let res_case[$&k] = above[$&k] - below[$&k]
    end
  end
  if thr_case[$&k] = sentinel
    echo "error: threshold case $&k did not turn within the search"
    let failed = 1
  else
    * a bracket crossed by more than 1 mV resolves nothing
    let res = res_case[$&k]
    if res lt -1e-3
      echo "error: threshold case $&k crossed by $&res V"
      let failed = 1
    end
    let nominal = thr
    if k ge 3
      let nominal = -thr
    end
    let err = (thr_case[$&k] - nominal) * 1e3
    if abs(err) gt abs(error_mv)
      let error_mv = err
    end
    if abs(res_case[$&k]) * 1e3 gt res_mv
      let res_mv = abs(res_case[$&k]) * 1e3
    end
  end
  let k = k + 1
end

* a bracket wider than 6 mV does not resolve the threshold
if res_mv gt 6
  echo "error: threshold bracket of $&res_mv mV"
  let failed = 1
end

if failed gt 0
  echo "error: a measurement did not run"
  quit 1
end

let thr_mv = thr_case * 1e3
let thr_hi_mv = thr_mv[0]
let thr_hi_plus_mv = thr_mv[1]
let thr_hi_minus_mv = thr_mv[2]
let thr_lo_mv = thr_mv[3]
let thr_lo_plus_mv = thr_mv[4]
let thr_lo_minus_mv = thr_mv[5]
let cm_min_mv = cm_min * 1e3
let cm_max_mv = cm_max * 1e3
echo "thr_hi_mv = $&thr_hi_mv"
echo "thr_hi_plus_mv = $&thr_hi_plus_mv"
echo "thr_hi_minus_mv = $&thr_hi_minus_mv"
echo "thr_lo_mv = $&thr_lo_mv"
echo "thr_lo_plus_mv = $&thr_lo_plus_mv"
echo "thr_lo_minus_mv = $&thr_lo_minus_mv"
echo "error_mv = $&error_mv"
echo "res_mv = $&res_mv"
echo "cm_min_mv = $&cm_min_mv"
echo "cm_max_mv = $&cm_max_mv"
.endc

.end
