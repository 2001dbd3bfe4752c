* ota_alone
* ----------------------------------------------------------------------------
* ota_alone.sp : DC gain of the OTA loaded as in amplify
* ----------------------------------------------------------------------------

* leaf netlists, replaced by signoff for every cell that a configuration lists
.include $ROOT/build/xschem/ota.spice
.include $ROOT/build/xschem/cmfb.spice
.include $ROOT/build/xschem/caparray.spice
.include $ROOT/build/xschem/pairsw.spice
.include $ROOT/build/xschem/swlatch.spice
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
* Phase generator outputs, amplify of cycle 1
* ----------------------------------------------------------------------------
* Every step input is held high, so each pairsw latch follows its role input.
* Pair A amplifies (ti fo amp), pair B samples (tc fo so).
vstep  step  0 {vdd}
vhi    hi    0 0
vlo    lo    0 0

* CMFB phase and strobe, CM2 and the strobe high while CLK is high
vcm1   cm1   0 0
vcm1b  cm1b  0 {vdd}
vcm2   cm2   0 {vdd}
vcm2b  cm2b  0 0
vstb   stb   0 {vdd}

vwatc  watc  0 0
vwati  wati  0 {vdd}
vwafo  wafo  0 {vdd}
vwaso  waso  0 0
vwavi  wavi  0 0
vwaamp waamp 0 {vdd}
vwbtc  wbtc  0 {vdd}
vwbti  wbti  0 0
vwbfo  wbfo  0 {vdd}
vwbso  wbso  0 {vdd}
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
* Loop break and DC feedback
* ----------------------------------------------------------------------------
* The AC drive sits in series with the OTA inputs, so the gain is read from
* the OTA's own input and output nodes. Inductors of 1 TH close the loop at
* DC and are open above 1 Hz. CMC is held at the level that the refresh
* capacitors leave, so the output common mode settles to VCM.
vbp   inp sinp dc 0 ac 0.5
vbn   inn sinn dc 0 ac 0.5 180
lhp   outp inn 1e12
lhn   outn inp 1e12
bcm   cmx 0 v = v(vbcm) + 0.5 * (v(outp) + v(outn)) - v(vcm)
lcm   cmx cmc_fb 1e12
vbc   cmc_ota cmc_fb 0

.control
save v(inp) v(inn) v(outp) v(outn) v(vcm) v(vdda) v(slowq) i(viota)
+    v(xswa.ti_q) v(xswa.fo_q) v(xswa.amp_q) v(xswa.tc_q) v(xswa.so_q) v(xswa.vi_q)
+    v(xswb.tc_q) v(xswb.fo_q) v(xswb.so_q) v(xswb.ti_q) v(xswb.amp_q) v(xswb.vi_q)
+    v(xrst.rs_n)

op
let vdd = v(vdda)
set vddv = "$&vdd"
set fails = 0
set worst = 1e3
destroy all

* worst of the two CMFB phases, each with the strobe at its level
foreach ph 2 1
  if $ph = 1
    alter @vcm1[dc] = $vddv
    alter @vcm1b[dc] = 0
    alter @vcm2[dc] = 0
    alter @vcm2b[dc] = $vddv
    alter @vstb[dc] = 0
  end

  * --- operating point, switch states and bias current
  op
  let hi = $vddv / 2
  let on = (v(xswa.ti_q) gt hi) + (v(xswa.fo_q) gt hi) + (v(xswa.amp_q) gt hi)
  let on = on + (v(xswb.tc_q) gt hi) + (v(xswb.fo_q) gt hi) + (v(xswb.so_q) gt hi)
  let off = (v(xswa.tc_q) lt hi) + (v(xswa.so_q) lt hi) + (v(xswa.vi_q) lt hi)
  let off = off + (v(xswb.ti_q) lt hi) + (v(xswb.amp_q) lt hi) + (v(xswb.vi_q) lt hi)
  let off = off + (v(xrst.rs_n) lt hi)
  let vocm = 0.5 * (v(outp) + v(outn))
  let cm_error_mv = (vocm - v(vcm)) * 1e3
  if on + off ne 13
    echo "switch states wrong in CM$ph"
    set fails = 1
  end
  if abs(cm_error_mv) gt 20
    echo "output common mode not at VCM in CM$ph"
    set fails = 1
  end

  * The bias cell has a zero-current state that an operating point can land
  * on, so its output is checked against the mode that SLOWQ sets.
  let inom = 10e-6
  if v(slowq) gt hi
    let inom = 1e-6
  end
  let ibias_ua = i(viota) * 1e6
  if abs(i(viota) / inom - 1) gt 0.5
    echo "bias cell not started in CM$ph"
    set fails = 1
  end
  echo "CM$ph : bias $&ibias_ua uA, common-mode error $&cm_error_mv mV"

  * --- open-loop gain at 10 Hz
  ac dec 10 10 1k
  let gain = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
  let gain_ph = gain[0]
  let f0 = frequency[0]
  if abs(real(f0) - 10) gt 0.01
    echo "gain not taken at 10 Hz"
    set fails = 1
  end
  echo "CM$ph : gain $&gain_ph dB"
  if gain_ph lt $worst
    set worst = "$&gain_ph"
  end
  destroy all
end

if $fails = 0
  echo "gain_db = $worst"
end
.endc

.end
