* conv_slow
* ----------------------------------------------------------------------------
* conv_slow.sp : 4 DC levels in slow mode on the whole circuit
* ----------------------------------------------------------------------------

.param tclk  = 5u
.param slow  = 1
.param nwarm = 3
.param nlev  = 4
.param tmax  = 10n
.param gear  = 0
.param reltol = 1e-3
.param xtrtol = 7

.include $ROOT/spice/aticyc_core.spice
.include $ROOT/benches/conv_harness.spice

* levels in LSB: d5, d6 and d7 each take both signs
* three warm-up conversions, since the mode is taken at a conversion boundary
vdiff vdiff 0 pwl(0 {0*lsb}
+ {t0+1*tconv-4*tclk} {0*lsb} {t0+1*tconv-4*tclk+10n} {0*lsb}
+ {t0+2*tconv-4*tclk} {0*lsb} {t0+2*tconv-4*tclk+10n} {0*lsb}
+ {t0+3*tconv-4*tclk} {0*lsb} {t0+3*tconv-4*tclk+10n} {-93*lsb}
+ {t0+4*tconv-4*tclk} {-93*lsb} {t0+4*tconv-4*tclk+10n} {61*lsb}
+ {t0+5*tconv-4*tclk} {61*lsb} {t0+5*tconv-4*tclk+10n} {-37*lsb}
+ {t0+6*tconv-4*tclk} {-37*lsb} {t0+6*tconv-4*tclk+10n} {45*lsb})

.end
