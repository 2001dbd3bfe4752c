* cm_settle
* ----------------------------------------------------------------------------
* cm_settle.sp : output common mode from power-up, both modes
* ----------------------------------------------------------------------------

.param tclk = 500n
.param sq   = 0

* ----------------------------------------------------------------------------
* Supplies, references and bias
* ----------------------------------------------------------------------------
* supply ramps in 1 us and the clock starts once it is up
vdda  vdda 0 pwl(0 0 1u {vdd})
vcm   vcm_src 0 {vcm}
vrefp vrefp_src 0 {vrefp}
vrefn vrefn_src 0 {vrefn}
rcm   vcm_src vcm 100
rrefp vrefp_src vrefp 100
rrefn vrefn_src vrefn 100

* SLOWQ rises with the supply in slow mode, as the sequencer's output does
vslowq slowq_src 0 pwl(0 0 1u {sq * vdd})
rslowq slowq_src slowq 1k

vclk  clk_src 0 pulse(0 {vdd} 1u 1n 1n {tclk / 2 - 1n} {tclk})
rclk  clk_src clk 50

* inputs held at the common mode through their source resistance
rinp  vcm inp 10k
rinn  vcm inn 10k

* ----------------------------------------------------------------------------
* Amplifier, CMFB and phases
* ----------------------------------------------------------------------------
xota   vdda 0 inp inn outp outn cmc vbcm ibias ota
xcmfb  vdda 0 outp outn vcm vbcm cmc cm1 cm1b cm2 cm2b cmfb
xphase vdda 0 clk s1 s3 s4 s5 s6 s7 stb cm1 cm1b cm2 cm2b phasegen

* comparators on the strobe, ladder, bias cell and the core's output wires
.include $ROOT/benches/stage_load.spice

* amplify load per side, two pairsw step inputs per step
cop   outp 0 600f
con   outn 0 600f
cs1   s1  0 20f
cs3   s3  0 20f
cs4   s4  0 20f
cs5   s5  0 20f
cs6   s6  0 20f
cs7   s7  0 20f
cwip  inp 0 4f
cwin  inn 0 4f

.control
save v(outp) v(outn) v(vcm) i(viota)
set fails = 0

* modes: 0 fast (2 MHz, 10 uA), 1 slow (200 kHz, 1 uA)
foreach mode 0 1
  if $mode = 0
    set name = fast
    let period = 500n
    let inom = 10u
    alterparam tclk = 500n
    alterparam sq = 0
  else
    set name = slow
    let period = 5u
    let inom = 1u
    alterparam tclk = 5u
    alterparam sq = 1
  end
  reset

  * run 32 clock cycles, largest step 1/50 of a cycle
  let tstop = 1u + 32 * period
  let tmax = period / 50
  let tfrom = tstop - period
  tran 1n $&tstop 0 $&tmax

  * final level as the mean of the last cycle
  let vocm = (v(outp) + v(outn)) / 2
  let vod = v(outp) - v(outn)
  let vfinal = -1
  meas tran vfinal avg vocm from=$&tfrom to=$&tstop
  meas tran vodfinal avg vod from=$&tfrom to=$&tstop
  let ifinal = -1
  meas tran ifinal avg i(viota) from=$&tfrom to=$&tstop
  if abs(ifinal / inom - 1) gt 0.5
    echo "bias cell not started in $name mode"
    set fails = 1
  end
  let vref = v(vcm)[length(v(vcm)) - 1]
  if vfinal lt 0
    echo "final common mode not measured in $name mode"
    set fails = 1
  end

  * last time the common mode leaves the 10 mV band round its final level
  let band = abs(vocm - vfinal) - 10m
  let tset = -1
  meas tran tset when band=0 cross=last
  if tset lt 0
    echo "settling time not measured in $name mode"
    set fails = 1
  end

  let error_mv = (vfinal - vref) * 1e3
  let settle_us = tset * 1e6
  let vod_mv = vodfinal * 1e3
  set e{$mode} = "$&error_mv"
  set t{$mode} = "$&settle_us"
  let ibias_ua = ifinal * 1e6
  echo "$name mode: final common mode $&vfinal V, differential $&vod_mv mV, bias $&ibias_ua uA"
  destroy all
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
if $fails = 0
  echo "cm_error_fast_mv = $e0"
  echo "cm_settle_fast_us = $t0"
  echo "cm_error_slow_mv = $e1"
  echo "cm_settle_slow_us = $t1"
end
.endc

.end
