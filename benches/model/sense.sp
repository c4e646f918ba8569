linetag model bench, sense-to-Q delay against bitline split
* ------------------------------------------------------------------------------
* sense.sp    Reads of one extracted column at set SAE delays
* ------------------------------------------------------------------------------
.include @HEADER@
.include @NETLIST@

* Supply
vsupply vdd  0 {vdd}
vlow    low  0 0
vhigh   high 0 {vdd}

* ------------------------------------------------------------------------------
* Column
* ------------------------------------------------------------------------------
* Row 0 holds 0, so its read discharges BL and Q falls. Row 1 holds 1, so its
* read discharges BLB and Q rises.
xcol wl_zero wl_one low low low low low low low low low low low low low low
+ bdt high sae low q vdd 0 linetag_column
.ic v(xcol.xcell0_q)=0 v(xcol.xcell0_qb)={vdd} v(xcol.xcell1_q)={vdd} v(xcol.xcell1_qb)=0

* Output load
xload 0 q 0 0 vdd vdd load_q sky130_fd_sc_hd__dfxtp_1
cwire q 0 10f

* ------------------------------------------------------------------------------
* Drivers
* ------------------------------------------------------------------------------
* SAE comes through the macro's own last two stages, and SAE and the wordlines
* carry the input charge of the other 15 columns, so their edges are those of
* the macro.
xbuffer_bdt  bdt_src  0 0 vdd vdd bdt     sky130_fd_sc_hd__buf_2
xbuffer_zero zero_src 0 0 vdd vdd wl_zero sky130_fd_sc_hd__buf_2
xbuffer_one  one_src  0 0 vdd vdd wl_one  sky130_fd_sc_hd__buf_2
xsaeb        sae_src  high 0 0 vdd vdd saeb sky130_fd_sc_hd__nand2_2
xsae         saeb     0 0 vdd vdd sae  sky130_fd_sc_hd__inv_16
cwl_zero wl_zero 0 @C_WORDLINE@
cwl_one  wl_one  0 @C_WORDLINE@
csae     sae     0 @C_SAE@

* ------------------------------------------------------------------------------
* Schedule
* ------------------------------------------------------------------------------
@SOURCES@

* Gear integration, because the trapezoidal rule stopped with a time step too
* small on the SAE source at ss_cold.
.option method=gear

.control
set num_threads=1
set filetype=binary
save v(sae) v(q) v(xcol.bl) v(xcol.blb)
tran 5p @STOP@ 0 20p
write sense.raw
.endc

.end
