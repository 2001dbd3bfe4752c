* edges_cut
* ----------------------------------------------------------------------------
* edges_cut.sp : six conv_edges levels for step-control studies
* ----------------------------------------------------------------------------

.param tclk  = 500n
.param slow  = 0
.param nwarm = 2
.param nlev  = 6
.param tmax  = 10n
.param gear  = 1
.param reltol = 1e-4
.param xtrtol = 7

.include $ROOT/spice/aticyc_core.spice
.include $ROOT/benches/conv_harness.spice

* the levels of conv_edges with the largest residue differences at ff_hot
vdiff vdiff 0 pwl(0 {0*lsb}
+ {t0+1*tconv-4*tclk} {0*lsb} {t0+1*tconv-4*tclk+10n} {144*lsb}
+ {t0+2*tconv-4*tclk} {144*lsb} {t0+2*tconv-4*tclk+10n} {-97.6*lsb}
+ {t0+3*tconv-4*tclk} {-97.6*lsb} {t0+3*tconv-4*tclk+10n} {-126.65*lsb}
+ {t0+4*tconv-4*tclk} {-126.65*lsb} {t0+4*tconv-4*tclk+10n} {32.4*lsb}
+ {t0+5*tconv-4*tclk} {32.4*lsb} {t0+5*tconv-4*tclk+10n} {31.6*lsb}
+ {t0+6*tconv-4*tclk} {31.6*lsb} {t0+6*tconv-4*tclk+10n} {2.4*lsb}
+ {t0+7*tconv-4*tclk} {2.4*lsb} {t0+7*tconv-4*tclk+10n} {-66.4*lsb})

* time points and iterations of the run
.control
rusage all
.endc

.end
