* ota_loop
* ----------------------------------------------------------------------------
* ota_loop.sp : OTA gain and loop stability in the real feedback network
* ----------------------------------------------------------------------------


* ----------------------------------------------------------------------------
* Supplies, references and bias
* ----------------------------------------------------------------------------
vdda  vdda 0 {vdd}
vrefp vrefp_src 0 {vrefp}
vrefn vrefn_src 0 {vrefn}
vcm   vcm_src   0 {vcm}
rrefp vrefp_src vrefp 100
rrefn vrefn_src vrefn 100
rcm   vcm_src   vcm   100

* mode through the bias cell, as the sequencer's SLOWQ drives it
vslowq slowq_src 0 0
rslowq slowq_src slowq 1k

* input held at the common mode through its source resistance
rinp  vcm vinp 10k
rinn  vcm vinn 10k

* ----------------------------------------------------------------------------
* Phase generator outputs held for one phase
* ----------------------------------------------------------------------------
* Every step input is held high, so each pairsw latch follows its role input.
vstep step 0 {vdd}
vhi   hi   0 0
vlo   lo   0 0

* CMFB phase and strobe, set per phase in the control section: CM2 and the
* strobe are high while CLK is high, CM1 while it is low
vcm1  cm1  0 0
vcm1b cm1b 0 {vdd}
vcm2  cm2  0 {vdd}
vcm2b cm2b 0 0
vstb  stb  0 {vdd}

* roles, set per configuration in the control section
vwatc  watc  0 0
vwati  wati  0 0
vwafo  wafo  0 0
vwaso  waso  0 0
vwavi  wavi  0 0
vwaamp waamp 0 0
vwbtc  wbtc  0 0
vwbti  wbti  0 0
vwbfo  wbfo  0 0
vwbso  wbso  0 0
vwbvi  wbvi  0 0
vwbamp wbamp 0 0
vwr    wr    0 0

* ----------------------------------------------------------------------------
* Stage
* ----------------------------------------------------------------------------
xota  vdda 0 inp inn outp outn cmc_ota vbcm ibias ota
xcmfb vdda 0 outp outn vcm vbcm cmc_fb cm1 cm1b cm2 cm2b cmfb
xcap  0 tap tan tbp tbn sap fap san fan sbp fbp sbn fbn caparray
xswa  vdda 0 watc wati wafo waso wavi waamp step step step step step step hi lo
+     vinp vinn vrefp vrefn vcm sinp sinn outp outn tap tan sap san fap fan pairsw
xswb  vdda 0 wbtc wbti wbfo wbso wbvi wbamp step step step step step step hi lo
+     vcm vcm vrefp vrefn vcm sinp sinn outp outn tbp tbn sbp sbn fbp fbn pairsw
xrst  vdda 0 wr step step sinp sinn outp outn otareset

* comparators, ladder, bias cell and the core's wires on the outputs
.include $ROOT/benches/stage_load.spice

* wires on the summing nodes, and the crossing of the reset leaf
cwip  sinp 0 4f
cwin  sinn 0 4f
cwrp  sinp 0 3f
cwrn  sinn 0 3f

* ----------------------------------------------------------------------------
* Loop breaks
* ----------------------------------------------------------------------------
* Differential loop broken at the OTA inputs, common-mode loop at CMC. Each
* break has a series voltage source and a shunt current source, and the two
* AC runs combine into the loop gain as in Middlebrook's double injection.
vbp   inp sinp dc 0 ac 0
vbn   inn sinn dc 0 ac 0
ibp   0 inp dc 0 ac 0
ibn   0 inn dc 0 ac 0
vbc   cmc_ota cmc_fb dc 0 ac 0
ibc   0 cmc_ota dc 0 ac 0

* The summing nodes and CMC hold only charge. Inductors of 1 TH close the
* loops at DC and are open above 1 Hz. The offsets hold the output at a
* chosen differential level, and the CMC level is the one that the refresh
* capacitors leave on the sense capacitors.
vhp   outp hp dc 0
vhn   outn hn dc 0
lhp   hp inn 1e12
lhn   hn inp 1e12
bcm   cmx 0 v = v(vbcm) + 0.5 * (v(outp) + v(outn)) - v(vcm)
lcm   cmx cmc_fb 1e12

.control
save v(inp) v(inn) v(sinp) v(sinn) v(outp) v(outn) v(cmc_ota) v(cmc_fb)
+    i(vbp) i(vbn) i(vbc) i(viota) v(vbcm) v(vdda)
+    v(xswa.tc_q) v(xswa.ti_q) v(xswa.fo_q) v(xswa.so_q) v(xswa.vi_q) v(xswa.amp_q)
+    v(xswb.tc_q) v(xswb.ti_q) v(xswb.fo_q) v(xswb.so_q) v(xswb.vi_q) v(xswb.amp_q)
+    v(xrst.rs_n) v(xrst.rs_p)

op
let vdd = v(vdda)
set vddv = "$&vdd"
set fails = 0
destroy all

* modes: 0 fast, 1 slow; configurations: 0 hold of cycle 0, 1 amplify of
* cycle 1, 2 amplify of cycle 6, 3 reset of cycle 7
foreach mode 0 1
  if $mode = 0
    alter @vslowq[dc] = 0
    set inom = 10e-6
  else
    alter @vslowq[dc] = $vddv
    set inom = 1e-6
  end

  foreach cfg 0 1 2 3

    * --- roles, tc ti fo so vi amp for pair A then pair B, and the reset
    set rr = 0
    if $cfg = 0
      set ra = ( 0 1 1 1 0 0 )
      set rb = ( 1 0 0 0 1 0 )
    end
    if $cfg = 1
      set ra = ( 0 1 1 0 0 1 )
      set rb = ( 1 0 1 1 0 0 )
    end
    if $cfg = 2
      set ra = ( 1 0 0 0 1 0 )
      set rb = ( 0 1 1 0 0 1 )
    end
    if $cfg = 3
      set ra = ( 1 0 0 0 1 0 )
      set rb = ( 1 0 1 1 0 0 )
      set rr = 1
    end
    let w = $ra[1] * $vddv
    alter @vwatc[dc] = $&w
    let w = $ra[2] * $vddv
    alter @vwati[dc] = $&w
    let w = $ra[3] * $vddv
    alter @vwafo[dc] = $&w
    let w = $ra[4] * $vddv
    alter @vwaso[dc] = $&w
    let w = $ra[5] * $vddv
    alter @vwavi[dc] = $&w
    let w = $ra[6] * $vddv
    alter @vwaamp[dc] = $&w
    let w = $rb[1] * $vddv
    alter @vwbtc[dc] = $&w
    let w = $rb[2] * $vddv
    alter @vwbti[dc] = $&w
    let w = $rb[3] * $vddv
    alter @vwbfo[dc] = $&w
    let w = $rb[4] * $vddv
    alter @vwbso[dc] = $&w
    let w = $rb[5] * $vddv
    alter @vwbvi[dc] = $&w
    let w = $rb[6] * $vddv
    alter @vwbamp[dc] = $&w
    let w = $rr * $vddv
    alter @vwr[dc] = $&w
    alter @vhp[dc] = 0
    alter @vhn[dc] = 0

    * worst of the two CMFB phases, each with the strobe at its level
    set aw = 1e3
    set tw = 1e3
    set fw = 1e12
    set pw = 360
    set cmw = 360
    foreach ph 2 1
      if $ph = 2
        alter @vcm1[dc] = 0
        alter @vcm1b[dc] = $vddv
        alter @vcm2[dc] = $vddv
        alter @vcm2b[dc] = 0
        alter @vstb[dc] = $vddv
      else
        alter @vcm1[dc] = $vddv
        alter @vcm1b[dc] = 0
        alter @vcm2[dc] = 0
        alter @vcm2b[dc] = $vddv
        alter @vstb[dc] = 0
      end

      * --- operating point, switch states and bias current
      op
      let qa = vector(6)
      let qb = vector(6)
      let qa[0] = v(xswa.tc_q)
      let qa[1] = v(xswa.ti_q)
      let qa[2] = v(xswa.fo_q)
      let qa[3] = v(xswa.so_q)
      let qa[4] = v(xswa.vi_q)
      let qa[5] = v(xswa.amp_q)
      let qb[0] = v(xswb.tc_q)
      let qb[1] = v(xswb.ti_q)
      let qb[2] = v(xswb.fo_q)
      let qb[3] = v(xswb.so_q)
      let qb[4] = v(xswb.vi_q)
      let qb[5] = v(xswb.amp_q)
      let wa = vector(6)
      let wb = vector(6)
      foreach k 1 2 3 4 5 6
        let wa[$k - 1] = $ra[$k]
        let wb[$k - 1] = $rb[$k]
      end
      let bad = mean(abs((qa gt $vddv / 2) - wa)) + mean(abs((qb gt $vddv / 2) - wb))
      let bad = bad + abs((v(xrst.rs_n) gt $vddv / 2) - $rr)
      let bad = bad + abs((v(xrst.rs_p) lt $vddv / 2) - $rr)
      if bad gt 0
        echo "switch states wrong in mode $mode configuration $cfg CM$ph"
        set fails = 1
      end

      * The bias cell has a zero-current state that an operating point can
      * land on, so its output is checked in every run.
      let ibias_ua = i(viota) * 1e6
      if abs(i(viota) / $inom - 1) gt 0.5
        echo "bias cell not started in mode $mode configuration $cfg CM$ph: $&ibias_ua uA"
        set fails = 1
      end
      let vocm = (v(outp) + v(outn)) / 2
      echo "mode $mode configuration $cfg CM$ph : bias $&ibias_ua uA, output common mode $&vocm V"

      * --- differential loop, voltage then current injection
      alter @vbp[acmag] = 0.5
      alter @vbn[acmag] = 0.5
      alter @vbn[acphase] = 180
      alter @ibp[acmag] = 0
      alter @ibn[acmag] = 0
      ac dec 20 10 10g
      let tv = -(v(sinp) - v(sinn)) / (v(inp) - v(inn))
      let gain = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
      set pv = $curplot
      alter @vbp[acmag] = 0
      alter @vbn[acmag] = 0
      alter @ibp[acmag] = 0.5
      alter @ibn[acmag] = 0.5
      alter @ibn[acphase] = 180
      ac dec 20 10 10g
      let ia = i(vbp) - i(vbn)
      let ti = ia / (1 - ia)
      let t = ({$pv}.tv * ti - 1) / ({$pv}.tv + ti + 2)
      let tph = 180 / pi * cph(t)
      let tdb = db(t)
      if $cfg = 1
        if $mode = 0
          if $ph = 1
            wrdata loop_gain_fast.dat tdb tph
          end
        end
      end
      let fu_dm = -1
      meas ac fu_dm when tdb=0 fall=1
      if fu_dm lt 0
        echo "no crossover in mode $mode configuration $cfg CM$ph"
        set fails = 1
      end
      let ph_dm = 1e9
      meas ac ph_dm find tph at=fu_dm
      if ph_dm gt 1e8
        echo "no phase at the crossover in mode $mode configuration $cfg CM$ph"
        set fails = 1
      end
      let pm_dm = 180 + ph_dm
      let a0 = {$pv}.gain[0]
      let again = {$pv}.gain
      let a_mid = 1e9
      let t_mid = 1e9
      meas ac a_mid find again at=100k
      meas ac t_mid find tdb at=100k
      if a_mid gt 1e8
        echo "no gain at 100 kHz in mode $mode configuration $cfg CM$ph"
        set fails = 1
      end
      if t_mid gt 1e8
        echo "no loop gain at 100 kHz in mode $mode configuration $cfg CM$ph"
        set fails = 1
      end
      let t0_dm = a0 + t_mid - a_mid
      echo "mode $mode configuration $cfg CM$ph : gain $&a0 dB, loop gain $&t0_dm dB, crossover $&fu_dm Hz, pm $&pm_dm deg"
      if a0 lt $aw
        set aw = "$&a0"
      end
      if t0_dm lt $tw
        set tw = "$&t0_dm"
      end
      if fu_dm lt $fw
        set fw = "$&fu_dm"
      end
      if pm_dm lt $pw
        set pw = "$&pm_dm"
      end
      alter @ibp[acmag] = 0
      alter @ibn[acmag] = 0
      alter @ibn[acphase] = 0
      alter @vbn[acphase] = 0

      * --- common-mode loop
      alter @vbc[acmag] = 1
      ac dec 20 10 10g
      let tvc = -v(cmc_fb) / v(cmc_ota)
      set pc = $curplot
      alter @vbc[acmag] = 0
      alter @ibc[acmag] = 1
      ac dec 20 10 10g
      let tic = i(vbc) / (1 - i(vbc))
      let tc = ({$pc}.tvc * tic - 1) / ({$pc}.tvc + tic + 2)
      let tcph = 180 / pi * cph(tc)
      let tcdb = db(tc)
      let fu_cm = -1
      meas ac fu_cm when tcdb=0 fall=1
      if fu_cm lt 0
        echo "no common-mode crossover in mode $mode configuration $cfg CM$ph"
        set fails = 1
      end
      let ph_cm = 1e9
      meas ac ph_cm find tcph at=fu_cm
      if ph_cm gt 1e8
        echo "no common-mode phase at the crossover in mode $mode configuration $cfg CM$ph"
        set fails = 1
      end
      meas ac t_cm find tcdb at=1k
      let pm_cm = 180 + ph_cm
      alter @ibc[acmag] = 0
      echo "mode $mode configuration $cfg CM$ph : cm loop gain $&t_cm dB at 1 kHz, crossover $&fu_cm Hz, pm $&pm_cm deg"
      if pm_cm lt $cmw
        set cmw = "$&pm_cm"
      end
      destroy all
    end

    set a{$mode}{$cfg} = $aw
    set t{$mode}{$cfg} = $tw
    set f{$mode}{$cfg} = $fw
    set p{$mode}{$cfg} = $pw
    set c{$mode}{$cfg} = $cmw
  end
end

* --- output held at +0.7 V and -0.7 V differential, amplify of cycle 6, fast
* The reset of the last configuration must be released first, or its switches
* short the held offset.
alter @vslowq[dc] = 0
alter @vwbtc[dc] = 0
alter @vwbti[dc] = $vddv
alter @vwbso[dc] = 0
alter @vwbamp[dc] = $vddv
alter @vwr[dc] = 0
set sw = 1e3
foreach ph 2 1
  if $ph = 2
    alter @vcm1[dc] = 0
    alter @vcm1b[dc] = $vddv
    alter @vcm2[dc] = $vddv
    alter @vcm2b[dc] = 0
    alter @vstb[dc] = $vddv
  else
    alter @vcm1[dc] = $vddv
    alter @vcm1b[dc] = 0
    alter @vcm2[dc] = 0
    alter @vcm2b[dc] = $vddv
    alter @vstb[dc] = 0
  end
  foreach side 1 2
    let hp = 0.35 * (3 - 2 * $side)
    let hn = -hp
    alter @vhp[dc] = $&hp
    alter @vhn[dc] = $&hn
    op
    let vod = v(outp) - v(outn)
    set held = "$&vod"
    if abs(abs(vod) - 0.7) gt 0.01
      echo "output not held at 0.7 V differential, CM$ph"
      set fails = 1
    end
    if abs(i(viota) / 10e-6 - 1) gt 0.5
      echo "bias cell not started with the output held, CM$ph"
      set fails = 1
    end
    alter @vbp[acmag] = 0.5
    alter @vbn[acmag] = 0.5
    alter @vbn[acphase] = 180
    ac dec 10 10 100
    let gain = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
    let a0 = gain[0]
    echo "output held at $held V, CM$ph : gain $&a0 dB"
    if a0 lt $sw
      set sw = "$&a0"
    end
    destroy all
  end
end

* ----------------------------------------------------------------------------
* Figures, each the worst of its configurations
* ----------------------------------------------------------------------------
* a plot to hold the figures
op
if $fails = 0
  let g = vector(4)
  let g[0] = $a00
  let g[1] = $a01
  let g[2] = $a02
  let g[3] = $a03
  let gain_fast_db = vecmin(g)
  let g[0] = $a10
  let g[1] = $a11
  let g[2] = $a12
  let g[3] = $a13
  let gain_slow_db = vecmin(g)
  let g[0] = $p00
  let g[1] = $p01
  let g[2] = $p02
  let g[3] = $p03
  let pm_fast_deg = vecmin(g)
  let g[0] = $p10
  let g[1] = $p11
  let g[2] = $p12
  let g[3] = $p13
  let pm_slow_deg = vecmin(g)
  let g[0] = $c00
  let g[1] = $c01
  let g[2] = $c02
  let g[3] = $c03
  let cm_pm_fast_deg = vecmin(g)
  let g[0] = $c10
  let g[1] = $c11
  let g[2] = $c12
  let g[3] = $c13
  let cm_pm_slow_deg = vecmin(g)

  * loop gain and bandwidth in amplify (cycles 1 and 6)
  let g = vector(2)
  let g[0] = $t01
  let g[1] = $t02
  let loop_gain_fast_db = vecmin(g)
  let g[0] = $t11
  let g[1] = $t12
  let loop_gain_slow_db = vecmin(g)
  let g[0] = $f01
  let g[1] = $f02
  let fcl_fast_mhz = vecmin(g) / 1e6
  let g[0] = $f11
  let g[1] = $f12
  let fcl_slow_mhz = vecmin(g) / 1e6
  let gain_swing_fast_db = $sw

  echo "gain_fast_db = $&gain_fast_db"
  echo "gain_slow_db = $&gain_slow_db"
  echo "pm_fast_deg = $&pm_fast_deg"
  echo "pm_slow_deg = $&pm_slow_deg"
  echo "cm_pm_fast_deg = $&cm_pm_fast_deg"
  echo "cm_pm_slow_deg = $&cm_pm_slow_deg"
  echo "loop_gain_fast_db = $&loop_gain_fast_db"
  echo "loop_gain_slow_db = $&loop_gain_slow_db"
  echo "fcl_fast_mhz = $&fcl_fast_mhz"
  echo "fcl_slow_mhz = $&fcl_slow_mhz"
  echo "gain_swing_fast_db = $&gain_swing_fast_db"
end
.endc

.end
