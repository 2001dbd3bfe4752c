* model caps
* ----------------------------------------------------------------------------
* caps.sp : capacitances of the array from top plate to each bottom plate
* ----------------------------------------------------------------------------

* Every net is held by a source, so each top-plate current is the
* capacitance to the one bottom plate that carries the drive.
vtap tap 0 0
vtan tan 0 0
vtbp tbp 0 0
vtbn tbn 0 0
vsap sap 0 0
vfap fap 0 0
vsan san 0 0
vfan fan 0 0
vsbp sbp 0 0
vfbp fbp 0 0
vsbn sbn 0 0
vfbn fbn 0 0

xcap 0 tap tan tbp tbn sap fap san fan sbp fbp sbn fbn caparray

* The array is linear, so the AC runs skip the operating point. A plate
* left floating would make that operating point singular.
.option noopac

.control
foreach pair a b
  foreach side p n
    foreach plate s f
      alter @v{$plate}{$pair}{$side}[acmag] = 1
      ac lin 1 1meg 1meg
      let cap_ff = abs(i(vt{$pair}{$side})) / (2 * pi * 1e6) * 1e15
      echo "c_{$plate}{$pair}{$side}_ff = $&cap_ff"
      alter @v{$plate}{$pair}{$side}[acmag] = 0
      destroy all
    end
  end
end
echo "caps_done = 1"
.endc

.end
