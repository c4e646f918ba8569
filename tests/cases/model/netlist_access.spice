* Access, decoder and write devices on wordlines and bitlines, written for the tests
.subckt linetag_bitcell bl blb wl vdd vss
XMaccess_q bl wl q vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMdown_q q qb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
.ends
.subckt linetag_core wl5 bs vdd vss
X15 xarr_xcol3_bl wl5 xarr_xcol3_xcell5_q vss sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1701 ps=1.37 w=0.42 l=0.15
X16 xarr_xcol3_xcell5_qb wl5 xarr_xcol3_blb vss sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1701 ps=1.37 w=0.42 l=0.15
X274 xdec_doneb wl5 vss vss sky130_fd_pr__nfet_01v8 ad=0.2394 pd=2.25 as=0.2394 ps=2.25 w=0.84 l=0.15
X0 xarr_xcol3_blb bs xarr_xcol3_xwrite_pull_blb vss sky130_fd_pr__nfet_01v8 ad=0.53 pd=4.53 as=0.21 ps=2.21 w=2 l=0.15
.ends
