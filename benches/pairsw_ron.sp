* pairsw_ron
* ----------------------------------------------------------------------------
* pairsw_ron.sp : on-resistance of every pairsw switch group
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supply and logic inputs
* ----------------------------------------------------------------------------
vdda vdda 0 {vdd}

* one step pulse per 2 us phase, all steps at once, so each latch copies its W
vstep step 0 pulse(0 {vdd} 0.1u 1n 1n 20n 2u)
rs1 step s1 50
rs3 step s3 50
rs4 step s4 50
rs5 step s5 50
rs6 step s6 50
rs7 step s7 50

* phases: 0 reset, 1 TC, 2 TI, 3 FO, 4 SO, 5 VI, 6 DP, 7 DN, 8 DZ
vwtc  wtc_src  0 pwl(0 0 2u 0 2.001u {vdd} 4u {vdd} 4.001u 0)
vwti  wti_src  0 pwl(0 0 4u 0 4.001u {vdd} 6u {vdd} 6.001u 0)
vwfo  wfo_src  0 pwl(0 0 6u 0 6.001u {vdd} 8u {vdd} 8.001u 0)
vwso  wso_src  0 pwl(0 0 8u 0 8.001u {vdd} 10u {vdd} 10.001u 0)
vwvi  wvi_src  0 pwl(0 0 10u 0 10.001u {vdd} 12u {vdd} 12.001u 0)
vwamp wamp_src 0 pwl(0 0 12u 0 12.001u {vdd})
vhi   hi_src   0 pwl(0 0 12u 0 12.001u {vdd} 14u {vdd} 14.001u 0)
vlo   lo_src   0 pwl(0 0 14u 0 14.001u {vdd} 16u {vdd} 16.001u 0)
rwtc  wtc_src  wtc  50
rwti  wti_src  wti  50
rwfo  wfo_src  wfo  50
rwso  wso_src  wso  50
rwvi  wvi_src  wvi  50
rwamp wamp_src wamp 50
rhi   hi_src   hi   50
rlo   lo_src   lo   50

* ----------------------------------------------------------------------------
* Test voltage
* ----------------------------------------------------------------------------
* every terminal ramps down from 1.25 V to 0.35 V in each phase, and the plate
* nets sit 10 mV above it through ammeters, so a plate current is 10 mV over
* the resistance of the one group that is on. The ramp falls so that plate
* capacitance lowers the current and the figures err on the high side.
vramp vt 0 pwl(0 1.25
+ 0.3u 1.25 1.9u 0.35 1.95u 1.25
+ 2.3u 1.25 3.9u 0.35 3.95u 1.25
+ 4.3u 1.25 5.9u 0.35 5.95u 1.25
+ 6.3u 1.25 7.9u 0.35 7.95u 1.25
+ 8.3u 1.25 9.9u 0.35 9.95u 1.25
+ 10.3u 1.25 11.9u 0.35 11.95u 1.25
+ 12.3u 1.25 13.9u 0.35 13.95u 1.25
+ 14.3u 1.25 15.9u 0.35 15.95u 1.25
+ 16.3u 1.25 17.9u 0.35 17.95u 1.25)
vdv   vtplus vt 0.01
vtp vtplus tp 0
vtn vtplus tn 0
vsp vtplus sp 0
vsn vtplus sn 0
vfp vtplus fp 0
vfn vtplus fn 0

xdut vdda 0 wtc wti wfo wso wvi wamp s1 s3 s4 s5 s6 s7 hi lo
+ vt vt vt vt vt vt vt vt vt tp tn sp sn fp fn pairsw

.control
set num_threads=1
save i(vtp) i(vtn) i(vsp) i(vsn) i(vfp) i(vfn)
tran 2n 18u

* ramp is inside 0.4 V to 1.2 V from 0.3889 us to 1.8111 us of each phase
* TC at VCM = 0.8 V, 1.1 us into its phase
meas tran i_tc_p find i(vtp) at=3.1u
meas tran i_tc_n find i(vtn) at=3.1u

meas tran i_ti_p min i(vtp) from=4.3889u to=5.8111u
meas tran i_ti_n min i(vtn) from=4.3889u to=5.8111u
meas tran i_fo_p min i(vfp) from=6.3889u to=7.8111u
meas tran i_fo_n min i(vfn) from=6.3889u to=7.8111u
meas tran i_so_p min i(vsp) from=8.3889u to=9.8111u
meas tran i_so_n min i(vsn) from=8.3889u to=9.8111u

meas tran i_vi_fp min i(vfp) from=10.3889u to=11.8111u
meas tran i_vi_fn min i(vfn) from=10.3889u to=11.8111u
meas tran i_vi_sp min i(vsp) from=10.3889u to=11.8111u
meas tran i_vi_sn min i(vsn) from=10.3889u to=11.8111u

* DAC switches at their own levels: VREFP 1.2 V, VCM 0.8 V, VREFN 0.4 V
meas tran i_dp_p find i(vsp) at=12.3889u
meas tran i_dp_n find i(vsn) at=13.8111u
meas tran i_dn_p find i(vsp) at=15.8111u
meas tran i_dn_n find i(vsn) at=14.3889u
meas tran i_dz_p find i(vsp) at=17.1u
meas tran i_dz_n find i(vsn) at=17.1u

let ron_tc   = 0.01 / min(i_tc_p, i_tc_n) / 1e3
let ron_loop = 0.01 / min(min(i_ti_p, i_ti_n), min(min(i_fo_p, i_fo_n), min(i_so_p, i_so_n))) / 1e3
let ron_vin  = 0.01 / min(min(i_vi_fp, i_vi_fn), min(i_vi_sp, i_vi_sn)) / 1e3
let ron_dac  = 0.01 / min(min(min(i_dp_p, i_dp_n), min(i_dn_p, i_dn_n)), min(i_dz_p, i_dz_n)) / 1e3

* a switch that never turned on leaves only leakage, so the figure is huge
echo "ron_loop_kohm = $&ron_loop"
echo "ron_tc_kohm = $&ron_tc"
echo "ron_vin_kohm = $&ron_vin"
echo "ron_dac_kohm = $&ron_dac"
.endc
.end
