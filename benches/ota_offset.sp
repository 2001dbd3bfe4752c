* ota_offset
* ----------------------------------------------------------------------------
* ota_offset.sp : OTA input offset in unity feedback
* ----------------------------------------------------------------------------

vdda  vdda 0 {vdd}
vcm   vcm  0 {vcm}
vrefp vrefp_src 0 {vrefp}
vrefn vrefn_src 0 {vrefn}
rrefp vrefp_src vrefp 100
rrefn vrefn_src vrefn 100

* fast mode through the bias cell, strobe low as before a decision
vslowq slowq_src 0 0
rslowq slowq_src slowq 1k
vstb   stb 0 0

xota  vdda 0 inp inn outp outn cmc vbcm ibias ota

* comparators, ladder, bias cell and the core's wires on the outputs
.include $ROOT/benches/stage_load.spice

* unity feedback, so the differential output is the input offset
rfp   outp inn 1k
rfn   outn inp 1k

* CMC at the level that the refresh capacitors set, output common mode at VCM
bcm   cmc 0 v = v(vbcm) + 0.5 * (v(outp) + v(outn)) - v(vcm)

.control
save v(outp) v(outn) v(vbcm) v(cmc) i(viota)
op
set fails = 0

* The bias cell has a zero-current state that an operating point can land
* on, so its output is checked.
let ibias_ua = i(viota) * 1e6
echo "bias $&ibias_ua uA"
if abs(i(viota) / 10e-6 - 1) gt 0.5
  echo "bias cell not started"
  set fails = 1
end

let offset_mv = (v(outp) - v(outn)) * 1e3
let replica_error_mv = (v(cmc) - v(vbcm)) * 1e3
if $fails = 0
  echo "offset_mv = $&offset_mv"
  echo "replica_error_mv = $&replica_error_mv"
end
.endc

.end
