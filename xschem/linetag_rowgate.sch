v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
linetag_rowgate.sch    Footed domino row gate and wordline driver
------------------------------------------------------------} -40 -320 0 0 0.5 0.5 {}
C {devices/ipin.sym} -40 -80 0 0 {name=p_pa lab=pa}
C {devices/ipin.sym} -40 -50 0 0 {name=p_pb lab=pb}
C {devices/ipin.sym} -40 -20 0 0 {name=p_den lab=den}
C {devices/opin.sym} 0 10 0 0 {name=p_wl lab=wl}
C {devices/iopin.sym} 0 40 0 0 {name=p_doneb lab=doneb}
C {devices/iopin.sym} 0 70 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} 0 100 0 0 {name=p_vss lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M1
L=0.15
W=1.26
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
C {devices/lab_pin.sym} 220 30 0 0 {name=l2 sig_type=std_logic lab=dyn}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {Precharge. On in standby, so standard Vt.
Restores dyn within the DEN low time.} 180 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=M2
L=0.15
W=1.26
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
C {devices/lab_pin.sym} 500 0 0 1 {name=l5 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l6 sig_type=std_logic lab=dyn}
C {devices/lab_pin.sym} 540 30 0 0 {name=l7 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 540 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {Stack, three high. At 1.26 each, dyn
falls 70 ps after DEN at tt.} 500 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=M3
L=0.15
W=1.26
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
C {devices/lab_pin.sym} 820 0 0 1 {name=l9 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 860 -30 0 0 {name=l10 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 860 30 0 0 {name=l11 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {Stack} 820 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 0 0 0 {name=M4
L=0.15
W=1.26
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
C {devices/lab_pin.sym} 1140 0 0 1 {name=l13 sig_type=std_logic lab=den}
C {devices/lab_pin.sym} 1180 -30 0 0 {name=l14 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1180 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {Foot. DEN arrives last, so it sits at the bottom.} 1140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=M5
L=0.50
W=0.42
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
C {devices/lab_pin.sym} 180 200 0 1 {name=l17 sig_type=std_logic lab=wl}
C {devices/lab_pin.sym} 220 230 0 0 {name=l18 sig_type=std_logic lab=dyn}
C {devices/lab_pin.sym} 220 170 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 200 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {Keeper. Long channel keeps it weak
against the three-high stack.} 180 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 520 200 0 0 {name=M6
L=0.15
W=3.00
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
C {devices/lab_pin.sym} 500 200 0 1 {name=l21 sig_type=std_logic lab=dyn}
C {devices/lab_pin.sym} 540 230 0 0 {name=l22 sig_type=std_logic lab=wl}
C {devices/lab_pin.sym} 540 170 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 200 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {Wordline pull-up for 32 access gates of 0.42/0.15
and 21.2 to 21.9 fF of wire (signoff extract of the
array at 3e9b4df), about 39 fF in all, with 2.1 fF more
in the decoder (CI run of 8576ffa). hvt, off in standby.} 500 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 200 0 0 {name=M7
L=0.15
W=1.50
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
C {devices/lab_pin.sym} 820 200 0 1 {name=l25 sig_type=std_logic lab=dyn}
C {devices/lab_pin.sym} 860 170 0 0 {name=l26 sig_type=std_logic lab=wl}
C {devices/lab_pin.sym} 860 230 0 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 200 0 0 {name=l28 sig_type=std_logic lab=vss}
T {Wordline pull-down. Sets the reset
edge, which has slack.} 820 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 200 0 0 {name=M8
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 200 0 1 {name=l29 sig_type=std_logic lab=wl}
C {devices/lab_pin.sym} 1180 170 0 0 {name=l30 sig_type=std_logic lab=doneb}
C {devices/lab_pin.sym} 1180 230 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l32 sig_type=std_logic lab=vss}
T {Done pull-down. Stronger than the done
precharge, so doneb rises only once wl is low.} 1140 250 0 0 0.2 0.2 {}
