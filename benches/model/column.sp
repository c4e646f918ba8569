linetag model bench, bitline capacitance and input charge of the column
* ------------------------------------------------------------------------------
* column.sp    Extracted column, bitline load and pin charge
* ------------------------------------------------------------------------------
.include @HEADER@
.include @NETLIST@

* Supply
vsupply vdd  0 {vdd}
vlow    low  0 0
vhigh   high 0 {vdd}

* ------------------------------------------------------------------------------
* Bitline load
* ------------------------------------------------------------------------------
* Every wordline and SAE low, so the sense nodes stay on the bitlines, and WCE
* high, so BS is low. BDT precharges both bitlines, then a constant current
* discharges BL in one column and BLB in the other.
xbitline low low low low low low low low low low low low low low low low
+ bdt_bitline high low low q_bitline vdd 0 linetag_column
xbitline_b low low low low low low low low low low low low low low low low
+ bdt_bitline high low low q_bitline_b vdd 0 linetag_column
vbdt_bitline bdt_bitline 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0)
idischarge   xbitline.bl    0 pwl(0 0 @CURRENT_START@ 0 @CURRENT_RISE@ @CURRENT@ @CURRENT_END@ @CURRENT@ @CURRENT_STOP@ 0)
idischarge_b xbitline_b.blb 0 pwl(0 0 @CURRENT_START@ 0 @CURRENT_RISE@ @CURRENT@ @CURRENT_END@ @CURRENT@ @CURRENT_STOP@ 0)

* ------------------------------------------------------------------------------
* Input charge
* ------------------------------------------------------------------------------
* Each input moves once in its own window, in the order of a read, and the
* charge that its source delivers is integrated over the window.
xpins wl_pin low low low low low low low low low low low low low low low
+ bdt_pin wce_pin sae_pin din_pin q_pins vdd 0 linetag_column
vwl  wl_pin  0 pwl(0 0  @WL_EDGE@ 0  @WL_END@ {vdd})
vbdt bdt_pin 0 pwl(0 {vdd}  @BDT_EDGE@ {vdd}  @BDT_END@ 0)
vwce wce_pin 0 pwl(0 {vdd}  @WCE_EDGE@ {vdd}  @WCE_END@ 0)
vsae sae_pin 0 pwl(0 0  @SAE_EDGE@ 0  @SAE_END@ {vdd})
vdin din_pin 0 pwl(0 0  @DIN_EDGE@ 0  @DIN_END@ {vdd})

.control
set num_threads=1
set filetype=binary
save v(xbitline.bl) v(xbitline_b.blb) v(xpins.bl) v(xpins.blb)
save i(vwl) i(vbdt) i(vwce) i(vsae) i(vdin)
tran 2p @STOP@ 0 5p
write column.raw
.endc

.end
