* conv_edges
* ----------------------------------------------------------------------------
* conv_edges.sp : fast conversions 0.3 to 0.45 LSB from code centres
* ----------------------------------------------------------------------------

.param tclk  = 500n
.param slow  = 0
.param nwarm = 2
.param nlev  = 10
.param part  = 0
* gear at reltol 1e-4: the default reltol leaves the floating summing nodes
* up to 41 mV off in r6 (whole-converter notes, section 13)
.param tmax  = 10n
.param gear  = 1
.param reltol = 1e-4
.param xtrtol = 7

.include $ROOT/spice/aticyc_core.spice
.include $ROOT/benches/conv_harness.spice

* levels in LSB, each 0.3 to 0.45 LSB from its code centre
* The last digit has no redundancy, so every level puts r6 within 20 to 80 mV
* of a d7 threshold. 31.6, 32.4, -31.65 and -32.4 sit 2 to 3 mV either side
* of the first thresholds at +-Vref/4, and r4 or r5 comes within 35 to 70 mV
* of a threshold at 2.4, -5.3, 18.45, -97.6, 81.65, -66.4, 1.35, -45.3 and
* -10.35. 32.4, -31.65, 2.4 and 31.6 are converted twice after different
* levels, and the first level of each part follows the over-range warm-up.

* two parts of ten levels, run side by side
vpart0 level0 0 pwl(0 {0*lsb}
+ {t0+1*tconv-4*tclk} {0*lsb} {t0+1*tconv-4*tclk+10n} {144*lsb}
+ {t0+2*tconv-4*tclk} {144*lsb} {t0+2*tconv-4*tclk+10n} {2.4*lsb}
+ {t0+3*tconv-4*tclk} {2.4*lsb} {t0+3*tconv-4*tclk+10n} {126.6*lsb}
+ {t0+4*tconv-4*tclk} {126.6*lsb} {t0+4*tconv-4*tclk+10n} {-5.3*lsb}
+ {t0+5*tconv-4*tclk} {-5.3*lsb} {t0+5*tconv-4*tclk+10n} {32.4*lsb}
+ {t0+6*tconv-4*tclk} {32.4*lsb} {t0+6*tconv-4*tclk+10n} {31.6*lsb}
+ {t0+7*tconv-4*tclk} {31.6*lsb} {t0+7*tconv-4*tclk+10n} {-126.65*lsb}
+ {t0+8*tconv-4*tclk} {-126.65*lsb} {t0+8*tconv-4*tclk+10n} {32.4*lsb}
+ {t0+9*tconv-4*tclk} {32.4*lsb} {t0+9*tconv-4*tclk+10n} {-32.4*lsb}
+ {t0+10*tconv-4*tclk} {-32.4*lsb} {t0+10*tconv-4*tclk+10n} {-31.65*lsb}
+ {t0+11*tconv-4*tclk} {-31.65*lsb} {t0+11*tconv-4*tclk+10n} {97.35*lsb})

vpart1 level1 0 pwl(0 {0*lsb}
+ {t0+1*tconv-4*tclk} {0*lsb} {t0+1*tconv-4*tclk+10n} {144*lsb}
+ {t0+2*tconv-4*tclk} {144*lsb} {t0+2*tconv-4*tclk+10n} {-31.65*lsb}
+ {t0+3*tconv-4*tclk} {-31.65*lsb} {t0+3*tconv-4*tclk+10n} {18.45*lsb}
+ {t0+4*tconv-4*tclk} {18.45*lsb} {t0+4*tconv-4*tclk+10n} {-97.6*lsb}
+ {t0+5*tconv-4*tclk} {-97.6*lsb} {t0+5*tconv-4*tclk+10n} {81.65*lsb}
+ {t0+6*tconv-4*tclk} {81.65*lsb} {t0+6*tconv-4*tclk+10n} {2.4*lsb}
+ {t0+7*tconv-4*tclk} {2.4*lsb} {t0+7*tconv-4*tclk+10n} {-66.4*lsb}
+ {t0+8*tconv-4*tclk} {-66.4*lsb} {t0+8*tconv-4*tclk+10n} {1.35*lsb}
+ {t0+9*tconv-4*tclk} {1.35*lsb} {t0+9*tconv-4*tclk+10n} {-45.3*lsb}
+ {t0+10*tconv-4*tclk} {-45.3*lsb} {t0+10*tconv-4*tclk+10n} {31.6*lsb}
+ {t0+11*tconv-4*tclk} {31.6*lsb} {t0+11*tconv-4*tclk+10n} {-10.35*lsb})

bvdiff vdiff 0 v = {part} > 0.5 ? v(level1) : v(level0)

.end
