v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
linetag_done.sch    Done line precharge and bdone inverter
------------------------------------------------------------} -40 -320 0 0 0.5 0.5 {}
C {devices/ipin.sym} -40 -80 0 0 {name=p_den lab=den}
C {devices/iopin.sym} 0 -50 0 0 {name=p_doneb lab=doneb}
C {devices/opin.sym} 0 -20 0 0 {name=p_bdone lab=bdone}
C {devices/iopin.sym} 0 10 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} 0 40 0 0 {name=p_vss lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M1
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 180 0 0 1 {name=l1 sig_type=std_logic lab=den}
C {devices/lab_pin.sym} 220 30 0 0 {name=l2 sig_type=std_logic lab=doneb}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {Done line precharge. Weaker than one
row's 0.84 pull-down while wl is high.} 180 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 520 0 0 0 {name=M2
L=0.15
W=1.00
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 500 0 0 1 {name=l5 sig_type=std_logic lab=doneb}
C {devices/lab_pin.sym} 540 30 0 0 {name=l6 sig_type=std_logic lab=bdone}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {bdone inverter, inv_1 sizes.
hvt, off in standby.} 500 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=M3
L=0.15
W=1.00
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 0 0 1 {name=l9 sig_type=std_logic lab=doneb}
C {devices/lab_pin.sym} 860 -30 0 0 {name=l10 sig_type=std_logic lab=bdone}
C {devices/lab_pin.sym} 860 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {bdone inverter} 820 50 0 0 0.2 0.2 {}
