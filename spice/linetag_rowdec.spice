* ------------------------------------------------------------------------------
* linetag_rowdec.spice    Self-resetting domino row decoder
* ------------------------------------------------------------------------------
.subckt linetag_rowdec al0 al1 al2 al3 enl clki
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bdone vdd vss

* Address complements
xinv0 al0 vss vss vdd vdd alb0 sky130_fd_sc_hd__inv_1
xinv1 al1 vss vss vdd vdd alb1 sky130_fd_sc_hd__inv_1
xinv2 al2 vss vss vdd vdd alb2 sky130_fd_sc_hd__inv_1
xinv3 al3 vss vss vdd vdd alb3 sky130_fd_sc_hd__inv_1

* Predecode, pa from al1:al0 and pb from al3:al2
xpa0 al1 al0 vss vss vdd vdd pa0 sky130_fd_sc_hd__nor2_1
xpa1 al1 alb0 vss vss vdd vdd pa1 sky130_fd_sc_hd__nor2_1
xpa2 alb1 al0 vss vss vdd vdd pa2 sky130_fd_sc_hd__nor2_1
xpa3 alb1 alb0 vss vss vdd vdd pa3 sky130_fd_sc_hd__nor2_1
xpb0 al3 al2 vss vss vdd vdd pb0 sky130_fd_sc_hd__nor2_1
xpb1 al3 alb2 vss vss vdd vdd pb1 sky130_fd_sc_hd__nor2_1
xpb2 alb3 al2 vss vss vdd vdd pb2 sky130_fd_sc_hd__nor2_1
xpb3 alb3 alb2 vss vss vdd vdd pb3 sky130_fd_sc_hd__nor2_1

* Done latch, set by bdone and cleared while clki is low
xbdoneb bdone vss vss vdd vdd bdoneb sky130_fd_sc_hd__inv_1
xdone   bdoneb donen vss vss vdd vdd done sky130_fd_sc_hd__nand2_1
xdonen  done clki vss vss vdd vdd donen sky130_fd_sc_hd__nand2_1

* Decode enable
* Four inverters delay DEN until after the BDT fall, to keep every wordline low
* while the bitlines are still precharged.
xdenb   clki enl donen vss vss vdd vdd denb sky130_fd_sc_hd__nand3_2
xdelay1 denb vss vss vdd vdd den_delay1 sky130_fd_sc_hd__inv_2
xdelay2 den_delay1 vss vss vdd vdd den_delay2 sky130_fd_sc_hd__inv_1
xdelay3 den_delay2 vss vss vdd vdd den_delay3 sky130_fd_sc_hd__inv_1
xdelay4 den_delay3 vss vss vdd vdd den_delay4 sky130_fd_sc_hd__inv_1
xden    den_delay4 vss vss vdd vdd den sky130_fd_sc_hd__inv_8

* Done line
xdoneline den doneb bdone vdd vss linetag_done

* Rows
xrow0  pa0 pb0 den wl0  doneb vdd vss linetag_rowgate
xrow1  pa1 pb0 den wl1  doneb vdd vss linetag_rowgate
xrow2  pa2 pb0 den wl2  doneb vdd vss linetag_rowgate
xrow3  pa3 pb0 den wl3  doneb vdd vss linetag_rowgate
xrow4  pa0 pb1 den wl4  doneb vdd vss linetag_rowgate
xrow5  pa1 pb1 den wl5  doneb vdd vss linetag_rowgate
xrow6  pa2 pb1 den wl6  doneb vdd vss linetag_rowgate
xrow7  pa3 pb1 den wl7  doneb vdd vss linetag_rowgate
xrow8  pa0 pb2 den wl8  doneb vdd vss linetag_rowgate
xrow9  pa1 pb2 den wl9  doneb vdd vss linetag_rowgate
xrow10 pa2 pb2 den wl10 doneb vdd vss linetag_rowgate
xrow11 pa3 pb2 den wl11 doneb vdd vss linetag_rowgate
xrow12 pa0 pb3 den wl12 doneb vdd vss linetag_rowgate
xrow13 pa1 pb3 den wl13 doneb vdd vss linetag_rowgate
xrow14 pa2 pb3 den wl14 doneb vdd vss linetag_rowgate
xrow15 pa3 pb3 den wl15 doneb vdd vss linetag_rowgate

.ends
