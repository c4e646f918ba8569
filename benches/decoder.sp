linetag decoder and control testbench
* ------------------------------------------------------------------------------
* decoder.sp    Control and row decoder with a stand-in array
* ------------------------------------------------------------------------------
.include $ROOT/spice/linetag_control.spice

* ------------------------------------------------------------------------------
* Schedule
* ------------------------------------------------------------------------------
* Edges every 8 ns from 20 ns at the sources. Inputs are valid from 1.0 ns before
* to 0.6 ns after each edge and inverted outside that window.
*   20 ns  write row 5
*   28 ns  read row 5
*   36 ns  EN low, WE high, row 10
*   44 ns  read row 10
*   52 ns  write row 15
.param ramp_time = 10n

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------
* Ramped with the clock low, so the run also shows every wordline low at power-up.
vsup vdd 0 pwl(0 0 {ramp_time} {vdd})
vgnd vss 0 0

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
vclk clk_src 0 pwl(
+ 0.00n 0  10.00n 0  19.95n 0  20.05n {vdd}
+ 23.95n {vdd}  24.05n 0  27.95n 0  28.05n {vdd}
+ 31.95n {vdd}  32.05n 0  35.95n 0  36.05n {vdd}
+ 39.95n {vdd}  40.05n 0  43.95n 0  44.05n {vdd}
+ 47.95n {vdd}  48.05n 0  51.95n 0  52.05n {vdd}
+ 55.95n {vdd}  56.05n 0
+ )
ven en_src 0 pwl(
+ 0.00n 0  10.00n 0  18.95n 0  19.05n {vdd}
+ 20.55n {vdd}  20.65n 0  26.95n 0  27.05n {vdd}
+ 28.55n {vdd}  28.65n 0  31.75n 0  31.85n {vdd}
+ 34.95n {vdd}  35.05n 0  36.55n 0  36.65n {vdd}
+ 39.75n {vdd}  39.85n 0  42.95n 0  43.05n {vdd}
+ 44.55n {vdd}  44.65n 0  50.95n 0  51.05n {vdd}
+ 52.55n {vdd}  52.65n 0
+ )
vwe we_src 0 pwl(
+ 0.00n 0  10.00n 0  18.95n 0  19.05n {vdd}
+ 20.55n {vdd}  20.65n 0  23.75n 0  23.85n {vdd}
+ 26.95n {vdd}  27.05n 0  28.55n 0  28.65n {vdd}
+ 31.75n {vdd}  31.85n 0  34.95n 0  35.05n {vdd}
+ 36.55n {vdd}  36.65n 0  39.75n 0  39.85n {vdd}
+ 42.95n {vdd}  43.05n 0  44.55n 0  44.65n {vdd}
+ 47.75n {vdd}  47.85n 0  50.95n 0  51.05n {vdd}
+ 52.55n {vdd}  52.65n 0
+ )
va0 a0_src 0 pwl(
+ 0.00n 0  10.00n 0  18.95n 0  19.05n {vdd}
+ 20.55n {vdd}  20.65n 0  26.95n 0  27.05n {vdd}
+ 28.55n {vdd}  28.65n 0  31.75n 0  31.85n {vdd}
+ 34.95n {vdd}  35.05n 0  36.55n 0  36.65n {vdd}
+ 42.95n {vdd}  43.05n 0  44.55n 0  44.65n {vdd}
+ 47.75n {vdd}  47.85n 0  50.95n 0  51.05n {vdd}
+ 52.55n {vdd}  52.65n 0
+ )
va1 a1_src 0 pwl(
+ 0.00n 0  10.00n {vdd}  18.95n {vdd}  19.05n 0
+ 20.55n 0  20.65n {vdd}  26.95n {vdd}  27.05n 0
+ 28.55n 0  28.65n {vdd}  31.75n {vdd}  31.85n 0
+ 34.95n 0  35.05n {vdd}  36.55n {vdd}  36.65n 0
+ 42.95n 0  43.05n {vdd}  44.55n {vdd}  44.65n 0
+ 50.95n 0  51.05n {vdd}  52.55n {vdd}  52.65n 0
+ )
va2 a2_src 0 pwl(
+ 0.00n 0  10.00n 0  18.95n 0  19.05n {vdd}
+ 20.55n {vdd}  20.65n 0  26.95n 0  27.05n {vdd}
+ 28.55n {vdd}  28.65n 0  31.75n 0  31.85n {vdd}
+ 34.95n {vdd}  35.05n 0  36.55n 0  36.65n {vdd}
+ 42.95n {vdd}  43.05n 0  44.55n 0  44.65n {vdd}
+ 47.75n {vdd}  47.85n 0  50.95n 0  51.05n {vdd}
+ 52.55n {vdd}  52.65n 0
+ )
va3 a3_src 0 pwl(
+ 0.00n 0  10.00n {vdd}  18.95n {vdd}  19.05n 0
+ 20.55n 0  20.65n {vdd}  26.95n {vdd}  27.05n 0
+ 28.55n 0  28.65n {vdd}  31.75n {vdd}  31.85n 0
+ 34.95n 0  35.05n {vdd}  36.55n {vdd}  36.65n 0
+ 42.95n 0  43.05n {vdd}  44.55n {vdd}  44.65n 0
+ 50.95n 0  51.05n {vdd}  52.55n {vdd}  52.65n 0
+ )
vd0 d0_src 0 pwl(
+ 0.00n 0  10.00n 0  18.95n 0  19.05n {vdd}
+ 20.55n {vdd}  20.65n 0  23.75n 0  23.85n {vdd}
+ 26.95n {vdd}  27.05n 0  28.55n 0  28.65n {vdd}
+ 31.75n {vdd}  31.85n 0  34.95n 0  35.05n {vdd}
+ 36.55n {vdd}  36.65n 0  39.75n 0  39.85n {vdd}
+ 42.95n {vdd}  43.05n 0  44.55n 0  44.65n {vdd}
+ 50.95n {vdd}  51.05n 0  52.55n 0  52.65n {vdd}
+ )
vd1 d1_src 0 pwl(
+ 0.00n 0  10.00n {vdd}  18.95n {vdd}  19.05n 0
+ 20.55n 0  20.65n {vdd}  23.75n {vdd}  23.85n 0
+ 26.95n 0  27.05n {vdd}  28.55n {vdd}  28.65n 0
+ 34.95n 0  35.05n {vdd}  36.55n {vdd}  36.65n 0
+ 39.75n 0  39.85n {vdd}  42.95n {vdd}  43.05n 0
+ 44.55n 0  44.65n {vdd}  50.95n {vdd}  51.05n 0
+ 52.55n 0  52.65n {vdd}
+ )
vd2 d2_src 0 pwl(
+ 0.00n 0  10.00n 0  18.95n 0  19.05n {vdd}
+ 20.55n {vdd}  20.65n 0  23.75n 0  23.85n {vdd}
+ 26.95n {vdd}  27.05n 0  28.55n 0  28.65n {vdd}
+ 31.75n {vdd}  31.85n 0  34.95n 0  35.05n {vdd}
+ 36.55n {vdd}  36.65n 0  39.75n 0  39.85n {vdd}
+ 42.95n {vdd}  43.05n 0  44.55n 0  44.65n {vdd}
+ 47.75n {vdd}  47.85n 0  50.95n 0  51.05n {vdd}
+ 52.55n {vdd}  52.65n 0
+ )
vd3 d3_src 0 pwl(
+ 0.00n 0  10.00n {vdd}  18.95n {vdd}  19.05n 0
+ 20.55n 0  20.65n {vdd}  23.75n {vdd}  23.85n 0
+ 26.95n 0  27.05n {vdd}  28.55n {vdd}  28.65n 0
+ 34.95n 0  35.05n {vdd}  36.55n {vdd}  36.65n 0
+ 39.75n 0  39.85n {vdd}  42.95n {vdd}  43.05n 0
+ 44.55n 0  44.65n {vdd}  47.75n {vdd}  47.85n 0
+ 50.95n 0  51.05n {vdd}  52.55n {vdd}  52.65n 0
+ )
vd4 d4_src 0 pwl(
+ 0.00n 0  10.00n {vdd}  18.95n {vdd}  19.05n 0
+ 20.55n 0  20.65n {vdd}  23.75n {vdd}  23.85n 0
+ 26.95n 0  27.05n {vdd}  28.55n {vdd}  28.65n 0
+ 34.95n 0  35.05n {vdd}  36.55n {vdd}  36.65n 0
+ 39.75n 0  39.85n {vdd}  42.95n {vdd}  43.05n 0
+ 44.55n 0  44.65n {vdd}  47.75n {vdd}  47.85n 0
+ 50.95n 0  51.05n {vdd}  52.55n {vdd}  52.65n 0
+ )
vd5 d5_src 0 pwl(
+ 0.00n 0  10.00n 0  18.95n 0  19.05n {vdd}
+ 20.55n {vdd}  20.65n 0  23.75n 0  23.85n {vdd}
+ 26.95n {vdd}  27.05n 0  28.55n 0  28.65n {vdd}
+ 31.75n {vdd}  31.85n 0  34.95n 0  35.05n {vdd}
+ 36.55n {vdd}  36.65n 0  39.75n 0  39.85n {vdd}
+ 42.95n {vdd}  43.05n 0  44.55n 0  44.65n {vdd}
+ 47.75n {vdd}  47.85n 0  50.95n 0  51.05n {vdd}
+ 52.55n {vdd}  52.65n 0
+ )
vd6 d6_src 0 pwl(
+ 0.00n 0  10.00n {vdd}  18.95n {vdd}  19.05n 0
+ 20.55n 0  20.65n {vdd}  23.75n {vdd}  23.85n 0
+ 26.95n 0  27.05n {vdd}  28.55n {vdd}  28.65n 0
+ 34.95n 0  35.05n {vdd}  36.55n {vdd}  36.65n 0
+ 39.75n 0  39.85n {vdd}  42.95n {vdd}  43.05n 0
+ 44.55n 0  44.65n {vdd}  50.95n {vdd}  51.05n 0
+ 52.55n 0  52.65n {vdd}
+ )
vd7 d7_src 0 pwl(
+ 0.00n 0  10.00n 0  18.95n 0  19.05n {vdd}
+ 20.55n {vdd}  20.65n 0  23.75n 0  23.85n {vdd}
+ 26.95n {vdd}  27.05n 0  28.55n 0  28.65n {vdd}
+ 31.75n {vdd}  31.85n 0  34.95n 0  35.05n {vdd}
+ 36.55n {vdd}  36.65n 0  39.75n 0  39.85n {vdd}
+ 42.95n {vdd}  43.05n 0  44.55n 0  44.65n {vdd}
+ 50.95n {vdd}  51.05n 0  52.55n 0  52.65n {vdd}
+ )
vd8 d8_src 0 pwl(
+ 0.00n 0  10.00n 0  18.95n 0  19.05n {vdd}
+ 20.55n {vdd}  20.65n 0  23.75n 0  23.85n {vdd}
+ 26.95n {vdd}  27.05n 0  28.55n 0  28.65n {vdd}
+ 31.75n {vdd}  31.85n 0  34.95n 0  35.05n {vdd}
+ 36.55n {vdd}  36.65n 0  39.75n 0  39.85n {vdd}
+ 42.95n {vdd}  43.05n 0  44.55n 0  44.65n {vdd}
+ 50.95n {vdd}  51.05n 0  52.55n 0  52.65n {vdd}
+ )
vd9 d9_src 0 pwl(
+ 0.00n 0  10.00n {vdd}  18.95n {vdd}  19.05n 0
+ 20.55n 0  20.65n {vdd}  23.75n {vdd}  23.85n 0
+ 26.95n 0  27.05n {vdd}  28.55n {vdd}  28.65n 0
+ 34.95n 0  35.05n {vdd}  36.55n {vdd}  36.65n 0
+ 39.75n 0  39.85n {vdd}  42.95n {vdd}  43.05n 0
+ 44.55n 0  44.65n {vdd}  50.95n {vdd}  51.05n 0
+ 52.55n 0  52.65n {vdd}
+ )
vd10 d10_src 0 pwl(
+ 0.00n 0  10.00n 0  18.95n 0  19.05n {vdd}
+ 20.55n {vdd}  20.65n 0  23.75n 0  23.85n {vdd}
+ 26.95n {vdd}  27.05n 0  28.55n 0  28.65n {vdd}
+ 31.75n {vdd}  31.85n 0  34.95n 0  35.05n {vdd}
+ 36.55n {vdd}  36.65n 0  39.75n 0  39.85n {vdd}
+ 42.95n {vdd}  43.05n 0  44.55n 0  44.65n {vdd}
+ 47.75n {vdd}  47.85n 0  50.95n 0  51.05n {vdd}
+ 52.55n {vdd}  52.65n 0
+ )
vd11 d11_src 0 pwl(
+ 0.00n 0  10.00n {vdd}  18.95n {vdd}  19.05n 0
+ 20.55n 0  20.65n {vdd}  23.75n {vdd}  23.85n 0
+ 26.95n 0  27.05n {vdd}  28.55n {vdd}  28.65n 0
+ 34.95n 0  35.05n {vdd}  36.55n {vdd}  36.65n 0
+ 39.75n 0  39.85n {vdd}  42.95n {vdd}  43.05n 0
+ 44.55n 0  44.65n {vdd}  47.75n {vdd}  47.85n 0
+ 50.95n 0  51.05n {vdd}  52.55n {vdd}  52.65n 0
+ )
vd12 d12_src 0 pwl(
+ 0.00n 0  10.00n {vdd}  18.95n {vdd}  19.05n 0
+ 20.55n 0  20.65n {vdd}  23.75n {vdd}  23.85n 0
+ 26.95n 0  27.05n {vdd}  28.55n {vdd}  28.65n 0
+ 34.95n 0  35.05n {vdd}  36.55n {vdd}  36.65n 0
+ 39.75n 0  39.85n {vdd}  42.95n {vdd}  43.05n 0
+ 44.55n 0  44.65n {vdd}  47.75n {vdd}  47.85n 0
+ 50.95n 0  51.05n {vdd}  52.55n {vdd}  52.65n 0
+ )
vd13 d13_src 0 pwl(
+ 0.00n 0  10.00n 0  18.95n 0  19.05n {vdd}
+ 20.55n {vdd}  20.65n 0  23.75n 0  23.85n {vdd}
+ 26.95n {vdd}  27.05n 0  28.55n 0  28.65n {vdd}
+ 31.75n {vdd}  31.85n 0  34.95n 0  35.05n {vdd}
+ 36.55n {vdd}  36.65n 0  39.75n 0  39.85n {vdd}
+ 42.95n {vdd}  43.05n 0  44.55n 0  44.65n {vdd}
+ 47.75n {vdd}  47.85n 0  50.95n 0  51.05n {vdd}
+ 52.55n {vdd}  52.65n 0
+ )
vd14 d14_src 0 pwl(
+ 0.00n 0  10.00n {vdd}  18.95n {vdd}  19.05n 0
+ 20.55n 0  20.65n {vdd}  23.75n {vdd}  23.85n 0
+ 26.95n 0  27.05n {vdd}  28.55n {vdd}  28.65n 0
+ 34.95n 0  35.05n {vdd}  36.55n {vdd}  36.65n 0
+ 39.75n 0  39.85n {vdd}  42.95n {vdd}  43.05n 0
+ 44.55n 0  44.65n {vdd}  50.95n {vdd}  51.05n 0
+ 52.55n 0  52.65n {vdd}
+ )
vd15 d15_src 0 pwl(
+ 0.00n 0  10.00n 0  18.95n 0  19.05n {vdd}
+ 20.55n {vdd}  20.65n 0  23.75n 0  23.85n {vdd}
+ 26.95n {vdd}  27.05n 0  28.55n 0  28.65n {vdd}
+ 31.75n {vdd}  31.85n 0  34.95n 0  35.05n {vdd}
+ 36.55n {vdd}  36.65n 0  39.75n 0  39.85n {vdd}
+ 42.95n {vdd}  43.05n 0  44.55n 0  44.65n {vdd}
+ 50.95n {vdd}  51.05n 0  52.55n 0  52.65n {vdd}
+ )

* ------------------------------------------------------------------------------
* Input buffers
* ------------------------------------------------------------------------------
xbclk clk_src vss vss vdd vdd clk sky130_fd_sc_hd__clkbuf_4
xben  en_src  vss vss vdd vdd en  sky130_fd_sc_hd__buf_2
xbwe  we_src  vss vss vdd vdd we  sky130_fd_sc_hd__buf_2
xba0  a0_src  vss vss vdd vdd a0  sky130_fd_sc_hd__buf_2
xba1  a1_src  vss vss vdd vdd a1  sky130_fd_sc_hd__buf_2
xba2  a2_src  vss vss vdd vdd a2  sky130_fd_sc_hd__buf_2
xba3  a3_src  vss vss vdd vdd a3  sky130_fd_sc_hd__buf_2
xbd0  d0_src  vss vss vdd vdd d0  sky130_fd_sc_hd__buf_2
xbd1  d1_src  vss vss vdd vdd d1  sky130_fd_sc_hd__buf_2
xbd2  d2_src  vss vss vdd vdd d2  sky130_fd_sc_hd__buf_2
xbd3  d3_src  vss vss vdd vdd d3  sky130_fd_sc_hd__buf_2
xbd4  d4_src  vss vss vdd vdd d4  sky130_fd_sc_hd__buf_2
xbd5  d5_src  vss vss vdd vdd d5  sky130_fd_sc_hd__buf_2
xbd6  d6_src  vss vss vdd vdd d6  sky130_fd_sc_hd__buf_2
xbd7  d7_src  vss vss vdd vdd d7  sky130_fd_sc_hd__buf_2
xbd8  d8_src  vss vss vdd vdd d8  sky130_fd_sc_hd__buf_2
xbd9  d9_src  vss vss vdd vdd d9  sky130_fd_sc_hd__buf_2
xbd10 d10_src vss vss vdd vdd d10 sky130_fd_sc_hd__buf_2
xbd11 d11_src vss vss vdd vdd d11 sky130_fd_sc_hd__buf_2
xbd12 d12_src vss vss vdd vdd d12 sky130_fd_sc_hd__buf_2
xbd13 d13_src vss vss vdd vdd d13 sky130_fd_sc_hd__buf_2
xbd14 d14_src vss vss vdd vdd d14 sky130_fd_sc_hd__buf_2
xbd15 d15_src vss vss vdd vdd d15 sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Control and decoder
* ------------------------------------------------------------------------------
xctl clk en we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 bdone
+ clki enl wel al0 al1 al2 al3 dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 dl9 dl10 dl11 dl12 dl13 dl14 dl15
+ bdt wce sae vdd vss linetag_control
xdec al0 al1 al2 al3 enl clki
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bdone vdd vss linetag_rowdec

* ------------------------------------------------------------------------------
* Array stand-in
* ------------------------------------------------------------------------------
* Input charge of the extracted array over one edge, divided by the supply,
* with every other line at its standby level (make array-load, signoff sim of
* the extracted array at tt on the tree of commit f7da14e: 34.3, 104.5, 52.8
* and 114.7 fF). Data: one write-driver input of 5.0 fF and 10 fF of
* wire to the control.
.param c_wordline = 34f
.param c_bdt      = 105f
.param c_wce      = 53f
.param c_sae      = 115f
.param c_data     = 15f
cwl0  wl0  vss {c_wordline}
cwl1  wl1  vss {c_wordline}
cwl2  wl2  vss {c_wordline}
cwl3  wl3  vss {c_wordline}
cwl4  wl4  vss {c_wordline}
cwl5  wl5  vss {c_wordline}
cwl6  wl6  vss {c_wordline}
cwl7  wl7  vss {c_wordline}
cwl8  wl8  vss {c_wordline}
cwl9  wl9  vss {c_wordline}
cwl10 wl10 vss {c_wordline}
cwl11 wl11 vss {c_wordline}
cwl12 wl12 vss {c_wordline}
cwl13 wl13 vss {c_wordline}
cwl14 wl14 vss {c_wordline}
cwl15 wl15 vss {c_wordline}
cbdt  bdt  vss {c_bdt}
cwce  wce  vss {c_wce}
csae  sae  vss {c_sae}
cdl0  dl0  vss {c_data}
cdl1  dl1  vss {c_data}
cdl2  dl2  vss {c_data}
cdl3  dl3  vss {c_data}
cdl4  dl4  vss {c_data}
cdl5  dl5  vss {c_data}
cdl6  dl6  vss {c_data}
cdl7  dl7  vss {c_data}
cdl8  dl8  vss {c_data}
cdl9  dl9  vss {c_data}
cdl10 dl10 vss {c_data}
cdl11 dl11 vss {c_data}
cdl12 dl12 vss {c_data}
cdl13 dl13 vss {c_data}
cdl14 dl14 vss {c_data}
cdl15 dl15 vss {c_data}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.control
set num_threads=1
set filetype=binary
save v(vdd) v(clk) v(en) v(we) v(a0) v(a1) v(a2) v(a3) v(clki) v(bdt) v(wce) v(sae)
save v(bdone) v(xdec.den) v(xdec.pa0) v(xdec.pa1) v(xdec.pa2) v(xdec.pa3) v(xdec.pb0) v(xdec.pb1) v(xdec.pb2) v(xdec.pb3)
save v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
tran 5p 60n 0 20p
write decoder.raw
.endc
.end
