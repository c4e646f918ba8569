linetag model bench, clock to wordline and SAE
* ------------------------------------------------------------------------------
* control.sp    Control and row decoder with the array as its load
* ------------------------------------------------------------------------------
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/linetag_control.spice

* Supplies
vdd_macro vdd  0 pwl(0 0 {ramp_time} {vdd})
vdd_bench vddb 0 pwl(0 0 {ramp_time} {vdd})

* Stimulus
.include model_stimulus.spice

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

* ------------------------------------------------------------------------------
* Control and decoder
* ------------------------------------------------------------------------------
xctl clk en we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 bdone
+ clki enl wel al0 al1 al2 al3 dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 dl9 dl10 dl11 dl12 dl13 dl14 dl15
+ bdt wce sae vdd 0 linetag_control
xdec al0 al1 al2 al3 enl clki
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bdone vdd 0 linetag_rowdec

* ------------------------------------------------------------------------------
* Array load
* ------------------------------------------------------------------------------
* Every shared line carries sixteen times the input charge of one extracted
* column over a full swing, and every data line that of one column, from the
* column run at this corner.
cwl0  wl0  0 @C_WORDLINE@
cwl1  wl1  0 @C_WORDLINE@
cwl2  wl2  0 @C_WORDLINE@
cwl3  wl3  0 @C_WORDLINE@
cwl4  wl4  0 @C_WORDLINE@
cwl5  wl5  0 @C_WORDLINE@
cwl6  wl6  0 @C_WORDLINE@
cwl7  wl7  0 @C_WORDLINE@
cwl8  wl8  0 @C_WORDLINE@
cwl9  wl9  0 @C_WORDLINE@
cwl10 wl10 0 @C_WORDLINE@
cwl11 wl11 0 @C_WORDLINE@
cwl12 wl12 0 @C_WORDLINE@
cwl13 wl13 0 @C_WORDLINE@
cwl14 wl14 0 @C_WORDLINE@
cwl15 wl15 0 @C_WORDLINE@
cbdt   bdt   0 @C_BDT@
cwce   wce   0 @C_WCE@
csae   sae   0 @C_SAE@
cdl0  dl0  0 @C_DATA@
cdl1  dl1  0 @C_DATA@
cdl2  dl2  0 @C_DATA@
cdl3  dl3  0 @C_DATA@
cdl4  dl4  0 @C_DATA@
cdl5  dl5  0 @C_DATA@
cdl6  dl6  0 @C_DATA@
cdl7  dl7  0 @C_DATA@
cdl8  dl8  0 @C_DATA@
cdl9  dl9  0 @C_DATA@
cdl10 dl10 0 @C_DATA@
cdl11 dl11 0 @C_DATA@
cdl12 dl12 0 @C_DATA@
cdl13 dl13 0 @C_DATA@
cdl14 dl14 0 @C_DATA@
cdl15 dl15 0 @C_DATA@

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* KLU and a 50 ps maximum step, as in the macro read. A 20 ps step reads the
* wordline 22 ps and SAE 16 ps earlier at tt, and the model is compared
* with the macro.
.option klu
.control
set num_threads=1
set filetype=binary
save v(clk) v(sae) v(xdec.doneb) v(wl@FIRST_ROW@) v(wl@SECOND_ROW@)
tran 50p @STOP@ 0 50p
write control.raw
.endc

.end
