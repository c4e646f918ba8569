* Extracted capacitors of a three-column core, written for the tests
.subckt linetag_column wl0 bdt wce sae din q vdd vss
Cw0 bl wl0 9.0e-17
Cw1 bl sae 4.0e-17
.ends
.subckt linetag_core wl0 wl5 sae vdd vss
Cw0 xarr_xcol0_bl xdec_doneb 1.2e-15
Cw1 xarr_xcol0_blb xarr_xcol1_blb 1.8e-15
Cw2 xarr_xcol1_bl xarr_xcol2_bl 1.9e-15
Cw3 wl5 xarr_xcol1_bl 9.5e-17
Cw4 xarr_xcol1_bl wl5 5.0e-18
Cw5 xarr_xcol1_blb sae 3.0e-17
Cw6 xarr_xcol2_blb vss 6.0e-15
Cw7 xarr_xcol0_blb vss 6.0e-15
.ends
