* sense_tail: linetag_column tail against isolation on both SAE edges
* ------------------------------------------------------------------------------
* sense_tail.sp    Sense amplifier tail and isolation order, extracted column
* ------------------------------------------------------------------------------
.include $ROOT/spice/linetag_column.spice
.param vdd=1.8

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------
vsupply vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Column under test and the SAE load of the other 15 columns
* ------------------------------------------------------------------------------
xdut wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bdt wce sae din q vdd 0 linetag_column

* The other sense amplifiers see precharged bitlines.
xload1  vdd vdd sae q1  vdd 0 linetag_sense_amp
xload2  vdd vdd sae q2  vdd 0 linetag_sense_amp
xload3  vdd vdd sae q3  vdd 0 linetag_sense_amp
xload4  vdd vdd sae q4  vdd 0 linetag_sense_amp
xload5  vdd vdd sae q5  vdd 0 linetag_sense_amp
xload6  vdd vdd sae q6  vdd 0 linetag_sense_amp
xload7  vdd vdd sae q7  vdd 0 linetag_sense_amp
xload8  vdd vdd sae q8  vdd 0 linetag_sense_amp
xload9  vdd vdd sae q9  vdd 0 linetag_sense_amp
xload10 vdd vdd sae q10 vdd 0 linetag_sense_amp
xload11 vdd vdd sae q11 vdd 0 linetag_sense_amp
xload12 vdd vdd sae q12 vdd 0 linetag_sense_amp
xload13 vdd vdd sae q13 vdd 0 linetag_sense_amp
xload14 vdd vdd sae q14 vdd 0 linetag_sense_amp
xload15 vdd vdd sae q15 vdd 0 linetag_sense_amp

* Output load
xcapture 0 q 0 0 vdd vdd capture_q sky130_fd_sc_hd__dfxtp_1
cq q 0 10f

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
* SAE comes from the control's last two stages (nand2_2 and inv_16), so that its
* edge into 16 columns is the macro's own.
xbuffer_read read_pin 0 0 vdd vdd read sky130_fd_sc_hd__buf_2
xsaeb read vdd 0 0 vdd vdd saeb sky130_fd_sc_hd__nand2_2
xsae  saeb 0 0 vdd vdd sae sky130_fd_sc_hd__inv_16

xbuffer_bdt bdt_pin 0 0 vdd vdd bdt sky130_fd_sc_hd__buf_2
xbuffer_wce high    0 0 vdd vdd wce sky130_fd_sc_hd__buf_2
xbuffer_din low     0 0 vdd vdd din sky130_fd_sc_hd__buf_2
xbuffer_wl0  low    0 0 vdd vdd wl0  sky130_fd_sc_hd__buf_2
xbuffer_wl1  low    0 0 vdd vdd wl1  sky130_fd_sc_hd__buf_2
xbuffer_wl2  low    0 0 vdd vdd wl2  sky130_fd_sc_hd__buf_2
xbuffer_wl3  low    0 0 vdd vdd wl3  sky130_fd_sc_hd__buf_2
xbuffer_wl4  low    0 0 vdd vdd wl4  sky130_fd_sc_hd__buf_2
xbuffer_wl5  wl5_pin 0 0 vdd vdd wl5 sky130_fd_sc_hd__buf_2
xbuffer_wl6  low    0 0 vdd vdd wl6  sky130_fd_sc_hd__buf_2
xbuffer_wl7  low    0 0 vdd vdd wl7  sky130_fd_sc_hd__buf_2
xbuffer_wl8  low    0 0 vdd vdd wl8  sky130_fd_sc_hd__buf_2
xbuffer_wl9  low    0 0 vdd vdd wl9  sky130_fd_sc_hd__buf_2
xbuffer_wl10 low    0 0 vdd vdd wl10 sky130_fd_sc_hd__buf_2
xbuffer_wl11 low    0 0 vdd vdd wl11 sky130_fd_sc_hd__buf_2
xbuffer_wl12 low    0 0 vdd vdd wl12 sky130_fd_sc_hd__buf_2
xbuffer_wl13 low    0 0 vdd vdd wl13 sky130_fd_sc_hd__buf_2
xbuffer_wl14 low    0 0 vdd vdd wl14 sky130_fd_sc_hd__buf_2
xbuffer_wl15 low    0 0 vdd vdd wl15 sky130_fd_sc_hd__buf_2

* One read of row 5, which holds a 0
* BDT rises again before SAE falls, as in the macro, so the precharge is on when
* the isolation pair reconnects the sense nodes to the bitlines.
vhigh    high     0 {vdd}
vlow     low      0 0
vbdt     bdt_pin  0 pwl(0 {vdd} 1.0n {vdd} 1.1n 0 3.0n 0 3.1n {vdd})
vwl5     wl5_pin  0 pwl(0 0 1.3n 0 1.4n {vdd} 2.6n {vdd} 2.7n 0)
vread    read_pin 0 pwl(0 0 1.9n 0 2.0n {vdd} 3.4n {vdd} 3.5n 0)

.ic v(xdut.xcell5_q)=0 v(xdut.xcell5_qb)={vdd}
.ic v(q)={vdd} v(xdut.xsense_qb)=0

* ------------------------------------------------------------------------------
* Threshold references
* ------------------------------------------------------------------------------
* The tail and isolation sizes, with 50 mV across and no body bias
xreference_n reference_nd 0 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
vreference_nd reference_nd 0 0.05
xreference_p reference_pd 0 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
vreference_pd reference_pd 0 {vdd - 0.05}

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------
.control
set num_threads=1
op
let vtn = @m.xreference_n.msky130_fd_pr__nfet_01v8[vth]
let vtp = abs(@m.xreference_p.msky130_fd_pr__pfet_01v8[vth])
set vtn = "$&vtn"
set vtp = "$&vtp"

save v(vdd) v(sae) v(q) v(xdut.xsense_iso) v(xdut.xsense_enable)
tran 2p 5.5n
let supply = v(vdd)[0]
let isolation_level = supply - $vtp
let tail_level = $vtn
let half = supply / 2

* Rising edge
* The isolation pair is off once its gate passes VDD minus the pfet threshold,
* and the tail conducts once its gate passes the nfet threshold.
meas tran isolation_off when v(xdut.xsense_iso)=$&isolation_level rise=1
meas tran tail_on when v(xdut.xsense_enable)=$&tail_level rise=1
meas tran sense_rise when v(sae)=$&half rise=1
meas tran output_fall when v(q)=$&half fall=1 from=1.9n

* Falling edge
meas tran sense_fall when v(sae)=$&half fall=1
meas tran tail_off when v(xdut.xsense_enable)=$&tail_level fall=1
meas tran isolation_on when v(xdut.xsense_iso)=$&isolation_level fall=1

* Lines left high 1 ns after SAE falls
* Either one would leave the pair cut off or its tail on into the next access.
let settle = sense_fall + 1n
meas tran enable_late find v(xdut.xsense_enable) at=$&settle
meas tran isolation_late find v(xdut.xsense_iso) at=$&settle
let held_lines = (enable_late gt tail_level) + (isolation_late gt tail_level)

* Figures
let margin_ps = (tail_on - isolation_off) * 1e12
let fall_margin_ps = (isolation_on - tail_off) * 1e12
let sense_q_ps = (output_fall - sense_rise) * 1e12
let vtn_mv = $vtn * 1000
let vtp_mv = $vtp * 1000
echo "vtn_mv = $&vtn_mv"
echo "vtp_mv = $&vtp_mv"
echo "margin_ps = $&margin_ps"
echo "fall_margin_ps = $&fall_margin_ps"
echo "held_lines = $&held_lines"
echo "sense_q_ps = $&sense_q_ps"
.endc
.end
