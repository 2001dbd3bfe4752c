* cm_loop
* ----------------------------------------------------------------------------
* cm_loop.sp : common-mode loop phase margin through the CMFB
* ----------------------------------------------------------------------------
* The stage and its loop breaks are those of ota_loop, so that the figure on
* the schematic equals its cm_pm for the same mode and corner.

* leaf netlists, replaced by signoff for every cell that a configuration lists
.include $ROOT/build/xschem/ota.spice
.include $ROOT/build/xschem/pairsw.spice
.include $ROOT/build/xschem/swlatch.spice
.include $ROOT/build/xschem/caparray.spice
.include $ROOT/build/xschem/otareset.spice
.include $ROOT/build/xschem/comparator.spice
.include $ROOT/build/xschem/refladder.spice
.include $ROOT/build/xschem/bias.spice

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
vslowq slowq_src 0 {slow > 0.5 ? vdd : 0}
rslowq slowq_src slowq 1k

rinp  vcm vinp 10k
rinn  vcm vinn 10k

* ----------------------------------------------------------------------------
* Phase generator outputs held for one phase
* ----------------------------------------------------------------------------
* Every step input is held high, so each pairsw latch follows its role input.
vstep step 0 {vdd}
vhi   hi   0 0
vlo   lo   0 0

* CMFB starts in CM2; CM2 and the strobe are high while CLK is high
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
* Common-mode loop broken at CMC by a series voltage source and a shunt
* current source, combined as in Middlebrook's double injection. The
* differential breaks carry no signal here but set the same DC state.
vbp   inp sinp dc 0 ac 0
vbn   inn sinn dc 0 ac 0
ibp   0 inp dc 0 ac 0
ibn   0 inn dc 0 ac 0
vbc   cmc_ota cmc_fb dc 0 ac 0
ibc   0 cmc_ota dc 0 ac 0

* The summing nodes and CMC hold only charge. Inductors of 1 TH close the
* loops at DC and are open above 1 Hz, and CMC sits at the level that the
* refresh capacitors leave on the sense capacitors.
vhp   outp hp dc 0
vhn   outn hn dc 0
lhp   hp inn 1e12
lhn   hn inp 1e12
bcm   cmx 0 v = v(vbcm) + 0.5 * (v(outp) + v(outn)) - v(vcm)
lcm   cmx cmc_fb 1e12

.control
save v(outp) v(outn) v(cmc_ota) v(cmc_fb) i(vbc) i(viota)
+    v(xswa.tc_q) v(xswa.ti_q) v(xswa.fo_q) v(xswa.so_q) v(xswa.vi_q) v(xswa.amp_q)
+    v(xswb.tc_q) v(xswb.ti_q) v(xswb.fo_q) v(xswb.so_q) v(xswb.vi_q) v(xswb.amp_q)
+    v(xrst.rs_n) v(xrst.rs_p) v(vdda) v(slowq)

op
let vdd = v(vdda)
set vddv = "$&vdd"
set fails = 0
set worst = 360
destroy all

* configurations: 0 hold of cycle 0, 1 amplify of cycle 1, 2 amplify of
* cycle 6, 3 reset of cycle 7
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

  * --- operating point and switch states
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
    echo "switch states wrong in configuration $cfg"
    set fails = 1
  end
  let vocm = (v(outp) + v(outn)) / 2
  echo "configuration $cfg : output common mode $&vocm V"

  * The bias cell has a zero-current state that an operating point can land
  * on, so its output is checked against the mode that SLOWQ sets.
  let inom = 10e-6
  if v(slowq) gt $vddv / 2
    let inom = 1e-6
  end
  let ibias_ua = i(viota) * 1e6
  echo "configuration $cfg : bias $&ibias_ua uA"
  if abs(i(viota) / inom - 1) gt 0.5
    echo "bias cell not started in configuration $cfg"
    set fails = 1
  end

  * --- CMFB frozen in CM2 then in CM1
  foreach ph 2 1
    if $ph = 1
      alter @vcm1[dc] = $vddv
      alter @vcm1b[dc] = 0
      alter @vcm2[dc] = 0
      alter @vcm2b[dc] = $vddv
      alter @vstb[dc] = 0
    end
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
      echo "no common-mode crossover in configuration $cfg CM$ph"
      set fails = 1
    end
    let ph_cm = 1e9
    meas ac ph_cm find tcph at=fu_cm
    if ph_cm gt 1e8
      echo "no phase at the crossover in configuration $cfg CM$ph"
      set fails = 1
    end
    meas ac t_cm find tcdb at=1k
    let pm_cm = 180 + ph_cm
    alter @ibc[acmag] = 0
    echo "configuration $cfg CM$ph : loop gain $&t_cm dB at 1 kHz, crossover $&fu_cm Hz, margin $&pm_cm deg"
    if pm_cm lt $worst
      set worst = "$&pm_cm"
    end
  end
  alter @vcm1[dc] = 0
  alter @vcm1b[dc] = $vddv
  alter @vcm2[dc] = $vddv
  alter @vcm2b[dc] = 0
  alter @vstb[dc] = $vddv
  destroy all
end

* ----------------------------------------------------------------------------
* Figure, the worst of the eight loops
* ----------------------------------------------------------------------------
if $fails = 0
  echo "pm_deg = $worst"
end
.endc

.end
