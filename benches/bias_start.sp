* bias_start
* ----------------------------------------------------------------------------
* bias_start.sp : bias start-up on supply ramps and SLOW toggles
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies, one per copy
* ----------------------------------------------------------------------------
* copies a and b ramp in 10 us, c and d in 10 ms, e and f step in 100 ns
vsa  sa  0 pwl(0 0 10u {vdd})
vsb  sb  0 pwl(0 0 10u {vdd})
vsc  sc  0 pwl(0 0 10m {vdd})
vsd  sd  0 pwl(0 0 10m {vdd})
vse  se  0 pwl(0 0 100n {vdd})
vsf  sf  0 pwl(0 0 100n {vdd})
rsa  sa  vdda 1
rsb  sb  vddb 1
rsc  sc  vddc 1
rsd  sd  vddd 1
rse  se  vdde 1
rsf  sf  vddf 1

* ----------------------------------------------------------------------------
* Mode inputs, 1.8 V logic through the sequencer's drive
* ----------------------------------------------------------------------------
* a starts fast and goes slow at 200 us, b starts slow and goes fast at 1 ms
vma  ma  0 pwl(0 0 200u 0 200.001u 1.8)
vmb  mb  0 pwl(0 1.8 1m 1.8 1.001m 0)
vmc  mc  0 0
vmd  md  0 1.8
vme  me  0 0
vmf  mf  0 1.8
rma  ma  slowa 1k
rmb  mb  slowb 1k
rmc  mc  slowc 1k
rmd  md  slowd 1k
rme  me  slowe 1k
rmf  mf  slowf 1k

* ----------------------------------------------------------------------------
* Bias cells, each loaded by an OTA
* ----------------------------------------------------------------------------
vin  vsrc 0 0.8
rina vsrc ina 1k
rinb vsrc inb 1k
rinc vsrc inc 1k
rind vsrc ind 1k
rine vsrc ine 1k
rinf vsrc inf 1k

xba  vdda 0 slowa ioa bias
via  ioa iba 0
xoa  vdda 0 ina ina opa ona cma vba iba ota
rca  cma vba 10k

xbb  vddb 0 slowb iob bias
vib  iob ibb 0
xob  vddb 0 inb inb opb onb cmb vbb ibb ota
rcb  cmb vbb 10k

xbc  vddc 0 slowc ioc bias
vic  ioc ibc 0
xoc  vddc 0 inc inc opc onc cmc vbc ibc ota
rcc  cmc vbc 10k

xbd  vddd 0 slowd iod bias
vid  iod ibd 0
xod  vddd 0 ind ind opd ond cmd vbd ibd ota
rcd  cmd vbd 10k

xbe  vdde 0 slowe ioe bias
vie  ioe ibe 0
xoe  vdde 0 ine ine ope one cme vbe ibe ota
rce  cme vbe 10k

xbf  vddf 0 slowf iof bias
vif  iof ibf 0
xof  vddf 0 inf inf opf onf cmf vbf ibf ota
rcf  cmf vbf 10k

* amplify load per side
copa opa 0 660f
cona ona 0 660f
copb opb 0 660f
conb onb 0 660f
copc opc 0 660f
conc onc 0 660f
copd opd 0 660f
cond ond 0 660f
cope ope 0 660f
cone one 0 660f
copf opf 0 660f
conf onf 0 660f

* supply of the corner, for the start-up times
.csparam vdd = {vdd}

.control
save via#branch vib#branch vic#branch vid#branch vie#branch vif#branch
* gear damps the point-to-point ringing that trapezoidal integration leaves
* on the ammeter currents at the 1 us largest step
option method=gear
tran 10n 10.4m 0 1u

let iout_a = via#branch * 1e6
let iout_b = vib#branch * 1e6
let iout_c = vic#branch * 1e6
let iout_d = vid#branch * 1e6
let iout_e = vie#branch * 1e6
let iout_f = vif#branch * 1e6

* ----------------------------------------------------------------------------
* Final values
* ----------------------------------------------------------------------------
* each window opens later after the last change of its copy than the locked
* settling limit of its mode, so the averages are the settled live values
meas tran fa_fast avg iout_a from=180u to=200u
meas tran fb_slow avg iout_b from=950u to=1m
meas tran fa_slow avg iout_a from=10.35m to=10.4m
meas tran fb_fast avg iout_b from=10.35m to=10.4m
meas tran fc_fast avg iout_c from=10.35m to=10.4m
meas tran fd_slow avg iout_d from=10.35m to=10.4m
meas tran fe_fast avg iout_e from=10.35m to=10.4m
meas tran ff_slow avg iout_f from=10.35m to=10.4m

* ----------------------------------------------------------------------------
* Last exit from the 5 % band
* ----------------------------------------------------------------------------
let da_ramp   = abs(iout_a / fa_fast - 1)
let db_ramp   = abs(iout_b / fb_slow - 1)
let da_toggle = abs(iout_a / fa_slow - 1)
let db_toggle = abs(iout_b / fb_fast - 1)
let dc_ramp   = abs(iout_c / fc_fast - 1)
let dd_ramp   = abs(iout_d / fd_slow - 1)
let de_step   = abs(iout_e / fe_fast - 1)
let df_step   = abs(iout_f / ff_slow - 1)

* a failed measure keeps its old value, so each starts from a sentinel
let ea_ramp   = 1
let eb_ramp   = 1
let ea_toggle = 1
let eb_toggle = 1
let ec_ramp   = 1
let ed_ramp   = 1
let ee_step   = 1
let ef_step   = 1
meas tran ea_ramp   when da_ramp=0.05 cross=last from=0 to=200u
meas tran eb_ramp   when db_ramp=0.05 cross=last from=0 to=1m
meas tran ea_toggle when da_toggle=0.05 cross=last from=200u to=10.4m
meas tran eb_toggle when db_toggle=0.05 cross=last from=1m to=10.4m
meas tran ec_ramp   when dc_ramp=0.05 cross=last from=0 to=10.4m
meas tran ed_ramp   when dd_ramp=0.05 cross=last from=0 to=10.4m
meas tran ee_step   when de_step=0.05 cross=last from=0 to=10.4m
meas tran ef_step   when df_step=0.05 cross=last from=0 to=10.4m

* The ramps are timed from their end, and a bias already in its band there
* gives a negative time. The steps are timed from the supply crossing 1.62 V,
* the least supply of the range, read from the linear edge. A slow ramp is
* not timed from that crossing, because at ff_hot the current still follows
* the supply by more than 5 % between 1.62 V and the corner's 1.98 V.
let vmin = 1.62
let ta = ea_ramp - 10u
let tb = eb_ramp - 10u
let tc = ec_ramp - 10m
let td = ed_ramp - 10m
let te = ee_step - 100n * vmin / vdd
let tf = ef_step - 100n * vmin / vdd
let fast_us = (ta + tc + abs(ta - tc)) / 2
let fast_us = (fast_us + te + abs(fast_us - te)) / 2 * 1e6
let slow_us = (tb + td + abs(tb - td)) / 2
let slow_us = (slow_us + tf + abs(slow_us - tf)) / 2 * 1e6
let slow_toggle_us = (ea_toggle - 200u) * 1e6
let fast_toggle_us = (eb_toggle - 1m) * 1e6

let fast_ramp_10u_us = ta * 1e6
let fast_ramp_10m_us = tc * 1e6
let fast_step_us     = te * 1e6
let slow_ramp_10u_us = tb * 1e6
let slow_ramp_10m_us = td * 1e6
let slow_step_us     = tf * 1e6
echo "fast_ramp_10u_us = $&fast_ramp_10u_us"
echo "fast_ramp_10m_us = $&fast_ramp_10m_us"
echo "fast_step_us = $&fast_step_us"
echo "slow_ramp_10u_us = $&slow_ramp_10u_us"
echo "slow_ramp_10m_us = $&slow_ramp_10m_us"
echo "slow_step_us = $&slow_step_us"
echo "fast_us = $&fast_us"
echo "slow_us = $&slow_us"
echo "fast_toggle_us = $&fast_toggle_us"
echo "slow_toggle_us = $&slow_toggle_us"
echo "iota_fast_ua = $&fa_fast"
echo "iota_fast_ua = $&fb_fast"
echo "iota_fast_ua = $&fc_fast"
echo "iota_fast_ua = $&fe_fast"
echo "iota_slow_ua = $&fa_slow"
echo "iota_slow_ua = $&fb_slow"
echo "iota_slow_ua = $&fd_slow"
echo "iota_slow_ua = $&ff_slow"
.endc
.end
