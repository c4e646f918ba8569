* ------------------------------------------------------------------------------
* linetag_control.spice    Input latches, clock, BDT, WCE and SAE
* ------------------------------------------------------------------------------
.subckt linetag_control clk en we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 bdone
+ clki enl wel al0 al1 al2 al3 dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 dl9 dl10 dl11 dl12 dl13 dl14 dl15 bdt wce sae vdd vss

* Clock buffer
xclki clk vss vss vdd vdd clki sky130_fd_sc_hd__clkbuf_16

* Input latches, transparent while clki is low
xlen en clki vss vss vdd vdd enl sky130_fd_sc_hd__dlxtn_1
xlwe we clki vss vss vdd vdd wel sky130_fd_sc_hd__dlxtn_1
xla0 a0 clki vss vss vdd vdd al0 sky130_fd_sc_hd__dlxtn_1
xla1 a1 clki vss vss vdd vdd al1 sky130_fd_sc_hd__dlxtn_1
xla2 a2 clki vss vss vdd vdd al2 sky130_fd_sc_hd__dlxtn_1
xla3 a3 clki vss vss vdd vdd al3 sky130_fd_sc_hd__dlxtn_1
xld0  d0  clki vss vss vdd vdd dl0  sky130_fd_sc_hd__dlxtn_1
xld1  d1  clki vss vss vdd vdd dl1  sky130_fd_sc_hd__dlxtn_1
xld2  d2  clki vss vss vdd vdd dl2  sky130_fd_sc_hd__dlxtn_1
xld3  d3  clki vss vss vdd vdd dl3  sky130_fd_sc_hd__dlxtn_1
xld4  d4  clki vss vss vdd vdd dl4  sky130_fd_sc_hd__dlxtn_1
xld5  d5  clki vss vss vdd vdd dl5  sky130_fd_sc_hd__dlxtn_1
xld6  d6  clki vss vss vdd vdd dl6  sky130_fd_sc_hd__dlxtn_1
xld7  d7  clki vss vss vdd vdd dl7  sky130_fd_sc_hd__dlxtn_1
xld8  d8  clki vss vss vdd vdd dl8  sky130_fd_sc_hd__dlxtn_1
xld9  d9  clki vss vss vdd vdd dl9  sky130_fd_sc_hd__dlxtn_1
xld10 d10 clki vss vss vdd vdd dl10 sky130_fd_sc_hd__dlxtn_1
xld11 d11 clki vss vss vdd vdd dl11 sky130_fd_sc_hd__dlxtn_1
xld12 d12 clki vss vss vdd vdd dl12 sky130_fd_sc_hd__dlxtn_1
xld13 d13 clki vss vss vdd vdd dl13 sky130_fd_sc_hd__dlxtn_1
xld14 d14 clki vss vss vdd vdd dl14 sky130_fd_sc_hd__dlxtn_1
xld15 d15 clki vss vss vdd vdd dl15 sky130_fd_sc_hd__dlxtn_1

* Write-control enable
xwce wel wce vdd vss linetag_wce_driver

* Fired latch, set by bdone and cleared while clki is low
xbdoneb bdone vss vss vdd vdd bdoneb sky130_fd_sc_hd__inv_1
xfired  bdoneb firedn vss vss vdd vdd fired sky130_fd_sc_hd__nand2_1
xfiredn fired clki vss vss vdd vdd firedn sky130_fd_sc_hd__nand2_1

* Bit-decode true
* Low from the clock edge until the fired wordline is back low, that is until
* firedn and bdone are both low.
xbdtlogic firedn bdone enl clki vss vss vdd vdd bdt_logic sky130_fd_sc_hd__o211ai_4
xbdtinv   bdt_logic vss vss vdd vdd bdt_inverse sky130_fd_sc_hd__inv_8
xbdt      bdt_inverse vss vss vdd vdd bdt sky130_fd_sc_hd__inv_16

* Sense enable
xwelb  wel vss vss vdd vdd welb sky130_fd_sc_hd__inv_1
xread  clki enl welb vss vss vdd vdd read sky130_fd_sc_hd__and3_1
* One instance per stage. Three stages set the least split at SAE near
* 150 mV over the five corners on the extracted core, where fs_hot and
* ss_cold bind; two left 8 mV at ss_cold once the decoder was drawn.
xdelay1 read delay1 vdd vss linetag_sae_delay
xdelay2 delay1 delay2 vdd vss linetag_sae_delay
xdelay3 delay2 delay3 vdd vss linetag_sae_delay
xsaeb  delay3 read vss vss vdd vdd saeb sky130_fd_sc_hd__nand2_2
xsae   saeb vss vss vdd vdd sae sky130_fd_sc_hd__inv_16

* Wire estimate
cwclki clki vss 60f
.ends
