* ----------------------------------------------------------------------------
* stage_load.spice : comparators, ladder and bias cell around the OTA
* ----------------------------------------------------------------------------
* The including deck drives STB and SLOWQ and supplies vdda, vrefp, vrefn,
* vcm, outp, outn and ibias.

* decision
xladder 0    vrefp vrefn vcm vthp vthn refladder
xcmphi  vdda 0 outp outn vthp vthn stb chi chib comparator
xcmplo  vdda 0 outn outp vthp vthn stb clo clob comparator

* bias, with an ammeter on the OTA's IBIAS
xbias   vdda 0 slowq iota bias
viota   iota ibias 0

* wire estimates of the core
cwop    outp 0 12f
cwon    outn 0 12f
cwchi   chi  0 3f
cwclo   clo  0 3f
cwstb   stb  0 8f
