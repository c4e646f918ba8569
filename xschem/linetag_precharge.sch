v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {linetag_precharge.sch    Bitline precharge, equaliser and bit select NOR} -400 -560 0 0 0.4 0.4 {}
L 4 -400 -500 1200 -500 {}
L 4 -400 -580 1200 -580 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=bl}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=blb}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=bdt}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=wce}
C {devices/opin.sym} -400 -240 0 0 {name=p5 lab=bs}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 -160 0 0 {name=p7 lab=vss}
N 20 -30 20 -60 {lab=vdd}
N 20 30 20 60 {lab=bl}
N -20 0 -60 0 {lab=bdt_b}
N 20 0 60 0 {lab=vdd}
C {devices/lab_pin.sym} 20 -60 3 0 {name=l_Mprecharge_bl_top sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 60 1 0 {name=l_Mprecharge_bl_bottom sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} -60 0 0 0 {name=l_Mprecharge_bl_gate sig_type=std_logic lab=bdt_b}
C {devices/lab_pin.sym} 60 0 2 0 {name=l_Mprecharge_bl_body sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mprecharge_bl
W=1.0
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
T {Restores a written bitline within 2 ns} 80 -20 0 0 0.2 0.2 {}
N 720 -30 720 -60 {lab=vdd}
N 720 30 720 60 {lab=blb}
N 680 0 640 0 {lab=bdt_b}
N 720 0 760 0 {lab=vdd}
C {devices/lab_pin.sym} 720 -60 3 0 {name=l_Mprecharge_blb_top sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 60 1 0 {name=l_Mprecharge_blb_bottom sig_type=std_logic lab=blb}
C {devices/lab_pin.sym} 640 0 0 0 {name=l_Mprecharge_blb_gate sig_type=std_logic lab=bdt_b}
C {devices/lab_pin.sym} 760 0 2 0 {name=l_Mprecharge_blb_body sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=Mprecharge_blb
W=1.0
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
T {Restores a written bitline within 2 ns} 780 -20 0 0 0.2 0.2 {}
N 1420 -30 1420 -60 {lab=bl}
N 1420 30 1420 60 {lab=blb}
N 1380 0 1340 0 {lab=bdt_b}
N 1420 0 1460 0 {lab=vdd}
C {devices/lab_pin.sym} 1420 -60 3 0 {name=l_Mequalise_top sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 1420 60 1 0 {name=l_Mequalise_bottom sig_type=std_logic lab=blb}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l_Mequalise_gate sig_type=std_logic lab=bdt_b}
C {devices/lab_pin.sym} 1460 0 2 0 {name=l_Mequalise_body sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=Mequalise
W=0.5
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
T {Equaliser, half a precharge device} 1480 -20 0 0 0.2 0.2 {}
N 2120 -30 2120 -60 {lab=bdt_b}
N 2120 30 2120 60 {lab=vss}
N 2080 0 2040 0 {lab=bdt}
N 2120 0 2160 0 {lab=vss}
C {devices/lab_pin.sym} 2120 -60 3 0 {name=l_Mbdt_n_top sig_type=std_logic lab=bdt_b}
C {devices/lab_pin.sym} 2120 60 1 0 {name=l_Mbdt_n_bottom sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2040 0 0 0 {name=l_Mbdt_n_gate sig_type=std_logic lab=bdt}
C {devices/lab_pin.sym} 2160 0 2 0 {name=l_Mbdt_n_body sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=Mbdt_n
W=0.65
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {Turns the precharge on, about 5 fF of gate} 2180 -20 0 0 0.2 0.2 {}
N 20 210 20 180 {lab=vdd}
N 20 270 20 300 {lab=bdt_b}
N -20 240 -60 240 {lab=bdt}
N 20 240 60 240 {lab=vdd}
C {devices/lab_pin.sym} 20 180 3 0 {name=l_Mbdt_p_top sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 300 1 0 {name=l_Mbdt_p_bottom sig_type=std_logic lab=bdt_b}
C {devices/lab_pin.sym} -60 240 0 0 {name=l_Mbdt_p_gate sig_type=std_logic lab=bdt}
C {devices/lab_pin.sym} 60 240 2 0 {name=l_Mbdt_p_body sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 240 0 0 {name=Mbdt_p
W=1.3
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
T {hvt, off in standby. Releases the bitlines before the wordline rises} 80 220 0 0 0.2 0.2 {}
N 720 210 720 180 {lab=vdd}
N 720 270 720 300 {lab=nor_mid}
N 680 240 640 240 {lab=wce}
N 720 240 760 240 {lab=vdd}
C {devices/lab_pin.sym} 720 180 3 0 {name=l_Mnor_wce_p_top sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 300 1 0 {name=l_Mnor_wce_p_bottom sig_type=std_logic lab=nor_mid}
C {devices/lab_pin.sym} 640 240 0 0 {name=l_Mnor_wce_p_gate sig_type=std_logic lab=wce}
C {devices/lab_pin.sym} 760 240 2 0 {name=l_Mnor_wce_p_body sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 240 0 0 {name=Mnor_wce_p
W=1.5
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
T {hvt, off in standby. The series pair drives 8 fF of write driver gates} 780 220 0 0 0.2 0.2 {}
N 1420 210 1420 180 {lab=nor_mid}
N 1420 270 1420 300 {lab=bs}
N 1380 240 1340 240 {lab=bdt}
N 1420 240 1460 240 {lab=vdd}
C {devices/lab_pin.sym} 1420 180 3 0 {name=l_Mnor_bdt_p_top sig_type=std_logic lab=nor_mid}
C {devices/lab_pin.sym} 1420 300 1 0 {name=l_Mnor_bdt_p_bottom sig_type=std_logic lab=bs}
C {devices/lab_pin.sym} 1340 240 0 0 {name=l_Mnor_bdt_p_gate sig_type=std_logic lab=bdt}
C {devices/lab_pin.sym} 1460 240 2 0 {name=l_Mnor_bdt_p_body sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 240 0 0 {name=Mnor_bdt_p
W=1.5
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
T {hvt, off in standby. BDT switches last, so it sits at the output} 1480 220 0 0 0.2 0.2 {}
N 2120 210 2120 180 {lab=bs}
N 2120 270 2120 300 {lab=vss}
N 2080 240 2040 240 {lab=wce}
N 2120 240 2160 240 {lab=vss}
C {devices/lab_pin.sym} 2120 180 3 0 {name=l_Mnor_wce_n_top sig_type=std_logic lab=bs}
C {devices/lab_pin.sym} 2120 300 1 0 {name=l_Mnor_wce_n_bottom sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2040 240 0 0 {name=l_Mnor_wce_n_gate sig_type=std_logic lab=wce}
C {devices/lab_pin.sym} 2160 240 2 0 {name=l_Mnor_wce_n_body sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 240 0 0 {name=Mnor_wce_n
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {Minimum, ends a select when WCE rises} 2180 220 0 0 0.2 0.2 {}
N 20 450 20 420 {lab=bs}
N 20 510 20 540 {lab=vss}
N -20 480 -60 480 {lab=bdt}
N 20 480 60 480 {lab=vss}
C {devices/lab_pin.sym} 20 420 3 0 {name=l_Mnor_bdt_n_top sig_type=std_logic lab=bs}
C {devices/lab_pin.sym} 20 540 1 0 {name=l_Mnor_bdt_n_bottom sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -60 480 0 0 {name=l_Mnor_bdt_n_gate sig_type=std_logic lab=bdt}
C {devices/lab_pin.sym} 60 480 2 0 {name=l_Mnor_bdt_n_body sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=Mnor_bdt_n
W=0.65
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {Ends the select before the precharge turns on} 80 460 0 0 0.2 0.2 {}
