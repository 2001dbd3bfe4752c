* conv_fast
* ----------------------------------------------------------------------------
* conv_fast.sp : 16 DC levels in fast mode on the whole circuit
* ----------------------------------------------------------------------------

.param tclk  = 500n
.param slow  = 0
.param nwarm = 2
.param nlev  = 16
.param tmax  = 10n
.param gear  = 0
.param reltol = 1e-3
.param xtrtol = 7

.include $ROOT/spice/aticyc_core.spice
.include $ROOT/benches/conv_harness.spice

* levels in LSB: 17k - 120 for k = 0 to 14, and 127, from 16 LSB up
* The over-range warm-up (+144 LSB, code 255) is followed by a small level,
* and full scale by -1 LSB, to show memory of the last residue.
vdiff vdiff 0 pwl(0 {0*lsb}
+ {t0+1*tconv-4*tclk} {0*lsb} {t0+1*tconv-4*tclk+10n} {144*lsb}
+ {t0+2*tconv-4*tclk} {144*lsb} {t0+2*tconv-4*tclk+10n} {16*lsb}
+ {t0+3*tconv-4*tclk} {16*lsb} {t0+3*tconv-4*tclk+10n} {33*lsb}
+ {t0+4*tconv-4*tclk} {33*lsb} {t0+4*tconv-4*tclk+10n} {50*lsb}
+ {t0+5*tconv-4*tclk} {50*lsb} {t0+5*tconv-4*tclk+10n} {67*lsb}
+ {t0+6*tconv-4*tclk} {67*lsb} {t0+6*tconv-4*tclk+10n} {84*lsb}
+ {t0+7*tconv-4*tclk} {84*lsb} {t0+7*tconv-4*tclk+10n} {101*lsb}
+ {t0+8*tconv-4*tclk} {101*lsb} {t0+8*tconv-4*tclk+10n} {118*lsb}
+ {t0+9*tconv-4*tclk} {118*lsb} {t0+9*tconv-4*tclk+10n} {-120*lsb}
+ {t0+10*tconv-4*tclk} {-120*lsb} {t0+10*tconv-4*tclk+10n} {-103*lsb}
+ {t0+11*tconv-4*tclk} {-103*lsb} {t0+11*tconv-4*tclk+10n} {-86*lsb}
+ {t0+12*tconv-4*tclk} {-86*lsb} {t0+12*tconv-4*tclk+10n} {-69*lsb}
+ {t0+13*tconv-4*tclk} {-69*lsb} {t0+13*tconv-4*tclk+10n} {-52*lsb}
+ {t0+14*tconv-4*tclk} {-52*lsb} {t0+14*tconv-4*tclk+10n} {-35*lsb}
+ {t0+15*tconv-4*tclk} {-35*lsb} {t0+15*tconv-4*tclk+10n} {-18*lsb}
+ {t0+16*tconv-4*tclk} {-18*lsb} {t0+16*tconv-4*tclk+10n} {127*lsb}
+ {t0+17*tconv-4*tclk} {127*lsb} {t0+17*tconv-4*tclk+10n} {-1*lsb})

.end
