* two-cell column with wire resistance, written for the tests
.subckt linetag_column wl0 wl1 bl blb vdd vss
X0 bl__label0xt0 wl0__label6xt1 xcell0_q__a_1t0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 xcell1_q__a_2t0 wl1 bl__label0xt1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 xsense_sense__a_3t0 xsense_iso bl__label0xt2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
X3 xcell0_q__a_1t1 xcell0_qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
Rw0 bl bl__label0xn0 1.0
Rw1 bl__label0xn0 bl__label0xt0 200
Rw2 bl__label0xn0 bl__label0xn1 10
Rw3 bl__label0xn1 bl__label0xt1 200
Rw4 bl__label0xn1 bl__label0xt2 100
Rw5 xcell0_q__a_1t0 xcell0_q__a_1t1 700
Rw6 xcell0_q__a_1t0 xcell0_q__a_1n0 300
Rw7 xcell0_q__a_1n0 xcell0_q__a_1t1 400
Rw8 wl0 wl0__label6xt1 50
Cw0 bl__label0xn0 vss 1e-15
.ends
