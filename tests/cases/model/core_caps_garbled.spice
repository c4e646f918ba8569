* A capacitor with a value that is not a number, written for the tests
.subckt linetag_core wl5 sae vdd vss
Cw0 xarr_xcol0_bl xdec_doneb 1.2fF
.ends
