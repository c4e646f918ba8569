* cell_leakage: linetag_bitcell standby current with the wordline low
* ------------------------------------------------------------------------------
* cell_leakage.sp    Standby current of one bitcell
* ------------------------------------------------------------------------------
.param vdd=1.8

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The cell has a supply of its own, so its current is read apart from the
* precharge and the buffers.
vsupply vdd  0 {vdd}
vcell   vddc 0 {vdd}

* ------------------------------------------------------------------------------
* Cell in standby
* ------------------------------------------------------------------------------
* The precharge holds both bitlines at the supply, as between accesses, and a
* zero-volt source on each bitline reads what flows into the cell.
xprecharge bl_pre blb_pre bdt wce bs vdd 0 linetag_precharge
vbit  bl_pre  bl  0
vbitb blb_pre blb 0
x1 bl blb wl vddc 0 linetag_bitcell
.ic v(x1.q)={vdd} v(x1.qb)=0

* Control inputs
xbuffer_bdt  high_pin 0 0 vdd vdd bdt sky130_fd_sc_hd__buf_2
xbuffer_wce  high_pin 0 0 vdd vdd wce sky130_fd_sc_hd__buf_2
xbuffer_word low_pin  0 0 vdd vdd wl  sky130_fd_sc_hd__buf_2
vhigh high_pin 0 {vdd}
vlow  low_pin  0 0

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------
* Current from the cell supply and both bitlines, taken from a transient
.tran 1n 100n
.meas tran cell_na avg par('-1e9*i(vcell)+1e9*(i(vbit)+i(vbitb))') from=50n to=100n
.end
