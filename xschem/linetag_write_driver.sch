v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {linetag_write_driver.sch    Data-gated bitline pull-downs} -400 -560 0 0 0.4 0.4 {}
L 4 -400 -500 1200 -500 {}
L 4 -400 -580 1200 -580 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=bl}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=blb}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=bs}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=din}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=vss}
N 20 -30 20 -60 {lab=bl}
N 20 30 20 60 {lab=pull_bl}
N -20 0 -60 0 {lab=bs}
N 20 0 60 0 {lab=vss}
C {devices/lab_pin.sym} 20 -60 3 0 {name=l_Mselect_bl_top sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 20 60 1 0 {name=l_Mselect_bl_bottom sig_type=std_logic lab=pull_bl}
C {devices/lab_pin.sym} -60 0 0 0 {name=l_Mselect_bl_gate sig_type=std_logic lab=bs}
C {devices/lab_pin.sym} 60 0 2 0 {name=l_Mselect_bl_body sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mselect_bl
W=2.0
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {Select at the bitline, so a read sees one drain} 80 -20 0 0 0.2 0.2 {}
N 720 -30 720 -60 {lab=pull_bl}
N 720 30 720 60 {lab=vss}
N 680 0 640 0 {lab=din_b}
N 720 0 760 0 {lab=vss}
C {devices/lab_pin.sym} 720 -60 3 0 {name=l_Mdata_bl_top sig_type=std_logic lab=pull_bl}
C {devices/lab_pin.sym} 720 60 1 0 {name=l_Mdata_bl_bottom sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 0 0 0 {name=l_Mdata_bl_gate sig_type=std_logic lab=din_b}
C {devices/lab_pin.sym} 760 0 2 0 {name=l_Mdata_bl_body sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=Mdata_bl
W=2.0
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {Stack pulls 40 fF to ground in about 0.15 ns} 780 -20 0 0 0.2 0.2 {}
N 1420 -30 1420 -60 {lab=blb}
N 1420 30 1420 60 {lab=pull_blb}
N 1380 0 1340 0 {lab=bs}
N 1420 0 1460 0 {lab=vss}
C {devices/lab_pin.sym} 1420 -60 3 0 {name=l_Mselect_blb_top sig_type=std_logic lab=blb}
C {devices/lab_pin.sym} 1420 60 1 0 {name=l_Mselect_blb_bottom sig_type=std_logic lab=pull_blb}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l_Mselect_blb_gate sig_type=std_logic lab=bs}
C {devices/lab_pin.sym} 1460 0 2 0 {name=l_Mselect_blb_body sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=Mselect_blb
W=2.0
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {Select at the bitline, so a read sees one drain} 1480 -20 0 0 0.2 0.2 {}
N 2120 -30 2120 -60 {lab=pull_blb}
N 2120 30 2120 60 {lab=vss}
N 2080 0 2040 0 {lab=din}
N 2120 0 2160 0 {lab=vss}
C {devices/lab_pin.sym} 2120 -60 3 0 {name=l_Mdata_blb_top sig_type=std_logic lab=pull_blb}
C {devices/lab_pin.sym} 2120 60 1 0 {name=l_Mdata_blb_bottom sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2040 0 0 0 {name=l_Mdata_blb_gate sig_type=std_logic lab=din}
C {devices/lab_pin.sym} 2160 0 2 0 {name=l_Mdata_blb_body sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=Mdata_blb
W=2.0
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {Stack pulls 40 fF to ground in about 0.15 ns} 2180 -20 0 0 0.2 0.2 {}
N 20 210 20 180 {lab=din_b}
N 20 270 20 300 {lab=vss}
N -20 240 -60 240 {lab=din}
N 20 240 60 240 {lab=vss}
C {devices/lab_pin.sym} 20 180 3 0 {name=l_Mdin_n_top sig_type=std_logic lab=din_b}
C {devices/lab_pin.sym} 20 300 1 0 {name=l_Mdin_n_bottom sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -60 240 0 0 {name=l_Mdin_n_gate sig_type=std_logic lab=din}
C {devices/lab_pin.sym} 60 240 2 0 {name=l_Mdin_n_body sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=Mdin_n
W=0.65
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {Data inverter, drives one 2 um gate} 80 220 0 0 0.2 0.2 {}
N 720 210 720 180 {lab=vdd}
N 720 270 720 300 {lab=din_b}
N 680 240 640 240 {lab=din}
N 720 240 760 240 {lab=vdd}
C {devices/lab_pin.sym} 720 180 3 0 {name=l_Mdin_p_top sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 300 1 0 {name=l_Mdin_p_bottom sig_type=std_logic lab=din_b}
C {devices/lab_pin.sym} 640 240 0 0 {name=l_Mdin_p_gate sig_type=std_logic lab=din}
C {devices/lab_pin.sym} 760 240 2 0 {name=l_Mdin_p_body sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 240 0 0 {name=Mdin_p
W=1.3
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
T {Data inverter, drives one 2 um gate} 780 220 0 0 0.2 0.2 {}
