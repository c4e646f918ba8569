linetag power split bench
* ------------------------------------------------------------------------------
* power_split.sp          Supply current of each block, writes and reads
* ------------------------------------------------------------------------------

* The macro is wired here from its blocks as spice/linetag.spice wires it, with
* every block on a supply of its own and each column split onto four supplies.
* The column's wiring is lumped from the extraction of the drawn array, so the
* figures come from the schematic leaf cells with extracted wire loads.
.include $ROOT/spice/linetag_control.spice
.include $ROOT/spice/linetag_rowdec.spice

* ------------------------------------------------------------------------------
* Wire loads of one column
* ------------------------------------------------------------------------------
* Wiring of one column, from the extracted array (signoff extract of
* linetag_array, commit 73fcf39): each bitline of column 0, and a sixteenth of
* each line that crosses the array.
.param wire_bl  = 10.00f
.param wire_blb = 10.07f
.param wire_wl  = 1.36f
.param wire_bdt = 1.55f
.param wire_wce = 1.30f
.param wire_sae = 2.32f

* ------------------------------------------------------------------------------
* Column on four supplies
* ------------------------------------------------------------------------------
.subckt column_split wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7
+ wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bdt wce sae din q
+ vdd_cells vdd_precharge vdd_write vdd_sense vss

* Cells
xcell0  bl blb wl0  vdd_cells vss linetag_bitcell
xcell1  bl blb wl1  vdd_cells vss linetag_bitcell
xcell2  bl blb wl2  vdd_cells vss linetag_bitcell
xcell3  bl blb wl3  vdd_cells vss linetag_bitcell
xcell4  bl blb wl4  vdd_cells vss linetag_bitcell
xcell5  bl blb wl5  vdd_cells vss linetag_bitcell
xcell6  bl blb wl6  vdd_cells vss linetag_bitcell
xcell7  bl blb wl7  vdd_cells vss linetag_bitcell
xcell8  bl blb wl8  vdd_cells vss linetag_bitcell
xcell9  bl blb wl9  vdd_cells vss linetag_bitcell
xcell10 bl blb wl10 vdd_cells vss linetag_bitcell
xcell11 bl blb wl11 vdd_cells vss linetag_bitcell
xcell12 bl blb wl12 vdd_cells vss linetag_bitcell
xcell13 bl blb wl13 vdd_cells vss linetag_bitcell
xcell14 bl blb wl14 vdd_cells vss linetag_bitcell
xcell15 bl blb wl15 vdd_cells vss linetag_bitcell

* Periphery
xprecharge bl blb bdt wce bs vdd_precharge vss linetag_precharge
xwrite     bl blb bs din vdd_write vss linetag_write_driver
xsense     bl blb sae q vdd_sense vss linetag_sense_amp

* Wiring
cbl   bl  vss {wire_bl}
cblb  blb vss {wire_blb}
cwl0  wl0  vss {wire_wl}
cwl1  wl1  vss {wire_wl}
cwl2  wl2  vss {wire_wl}
cwl3  wl3  vss {wire_wl}
cwl4  wl4  vss {wire_wl}
cwl5  wl5  vss {wire_wl}
cwl6  wl6  vss {wire_wl}
cwl7  wl7  vss {wire_wl}
cwl8  wl8  vss {wire_wl}
cwl9  wl9  vss {wire_wl}
cwl10 wl10 vss {wire_wl}
cwl11 wl11 vss {wire_wl}
cwl12 wl12 vss {wire_wl}
cwl13 wl13 vss {wire_wl}
cwl14 wl14 vss {wire_wl}
cwl15 wl15 vss {wire_wl}
cbdt  bdt vss {wire_bdt}
cwce  wce vss {wire_wce}
csae  sae vss {wire_sae}
.ends

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------
xctl clk en we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 bdone
+ clki enl wel al0 al1 al2 al3 dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 dl9 dl10 dl11 dl12 dl13 dl14 dl15
+ bdt wce sae vdd_control 0 linetag_control
xdec al0 al1 al2 al3 enl clki wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bdone vdd_decoder 0 linetag_rowdec
xcol0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bdt wce sae dl0 q0 vdd_cells vdd_precharge vdd_write vdd_sense 0 column_split
xcol1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bdt wce sae dl1 q1 vdd_cells vdd_precharge vdd_write vdd_sense 0 column_split
xcol2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bdt wce sae dl2 q2 vdd_cells vdd_precharge vdd_write vdd_sense 0 column_split
xcol3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bdt wce sae dl3 q3 vdd_cells vdd_precharge vdd_write vdd_sense 0 column_split
xcol4 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bdt wce sae dl4 q4 vdd_cells vdd_precharge vdd_write vdd_sense 0 column_split
xcol5 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bdt wce sae dl5 q5 vdd_cells vdd_precharge vdd_write vdd_sense 0 column_split
xcol6 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bdt wce sae dl6 q6 vdd_cells vdd_precharge vdd_write vdd_sense 0 column_split
xcol7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bdt wce sae dl7 q7 vdd_cells vdd_precharge vdd_write vdd_sense 0 column_split
xcol8 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bdt wce sae dl8 q8 vdd_cells vdd_precharge vdd_write vdd_sense 0 column_split
xcol9 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bdt wce sae dl9 q9 vdd_cells vdd_precharge vdd_write vdd_sense 0 column_split
xcol10 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bdt wce sae dl10 q10 vdd_cells vdd_precharge vdd_write vdd_sense 0 column_split
xcol11 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bdt wce sae dl11 q11 vdd_cells vdd_precharge vdd_write vdd_sense 0 column_split
xcol12 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bdt wce sae dl12 q12 vdd_cells vdd_precharge vdd_write vdd_sense 0 column_split
xcol13 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bdt wce sae dl13 q13 vdd_cells vdd_precharge vdd_write vdd_sense 0 column_split
xcol14 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bdt wce sae dl14 q14 vdd_cells vdd_precharge vdd_write vdd_sense 0 column_split
xcol15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bdt wce sae dl15 q15 vdd_cells vdd_precharge vdd_write vdd_sense 0 column_split

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdd_control   vdd_control   0 pwl(0 0 {ramp_time} {vdd})
vdd_decoder   vdd_decoder   0 pwl(0 0 {ramp_time} {vdd})
vdd_cells     vdd_cells     0 pwl(0 0 {ramp_time} {vdd})
vdd_precharge vdd_precharge 0 pwl(0 0 {ramp_time} {vdd})
vdd_write     vdd_write     0 pwl(0 0 {ramp_time} {vdd})
vdd_sense     vdd_sense     0 pwl(0 0 {ramp_time} {vdd})
vdd_bench     vddb          0 pwl(0 0 {ramp_time} {vdd})

* Stimulus
.include $ROOT/benches/power_stimulus.spice

* Input drivers
xdrive_clk   clk_src 0 0 vddb vddb clk sky130_fd_sc_hd__clkbuf_4
xdrive_en    en_src  0 0 vddb vddb en  sky130_fd_sc_hd__buf_2
xdrive_we    we_src  0 0 vddb vddb we  sky130_fd_sc_hd__buf_2
xdrive_a0    a0_src  0 0 vddb vddb a0  sky130_fd_sc_hd__buf_2
xdrive_a1    a1_src  0 0 vddb vddb a1  sky130_fd_sc_hd__buf_2
xdrive_a2    a2_src  0 0 vddb vddb a2  sky130_fd_sc_hd__buf_2
xdrive_a3    a3_src  0 0 vddb vddb a3  sky130_fd_sc_hd__buf_2
xdrive_d0    d0_src  0 0 vddb vddb d0  sky130_fd_sc_hd__buf_2
xdrive_d1    d1_src  0 0 vddb vddb d1  sky130_fd_sc_hd__buf_2
xdrive_d2    d2_src  0 0 vddb vddb d2  sky130_fd_sc_hd__buf_2
xdrive_d3    d3_src  0 0 vddb vddb d3  sky130_fd_sc_hd__buf_2
xdrive_d4    d4_src  0 0 vddb vddb d4  sky130_fd_sc_hd__buf_2
xdrive_d5    d5_src  0 0 vddb vddb d5  sky130_fd_sc_hd__buf_2
xdrive_d6    d6_src  0 0 vddb vddb d6  sky130_fd_sc_hd__buf_2
xdrive_d7    d7_src  0 0 vddb vddb d7  sky130_fd_sc_hd__buf_2
xdrive_d8    d8_src  0 0 vddb vddb d8  sky130_fd_sc_hd__buf_2
xdrive_d9    d9_src  0 0 vddb vddb d9  sky130_fd_sc_hd__buf_2
xdrive_d10   d10_src 0 0 vddb vddb d10 sky130_fd_sc_hd__buf_2
xdrive_d11   d11_src 0 0 vddb vddb d11 sky130_fd_sc_hd__buf_2
xdrive_d12   d12_src 0 0 vddb vddb d12 sky130_fd_sc_hd__buf_2
xdrive_d13   d13_src 0 0 vddb vddb d13 sky130_fd_sc_hd__buf_2
xdrive_d14   d14_src 0 0 vddb vddb d14 sky130_fd_sc_hd__buf_2
xdrive_d15   d15_src 0 0 vddb vddb d15 sky130_fd_sc_hd__buf_2

* Output loads
* Each flip-flop clock is tied low, so only its D pin loads Q.
xload_q0   0 q0  0 0 vddb vddb load_q0  sky130_fd_sc_hd__dfxtp_1
xload_q1   0 q1  0 0 vddb vddb load_q1  sky130_fd_sc_hd__dfxtp_1
xload_q2   0 q2  0 0 vddb vddb load_q2  sky130_fd_sc_hd__dfxtp_1
xload_q3   0 q3  0 0 vddb vddb load_q3  sky130_fd_sc_hd__dfxtp_1
xload_q4   0 q4  0 0 vddb vddb load_q4  sky130_fd_sc_hd__dfxtp_1
xload_q5   0 q5  0 0 vddb vddb load_q5  sky130_fd_sc_hd__dfxtp_1
xload_q6   0 q6  0 0 vddb vddb load_q6  sky130_fd_sc_hd__dfxtp_1
xload_q7   0 q7  0 0 vddb vddb load_q7  sky130_fd_sc_hd__dfxtp_1
xload_q8   0 q8  0 0 vddb vddb load_q8  sky130_fd_sc_hd__dfxtp_1
xload_q9   0 q9  0 0 vddb vddb load_q9  sky130_fd_sc_hd__dfxtp_1
xload_q10  0 q10 0 0 vddb vddb load_q10 sky130_fd_sc_hd__dfxtp_1
xload_q11  0 q11 0 0 vddb vddb load_q11 sky130_fd_sc_hd__dfxtp_1
xload_q12  0 q12 0 0 vddb vddb load_q12 sky130_fd_sc_hd__dfxtp_1
xload_q13  0 q13 0 0 vddb vddb load_q13 sky130_fd_sc_hd__dfxtp_1
xload_q14  0 q14 0 0 vddb vddb load_q14 sky130_fd_sc_hd__dfxtp_1
xload_q15  0 q15 0 0 vddb vddb load_q15 sky130_fd_sc_hd__dfxtp_1
cwire_q0   q0  0 10f
cwire_q1   q1  0 10f
cwire_q2   q2  0 10f
cwire_q3   q3  0 10f
cwire_q4   q4  0 10f
cwire_q5   q5  0 10f
cwire_q6   q6  0 10f
cwire_q7   q7  0 10f
cwire_q8   q8  0 10f
cwire_q9   q9  0 10f
cwire_q10  q10 0 10f
cwire_q11  q11 0 10f
cwire_q12  q12 0 10f
cwire_q13  q13 0 10f
cwire_q14  q14 0 10f
cwire_q15  q15 0 10f

* ------------------------------------------------------------------------------
* Transient and figures
* ------------------------------------------------------------------------------
.save i(vdd_control) i(vdd_decoder) i(vdd_cells) i(vdd_precharge) i(vdd_write) i(vdd_sense)
.option klu
.tran 50p {stop_time} 0 50p

.meas tran control_ma   avg par('-1000*i(vdd_control)')   from={power_from} to={power_to}
.meas tran decoder_ma   avg par('-1000*i(vdd_decoder)')   from={power_from} to={power_to}
.meas tran cells_ma     avg par('-1000*i(vdd_cells)')     from={power_from} to={power_to}
.meas tran precharge_ma avg par('-1000*i(vdd_precharge)') from={power_from} to={power_to}
.meas tran write_ma     avg par('-1000*i(vdd_write)')     from={power_from} to={power_to}
.meas tran sense_ma     avg par('-1000*i(vdd_sense)')     from={power_from} to={power_to}
.meas tran supply_ma    param='control_ma + decoder_ma + cells_ma + precharge_ma + write_ma + sense_ma'

.end
