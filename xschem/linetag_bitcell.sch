v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {linetag_bitcell.sch    Six-transistor bitcell} -400 -560 0 0 0.4 0.4 {}
L 4 -400 -500 1200 -500 {}
L 4 -400 -580 1200 -580 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=bl}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=blb}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=wl}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=vss}
N 20 -30 20 -60 {lab=q}
N 20 30 20 60 {lab=vss}
N -20 0 -60 0 {lab=qb}
N 20 0 60 0 {lab=vss}
C {devices/lab_pin.sym} 20 -60 3 0 {name=l_Mdown_q_top sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 20 60 1 0 {name=l_Mdown_q_bottom sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -60 0 0 0 {name=l_Mdown_q_gate sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 60 0 2 0 {name=l_Mdown_q_body sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mdown_q
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {Pull-down twice the access width, for read stability} 80 -20 0 0 0.2 0.2 {}
N 720 -30 720 -60 {lab=qb}
N 720 30 720 60 {lab=vss}
N 680 0 640 0 {lab=q}
N 720 0 760 0 {lab=vss}
C {devices/lab_pin.sym} 720 -60 3 0 {name=l_Mdown_qb_top sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 720 60 1 0 {name=l_Mdown_qb_bottom sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 0 0 0 {name=l_Mdown_qb_gate sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 760 0 2 0 {name=l_Mdown_qb_body sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=Mdown_qb
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {Pull-down twice the access width, for read stability} 780 -20 0 0 0.2 0.2 {}
N 1420 -30 1420 -60 {lab=bl}
N 1420 30 1420 60 {lab=q}
N 1380 0 1340 0 {lab=wl}
N 1420 0 1460 0 {lab=vss}
C {devices/lab_pin.sym} 1420 -60 3 0 {name=l_Maccess_q_top sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 1420 60 1 0 {name=l_Maccess_q_bottom sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l_Maccess_q_gate sig_type=std_logic lab=wl}
C {devices/lab_pin.sym} 1460 0 2 0 {name=l_Maccess_q_body sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=Maccess_q
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {Access sets the read current and the write strength} 1480 -20 0 0 0.2 0.2 {}
N 2120 -30 2120 -60 {lab=blb}
N 2120 30 2120 60 {lab=qb}
N 2080 0 2040 0 {lab=wl}
N 2120 0 2160 0 {lab=vss}
C {devices/lab_pin.sym} 2120 -60 3 0 {name=l_Maccess_qb_top sig_type=std_logic lab=blb}
C {devices/lab_pin.sym} 2120 60 1 0 {name=l_Maccess_qb_bottom sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2040 0 0 0 {name=l_Maccess_qb_gate sig_type=std_logic lab=wl}
C {devices/lab_pin.sym} 2160 0 2 0 {name=l_Maccess_qb_body sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=Maccess_qb
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {Access sets the read current and the write strength} 2180 -20 0 0 0.2 0.2 {}
N 20 210 20 180 {lab=vdd}
N 20 270 20 300 {lab=q}
N -20 240 -60 240 {lab=qb}
N 20 240 60 240 {lab=vdd}
C {devices/lab_pin.sym} 20 180 3 0 {name=l_Mup_q_top sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 300 1 0 {name=l_Mup_q_bottom sig_type=std_logic lab=q}
C {devices/lab_pin.sym} -60 240 0 0 {name=l_Mup_q_gate sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 60 240 2 0 {name=l_Mup_q_body sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 240 0 0 {name=Mup_q
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
T {Minimum pull-up, so the access device wins a write} 80 220 0 0 0.2 0.2 {}
N 720 210 720 180 {lab=vdd}
N 720 270 720 300 {lab=qb}
N 680 240 640 240 {lab=q}
N 720 240 760 240 {lab=vdd}
C {devices/lab_pin.sym} 720 180 3 0 {name=l_Mup_qb_top sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 300 1 0 {name=l_Mup_qb_bottom sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 640 240 0 0 {name=l_Mup_qb_gate sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 760 240 2 0 {name=l_Mup_qb_body sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 240 0 0 {name=Mup_qb
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
T {Minimum pull-up, so the access device wins a write} 780 220 0 0 0.2 0.2 {}
