* ------------------------------------------------------------------------------
* linetag_core.spice    Row decoder abutted to the 16x16 array
* ------------------------------------------------------------------------------
.include linetag_rowdec.spice
.include linetag_array.spice

* The wordlines are ports as well, so that a bench can probe them at the top.
.subckt linetag_core al0 al1 al2 al3 enl clki bdt wce sae
+ dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 dl9 dl10 dl11 dl12 dl13 dl14 dl15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bdone vdd vss

* Self-resetting row decoder
xdec al0 al1 al2 al3 enl clki wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bdone vdd vss linetag_rowdec

* Array
xarr wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bdt wce sae dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 dl9 dl10 dl11 dl12 dl13 dl14 dl15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vss linetag_array
.ends
