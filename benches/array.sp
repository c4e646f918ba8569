* array: linetag_array write and read of a word and its inverse
* ------------------------------------------------------------------------------
* array.sp    Array writes and reads through kit buffers
* ------------------------------------------------------------------------------
.include $ROOT/spice/linetag_array.spice
.param vdd=1.8

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------
vsupply vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Array under test
* ------------------------------------------------------------------------------
xdut wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bdt wce sae dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 dl9 dl10 dl11 dl12 dl13 dl14 dl15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 linetag_array

* Output loads
* Each flip-flop clock is held low, so only its D pin loads Q.
xcapture_q0  0 q0  0 0 vdd vdd capture_q0  sky130_fd_sc_hd__dfxtp_1
xcapture_q1  0 q1  0 0 vdd vdd capture_q1  sky130_fd_sc_hd__dfxtp_1
xcapture_q2  0 q2  0 0 vdd vdd capture_q2  sky130_fd_sc_hd__dfxtp_1
xcapture_q3  0 q3  0 0 vdd vdd capture_q3  sky130_fd_sc_hd__dfxtp_1
xcapture_q4  0 q4  0 0 vdd vdd capture_q4  sky130_fd_sc_hd__dfxtp_1
xcapture_q5  0 q5  0 0 vdd vdd capture_q5  sky130_fd_sc_hd__dfxtp_1
xcapture_q6  0 q6  0 0 vdd vdd capture_q6  sky130_fd_sc_hd__dfxtp_1
xcapture_q7  0 q7  0 0 vdd vdd capture_q7  sky130_fd_sc_hd__dfxtp_1
xcapture_q8  0 q8  0 0 vdd vdd capture_q8  sky130_fd_sc_hd__dfxtp_1
xcapture_q9  0 q9  0 0 vdd vdd capture_q9  sky130_fd_sc_hd__dfxtp_1
xcapture_q10 0 q10 0 0 vdd vdd capture_q10 sky130_fd_sc_hd__dfxtp_1
xcapture_q11 0 q11 0 0 vdd vdd capture_q11 sky130_fd_sc_hd__dfxtp_1
xcapture_q12 0 q12 0 0 vdd vdd capture_q12 sky130_fd_sc_hd__dfxtp_1
xcapture_q13 0 q13 0 0 vdd vdd capture_q13 sky130_fd_sc_hd__dfxtp_1
xcapture_q14 0 q14 0 0 vdd vdd capture_q14 sky130_fd_sc_hd__dfxtp_1
xcapture_q15 0 q15 0 0 vdd vdd capture_q15 sky130_fd_sc_hd__dfxtp_1

* Output wire estimate
cwire_q0  q0  0 10f
cwire_q1  q1  0 10f
cwire_q2  q2  0 10f
cwire_q3  q3  0 10f
cwire_q4  q4  0 10f
cwire_q5  q5  0 10f
cwire_q6  q6  0 10f
cwire_q7  q7  0 10f
cwire_q8  q8  0 10f
cwire_q9  q9  0 10f
cwire_q10 q10 0 10f
cwire_q11 q11 0 10f
cwire_q12 q12 0 10f
cwire_q13 q13 0 10f
cwire_q14 q14 0 10f
cwire_q15 q15 0 10f

* ------------------------------------------------------------------------------
* Input buffers
* ------------------------------------------------------------------------------
* BDT, WCE and SAE come through the control's own last stages, so that their
* edges into the 16 columns move with the corner as in the macro. The NAND's
* second input (read) is already high when the delayed edge arrives, so it is
* tied high. A wordline and a single dl stay on buf_2.
xbuffer_bdt  bdt_pin  0 0 vdd vdd bdt_logic sky130_fd_sc_hd__buf_2
xbdtinv      bdt_logic 0 0 vdd vdd bdt_inverse sky130_fd_sc_hd__inv_8
xbdt         bdt_inverse 0 0 vdd vdd bdt sky130_fd_sc_hd__inv_16
xbuffer_wel  wel_pin  0 0 vdd vdd wel sky130_fd_sc_hd__buf_2
xwce         wel wce vdd 0 linetag_wce_driver
xbuffer_sae  sae_pin  0 0 vdd vdd sae_delayed sky130_fd_sc_hd__buf_2
xsaeb        sae_delayed vdd 0 0 vdd vdd saeb sky130_fd_sc_hd__nand2_2
xsae         saeb 0 0 vdd vdd sae sky130_fd_sc_hd__inv_16
xbuffer_wl0  idle_pin 0 0 vdd vdd wl0  sky130_fd_sc_hd__buf_2
xbuffer_wl1  idle_pin 0 0 vdd vdd wl1  sky130_fd_sc_hd__buf_2
xbuffer_wl2  idle_pin 0 0 vdd vdd wl2  sky130_fd_sc_hd__buf_2
xbuffer_wl3  idle_pin 0 0 vdd vdd wl3  sky130_fd_sc_hd__buf_2
xbuffer_wl4  idle_pin 0 0 vdd vdd wl4  sky130_fd_sc_hd__buf_2
xbuffer_wl5  wl5_pin  0 0 vdd vdd wl5  sky130_fd_sc_hd__buf_2
xbuffer_wl6  idle_pin 0 0 vdd vdd wl6  sky130_fd_sc_hd__buf_2
xbuffer_wl7  idle_pin 0 0 vdd vdd wl7  sky130_fd_sc_hd__buf_2
xbuffer_wl8  idle_pin 0 0 vdd vdd wl8  sky130_fd_sc_hd__buf_2
xbuffer_wl9  idle_pin 0 0 vdd vdd wl9  sky130_fd_sc_hd__buf_2
xbuffer_wl10 wl10_pin 0 0 vdd vdd wl10 sky130_fd_sc_hd__buf_2
xbuffer_wl11 idle_pin 0 0 vdd vdd wl11 sky130_fd_sc_hd__buf_2
xbuffer_wl12 idle_pin 0 0 vdd vdd wl12 sky130_fd_sc_hd__buf_2
xbuffer_wl13 idle_pin 0 0 vdd vdd wl13 sky130_fd_sc_hd__buf_2
xbuffer_wl14 idle_pin 0 0 vdd vdd wl14 sky130_fd_sc_hd__buf_2
xbuffer_wl15 idle_pin 0 0 vdd vdd wl15 sky130_fd_sc_hd__buf_2
xbuffer_dl0  even_pin 0 0 vdd vdd dl0  sky130_fd_sc_hd__buf_2
xbuffer_dl1  odd_pin  0 0 vdd vdd dl1  sky130_fd_sc_hd__buf_2
xbuffer_dl2  even_pin 0 0 vdd vdd dl2  sky130_fd_sc_hd__buf_2
xbuffer_dl3  odd_pin  0 0 vdd vdd dl3  sky130_fd_sc_hd__buf_2
xbuffer_dl4  even_pin 0 0 vdd vdd dl4  sky130_fd_sc_hd__buf_2
xbuffer_dl5  odd_pin  0 0 vdd vdd dl5  sky130_fd_sc_hd__buf_2
xbuffer_dl6  even_pin 0 0 vdd vdd dl6  sky130_fd_sc_hd__buf_2
xbuffer_dl7  odd_pin  0 0 vdd vdd dl7  sky130_fd_sc_hd__buf_2
xbuffer_dl8  even_pin 0 0 vdd vdd dl8  sky130_fd_sc_hd__buf_2
xbuffer_dl9  odd_pin  0 0 vdd vdd dl9  sky130_fd_sc_hd__buf_2
xbuffer_dl10 even_pin 0 0 vdd vdd dl10 sky130_fd_sc_hd__buf_2
xbuffer_dl11 odd_pin  0 0 vdd vdd dl11 sky130_fd_sc_hd__buf_2
xbuffer_dl12 even_pin 0 0 vdd vdd dl12 sky130_fd_sc_hd__buf_2
xbuffer_dl13 odd_pin  0 0 vdd vdd dl13 sky130_fd_sc_hd__buf_2
xbuffer_dl14 even_pin 0 0 vdd vdd dl14 sky130_fd_sc_hd__buf_2
xbuffer_dl15 odd_pin  0 0 vdd vdd dl15 sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* Cycles of 8 ns, edge of CLK at 2 + 8k ns, edges 0.1 ns early for the buffers.
* BDT's pin leads the wordline's by 0.55 ns and SAE's pin starts with it, so that
* BDT still falls first and the wordline to SAE interval is near the macro's
* (about 0.2 ns at tt) once the control's stages have added their delay.
* cycle   1         2              3               4         5
* access  R5=AAAA   W5=5555        W10=AAAA        R5=5555   R10=AAAA
* The first read sets every Q from its unknown power-up state, so each later
* read flips all 16 outputs. The latched WE is high across the two writes, so
* WCE is low there, and data moves while CLK is low.
vidle    idle_pin 0 0
vwl5     wl5_pin  0 pwl(
+ 0n 0  2.45n 0  2.55n {vdd}  3.25n {vdd}  3.35n 0  10.45n 0  10.55n {vdd}
+ 11.25n {vdd}  11.35n 0  26.45n 0  26.55n {vdd}  27.25n {vdd}  27.35n 0)
vwl10    wl10_pin 0 pwl(
+ 0n 0  18.45n 0  18.55n {vdd}  19.25n {vdd}  19.35n 0  34.45n 0  34.55n {vdd}
+ 35.25n {vdd}  35.35n 0)
vbdt     bdt_pin  0 pwl(
+ 0n {vdd}  1.9n {vdd}  2.0n 0  3.45n 0  3.55n {vdd}  9.9n {vdd}  10.0n 0
+ 11.45n 0  11.55n {vdd}  17.9n {vdd}  18.0n 0  19.45n 0  19.55n {vdd}  25.9n {vdd}
+ 26.0n 0  27.45n 0  27.55n {vdd}  33.9n {vdd}  34.0n 0  35.45n 0  35.55n {vdd})
vwel     wel_pin  0 pwl(0n 0  6.15n 0  6.25n {vdd}  22.15n {vdd}  22.25n 0)
vsae     sae_pin  0 pwl(
+ 0n 0  2.45n 0  2.55n {vdd}  5.85n {vdd}  5.95n 0  26.45n 0  26.55n {vdd}
+ 29.85n {vdd}  29.95n 0  34.45n 0  34.55n {vdd}  37.85n {vdd}  37.95n 0)
veven    even_pin 0 pwl(0n 0  6.05n 0  6.15n {vdd}  14.05n {vdd}  14.15n 0)
vodd     odd_pin  0 pwl(0n {vdd}  6.05n {vdd}  6.15n 0  14.05n 0  14.15n {vdd})

* ------------------------------------------------------------------------------
* Inner nets
* ------------------------------------------------------------------------------
* Names of the flat array extraction (xcol3/xcell5/q is xcol3_xcell5_q). With a
* schematic array of extracted columns they read xcol3.xcell5_q and xcol3.bl:
* change the .ic block with sed 's/xcol\([0-9]*\)_/xcol\1./g' and the two
* bitline suffixes at the top of the control section.

* Stored data at the start
* The array starts as a checkerboard, a 1 where row and column add up to an
* even number, so rows 5 and 10 hold the inverse of their writes and every
* write flips a cell. Each qb settles against its q in the operating point.
.ic v(xdut.xcol0_xcell0_q)={vdd} v(xdut.xcol1_xcell0_q)=0 v(xdut.xcol2_xcell0_q)={vdd} v(xdut.xcol3_xcell0_q)=0
+ v(xdut.xcol4_xcell0_q)={vdd} v(xdut.xcol5_xcell0_q)=0 v(xdut.xcol6_xcell0_q)={vdd} v(xdut.xcol7_xcell0_q)=0
+ v(xdut.xcol8_xcell0_q)={vdd} v(xdut.xcol9_xcell0_q)=0 v(xdut.xcol10_xcell0_q)={vdd} v(xdut.xcol11_xcell0_q)=0
+ v(xdut.xcol12_xcell0_q)={vdd} v(xdut.xcol13_xcell0_q)=0 v(xdut.xcol14_xcell0_q)={vdd} v(xdut.xcol15_xcell0_q)=0
.ic v(xdut.xcol0_xcell1_q)=0 v(xdut.xcol1_xcell1_q)={vdd} v(xdut.xcol2_xcell1_q)=0 v(xdut.xcol3_xcell1_q)={vdd}
+ v(xdut.xcol4_xcell1_q)=0 v(xdut.xcol5_xcell1_q)={vdd} v(xdut.xcol6_xcell1_q)=0 v(xdut.xcol7_xcell1_q)={vdd}
+ v(xdut.xcol8_xcell1_q)=0 v(xdut.xcol9_xcell1_q)={vdd} v(xdut.xcol10_xcell1_q)=0 v(xdut.xcol11_xcell1_q)={vdd}
+ v(xdut.xcol12_xcell1_q)=0 v(xdut.xcol13_xcell1_q)={vdd} v(xdut.xcol14_xcell1_q)=0 v(xdut.xcol15_xcell1_q)={vdd}
.ic v(xdut.xcol0_xcell2_q)={vdd} v(xdut.xcol1_xcell2_q)=0 v(xdut.xcol2_xcell2_q)={vdd} v(xdut.xcol3_xcell2_q)=0
+ v(xdut.xcol4_xcell2_q)={vdd} v(xdut.xcol5_xcell2_q)=0 v(xdut.xcol6_xcell2_q)={vdd} v(xdut.xcol7_xcell2_q)=0
+ v(xdut.xcol8_xcell2_q)={vdd} v(xdut.xcol9_xcell2_q)=0 v(xdut.xcol10_xcell2_q)={vdd} v(xdut.xcol11_xcell2_q)=0
+ v(xdut.xcol12_xcell2_q)={vdd} v(xdut.xcol13_xcell2_q)=0 v(xdut.xcol14_xcell2_q)={vdd} v(xdut.xcol15_xcell2_q)=0
.ic v(xdut.xcol0_xcell3_q)=0 v(xdut.xcol1_xcell3_q)={vdd} v(xdut.xcol2_xcell3_q)=0 v(xdut.xcol3_xcell3_q)={vdd}
+ v(xdut.xcol4_xcell3_q)=0 v(xdut.xcol5_xcell3_q)={vdd} v(xdut.xcol6_xcell3_q)=0 v(xdut.xcol7_xcell3_q)={vdd}
+ v(xdut.xcol8_xcell3_q)=0 v(xdut.xcol9_xcell3_q)={vdd} v(xdut.xcol10_xcell3_q)=0 v(xdut.xcol11_xcell3_q)={vdd}
+ v(xdut.xcol12_xcell3_q)=0 v(xdut.xcol13_xcell3_q)={vdd} v(xdut.xcol14_xcell3_q)=0 v(xdut.xcol15_xcell3_q)={vdd}
.ic v(xdut.xcol0_xcell4_q)={vdd} v(xdut.xcol1_xcell4_q)=0 v(xdut.xcol2_xcell4_q)={vdd} v(xdut.xcol3_xcell4_q)=0
+ v(xdut.xcol4_xcell4_q)={vdd} v(xdut.xcol5_xcell4_q)=0 v(xdut.xcol6_xcell4_q)={vdd} v(xdut.xcol7_xcell4_q)=0
+ v(xdut.xcol8_xcell4_q)={vdd} v(xdut.xcol9_xcell4_q)=0 v(xdut.xcol10_xcell4_q)={vdd} v(xdut.xcol11_xcell4_q)=0
+ v(xdut.xcol12_xcell4_q)={vdd} v(xdut.xcol13_xcell4_q)=0 v(xdut.xcol14_xcell4_q)={vdd} v(xdut.xcol15_xcell4_q)=0
.ic v(xdut.xcol0_xcell5_q)=0 v(xdut.xcol1_xcell5_q)={vdd} v(xdut.xcol2_xcell5_q)=0 v(xdut.xcol3_xcell5_q)={vdd}
+ v(xdut.xcol4_xcell5_q)=0 v(xdut.xcol5_xcell5_q)={vdd} v(xdut.xcol6_xcell5_q)=0 v(xdut.xcol7_xcell5_q)={vdd}
+ v(xdut.xcol8_xcell5_q)=0 v(xdut.xcol9_xcell5_q)={vdd} v(xdut.xcol10_xcell5_q)=0 v(xdut.xcol11_xcell5_q)={vdd}
+ v(xdut.xcol12_xcell5_q)=0 v(xdut.xcol13_xcell5_q)={vdd} v(xdut.xcol14_xcell5_q)=0 v(xdut.xcol15_xcell5_q)={vdd}
.ic v(xdut.xcol0_xcell6_q)={vdd} v(xdut.xcol1_xcell6_q)=0 v(xdut.xcol2_xcell6_q)={vdd} v(xdut.xcol3_xcell6_q)=0
+ v(xdut.xcol4_xcell6_q)={vdd} v(xdut.xcol5_xcell6_q)=0 v(xdut.xcol6_xcell6_q)={vdd} v(xdut.xcol7_xcell6_q)=0
+ v(xdut.xcol8_xcell6_q)={vdd} v(xdut.xcol9_xcell6_q)=0 v(xdut.xcol10_xcell6_q)={vdd} v(xdut.xcol11_xcell6_q)=0
+ v(xdut.xcol12_xcell6_q)={vdd} v(xdut.xcol13_xcell6_q)=0 v(xdut.xcol14_xcell6_q)={vdd} v(xdut.xcol15_xcell6_q)=0
.ic v(xdut.xcol0_xcell7_q)=0 v(xdut.xcol1_xcell7_q)={vdd} v(xdut.xcol2_xcell7_q)=0 v(xdut.xcol3_xcell7_q)={vdd}
+ v(xdut.xcol4_xcell7_q)=0 v(xdut.xcol5_xcell7_q)={vdd} v(xdut.xcol6_xcell7_q)=0 v(xdut.xcol7_xcell7_q)={vdd}
+ v(xdut.xcol8_xcell7_q)=0 v(xdut.xcol9_xcell7_q)={vdd} v(xdut.xcol10_xcell7_q)=0 v(xdut.xcol11_xcell7_q)={vdd}
+ v(xdut.xcol12_xcell7_q)=0 v(xdut.xcol13_xcell7_q)={vdd} v(xdut.xcol14_xcell7_q)=0 v(xdut.xcol15_xcell7_q)={vdd}
.ic v(xdut.xcol0_xcell8_q)={vdd} v(xdut.xcol1_xcell8_q)=0 v(xdut.xcol2_xcell8_q)={vdd} v(xdut.xcol3_xcell8_q)=0
+ v(xdut.xcol4_xcell8_q)={vdd} v(xdut.xcol5_xcell8_q)=0 v(xdut.xcol6_xcell8_q)={vdd} v(xdut.xcol7_xcell8_q)=0
+ v(xdut.xcol8_xcell8_q)={vdd} v(xdut.xcol9_xcell8_q)=0 v(xdut.xcol10_xcell8_q)={vdd} v(xdut.xcol11_xcell8_q)=0
+ v(xdut.xcol12_xcell8_q)={vdd} v(xdut.xcol13_xcell8_q)=0 v(xdut.xcol14_xcell8_q)={vdd} v(xdut.xcol15_xcell8_q)=0
.ic v(xdut.xcol0_xcell9_q)=0 v(xdut.xcol1_xcell9_q)={vdd} v(xdut.xcol2_xcell9_q)=0 v(xdut.xcol3_xcell9_q)={vdd}
+ v(xdut.xcol4_xcell9_q)=0 v(xdut.xcol5_xcell9_q)={vdd} v(xdut.xcol6_xcell9_q)=0 v(xdut.xcol7_xcell9_q)={vdd}
+ v(xdut.xcol8_xcell9_q)=0 v(xdut.xcol9_xcell9_q)={vdd} v(xdut.xcol10_xcell9_q)=0 v(xdut.xcol11_xcell9_q)={vdd}
+ v(xdut.xcol12_xcell9_q)=0 v(xdut.xcol13_xcell9_q)={vdd} v(xdut.xcol14_xcell9_q)=0 v(xdut.xcol15_xcell9_q)={vdd}
.ic v(xdut.xcol0_xcell10_q)={vdd} v(xdut.xcol1_xcell10_q)=0 v(xdut.xcol2_xcell10_q)={vdd} v(xdut.xcol3_xcell10_q)=0
+ v(xdut.xcol4_xcell10_q)={vdd} v(xdut.xcol5_xcell10_q)=0 v(xdut.xcol6_xcell10_q)={vdd} v(xdut.xcol7_xcell10_q)=0
+ v(xdut.xcol8_xcell10_q)={vdd} v(xdut.xcol9_xcell10_q)=0 v(xdut.xcol10_xcell10_q)={vdd} v(xdut.xcol11_xcell10_q)=0
+ v(xdut.xcol12_xcell10_q)={vdd} v(xdut.xcol13_xcell10_q)=0 v(xdut.xcol14_xcell10_q)={vdd} v(xdut.xcol15_xcell10_q)=0
.ic v(xdut.xcol0_xcell11_q)=0 v(xdut.xcol1_xcell11_q)={vdd} v(xdut.xcol2_xcell11_q)=0 v(xdut.xcol3_xcell11_q)={vdd}
+ v(xdut.xcol4_xcell11_q)=0 v(xdut.xcol5_xcell11_q)={vdd} v(xdut.xcol6_xcell11_q)=0 v(xdut.xcol7_xcell11_q)={vdd}
+ v(xdut.xcol8_xcell11_q)=0 v(xdut.xcol9_xcell11_q)={vdd} v(xdut.xcol10_xcell11_q)=0 v(xdut.xcol11_xcell11_q)={vdd}
+ v(xdut.xcol12_xcell11_q)=0 v(xdut.xcol13_xcell11_q)={vdd} v(xdut.xcol14_xcell11_q)=0 v(xdut.xcol15_xcell11_q)={vdd}
.ic v(xdut.xcol0_xcell12_q)={vdd} v(xdut.xcol1_xcell12_q)=0 v(xdut.xcol2_xcell12_q)={vdd} v(xdut.xcol3_xcell12_q)=0
+ v(xdut.xcol4_xcell12_q)={vdd} v(xdut.xcol5_xcell12_q)=0 v(xdut.xcol6_xcell12_q)={vdd} v(xdut.xcol7_xcell12_q)=0
+ v(xdut.xcol8_xcell12_q)={vdd} v(xdut.xcol9_xcell12_q)=0 v(xdut.xcol10_xcell12_q)={vdd} v(xdut.xcol11_xcell12_q)=0
+ v(xdut.xcol12_xcell12_q)={vdd} v(xdut.xcol13_xcell12_q)=0 v(xdut.xcol14_xcell12_q)={vdd} v(xdut.xcol15_xcell12_q)=0
.ic v(xdut.xcol0_xcell13_q)=0 v(xdut.xcol1_xcell13_q)={vdd} v(xdut.xcol2_xcell13_q)=0 v(xdut.xcol3_xcell13_q)={vdd}
+ v(xdut.xcol4_xcell13_q)=0 v(xdut.xcol5_xcell13_q)={vdd} v(xdut.xcol6_xcell13_q)=0 v(xdut.xcol7_xcell13_q)={vdd}
+ v(xdut.xcol8_xcell13_q)=0 v(xdut.xcol9_xcell13_q)={vdd} v(xdut.xcol10_xcell13_q)=0 v(xdut.xcol11_xcell13_q)={vdd}
+ v(xdut.xcol12_xcell13_q)=0 v(xdut.xcol13_xcell13_q)={vdd} v(xdut.xcol14_xcell13_q)=0 v(xdut.xcol15_xcell13_q)={vdd}
.ic v(xdut.xcol0_xcell14_q)={vdd} v(xdut.xcol1_xcell14_q)=0 v(xdut.xcol2_xcell14_q)={vdd} v(xdut.xcol3_xcell14_q)=0
+ v(xdut.xcol4_xcell14_q)={vdd} v(xdut.xcol5_xcell14_q)=0 v(xdut.xcol6_xcell14_q)={vdd} v(xdut.xcol7_xcell14_q)=0
+ v(xdut.xcol8_xcell14_q)={vdd} v(xdut.xcol9_xcell14_q)=0 v(xdut.xcol10_xcell14_q)={vdd} v(xdut.xcol11_xcell14_q)=0
+ v(xdut.xcol12_xcell14_q)={vdd} v(xdut.xcol13_xcell14_q)=0 v(xdut.xcol14_xcell14_q)={vdd} v(xdut.xcol15_xcell14_q)=0
.ic v(xdut.xcol0_xcell15_q)=0 v(xdut.xcol1_xcell15_q)={vdd} v(xdut.xcol2_xcell15_q)=0 v(xdut.xcol3_xcell15_q)={vdd}
+ v(xdut.xcol4_xcell15_q)=0 v(xdut.xcol5_xcell15_q)={vdd} v(xdut.xcol6_xcell15_q)=0 v(xdut.xcol7_xcell15_q)={vdd}
+ v(xdut.xcol8_xcell15_q)=0 v(xdut.xcol9_xcell15_q)={vdd} v(xdut.xcol10_xcell15_q)=0 v(xdut.xcol11_xcell15_q)={vdd}
+ v(xdut.xcol12_xcell15_q)=0 v(xdut.xcol13_xcell15_q)={vdd} v(xdut.xcol14_xcell15_q)=0 v(xdut.xcol15_xcell15_q)={vdd}

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------
* Solver and step
* KLU read the same split as the default solver in 28% less time, and a 10 ps
* maximum step moved the split by 0.7 mV for 50% more time (tt, schematic
* array of extracted columns), so KLU and 20 ps are kept.
.option klu
.control
set num_threads=1

* Bitline suffixes, see Inner nets
set bitline = "_bl"
set bitline_b = "_blb"

* Saved vectors
save v(vdd) v(sae) v(bdt) v(wl5) v(wl10)
let column = 0
while column lt 16
  set c = "$&column"
  save v(q$c) v(xdut.xcol$c$bitline) v(xdut.xcol$c$bitline_b)
  let column = column + 1
end

tran 10p 42n 0 20p
let half = v(vdd)[0] / 2

* Reads
* The even columns expect read_even and the odd ones its inverse.
compose read_starts values 2n 26n 34n
compose read_even   values 0 1 0
compose read_flips  values 0 1 1
let errors = 0
let split_worst = 10
let index = 0
while index lt length(read_starts)
  let start = read_starts[index]
  let stop = start + 8n
  let sample = stop - 100p
  meas tran sense_rise when v(sae)=$&half rise=1 from=$&start to=$&stop
  let column = 0
  while column lt 16
    set c = "$&column"
    let odd = column - 2 * floor(column / 2)
    let bit = read_even[index] + odd * (1 - 2 * read_even[index])
    let sign = 2 * bit - 1
    let difference = v(xdut.xcol$c$bitline) - v(xdut.xcol$c$bitline_b)
    meas tran split find difference at=$&sense_rise
    let split_worst = min(split_worst, sign * split)
    meas tran output find v(q$c) at=$&sample
    if sign * (output - half) lt 0
      let errors = errors + 1
    end
    if read_flips[index] gt 0.5
      meas tran output_high max v(q$c) from=$&sense_rise to=$&stop
      meas tran output_low min v(q$c) from=$&sense_rise to=$&stop
      if output_high lt half
        let errors = errors + 1
      else
        if output_low gt half
          let errors = errors + 1
        end
      end
    end
    let column = column + 1
  end
  let index = index + 1
end

* Writes, with the outputs held
compose write_starts values 10n 18n
let index = 0
while index lt length(write_starts)
  let start = write_starts[index]
  let stop = start + 8n
  let column = 0
  while column lt 16
    set c = "$&column"
    meas tran output_high max v(q$c) from=$&start to=$&stop
    meas tran output_low min v(q$c) from=$&start to=$&stop
    if output_high gt half
      if output_low lt half
        let errors = errors + 1
      end
    end
    let column = column + 1
  end
  let index = index + 1
end

* Wordline to SAE in the first read, against the macro's
meas tran wordline_rise when v(wl5)=$&half rise=1
meas tran sense_first when v(sae)=$&half rise=1
let wordline_sae_ps = (sense_first - wordline_rise) * 1e12

* Figures
let split_mv = split_worst * 1000
echo "array_errors = $&errors"
echo "split_mv = $&split_mv"
echo "wordline_sae_ps = $&wordline_sae_ps"
.endc
.end
