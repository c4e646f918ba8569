* threshold: linetag_column sense threshold on floating bitlines
* ------------------------------------------------------------------------------
* threshold.sp    Sense threshold of the column under its SAE driver
* ------------------------------------------------------------------------------
.include $ROOT/spice/linetag_column.spice
.param vdd=1.8

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------
vsupply vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Column under test
* ------------------------------------------------------------------------------
xdut wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bdt wce sae din q vdd 0 linetag_column

* Output load
* The flip-flop clock is held low, so D is a plain gate load.
xcapture 0 q 0 0 vdd vdd capture_q sky130_fd_sc_hd__dfxtp_1
cq q 0 10f

* ------------------------------------------------------------------------------
* SAE driver and the load of 15 more columns
* ------------------------------------------------------------------------------
* The last two stages of linetag_control. The NAND's second input (read in the
* macro) is already high when the delayed edge arrives, so it is tied high.
xbuffer_sae sae_pin     0 0 vdd vdd sae_delayed sky130_fd_sc_hd__buf_2
xsaeb       sae_delayed vdd 0 0 vdd vdd saeb    sky130_fd_sc_hd__nand2_2
xsae        saeb        0 0 vdd vdd sae         sky130_fd_sc_hd__inv_16

* Sense amplifiers of the other columns, bitlines held at VDD
xload_sense1  vdd vdd sae load_q1  vdd 0 linetag_sense_amp
xload_sense2  vdd vdd sae load_q2  vdd 0 linetag_sense_amp
xload_sense3  vdd vdd sae load_q3  vdd 0 linetag_sense_amp
xload_sense4  vdd vdd sae load_q4  vdd 0 linetag_sense_amp
xload_sense5  vdd vdd sae load_q5  vdd 0 linetag_sense_amp
xload_sense6  vdd vdd sae load_q6  vdd 0 linetag_sense_amp
xload_sense7  vdd vdd sae load_q7  vdd 0 linetag_sense_amp
xload_sense8  vdd vdd sae load_q8  vdd 0 linetag_sense_amp
xload_sense9  vdd vdd sae load_q9  vdd 0 linetag_sense_amp
xload_sense10 vdd vdd sae load_q10 vdd 0 linetag_sense_amp
xload_sense11 vdd vdd sae load_q11 vdd 0 linetag_sense_amp
xload_sense12 vdd vdd sae load_q12 vdd 0 linetag_sense_amp
xload_sense13 vdd vdd sae load_q13 vdd 0 linetag_sense_amp
xload_sense14 vdd vdd sae load_q14 vdd 0 linetag_sense_amp
xload_sense15 vdd vdd sae load_q15 vdd 0 linetag_sense_amp

* SAE wiring of the other columns
* 15 x 2.376 fF, the sum of the capacitors on sae in the extraction of the
* column with the repaired sense amplifier (signoff extract
* signoff/linetag_column.toml linetag_column, commit 73fcf39). The column of
* release 0.4 gave 4.655 fF, with SAE risers at both edges.
csae_wiring sae 0 35.64f

* ------------------------------------------------------------------------------
* Control inputs
* ------------------------------------------------------------------------------
xbuffer_bdt  bdt_pin  0 0 vdd vdd bdt  sky130_fd_sc_hd__buf_2
xbuffer_wce  high_pin 0 0 vdd vdd wce  sky130_fd_sc_hd__buf_2
xbuffer_din  low_pin  0 0 vdd vdd din  sky130_fd_sc_hd__buf_2
xbuffer_wl0  low_pin  0 0 vdd vdd wl0  sky130_fd_sc_hd__buf_2
xbuffer_wl1  low_pin  0 0 vdd vdd wl1  sky130_fd_sc_hd__buf_2
xbuffer_wl2  low_pin  0 0 vdd vdd wl2  sky130_fd_sc_hd__buf_2
xbuffer_wl3  low_pin  0 0 vdd vdd wl3  sky130_fd_sc_hd__buf_2
xbuffer_wl4  low_pin  0 0 vdd vdd wl4  sky130_fd_sc_hd__buf_2
xbuffer_wl5  low_pin  0 0 vdd vdd wl5  sky130_fd_sc_hd__buf_2
xbuffer_wl6  low_pin  0 0 vdd vdd wl6  sky130_fd_sc_hd__buf_2
xbuffer_wl7  low_pin  0 0 vdd vdd wl7  sky130_fd_sc_hd__buf_2
xbuffer_wl8  low_pin  0 0 vdd vdd wl8  sky130_fd_sc_hd__buf_2
xbuffer_wl9  low_pin  0 0 vdd vdd wl9  sky130_fd_sc_hd__buf_2
xbuffer_wl10 low_pin  0 0 vdd vdd wl10 sky130_fd_sc_hd__buf_2
xbuffer_wl11 low_pin  0 0 vdd vdd wl11 sky130_fd_sc_hd__buf_2
xbuffer_wl12 low_pin  0 0 vdd vdd wl12 sky130_fd_sc_hd__buf_2
xbuffer_wl13 low_pin  0 0 vdd vdd wl13 sky130_fd_sc_hd__buf_2
xbuffer_wl14 low_pin  0 0 vdd vdd wl14 sky130_fd_sc_hd__buf_2
xbuffer_wl15 low_pin  0 0 vdd vdd wl15 sky130_fd_sc_hd__buf_2

vhigh high_pin 0 {vdd}
vlow  low_pin  0 0
* BDT rises again before SAE falls, as in the macro, and Q is read from the
* output latch after both.
vbdt  bdt_pin  0 pwl(0 {vdd} 1n {vdd} 1.1n 0 6.1n 0 6.2n {vdd})
vsae  sae_pin  0 pwl(0 0 4.5n 0 4.6n {vdd} 6.5n {vdd} 6.6n 0)

* ------------------------------------------------------------------------------
* Bitline preset
* ------------------------------------------------------------------------------
* The switches reach the column's own bitlines by their flattened names. Both
* close after the precharge is off and open 1 ns before the SAE pin rises, so
* the bitlines float into the decision.
xbuffer_preset preset_pin 0 0 vdd vdd preset_b sky130_fd_sc_hd__buf_2
vpreset preset_pin 0 pwl(0 {vdd} 1.5n {vdd} 1.6n 0 3.4n 0 3.5n {vdd})

* Minimum-size PMOS, so that the channel charge left on a bitline when a switch
* opens is small, and the same on both sides.
xswitch_bl  xdut.bl   preset_b level_bl  vdd sky130_fd_pr__pfet_01v8
+ w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswitch_blb xdut.blb preset_b level_blb vdd sky130_fd_pr__pfet_01v8
+ w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* The drops are DC sources that the search alters, so the circuit is read once.
vdrop_bl  vdd level_bl  0
vdrop_blb vdd level_blb 0

* Output preset
* The output latch is bistable, so a DC operating point would leave Q in a
* state that only the solver chooses. A pass gate holds Q at level_q until
* 0.9 ns, long before SAE, and then opens. The search starts every run at 0,
* and each losing-gate run starts at the value opposite to the one that its
* split reads, as in a read after a read of the other value, so that the
* winning gate flips the latch and the latch's swing couples into the losing
* gate. 4 um switches overpower the latch's 2 um NAND stack on Q (1 um
* switches left Q at 0.40 V against it); open, they load Q with the junctions
* of two 4 um drains beside its 10 fF load and the flip-flop.
xbuffer_hold_q  hold_q_pin 0 0 vdd vdd hold_q   sky130_fd_sc_hd__buf_2
xinvert_hold_q  hold_q     0 0 vdd vdd hold_q_b sky130_fd_sc_hd__inv_1
vhold_q hold_q_pin 0 pwl(0 {vdd} 0.8n {vdd} 0.9n 0)
xswitch_q_n q hold_q   level_q 0   sky130_fd_pr__nfet_01v8
+ w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswitch_q_p q hold_q_b level_q vdd sky130_fd_pr__pfet_01v8
+ w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
vlevel_q level_q 0 0

* Stored data
* Rows alternate, so the leakage of the idle cells is shared by both bitlines.
.ic v(xdut.xcell0_q)={vdd} v(xdut.xcell0_qb)=0 v(xdut.xcell1_q)=0 v(xdut.xcell1_qb)={vdd}
+ v(xdut.xcell2_q)={vdd} v(xdut.xcell2_qb)=0 v(xdut.xcell3_q)=0 v(xdut.xcell3_qb)={vdd}
+ v(xdut.xcell4_q)={vdd} v(xdut.xcell4_qb)=0 v(xdut.xcell5_q)=0 v(xdut.xcell5_qb)={vdd}
+ v(xdut.xcell6_q)={vdd} v(xdut.xcell6_qb)=0 v(xdut.xcell7_q)=0 v(xdut.xcell7_qb)={vdd}
+ v(xdut.xcell8_q)={vdd} v(xdut.xcell8_qb)=0 v(xdut.xcell9_q)=0 v(xdut.xcell9_qb)={vdd}
+ v(xdut.xcell10_q)={vdd} v(xdut.xcell10_qb)=0 v(xdut.xcell11_q)=0 v(xdut.xcell11_qb)={vdd}
+ v(xdut.xcell12_q)={vdd} v(xdut.xcell12_qb)=0 v(xdut.xcell13_q)=0 v(xdut.xcell13_qb)={vdd}
+ v(xdut.xcell14_q)={vdd} v(xdut.xcell14_qb)=0 v(xdut.xcell15_q)=0 v(xdut.xcell15_qb)={vdd}

* ------------------------------------------------------------------------------
* Bisection
* ------------------------------------------------------------------------------
.control
set num_threads=1
save v(vdd) v(q) v(xdut.xsense_set_b) v(xdut.xsense_reset_b)

* Sign
* The split is v(bl) - v(blb), as in the offset bench: a positive threshold
* means BL must stand that far above BLB before Q reads a stored 1 (Q high).
set low = -100m
set high = 100m

* Range check
* Q is read 3 ns after SAE rises, at the end of each run. Scalars are kept in
* shell variables, since every tran opens a new plot.
alter vdrop_bl = 100m
alter vdrop_blb = 0
tran 10p 7.9n
let decided_low = v(q)[length(v(q)) - 1] gt v(vdd)[0] / 2
set decided_low = "$&decided_low"
alter vdrop_bl = 0
alter vdrop_blb = 100m
tran 10p 7.9n
let decided_high = v(q)[length(v(q)) - 1] gt v(vdd)[0] / 2
let outside = $decided_low + 1 - decided_high

* Search
if outside gt 0
  echo "Error: Q does not read 0 at -100 mV and 1 at +100 mV of split"
else
  repeat 10
    let middle = ($low + $high) / 2
    set middle = "$&middle"
    let drop_bl = max(0, -$middle)
    let drop_blb = max(0, $middle)
    alter vdrop_bl = $&drop_bl
    alter vdrop_blb = $&drop_blb
    tran 10p 7.9n
    let decided = v(q)[length(v(q)) - 1] gt v(vdd)[0] / 2
    if decided
      set high = "$middle"
    else
      set low = "$middle"
    end
  end
  let threshold_mv = ($low + $high) / 2 * 1000
  echo "threshold_mv = $&threshold_mv"
end

* Losing output gate
* set_b and reset_b fall to set and reset the output latch. At 30 mV either side
* the one that must stay high is read for its deepest dip, in % of VDD, with Q
* starting at the value opposite to the one that the split reads.
alter vdrop_bl = 0
alter vdrop_blb = 30m
alter vlevel_q = 0
tran 10p 7.9n
meas tran reset_low min v(xdut.xsense_reset_b) from=4.5n to=7.9n
meas tran q_before find v(q) at=4.4n
let reset_dip = (v(vdd)[0] - reset_low) / v(vdd)[0] * 100
let reset_flipped = (q_before lt v(vdd)[0] / 2) and (v(q)[length(v(q)) - 1] gt v(vdd)[0] / 2)
set reset_dip = "$&reset_dip"
set reset_flipped = "$&reset_flipped"
alter vdrop_bl = 30m
alter vdrop_blb = 0
let level_high = v(vdd)[0]
alter vlevel_q = $&level_high
tran 10p 7.9n
meas tran set_low min v(xdut.xsense_set_b) from=4.5n to=7.9n
meas tran q_before find v(q) at=4.4n
let set_dip = (v(vdd)[0] - set_low) / v(vdd)[0] * 100
let set_flipped = (q_before gt v(vdd)[0] / 2) and (v(q)[length(v(q)) - 1] lt v(vdd)[0] / 2)
let losing_gate_pct = $reset_dip
if set_dip gt $reset_dip
  let losing_gate_pct = set_dip
end
* A preset that did not hold, or a read that did not flip Q, gives no figure.
if $reset_flipped and set_flipped
  echo "losing_gate_pct = $&losing_gate_pct"
else
  echo "Error: Q did not start opposite to the read and flip in both losing-gate runs"
end
.endc
.end
