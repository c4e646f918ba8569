* cell_leakage: linetag_bitcell standby current with the wordline low
* ------------------------------------------------------------------------------
* cell_leakage.sp    Standby current of one bitcell
* ------------------------------------------------------------------------------
.param vdd=1.8

* Standby condition
* Both bitlines sit at the supply, as the precharge holds them between accesses.
vsupply vdd 0 {vdd}
vbit    bl  0 {vdd}
vbitb   blb 0 {vdd}
vword   wl  0 0

x1 bl blb wl vdd 0 linetag_bitcell
.ic v(x1.q)={vdd} v(x1.qb)=0

* Current from the supply and both bitlines, taken from a transient
.tran 1n 100n
.meas tran cell_na avg par('-1e9*(i(vsupply)+i(vbit)+i(vbitb))') from=50n to=100n
.end
