* comparator
* ----------------------------------------------------------------------------
* comparator.sp : decisions, delay and kickback of the comparator pair
* ----------------------------------------------------------------------------

.param thr  = {(vrefp - vrefn) / 4}
.param full = {vrefp - vrefn}
.param od   = 1m
.param hi1  = {thr + od}
.param hi0  = {thr - od}

* ----------------------------------------------------------------------------
* Supply, references and strobe
* ----------------------------------------------------------------------------

vdd     vdd       0  {vdd}
vrefp   refp_src  0  {vrefp}
vrefn   refn_src  0  {vrefn}
vcm     cm_src    0  {vcm}
rrefp   refp_src  refp  100
rrefn   refn_src  refn  100
rcm     cm_src    cm    100

* 2 MHz, rising edges at 200 ns + k 500 ns
vstb    stb_src   0  pulse(0 {vdd} 200n 1n 1n 249n 500n)
rstb    stb_src   stb   50
cwstb   stb       0     8f

* ----------------------------------------------------------------------------
* OTA outputs
* ----------------------------------------------------------------------------

* Each case is presented 100 ns after a strobe, so the inputs move while the
* latch holds, and is decided 400 ns later.
*   strobe      0      1     2     3      4     5      6      7      8      9      10     11
*   OUTP-OUTN  -full  hi1   hi0   full   hi0  -hi1   -hi0   -full  -hi0   full   -hi1   hi1
vdiff   diff      0  pwl(0 {-full}
+   300n {-full}  305n {hi1}    800n {hi1}    805n {hi0}
+  1300n {hi0}   1305n {full}  1800n {full}  1805n {hi0}
+  2300n {hi0}   2305n {-hi1}  2800n {-hi1}  2805n {-hi0}
+  3300n {-hi0}  3305n {-full} 3800n {-full} 3805n {-hi0}
+  4300n {-hi0}  4305n {full}  4800n {full}  4805n {-hi1}
+  5300n {-hi1}  5305n {hi1})
rdiff   diff      0  1meg
eoutp   outp_src  0  value={vcm + v(diff) / 2}
eoutn   outn_src  0  value={vcm - v(diff) / 2}

* The OTA output is stood in for by 5 kohm and its lightest load (cycle 0
* hold, pair B idle) plus the wire estimate of the core.
routp   outp_src  outp  5k
routn   outn_src  outn  5k
coutp   outp      0     120f
coutn   outn      0     120f
cwop    outp      0     12f
cwon    outn      0     12f

* ----------------------------------------------------------------------------
* Ladder and comparators, connected as in the core
* ----------------------------------------------------------------------------

xladder 0    refp refn cm vthp vthn               refladder
xcmphi  vdd  0    outp outn vthp vthn stb hi hib  comparator
xcmplo  vdd  0    outn outp vthp vthn stb lo lob  comparator

* sequencer input bridge and pairsw DAC gating, wire estimate
chi     hi   0  14f
clo     lo   0  14f
cwhi    hi   0  6f
cwlo    lo   0  6f
cwhib   hib  0  2f
cwlob   lob  0  2f

* Tighten reltol so that a 1 mV overdrive is resolved by the solver and not
* by its step control.
.option reltol=1e-5

.control
set num_threads=1
save stb hi lo hib lob outp outn outp_src outn_src vthp vthn i(vdd) i(vrefp)
tran 20p 6.2u 0 2n
let vd = v(outp) - v(outn)
let vrp = v(outp_src) - v(outp)
let vrn = v(outn_src) - v(outn)

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

let failed = 0
let sentinel = -1e30
let vsup = sentinel
meas tran vsup find v(stb) at=400n
if vsup = sentinel
  let failed = 1
end
let half = vsup / 2

* expected HI and LO per strobe, and the strobes at 1 mV overdrive
compose hiexp values 0 1 0 1 0 0 0 0 0 1 0 1
compose loexp values 1 0 0 0 0 1 0 1 0 0 1 0
compose hismall values 0 1 1 0 1 0 0 0 0 0 0 1
compose losmall values 0 0 0 0 0 1 1 0 1 0 1 0

let errors = 0
let delay = sentinel
let kick = 0
let charge = 0
let k = 0
while k < 12
  let tedge = 200e-9 + 500e-9 * k

  * strobe crossing at the comparator clock pin
  let tstb = sentinel
  meas tran tstb when v(stb)=$&half rise=1 td=$&tedge
  if tstb = sentinel
    let failed = 1
  end

  * latch valid for the DAC (step 7), and held past the falling edge
  let tvalid = tedge + 20e-9
  let thold = tedge + 495e-9
  let n = 0
  while n < 2
    let tcheck = tvalid
    if n = 1
      let tcheck = thold
    end
    let vhi = sentinel
    let vhib = sentinel
    let vlo = sentinel
    let vlob = sentinel
    meas tran vhi find v(hi) at=$&tcheck
    meas tran vhib find v(hib) at=$&tcheck
    meas tran vlo find v(lo) at=$&tcheck
    meas tran vlob find v(lob) at=$&tcheck
    if vhi = sentinel
      let failed = 1
    end
    if vhib = sentinel
      let failed = 1
    end
    if vlo = sentinel
      let failed = 1
    end
    if vlob = sentinel
      let failed = 1
    end
    if (vhi > half) ne hiexp[k]
      let errors = errors + 1
    end
    if (vhib > half) eq hiexp[k]
      let errors = errors + 1
    end
    if (vlo > half) ne loexp[k]
      let errors = errors + 1
    end
    if (vlob > half) eq loexp[k]
      let errors = errors + 1
    end
    let n = n + 1
  end

  * every 1 mV strobe flips its comparator, so the output crosses
  if hismall[k] + losmall[k] > 0
    let tout = sentinel
    if hismall[k] = 1
      meas tran tout when v(hi)=$&half cross=1 td=$&tedge
    else
      meas tran tout when v(lo)=$&half cross=1 td=$&tedge
    end
    if tout = sentinel
      let failed = 1
    end
    if tout - tstb > delay
      let delay = tout - tstb
    end

    * kickback while the input is steady
    let tkick0 = tedge - 2e-9
    let tkick1 = tedge + 40e-9
    let base = sentinel
    let dmax = sentinel
    let dmin = sentinel
    let qp = sentinel
    let qn = sentinel
    meas tran base find vd at=$&tkick0
    meas tran dmax max vd from=$&tkick0 to=$&tkick1
    meas tran dmin min vd from=$&tkick0 to=$&tkick1
    meas tran qp integ vrp from=$&tkick0 to=$&tkick1
    meas tran qn integ vrn from=$&tkick0 to=$&tkick1
    if base = sentinel
      let failed = 1
    end
    if dmax = sentinel
      let failed = 1
    end
    if dmin = sentinel
      let failed = 1
    end
    if qp = sentinel
      let failed = 1
    end
    if qn = sentinel
      let failed = 1
    end
    if abs(dmax - base) > kick
      let kick = abs(dmax - base)
    end
    if abs(dmin - base) > kick
      let kick = abs(dmin - base)
    end
    if abs(qp - qn) / 5e3 > charge
      let charge = abs(qp - qn) / 5e3
    end
  end
  let k = k + 1
end

* threshold taps at rest, before the first strobe
let tapp = sentinel
let tapn = sentinel
let iref = sentinel
meas tran tapp find v(vthp) at=190n
meas tran tapn find v(vthn) at=190n
meas tran iref avg i(vrefp) from=150n to=190n
if tapp = sentinel
  let failed = 1
end
if tapn = sentinel
  let failed = 1
end
if iref = sentinel
  let failed = 1
end

* supply current of both comparators over ten whole cycles
let idd = sentinel
meas tran idd avg i(vdd) from=700n to=5.7u
if idd = sentinel
  let failed = 1
end

if failed > 0
  echo "error: a measurement did not run"
  quit 1
end
let delay_ns = delay * 1e9
let kick_mv = kick * 1e3
let kick_fc = charge * 1e15
let vthp_v = tapp
let vthn_v = tapn
let ladder_ua = -iref * 1e6
let idd_ua = -idd * 1e6
echo "delay_ns = $&delay_ns"
echo "errors = $&errors"
echo "kick_mv = $&kick_mv"
echo "kick_fc = $&kick_fc"
echo "vthp_v = $&vthp_v"
echo "vthn_v = $&vthn_v"
echo "ladder_ua = $&ladder_ua"
echo "idd_ua = $&idd_ua"
.endc

.end
