* ------------------------------------------------------------------------------
* linetag.spice    16-word by 16-bit tag-directory SRAM macro
* ------------------------------------------------------------------------------
.include linetag_control.spice
.include linetag_core.spice

.subckt linetag clk en we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vss

* Input latches, clock, BDT, WCE and SAE
xctl clk en we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 bdone
+ clki enl wel al0 al1 al2 al3 dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 dl9 dl10 dl11 dl12 dl13 dl14 dl15
+ bdt wce sae vdd vss linetag_control

* Decoder and array
xcore al0 al1 al2 al3 enl clki bdt wce sae
+ dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 dl9 dl10 dl11 dl12 dl13 dl14 dl15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bdone vdd vss linetag_core
.ends
