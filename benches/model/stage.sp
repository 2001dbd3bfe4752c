* model stage
* ----------------------------------------------------------------------------
* stage.sp : gain, feedback, bandwidth, offset and noise of the stage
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
* Loop break
* ----------------------------------------------------------------------------
* Differential loop broken at the OTA inputs for Middlebrook's double
* injection. Inductors of 1 TH close the loop at DC and are open above 1 Hz,
* so the operating point is the stage in unity feedback and its output
* differential is the offset that the reset of cycle 7 leaves. The sources
* in the DC loop are 0 except in the swing sweep, where they move the output.
vbp   inp sinp dc 0 ac 0
vbn   inn sinn dc 0 ac 0
ibp   0 inp dc 0 ac 0
ibn   0 inn dc 0 ac 0
vswing swing 0 dc 0
eswp  outp loopp swing 0 0.5
eswn  loopn outn swing 0 0.5
lhp   loopp inn 1e12
lhn   loopn inp 1e12
bcm   cmx 0 v = v(vbcm) + 0.5 * (v(outp) + v(outn)) - v(vcm)
lcm   cmx cmc_fb 1e12
vbc   cmc_ota cmc_fb 0

* A capacitor plate that a layout leaves floating has no DC path and makes
* the operating point singular. 1e14 ohm from every node to ground gives it
* one, far above every impedance that the runs read.
.option rshunt=1e14

.control
* The stage needs gmin stepping at every operating point, and more Newton
* iterations let each point of the swing sweeps converge without it.
option itl2=300
op
let vdd = v(vdda)
set vddv = "$&vdd"
set fails = 0
destroy all

* modes: 0 fast, 1 slow; configurations: 0 hold of cycle 0, 1 amplify of cycle 1
foreach mode 0 1
  if $mode = 0
    set mn = fast
    alter @vslowq[dc] = 0
    set inom = 10e-6
  else
    set mn = slow
    alter @vslowq[dc] = $vddv
    set inom = 1e-6
  end

  foreach cfg 0 1

    * --- roles, tc ti fo so vi amp for pair A then pair B
    if $cfg = 0
      set cn = hold
      set ra = ( 0 1 1 1 0 0 )
      set rb = ( 1 0 0 0 1 0 )
    else
      set cn = amp
      set ra = ( 0 1 1 0 0 1 )
      set rb = ( 1 0 1 1 0 0 )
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

    * worst of the two CMFB phases, each with the strobe at its level
    set vosw = 0
    set aw = 1e3
    set bw = 1e3
    set fw = 1e12
    set nw = 0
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

      * --- operating point, switch states, bias current and offset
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
      let bad = bad + (v(xrst.rs_n) gt $vddv / 2)
      if bad gt 0
        echo "stage_fault: switch states wrong, $mn $cn CM$ph"
        set fails = 1
      end

      * The bias cell has a zero-current state that an operating point can
      * land on, so its output is checked in every run.
      if abs(i(viota) / $inom - 1) gt 0.5
        echo "stage_fault: bias cell not started, $mn $cn CM$ph"
        set fails = 1
      end
      let vos_mv = (v(outp) - v(outn)) * 1e3
      if abs(vos_mv) ge abs($vosw)
        set vosw = "$&vos_mv"
      end

      * --- differential loop, voltage then current injection
      alter @vbp[acmag] = 0.5
      alter @vbn[acmag] = 0.5
      alter @vbn[acphase] = 180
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
      let tdb = db(t)
      let fu = -1
      meas ac fu when tdb=0 fall=1
      if fu lt 0
        echo "stage_fault: no crossover, $mn $cn CM$ph"
        set fails = 1
      end
      let a0 = {$pv}.gain[0]
      let again = {$pv}.gain
      let a_mid = 1e9
      let t_mid = 1e9
      meas ac a_mid find again at=100k
      meas ac t_mid find tdb at=100k
      if a_mid gt 1e8
        echo "stage_fault: no gain at 100 kHz, $mn $cn CM$ph"
        set fails = 1
      end
      if t_mid gt 1e8
        echo "stage_fault: no loop gain at 100 kHz, $mn $cn CM$ph"
        set fails = 1
      end
      let beta = 10 ^ ((t_mid - a_mid) / 20)
      set betav = "$&beta"
      if a0 lt $aw
        set aw = "$&a0"
      end
      if beta lt $bw
        set bw = "$&beta"
      end
      if fu lt $fw
        set fw = "$&fu"
      end
      alter @ibp[acmag] = 0
      alter @ibn[acmag] = 0
      alter @ibn[acphase] = 0
      alter @vbn[acphase] = 0

      * --- output noise of the amplify phase, as the next pair samples it
      if $cfg = 1
        noise v(outp, outn) vbp dec 20 100 10g
        let noise_uv = onoise_total * 1e6
        if noise_uv gt $nw
          set nw = "$&noise_uv"
        end
      end

      * --- swing: output at which the incremental loop gain has fallen to
      * 1 on each side, with the strobe low so that no latch regenerates.
      * Fast mode only, because the slow bias leaves more headroom (1.55 V
      * against 1.51 V at tt).
      if $cfg - $mode = 1
        if $ph = 1
          foreach side 1 -1
            let from = 1.0 * $side
            let to = 1.8 * $side
            let by = 0.05 * $side
            dc vswing $&from $&to $&by
            let vo = v(outp) - v(outn)
            let vi = v(inp) - v(inn)
            let tdb = db(abs(deriv(vo) / deriv(vi)) * $betav)
            let edge = 1e3
            meas dc edge find vo when tdb=0 fall=1
            if abs(edge) gt 10
              echo "stage_fault: no swing edge on side $side, $mn $cn CM$ph"
              set fails = 1
            end
            if $side = 1
              echo "swing_pos_v = $&edge"
            else
              echo "swing_neg_v = $&edge"
            end
          end
        end
      end
      destroy all
    end

    let fu_mhz = $fw / 1e6
    echo "vos_{$mn}_{$cn}_mv = $vosw"
    echo "a_{$mn}_{$cn}_db = $aw"
    echo "beta_{$mn}_{$cn} = $bw"
    echo "fcl_{$mn}_{$cn}_mhz = $&fu_mhz"
    if $cfg = 1
      echo "noise_{$mn}_uv = $nw"
    end
  end
end

if $fails = 0
  echo "stage_done = 1"
end
.endc

.end
