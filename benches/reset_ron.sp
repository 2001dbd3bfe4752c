* reset_ron
* ----------------------------------------------------------------------------
* reset_ron.sp : on and off state of the otareset switches
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supply and latch inputs
* ----------------------------------------------------------------------------
vdda vdda 0 {vdd}

* S3 resets at 0.1 us (known start) and at 2.3 us, S4 sets at 0.3 us. S3 at
* 1.2 us and S4 at 2.45 us come while WR holds the latch's state, so a latch
* that follows an idle step spoils the on or the off figure.
vs3 s3_src 0 pwl(0 0
+ 0.100u 0 0.101u {vdd} 0.105u {vdd} 0.106u 0
+ 1.200u 0 1.201u {vdd} 1.205u {vdd} 1.206u 0
+ 2.300u 0 2.301u {vdd} 2.305u {vdd} 2.306u 0)
vs4 s4_src 0 pwl(0 0
+ 0.300u 0 0.301u {vdd} 0.305u {vdd} 0.306u 0
+ 2.450u 0 2.451u {vdd} 2.455u {vdd} 2.456u 0)
vwr wr_src 0 pwl(0 0 0.2u 0 0.201u {vdd} 2.2u {vdd} 2.201u 0)
rs3 s3_src s3 50
rs4 s4_src s4 50
rwr wr_src wr 50

* ----------------------------------------------------------------------------
* Test voltage
* ----------------------------------------------------------------------------
* Both switches see one level on INN and INP, with OUTP and OUTN 10 mV above
* it through ammeters. The on-state ramp falls so that the terminal
* capacitance lowers the current and the figure errs on the high side.
vramp vt 0 pwl(0 1.25
+ 0.5u 1.25 2.1u 0.35
+ 2.15u 1.2 3.0u 1.2 3.02u 0.8 3.6u 0.8 3.62u 0.4 4.2u 0.4)

* The off state is read on flat levels, each first with no voltage across the
* switches and then with 10 mV, so the leakage of OUTP and OUTN to the rails
* drops out of the difference.
vdv vtplus vt pwl(0 0.01
+ 2.400u 0.01 2.401u 0 2.700u 0 2.701u 0.01
+ 3.000u 0.01 3.001u 0 3.300u 0 3.301u 0.01
+ 3.600u 0.01 3.601u 0 3.900u 0 3.901u 0.01)
vtp vtplus tp 0
vtn vtplus tn 0

xdut vdda 0 wr s3 s4 vt vt tp tn otareset

.control
set num_threads=1
save i(vtp) i(vtn) v(vdda) v(xdut.rs_n) v(xdut.rs_p)
tran 1n 4.2u

* ----------------------------------------------------------------------------
* Latch timing
* ----------------------------------------------------------------------------
* both measures fail, and stop the run, if the latch does not flip
meas tran supply find v(vdda) at=0.2u
let half = supply / 2
meas tran t_close when v(xdut.rs_n)=half rise=1 from=0.3u
meas tran t_open  when v(xdut.rs_n)=half fall=1 from=2.3u
* delays from the middle of the step edge
let close_ns = (t_close - 0.3005u) * 1e9
let open_ns  = (t_open - 2.3005u) * 1e9

* ----------------------------------------------------------------------------
* On resistance
* ----------------------------------------------------------------------------
* ramp is inside 0.4 V to 1.2 V from 0.5889 us to 2.0111 us
meas tran i_on_p min i(vtp) from=0.5889u to=2.0111u
meas tran i_on_n min i(vtn) from=0.5889u to=2.0111u
let ron_reset = 0.01 / min(i_on_p, i_on_n) / 1e3

* ----------------------------------------------------------------------------
* Off conductance
* ----------------------------------------------------------------------------
* Each current is averaged over 100 ns because trapezoidal integration
* leaves the capacitive current of a level change ringing from step to step.
foreach level 1 2 3
  let t_zero = 2.05u + 0.6u * $level
  let t_step = t_zero + 0.3u
  let t_zero_from = t_zero - 0.1u
  let t_step_from = t_step - 0.1u
  meas tran p_zero avg i(vtp) from=$&t_zero_from to=$&t_zero
  meas tran p_step avg i(vtp) from=$&t_step_from to=$&t_step
  meas tran n_zero avg i(vtn) from=$&t_zero_from to=$&t_zero
  meas tran n_step avg i(vtn) from=$&t_step_from to=$&t_step
  let g_p = abs(p_step - p_zero) / 0.01
  let g_n = abs(n_step - n_zero) / 0.01
  let g_off_$level = max(g_p, g_n)
end
let goff_reset = max(g_off_1, max(g_off_2, g_off_3)) * 1e9

* a switch that never closed leaves only leakage, so ron is huge or negative
echo "ron_reset_kohm = $&ron_reset"
echo "goff_reset_nsiemens = $&goff_reset"
echo "close_delay_ns = $&close_ns"
echo "open_delay_ns = $&open_ns"

* 1 uS is 1/500 of the on conductance, far above any leakage
if goff_reset > 1000
  echo "error: reset switch still conducts after S3"
  quit 1
end
.endc
.end
