v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
linetag_wce_driver.sch    WCE driver skewed for a fast rise
------------------------------------------------------------} -40 -320 0 0 0.5 0.5 {}
C {devices/ipin.sym} -40 -80 0 0 {name=p_wel lab=wel}
C {devices/opin.sym} 0 -50 0 0 {name=p_wce lab=wce}
C {devices/iopin.sym} 0 -20 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} 0 10 0 0 {name=p_vss lab=vss}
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
C {devices/lab_pin.sym} 180 0 0 1 {name=l1 sig_type=std_logic lab=wel}
C {devices/lab_pin.sym} 220 30 0 0 {name=l2 sig_type=std_logic lab=rise1}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {Stage 1, skewed for a fast rise} 180 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=M2
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 500 0 0 1 {name=l5 sig_type=std_logic lab=wel}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l6 sig_type=std_logic lab=rise1}
C {devices/lab_pin.sym} 540 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {Stage 1, minimum to load wel lightly} 500 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=M3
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
C {devices/lab_pin.sym} 820 0 0 1 {name=l9 sig_type=std_logic lab=rise1}
C {devices/lab_pin.sym} 860 30 0 0 {name=l10 sig_type=std_logic lab=fall2}
C {devices/lab_pin.sym} 860 -30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {Stage 2} 820 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 0 0 0 {name=M4
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 1140 0 0 1 {name=l13 sig_type=std_logic lab=rise1}
C {devices/lab_pin.sym} 1180 -30 0 0 {name=l14 sig_type=std_logic lab=fall2}
C {devices/lab_pin.sym} 1180 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {Stage 2, skewed for a fast fall} 1140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=M5
L=0.15
W=8.00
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
C {devices/lab_pin.sym} 180 200 0 1 {name=l17 sig_type=std_logic lab=fall2}
C {devices/lab_pin.sym} 220 230 0 0 {name=l18 sig_type=std_logic lab=wce}
C {devices/lab_pin.sym} 220 170 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 200 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {Output pull-up for 16 NOR inputs and
70 fF of wire. Standard Vt for the rise.} 180 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 200 0 0 {name=M6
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
C {devices/lab_pin.sym} 500 200 0 1 {name=l21 sig_type=std_logic lab=fall2}
C {devices/lab_pin.sym} 540 170 0 0 {name=l22 sig_type=std_logic lab=wce}
C {devices/lab_pin.sym} 540 230 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 200 0 0 {name=l24 sig_type=std_logic lab=vss}
T {Output pull-down. The WCE fall
has a whole clock phase.} 500 250 0 0 0.2 0.2 {}
