linetag model bench, sense amplifier noise at the end of the precharge
* ------------------------------------------------------------------------------
* noise.sp    Sense node noise of the extracted column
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
* BDT high and SAE low, as at the end of the precharge. The noise that the
* precharge leaves on the bitlines and sense nodes is held once BDT falls, and
* the latch takes it with the split. The floating bitlines of a read have no
* operating point of their own (leakage alone takes them to about 1.4 V at tt),
* so the precharge holds them here.
xcol low low low low low low low low low low low low low low low low
+ bdt high sae low q vdd 0 linetag_column
vbdt bdt 0 dc {vdd} ac 1
vsae sae 0 0
xload 0 q 0 0 vdd vdd load_q sky130_fd_sc_hd__dfxtp_1
cwire q 0 10f

* No KLU, because it breaks the noise analysis.
.control
set num_threads=1
op
let common = (v(xcol.xsense_sense) + v(xcol.xsense_sense_b)) / 2
echo "sense_common = $&common"
noise v(xcol.xsense_sense, xcol.xsense_sense_b) vbdt dec 20 @START@ @STOP@
setplot noise2
let sense_noise = onoise_total
echo "sense_noise = $&sense_noise"
.endc

.end
