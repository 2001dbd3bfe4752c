* cmp_threshold
* ----------------------------------------------------------------------------
* cmp_threshold.sp : effective comparator thresholds inside the core
* ----------------------------------------------------------------------------
* Three cycles repeat: the reset of cycle 7 (pair A tracking, pair B
* sampling), the hold of cycle 0 (pair B sampling the held input) and the
* amplify of pair B with pair A tracking, as in cycle 6, which gives the last
* digit. Each amplify strobe decides on twice the input with digit 0. After
* each such decision the input moves towards the threshold by a step that
* halves, and the threshold is read from the OTA outputs at the strobe.

.param tclk  = 500n
.param slow  = 0
.param nwarm = 3
.param nstep = 9
.param step0 = 32m
.param thr   = {(vrefp - vrefn) / 4}
.param tmax  = 10n

* amplify strobes at t1 + k tper, k = 0 for the first
.param tper  = {3 * tclk}
.param t1    = {3.5 * tclk}
.param thi   = {t1 + nwarm * tper}
.param tlo   = {thi + nstep * tper}
.param tend  = {tlo + nstep * tper}
.csparam tclk  = {tclk}
.csparam tper  = {tper}
.csparam thi   = {thi}
.csparam tlo   = {tlo}
.csparam tend  = {tend}
.csparam nstep = {nstep}
.csparam thr   = {thr}
.csparam tmax  = {tmax}
.csparam vth   = {vdd / 2}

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
* hold and amp are high ahead of the hold and of the amplify, and the reset
* takes the third cycle.
vhold hold 0 pulse(0 {vdd} {tclk} 0.3n 0.3n {tclk - 0.3n} {tper})
vamp  amp  0 pulse(0 {vdd} {2 * tclk} 0.3n 0.3n {tclk - 0.3n} {tper})
bnhld nhold 0 v = {vdd} - v(hold)
bnamp namp  0 v = {vdd} - v(amp)
breset reset 0 v = {vdd} - v(hold) - v(amp)
vlow  low  0 0
vhigh high 0 {vdd}

xcore vdda 0 vinp vinn vrefp vrefn vcm clk slowq
+     nhold hold hold hold nhold low namp amp high namp low amp reset hi lo aticyc_core

* ----------------------------------------------------------------------------
* Search
* ----------------------------------------------------------------------------

* One accumulator for each comparator. After each amplify decision (latched
* at step 7) a window of 95 ns moves the accumulator by the step against the
* decision, and the input settles through 10 kohm before pair A samples it.
vwin  win 0 pulse(0 1 {t1 + 60n} 5n 5n 90n {tper})
bsize size 0 v = time < {thi} ? 0 : {step0} * pow(0.5, floor((time - {thi}) / {tper}) - (time < {tlo} ? 0 : {nstep}))
bahi  0 acchi i = 1e-9 * v(win) * v(size) / 95n * (time < {tlo - tper} ? 1 : 0) * (v(hi) > {vdd / 2} ? -1 : 1)
balo  0 acclo i = 1e-9 * v(win) * v(size) / 95n * (time > {tlo} ? 1 : 0) * (v(lo) > {vdd / 2} ? 1 : -1)
cahi  acchi 0 1n
calo  acclo 0 1n
rahi  acchi 0 1e15
ralo  acclo 0 1e15

* half the threshold, so that the hold of cycle 0 takes digit 0
bvd   vdiff 0 v = time < {tlo - tper + 200n} ? {thr / 2} + v(acchi) : {-thr / 2} + v(acclo)
bvinp vinp_src 0 v = {vcm} + v(vdiff) / 2
bvinn vinn_src 0 v = {vcm} - v(vdiff) / 2

* The latch of the strobe regenerates within a fraction of a nanosecond, and
* at the default reltol the step control can decide it against the input.
.option reltol=1e-4

.control
save xcore.outp xcore.outn xcore.stb hi lo vdiff
tran 1n $&tend 0 $&tmax
let vod = v(xcore.outp) - v(xcore.outn)
let voc = (v(xcore.outp) + v(xcore.outn)) / 2

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

let sentinel = -1e30
let failed = 0
let thr_hi = sentinel
let thr_lo = sentinel
let res_hi = sentinel
let res_lo = sentinel
let cm_min = 1e30
let cm_max = -1e30

* n = 0 searches the upper comparator, n = 1 the lower
let n = 0
while n < 2
  let below = -1e30
  let above = 1e30
  let k = 0
  while k < nstep
    let tedge = thi + (n * nstep + k) * tper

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

    * digit 0 at the hold before, or the amplify took a reference step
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
      echo "error: digit not 0 at the hold before strobe $&k"
      let failed = 1
    end

    * the lower comparator is high below its threshold
    let up = dec gt vth
    if n = 1
      let up = 1 - up
    end
    if up
      if vheld lt above
        let above = vheld
      end
    else
      if vheld gt below
        let below = vheld
      end
    end
    let vheld_mv = vheld * 1e3
    echo "cmp_threshold: comparator $&n strobe $&k held $&vheld_mv mV, decision $&up"
    if vcom lt cm_min
      let cm_min = vcom
    end
    if vcom gt cm_max
      let cm_max = vcom
    end
    let k = k + 1
  end

  * both sides reached, so the decision flipped within the search
  if below gt -1e29
    if above lt 1e29
      if n = 0
        let thr_hi = (above + below) / 2
        let res_hi = above - below
      else
        let thr_lo = (above + below) / 2
        let res_lo = above - below
      end
    end
  end
  let n = n + 1
end

if thr_hi = sentinel
  echo "error: the upper comparator did not flip within the search"
  let failed = 1
end
if thr_lo = sentinel
  echo "error: the lower comparator did not flip within the search"
  let failed = 1
end

* a bracket wider than 1 mV, or crossed by more than 1 mV, resolves nothing
if abs(res_hi) gt 1e-3
  echo "error: upper threshold bracket of $&res_hi V"
  let failed = 1
end
if abs(res_lo) gt 1e-3
  echo "error: lower threshold bracket of $&res_lo V"
  let failed = 1
end

if failed > 0
  echo "error: a measurement did not run"
  quit 1
end

let thr_hi_mv = thr_hi * 1e3
let thr_lo_mv = thr_lo * 1e3
let err_hi_mv = (thr_hi - thr) * 1e3
let err_lo_mv = (thr_lo + thr) * 1e3
let error_mv = err_hi_mv
if abs(err_lo_mv) gt abs(err_hi_mv)
  let error_mv = err_lo_mv
end
let res_mv = abs(res_hi) * 1e3
if abs(res_lo) gt abs(res_hi)
  let res_mv = abs(res_lo) * 1e3
end
let cm_min_mv = cm_min * 1e3
let cm_max_mv = cm_max * 1e3
echo "thr_hi_mv = $&thr_hi_mv"
echo "thr_lo_mv = $&thr_lo_mv"
echo "err_hi_mv = $&err_hi_mv"
echo "err_lo_mv = $&err_lo_mv"
echo "error_mv = $&error_mv"
echo "res_mv = $&res_mv"
echo "cm_min_mv = $&cm_min_mv"
echo "cm_max_mv = $&cm_max_mv"
.endc

.end
