v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {linetag_sense_amp.sch    Latch sense amplifier with split detectors} -400 -560 0 0 0.4 0.4 {}
L 4 -400 -500 1200 -500 {}
L 4 -400 -580 1200 -580 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=bl}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=blb}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=sae}
C {devices/opin.sym} -400 -280 0 0 {name=p4 lab=q}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=vss}
N 20 -30 20 -60 {lab=bl}
N 20 30 20 60 {lab=sense}
N -20 0 -60 0 {lab=iso}
N 20 0 60 0 {lab=vdd}
C {devices/lab_pin.sym} 20 -60 3 0 {name=l_Misolate_bl_top sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 20 60 1 0 {name=l_Misolate_bl_bottom sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} -60 0 0 0 {name=l_Misolate_bl_gate sig_type=std_logic lab=iso}
C {devices/lab_pin.sym} 60 0 2 0 {name=l_Misolate_bl_body sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Misolate_bl
W=1.0
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
T {Isolation, on while iso is low. A PMOS passes levels near VDD} 80 -20 0 0 0.2 0.2 {}
N 720 -30 720 -60 {lab=blb}
N 720 30 720 60 {lab=sense_b}
N 680 0 640 0 {lab=iso}
N 720 0 760 0 {lab=vdd}
C {devices/lab_pin.sym} 720 -60 3 0 {name=l_Misolate_blb_top sig_type=std_logic lab=blb}
C {devices/lab_pin.sym} 720 60 1 0 {name=l_Misolate_blb_bottom sig_type=std_logic lab=sense_b}
C {devices/lab_pin.sym} 640 0 0 0 {name=l_Misolate_blb_gate sig_type=std_logic lab=iso}
C {devices/lab_pin.sym} 760 0 2 0 {name=l_Misolate_blb_body sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=Misolate_blb
W=1.0
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
T {Isolation, on while iso is low. A PMOS passes levels near VDD} 780 -20 0 0 0.2 0.2 {}
N 1420 -30 1420 -60 {lab=sense}
N 1420 30 1420 60 {lab=tail}
N 1380 0 1340 0 {lab=sense_b}
N 1420 0 1460 0 {lab=vss}
C {devices/lab_pin.sym} 1420 -60 3 0 {name=l_Mlatch_n_bl_top sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1420 60 1 0 {name=l_Mlatch_n_bl_bottom sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l_Mlatch_n_bl_gate sig_type=std_logic lab=sense_b}
C {devices/lab_pin.sym} 1460 0 2 0 {name=l_Mlatch_n_bl_body sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=Mlatch_n_bl
W=3.0
L=0.3
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {Input pair. 0.3 um long for matching, at half the gate area of 0.5 um} 1480 -20 0 0 0.2 0.2 {}
N 2120 -30 2120 -60 {lab=sense_b}
N 2120 30 2120 60 {lab=tail}
N 2080 0 2040 0 {lab=sense}
N 2120 0 2160 0 {lab=vss}
C {devices/lab_pin.sym} 2120 -60 3 0 {name=l_Mlatch_n_blb_top sig_type=std_logic lab=sense_b}
C {devices/lab_pin.sym} 2120 60 1 0 {name=l_Mlatch_n_blb_bottom sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2040 0 0 0 {name=l_Mlatch_n_blb_gate sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 2160 0 2 0 {name=l_Mlatch_n_blb_body sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=Mlatch_n_blb
W=3.0
L=0.3
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {Input pair. 0.3 um long for matching, at half the gate area of 0.5 um} 2180 -20 0 0 0.2 0.2 {}
N 20 210 20 180 {lab=vdd}
N 20 270 20 300 {lab=sense}
N -20 240 -60 240 {lab=sense_b}
N 20 240 60 240 {lab=vdd}
C {devices/lab_pin.sym} 20 180 3 0 {name=l_Mlatch_p_bl_top sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 300 1 0 {name=l_Mlatch_p_bl_bottom sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} -60 240 0 0 {name=l_Mlatch_p_bl_gate sig_type=std_logic lab=sense_b}
C {devices/lab_pin.sym} 60 240 2 0 {name=l_Mlatch_p_bl_body sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 240 0 0 {name=Mlatch_p_bl
W=2.0
L=0.3
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
T {Latch PMOS, wide so that the winning node recovers fast} 80 220 0 0 0.2 0.2 {}
N 720 210 720 180 {lab=vdd}
N 720 270 720 300 {lab=sense_b}
N 680 240 640 240 {lab=sense}
N 720 240 760 240 {lab=vdd}
C {devices/lab_pin.sym} 720 180 3 0 {name=l_Mlatch_p_blb_top sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 300 1 0 {name=l_Mlatch_p_blb_bottom sig_type=std_logic lab=sense_b}
C {devices/lab_pin.sym} 640 240 0 0 {name=l_Mlatch_p_blb_gate sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 760 240 2 0 {name=l_Mlatch_p_blb_body sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 240 0 0 {name=Mlatch_p_blb
W=2.0
L=0.3
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
T {Latch PMOS, wide so that the winning node recovers fast} 780 220 0 0 0.2 0.2 {}
N 1420 210 1420 180 {lab=tail}
N 1420 270 1420 300 {lab=vss}
N 1380 240 1340 240 {lab=enable}
N 1420 240 1460 240 {lab=vss}
C {devices/lab_pin.sym} 1420 180 3 0 {name=l_Mtail_top sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1420 300 1 0 {name=l_Mtail_bottom sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1340 240 0 0 {name=l_Mtail_gate sig_type=std_logic lab=enable}
C {devices/lab_pin.sym} 1460 240 2 0 {name=l_Mtail_body sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 240 0 0 {name=Mtail
W=3.0
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {Tail, as wide as one input device} 1480 220 0 0 0.2 0.2 {}
N 2120 210 2120 180 {lab=vdd}
N 2120 270 2120 300 {lab=iso_mid}
N 2080 240 2040 240 {lab=sae}
N 2120 240 2160 240 {lab=vdd}
C {devices/lab_pin.sym} 2120 180 3 0 {name=l_Miso_sae_p_top sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 300 1 0 {name=l_Miso_sae_p_bottom sig_type=std_logic lab=iso_mid}
C {devices/lab_pin.sym} 2040 240 0 0 {name=l_Miso_sae_p_gate sig_type=std_logic lab=sae}
C {devices/lab_pin.sym} 2160 240 2 0 {name=l_Miso_sae_p_body sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 240 0 0 {name=Miso_sae_p
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
T {iso = SAE or enable. The series pair lets iso fall only once both are low} 2180 220 0 0 0.2 0.2 {}
N 20 450 20 420 {lab=iso_mid}
N 20 510 20 540 {lab=iso_b}
N -20 480 -60 480 {lab=enable}
N 20 480 60 480 {lab=vdd}
C {devices/lab_pin.sym} 20 420 3 0 {name=l_Miso_enable_p_top sig_type=std_logic lab=iso_mid}
C {devices/lab_pin.sym} 20 540 1 0 {name=l_Miso_enable_p_bottom sig_type=std_logic lab=iso_b}
C {devices/lab_pin.sym} -60 480 0 0 {name=l_Miso_enable_p_gate sig_type=std_logic lab=enable}
C {devices/lab_pin.sym} 60 480 2 0 {name=l_Miso_enable_p_body sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=Miso_enable_p
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
T {iso = SAE or enable. The series pair lets iso fall only once both are low} 80 460 0 0 0.2 0.2 {}
N 720 450 720 420 {lab=iso_b}
N 720 510 720 540 {lab=vss}
N 680 480 640 480 {lab=sae}
N 720 480 760 480 {lab=vss}
C {devices/lab_pin.sym} 720 420 3 0 {name=l_Miso_sae_n_top sig_type=std_logic lab=iso_b}
C {devices/lab_pin.sym} 720 540 1 0 {name=l_Miso_sae_n_bottom sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 480 0 0 {name=l_Miso_sae_n_gate sig_type=std_logic lab=sae}
C {devices/lab_pin.sym} 760 480 2 0 {name=l_Miso_sae_n_body sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 480 0 0 {name=Miso_sae_n
W=1.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {Wide, so that iso follows SAE early on the rise} 780 460 0 0 0.2 0.2 {}
N 1420 450 1420 420 {lab=iso_b}
N 1420 510 1420 540 {lab=vss}
N 1380 480 1340 480 {lab=enable}
N 1420 480 1460 480 {lab=vss}
C {devices/lab_pin.sym} 1420 420 3 0 {name=l_Miso_enable_n_top sig_type=std_logic lab=iso_b}
C {devices/lab_pin.sym} 1420 540 1 0 {name=l_Miso_enable_n_bottom sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1340 480 0 0 {name=l_Miso_enable_n_gate sig_type=std_logic lab=enable}
C {devices/lab_pin.sym} 1460 480 2 0 {name=l_Miso_enable_n_body sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 480 0 0 {name=Miso_enable_n
W=1.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {Holds iso high until the tail is off} 1480 460 0 0 0.2 0.2 {}
N 2120 450 2120 420 {lab=vdd}
N 2120 510 2120 540 {lab=iso}
N 2080 480 2040 480 {lab=iso_b}
N 2120 480 2160 480 {lab=vdd}
C {devices/lab_pin.sym} 2120 420 3 0 {name=l_Miso_p_top sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 540 1 0 {name=l_Miso_p_bottom sig_type=std_logic lab=iso}
C {devices/lab_pin.sym} 2040 480 0 0 {name=l_Miso_p_gate sig_type=std_logic lab=iso_b}
C {devices/lab_pin.sym} 2160 480 2 0 {name=l_Miso_p_body sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 480 0 0 {name=Miso_p
W=2.0
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
T {Drives both isolation gates and the enable NAND} 2180 460 0 0 0.2 0.2 {}
N 20 690 20 660 {lab=iso}
N 20 750 20 780 {lab=vss}
N -20 720 -60 720 {lab=iso_b}
N 20 720 60 720 {lab=vss}
C {devices/lab_pin.sym} 20 660 3 0 {name=l_Miso_n_top sig_type=std_logic lab=iso}
C {devices/lab_pin.sym} 20 780 1 0 {name=l_Miso_n_bottom sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -60 720 0 0 {name=l_Miso_n_gate sig_type=std_logic lab=iso_b}
C {devices/lab_pin.sym} 60 720 2 0 {name=l_Miso_n_body sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=Miso_n
W=1.0
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {Drives both isolation gates and the enable NAND} 80 700 0 0 0.2 0.2 {}
N 720 690 720 660 {lab=vdd}
N 720 750 720 780 {lab=enable_b}
N 680 720 640 720 {lab=iso}
N 720 720 760 720 {lab=vdd}
C {devices/lab_pin.sym} 720 660 3 0 {name=l_Menable_iso_p_top sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 780 1 0 {name=l_Menable_iso_p_bottom sig_type=std_logic lab=enable_b}
C {devices/lab_pin.sym} 640 720 0 0 {name=l_Menable_iso_p_gate sig_type=std_logic lab=iso}
C {devices/lab_pin.sym} 760 720 2 0 {name=l_Menable_iso_p_body sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 720 0 0 {name=Menable_iso_p
W=2.0
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
T {enable_b = NAND(SAE, iso). The wide PMOS against a weak stack
holds enable_b high until iso is close to VDD, where the
isolation pair is off, so the tail never meets a bitline} 780 700 0 0 0.2 0.2 {}
N 1420 690 1420 660 {lab=vdd}
N 1420 750 1420 780 {lab=enable_b}
N 1380 720 1340 720 {lab=sae}
N 1420 720 1460 720 {lab=vdd}
C {devices/lab_pin.sym} 1420 660 3 0 {name=l_Menable_sae_p_top sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 780 1 0 {name=l_Menable_sae_p_bottom sig_type=std_logic lab=enable_b}
C {devices/lab_pin.sym} 1340 720 0 0 {name=l_Menable_sae_p_gate sig_type=std_logic lab=sae}
C {devices/lab_pin.sym} 1460 720 2 0 {name=l_Menable_sae_p_body sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 720 0 0 {name=Menable_sae_p
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
T {Turns the tail off as soon as SAE falls} 1480 700 0 0 0.2 0.2 {}
N 2120 690 2120 660 {lab=enable_b}
N 2120 750 2120 780 {lab=enable_mid}
N 2080 720 2040 720 {lab=iso}
N 2120 720 2160 720 {lab=vss}
C {devices/lab_pin.sym} 2120 660 3 0 {name=l_Menable_iso_n_top sig_type=std_logic lab=enable_b}
C {devices/lab_pin.sym} 2120 780 1 0 {name=l_Menable_iso_n_bottom sig_type=std_logic lab=enable_mid}
C {devices/lab_pin.sym} 2040 720 0 0 {name=l_Menable_iso_n_gate sig_type=std_logic lab=iso}
C {devices/lab_pin.sym} 2160 720 2 0 {name=l_Menable_iso_n_body sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 720 0 0 {name=Menable_iso_n
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {Weak stack against the 2 um PMOS} 2180 700 0 0 0.2 0.2 {}
N 20 930 20 900 {lab=enable_mid}
N 20 990 20 1020 {lab=vss}
N -20 960 -60 960 {lab=sae}
N 20 960 60 960 {lab=vss}
C {devices/lab_pin.sym} 20 900 3 0 {name=l_Menable_sae_n_top sig_type=std_logic lab=enable_mid}
C {devices/lab_pin.sym} 20 1020 1 0 {name=l_Menable_sae_n_bottom sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -60 960 0 0 {name=l_Menable_sae_n_gate sig_type=std_logic lab=sae}
C {devices/lab_pin.sym} 60 960 2 0 {name=l_Menable_sae_n_body sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=Menable_sae_n
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {Weak stack against the 2 um PMOS} 80 940 0 0 0.2 0.2 {}
N 720 930 720 900 {lab=vdd}
N 720 990 720 1020 {lab=enable}
N 680 960 640 960 {lab=enable_b}
N 720 960 760 960 {lab=vdd}
C {devices/lab_pin.sym} 720 900 3 0 {name=l_Menable_p_top sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 1020 1 0 {name=l_Menable_p_bottom sig_type=std_logic lab=enable}
C {devices/lab_pin.sym} 640 960 0 0 {name=l_Menable_p_gate sig_type=std_logic lab=enable_b}
C {devices/lab_pin.sym} 760 960 2 0 {name=l_Menable_p_body sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 960 0 0 {name=Menable_p
W=3.0
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
T {Drives the tail, the NOR and both detector enables} 780 940 0 0 0.2 0.2 {}
N 1420 930 1420 900 {lab=enable}
N 1420 990 1420 1020 {lab=vss}
N 1380 960 1340 960 {lab=enable_b}
N 1420 960 1460 960 {lab=vss}
C {devices/lab_pin.sym} 1420 900 3 0 {name=l_Menable_n_top sig_type=std_logic lab=enable}
C {devices/lab_pin.sym} 1420 1020 1 0 {name=l_Menable_n_bottom sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1340 960 0 0 {name=l_Menable_n_gate sig_type=std_logic lab=enable_b}
C {devices/lab_pin.sym} 1460 960 2 0 {name=l_Menable_n_body sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 960 0 0 {name=Menable_n
W=1.3
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {Drives the tail, the NOR and both detector enables} 1480 940 0 0 0.2 0.2 {}
N 2120 930 2120 900 {lab=set_mid}
N 2120 990 2120 1020 {lab=sense_b}
N 2080 960 2040 960 {lab=enable}
N 2120 960 2160 960 {lab=vss}
C {devices/lab_pin.sym} 2120 900 3 0 {name=l_Mset_enable_n_top sig_type=std_logic lab=set_mid}
C {devices/lab_pin.sym} 2120 1020 1 0 {name=l_Mset_enable_n_bottom sig_type=std_logic lab=sense_b}
C {devices/lab_pin.sym} 2040 960 0 0 {name=l_Mset_enable_n_gate sig_type=std_logic lab=enable}
C {devices/lab_pin.sym} 2160 960 2 0 {name=l_Mset_enable_n_body sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 960 0 0 {name=Mset_enable_n
W=1.0
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {Detector enable, so that writes and idle cycles leave Q alone} 2180 940 0 0 0.2 0.2 {}
N 20 1170 20 1140 {lab=set_b}
N 20 1230 20 1260 {lab=set_mid}
N -20 1200 -60 1200 {lab=sense}
N 20 1200 60 1200 {lab=vss}
C {devices/lab_pin.sym} 20 1140 3 0 {name=l_Mset_detect_n_top sig_type=std_logic lab=set_b}
C {devices/lab_pin.sym} 20 1260 1 0 {name=l_Mset_detect_n_bottom sig_type=std_logic lab=set_mid}
C {devices/lab_pin.sym} -60 1200 0 0 {name=l_Mset_detect_n_gate sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 60 1200 2 0 {name=l_Mset_detect_n_body sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=Mset_detect_n
W=1.0
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {Pulls set_b down to sense_b only once sense stands a
threshold above it. Both sense nodes dip together before
they split, and a dip alone turns on neither detector} 80 1180 0 0 0.2 0.2 {}
N 720 1170 720 1140 {lab=vdd}
N 720 1230 720 1260 {lab=set_b}
N 680 1200 640 1200 {lab=enable}
N 720 1200 760 1200 {lab=vdd}
C {devices/lab_pin.sym} 720 1140 3 0 {name=l_Mset_enable_p_top sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 1260 1 0 {name=l_Mset_enable_p_bottom sig_type=std_logic lab=set_b}
C {devices/lab_pin.sym} 640 1200 0 0 {name=l_Mset_enable_p_gate sig_type=std_logic lab=enable}
C {devices/lab_pin.sym} 760 1200 2 0 {name=l_Mset_enable_p_body sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 1200 0 0 {name=Mset_enable_p
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
T {Holds set_b high while the tail is off} 780 1180 0 0 0.2 0.2 {}
N 1420 1170 1420 1140 {lab=vdd}
N 1420 1230 1420 1260 {lab=set_b}
N 1380 1200 1340 1200 {lab=sense}
N 1420 1200 1460 1200 {lab=vdd}
C {devices/lab_pin.sym} 1420 1140 3 0 {name=l_Mset_keep_p_top sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 1260 1 0 {name=l_Mset_keep_p_bottom sig_type=std_logic lab=set_b}
C {devices/lab_pin.sym} 1340 1200 0 0 {name=l_Mset_keep_p_gate sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1460 1200 2 0 {name=l_Mset_keep_p_body sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1200 0 0 {name=Mset_keep_p
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
T {Holds set_b high while sense is low} 1480 1180 0 0 0.2 0.2 {}
N 2120 1170 2120 1140 {lab=reset_mid}
N 2120 1230 2120 1260 {lab=sense}
N 2080 1200 2040 1200 {lab=enable}
N 2120 1200 2160 1200 {lab=vss}
C {devices/lab_pin.sym} 2120 1140 3 0 {name=l_Mreset_enable_n_top sig_type=std_logic lab=reset_mid}
C {devices/lab_pin.sym} 2120 1260 1 0 {name=l_Mreset_enable_n_bottom sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 2040 1200 0 0 {name=l_Mreset_enable_n_gate sig_type=std_logic lab=enable}
C {devices/lab_pin.sym} 2160 1200 2 0 {name=l_Mreset_enable_n_body sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1200 0 0 {name=Mreset_enable_n
W=1.0
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {Detector enable, so that writes and idle cycles leave Q alone} 2180 1180 0 0 0.2 0.2 {}
N 20 1410 20 1380 {lab=reset_b}
N 20 1470 20 1500 {lab=reset_mid}
N -20 1440 -60 1440 {lab=sense_b}
N 20 1440 60 1440 {lab=vss}
C {devices/lab_pin.sym} 20 1380 3 0 {name=l_Mreset_detect_n_top sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 20 1500 1 0 {name=l_Mreset_detect_n_bottom sig_type=std_logic lab=reset_mid}
C {devices/lab_pin.sym} -60 1440 0 0 {name=l_Mreset_detect_n_gate sig_type=std_logic lab=sense_b}
C {devices/lab_pin.sym} 60 1440 2 0 {name=l_Mreset_detect_n_body sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1440 0 0 {name=Mreset_detect_n
W=1.0
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {Mirror of the set detector} 80 1420 0 0 0.2 0.2 {}
N 720 1410 720 1380 {lab=vdd}
N 720 1470 720 1500 {lab=reset_b}
N 680 1440 640 1440 {lab=enable}
N 720 1440 760 1440 {lab=vdd}
C {devices/lab_pin.sym} 720 1380 3 0 {name=l_Mreset_enable_p_top sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 1500 1 0 {name=l_Mreset_enable_p_bottom sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 640 1440 0 0 {name=l_Mreset_enable_p_gate sig_type=std_logic lab=enable}
C {devices/lab_pin.sym} 760 1440 2 0 {name=l_Mreset_enable_p_body sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 1440 0 0 {name=Mreset_enable_p
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
T {Holds reset_b high while the tail is off} 780 1420 0 0 0.2 0.2 {}
N 1420 1410 1420 1380 {lab=vdd}
N 1420 1470 1420 1500 {lab=reset_b}
N 1380 1440 1340 1440 {lab=sense_b}
N 1420 1440 1460 1440 {lab=vdd}
C {devices/lab_pin.sym} 1420 1380 3 0 {name=l_Mreset_keep_p_top sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 1500 1 0 {name=l_Mreset_keep_p_bottom sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 1340 1440 0 0 {name=l_Mreset_keep_p_gate sig_type=std_logic lab=sense_b}
C {devices/lab_pin.sym} 1460 1440 2 0 {name=l_Mreset_keep_p_body sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1440 0 0 {name=Mreset_keep_p
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
T {Holds reset_b high while sense_b is low} 1480 1420 0 0 0.2 0.2 {}
N 2120 1410 2120 1380 {lab=vdd}
N 2120 1470 2120 1500 {lab=q}
N 2080 1440 2040 1440 {lab=set_b}
N 2120 1440 2160 1440 {lab=vdd}
C {devices/lab_pin.sym} 2120 1380 3 0 {name=l_Mq_set_p_top sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 1500 1 0 {name=l_Mq_set_p_bottom sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2040 1440 0 0 {name=l_Mq_set_p_gate sig_type=std_logic lab=set_b}
C {devices/lab_pin.sym} 2160 1440 2 0 {name=l_Mq_set_p_body sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1440 0 0 {name=Mq_set_p
W=2.0
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
T {Q = NAND(set_b, qb). Drives a flip-flop D pin and 10 fF} 2180 1420 0 0 0.2 0.2 {}
N 20 1650 20 1620 {lab=vdd}
N 20 1710 20 1740 {lab=q}
N -20 1680 -60 1680 {lab=qb}
N 20 1680 60 1680 {lab=vdd}
C {devices/lab_pin.sym} 20 1620 3 0 {name=l_Mq_hold_p_top sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1740 1 0 {name=l_Mq_hold_p_bottom sig_type=std_logic lab=q}
C {devices/lab_pin.sym} -60 1680 0 0 {name=l_Mq_hold_p_gate sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 60 1680 2 0 {name=l_Mq_hold_p_body sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1680 0 0 {name=Mq_hold_p
W=1.0
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
T {Holds Q high between reads} 80 1660 0 0 0.2 0.2 {}
N 720 1650 720 1620 {lab=q}
N 720 1710 720 1740 {lab=q_mid}
N 680 1680 640 1680 {lab=set_b}
N 720 1680 760 1680 {lab=vss}
C {devices/lab_pin.sym} 720 1620 3 0 {name=l_Mq_set_n_top sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 720 1740 1 0 {name=l_Mq_set_n_bottom sig_type=std_logic lab=q_mid}
C {devices/lab_pin.sym} 640 1680 0 0 {name=l_Mq_set_n_gate sig_type=std_logic lab=set_b}
C {devices/lab_pin.sym} 760 1680 2 0 {name=l_Mq_set_n_body sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 1680 0 0 {name=Mq_set_n
W=2.0
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {Series pair at the PMOS width, for equal edges into the Q load} 780 1660 0 0 0.2 0.2 {}
N 1420 1650 1420 1620 {lab=q_mid}
N 1420 1710 1420 1740 {lab=vss}
N 1380 1680 1340 1680 {lab=qb}
N 1420 1680 1460 1680 {lab=vss}
C {devices/lab_pin.sym} 1420 1620 3 0 {name=l_Mq_hold_n_top sig_type=std_logic lab=q_mid}
C {devices/lab_pin.sym} 1420 1740 1 0 {name=l_Mq_hold_n_bottom sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1340 1680 0 0 {name=l_Mq_hold_n_gate sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1460 1680 2 0 {name=l_Mq_hold_n_body sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1680 0 0 {name=Mq_hold_n
W=2.0
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {Series pair at the PMOS width, for equal edges into the Q load} 1480 1660 0 0 0.2 0.2 {}
N 2120 1650 2120 1620 {lab=vdd}
N 2120 1710 2120 1740 {lab=qb}
N 2080 1680 2040 1680 {lab=reset_b}
N 2120 1680 2160 1680 {lab=vdd}
C {devices/lab_pin.sym} 2120 1620 3 0 {name=l_Mqb_reset_p_top sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 1740 1 0 {name=l_Mqb_reset_p_bottom sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2040 1680 0 0 {name=l_Mqb_reset_p_gate sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 2160 1680 2 0 {name=l_Mqb_reset_p_body sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1680 0 0 {name=Mqb_reset_p
W=1.0
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
T {qb = NAND(reset_b, Q), drives one NAND input} 2180 1660 0 0 0.2 0.2 {}
N 20 1890 20 1860 {lab=vdd}
N 20 1950 20 1980 {lab=qb}
N -20 1920 -60 1920 {lab=q}
N 20 1920 60 1920 {lab=vdd}
C {devices/lab_pin.sym} 20 1860 3 0 {name=l_Mqb_hold_p_top sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1980 1 0 {name=l_Mqb_hold_p_bottom sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} -60 1920 0 0 {name=l_Mqb_hold_p_gate sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 60 1920 2 0 {name=l_Mqb_hold_p_body sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1920 0 0 {name=Mqb_hold_p
W=1.0
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
T {qb = NAND(reset_b, Q), drives one NAND input} 80 1900 0 0 0.2 0.2 {}
N 720 1890 720 1860 {lab=qb}
N 720 1950 720 1980 {lab=qb_mid}
N 680 1920 640 1920 {lab=reset_b}
N 720 1920 760 1920 {lab=vss}
C {devices/lab_pin.sym} 720 1860 3 0 {name=l_Mqb_reset_n_top sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 720 1980 1 0 {name=l_Mqb_reset_n_bottom sig_type=std_logic lab=qb_mid}
C {devices/lab_pin.sym} 640 1920 0 0 {name=l_Mqb_reset_n_gate sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 760 1920 2 0 {name=l_Mqb_reset_n_body sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 1920 0 0 {name=Mqb_reset_n
W=1.0
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {qb = NAND(reset_b, Q), drives one NAND input} 780 1900 0 0 0.2 0.2 {}
N 1420 1890 1420 1860 {lab=qb_mid}
N 1420 1950 1420 1980 {lab=vss}
N 1380 1920 1340 1920 {lab=q}
N 1420 1920 1460 1920 {lab=vss}
C {devices/lab_pin.sym} 1420 1860 3 0 {name=l_Mqb_hold_n_top sig_type=std_logic lab=qb_mid}
C {devices/lab_pin.sym} 1420 1980 1 0 {name=l_Mqb_hold_n_bottom sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1340 1920 0 0 {name=l_Mqb_hold_n_gate sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1460 1920 2 0 {name=l_Mqb_hold_n_body sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1920 0 0 {name=Mqb_hold_n
W=1.0
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {qb = NAND(reset_b, Q), drives one NAND input} 1480 1900 0 0 0.2 0.2 {}
