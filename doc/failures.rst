.. ----------------------------------------------------------------------------
.. failures.rst    Design failures met, with cause and fix
.. ----------------------------------------------------------------------------

================
linetag failures
================

Each note gives what failed, its cause and the fix. Notes 1 to 4 are from the
schematic with estimated wire loads. Notes 1 and 2 come from runs of the
offset and column benches made during design, which were not kept. Notes 3 and
4 quote the CI run of commit 3a860cc (signoff run, five corners). Notes 5 to 9
come from the DRC and LVS runs of signoff on each cell while the column was
drawn, and note 10 from decoder bench runs on the schematic. Those runs were
not kept. Notes 11 to 13 come from design runs of the model bench with
signoff sim, and the figures of note 11 were read again in the CI run of
commit 4b108c7 (its extracted column and the model bench's macro read at tt), notes 14 and 15 from the controller's Icarus benches, and notes
16 and 17 from runs of the controller's OpenROAD flow with signoff sim.
Notes 18 to 21 come from the DRC, LVS and extraction runs of signoff and
Magic while the column was repaired and the array drawn, and notes 22 and 23
from design runs of the benches with signoff sim. Those runs were not kept.
Notes 24 to 26 come from scratch runs of the threshold bench's circuit in
ngspice (the extracted column of commit 07cf3c1, or the schematic column
with 10 fF of wiring on each bitline) and from the offset bench's 30 seeds
run on candidate sense amplifiers outside signoff. Those runs were not kept.
Note 27 comes from the DRC, LVS and extraction runs of signoff while the
sense amplifier was drawn again, note 28 from the clean-clone CI run of
commit 0e462e9 and design runs of the benches with signoff sim, note 29
from the clean-clone CI run of commit 0b2d20c, and note 30 from scratch
copies of that run's threshold deck and design runs of the threshold bench
with signoff sim.

1. Offset read too early at ss_cold
===================================

The first offset bench read the sense amplifier's Q 1 ns after SAE rose, and
the nominal sense amplifier (no mismatch) at ss_cold came out with +31 mV of
offset. The cause was the latch's slow regeneration at -40 C and 1.62 V: with
10 mV at its inputs it needed more than 0.9 ns to resolve, so an unresolved
latch was read as a decision. The bench now reads Q 3 ns after SAE, and the
nominal offset at ss_cold is -1.64 mV. In the column the split at SAE is far
larger than 10 mV, so the read path itself was not affected.

2. Slow sense-to-Q at ss_cold
=============================

With hvt PMOS in the set and reset NOR gates of the sense amplifier's output
latch, SAE to Q was 0.63 ns at ss_cold (column bench), most of the 0.75 ns
allowed between SAE and Q valid there. The hvt devices were replaced by
standard-threshold 1.5 um PMOS, which gave 0.54 ns, at the cost of a little
standby leakage.

3. BDT rise later than the budget
=================================

The decoder bench puts the BDT rise at 1.88 ns after the clock edge at tt and
3.06 ns at ss_cold, against 1.60 ns and 2.70 ns in the budget. The cause is
the series PMOS rise of the o211ai_4 gate that combines the clock, the enable
and the done signals, and the hvt inverters that drive about 127 fF of BDT
load. The required order still holds at every corner (the wordline is low
774 ps before BDT rises at ss_cold), and the bitlines have about 2.9 ns left
before the 6.0 ns restore point at ss_cold. This is not fixed yet.

4. Standby leakage above the stretch goal
=========================================

The leakage bench gives 3.29 uA at ff_hot against the 2 uA stretch goal. The
periphery still has standard-threshold devices that are off in standby, among
them the kit cells of the control (latches, clock buffer, BDT drivers) and the
sense amplifier's output-latch PMOS of note 2. This is not fixed yet.

The cell_leakage bench puts one cell, with both bitlines at the supply and its
wordline low, at 3.74 nA at ff_hot (`make leakage-split`, schematic). The 256
cells therefore take 0.96 uA of the 3.29 uA, and the periphery the other
2.33 uA. With the extracted column (CI run of commit 66b4c7a) the total is
3.26 uA and the periphery 2.30 uA. The gap to the goal lies in the periphery,
since the array alone stays well under 2 uA.

5. Bitcell nwell and tap
========================

The first bitcell, 1.755 um tall, ran its p-diffusion and n-tap to the top
edge that mirrored neighbours share. Alone, the cell then had no nwell beyond
them, and Magic reported diff/tap.8 and diff/tap.10 (nwell enclosure of 0.18 um).
A tap butted to the side of the p-diffusion also left an exposed corner
(nsd.5b). The p-diffusion now ends 0.38 um below the edge and the n-tap stands
alone 0.27 um from it, which made the cell 1.875 um tall. The n-diffusion also
touched the edge at first, so Magic grew its implant 0.125 um beyond the cell
and the area read 9.6 instead of 9.0 um2. It now stops 0.135 um short.

6. Precharge diffusion steps
============================

The first precharge failed three rules where the NOR's diffusion changes width
between gates: a 0.14 um sliver of p-diffusion beside a gate (diff/tap.1),
n-diffusion extending less than 0.25 um past a gate next to a width step
(poly.7), and a p-tap implant that merged with the PMOS implant into a shape
narrower than 0.38 um in the KLayout deck (psdm.2). The NOR gates were spread
to a 0.70 um pitch so each step sits 0.275 um from both gates, and the p-tap
was moved away. The two VSS tracks were also joined only through the
substrate, which LVS reported as an open. A metal1 strip now joins them.

7. Write driver contacts
========================

The poly contact of the data inverter sat 0.19 um from the PMOS diffusion
(licon.9 with psdm.5a, 0.235 um), and the bit-select poly contact sat too close
to the p-tap. The PMOS moved up 0.05 um, the cell grew to 5.65 um, and the
p-tap was split around the contact. Local interconnect ended too close to two
contacts (li.5, 0.08 um enclosure) and was widened.

8. Sense amplifier local interconnect
=====================================

The gate-contact pads of the tail device came within 0.125 um of the tail's
source and drain straps (li.3), and the tall pads on the latch's input gate
contacts came within 0.065 um of the sense and sense_b straps. The tail row
was raised 0.10 um, and each input pad was merged with its own strap. The
bottom substrate tap was 0.215 um from the poly contact of the Q inverter
(licon.9), so the tap was lowered and the whole cell raised 0.15 um.

9. Subcell placement in Magic
=============================

In the first stacking script, getcell placed nothing and reported no error,
although the subcell had just been drawn in the same session. Magic finds
subcells only on its search path, so the column script now adds build/layout
to it. Box coordinates without a unit were read in internal units and put a
cell at twice its intended height, so every coordinate carries um. Later, the
shared painting helpers were sourced by each cell script, and the second
definition deleted the commands that the first script had imported, so the
bitcell failed to draw. Magic still exited with status 0 and an old column
was kept. The helper file is now read once, and make layout deletes the old
cells first and fails on any error in the Magic log.

10. BDT fall close to the wordline rise at ff_hot
=================================================

The decoder bench gave the BDT fall a lead of only 124 ps over the wordline
rise at ff_hot. At 50% BDT, each column's inverter has yet to turn the
precharge devices off, so a selected cell would start its read against the
precharge. Two more inv_1 stages were added to the DEN delay, which gave
170 ps with the old array stand-in and 186 ps with the extracted wiring loads
at ff_hot, and 359 ps at ss_cold. The wordline rises about 50 ps later at
ff_hot, and with the extracted wiring loads the wordline leads SAE by 227 ps
at fs_hot, where the cell is weakest.

11. SAE coupling onto BL in the column
======================================

The model bench's one-column read at ss_cold resolved a 1 from 65 mV of
split but needed 95 mV for a 0, and failed a 0 at 34 mV. The extracted
column couples 1.11 fF from SAE to BL and only 0.10 fF to BLB, because the
SAE line of the sense amplifier passes closer to the BL side. The rising SAE
lifts BL as the latch starts, which acts as a systematic offset against a 0.
In the macro the split at SAE is at least 347 mV, so no read is at risk, and
the tt macro read shows the same effect as a smaller split on reads of 0
(621 to 630 mV against 725 to 735 mV for reads of 1). The layout was not
changed in that release, and note 19 gives the repair. The model takes as its
required split the larger of the offset requirement and the smallest split
that the nominal column resolved, so this offset is counted.

12. Sense run too short at ss_cold
==================================

The first sense-to-Q run of the model bench held SAE high for 1.2 ns and
left 1.0 ns between reads. At ss_cold, reads of 213 and 140 mV then failed,
because small splits had not resolved before SAE fell and the latch kept a
lean to its last decision into the next read. SAE is now held for 2.6 ns,
close to a macro read, with 3.5 ns of recovery. The trapezoidal rule also
stopped with a time step too small on the SAE edge, so the sense deck uses
gear integration.

13. Simulator results taken at face value
=========================================

Three faults of the model bench's first cut would have let a wrong figure
through. An `.option seed` placed after the header was ignored, because
ngspice keeps the first seed that it reads, so every mismatch draw was the
same. The seed now comes ahead of the header, and the bench fails unless the
16 cell currents differ and seed 1 repeats exactly. ngspice also exits with
status 0 after an aborted transient, so every log is searched for error,
fatal, aborted and time-step lines. The macro's top-level SPICE also
includes the schematic column, so the bench drops every subcircuit that the
sign-off netlist already defines and the extracted column is the one read.
Finally, the first control run used a 20 ps step and put the wordline 22 ps
and SAE 16 ps earlier than the macro read at its 50 ps step, so the control
run now uses the macro's KLU solver and 50 ps step.

14. Fault selection ignored in Icarus
=====================================

The first macro model chose its injected fault with a case statement on a
string. Icarus compiled it into a run-time width error, vvp still exited
with status 0, no fault was injected and the stuck-at run passed. The name is
now matched with if statements, and the bench command fails on any error or
fatal line from vvp.

15. Unknown cells hid the failing bit
=====================================

With every cell of the macro model starting unknown, the cannot-fall
transition fault was reported on bit 0, because an unknown bit hides which
bit mismatched. The model now powers up to a fixed-seed pattern. A plain
compare of Q would also have let an unknown Q pass, so the controller takes
its match in an if statement, where an unknown counts as a mismatch.

16. Slow four-input gates at the slow corner
============================================

The first flow run missed setup by 1.52 ns at ss_n40C_1v60. The mapper had
used four-input OR and NOR gates, whose four series PMOS take 1.3 to 1.6 ns
there. They are kept out of the netlist, synthesis maps against the slow
library, and the port buffers are buf_4 instead of the delay cell that the
flow chose. The slack then rose to -0.38 ns.

17. Q compare longer than the cycle left after access
=====================================================

The remaining setup miss of -0.38 ns ran from the Q inputs, which arrive
4.0 ns after the edge, through the 16-bit compare and the lowest-bit encoder
into the failure registers. That logic needs about 3.8 ns at the slow corner
and had 3.4 ns. The difference from the expected word is now registered at
the first edge after the read and judged at the next, and done waits one
more cycle. The half-cycle decode into the falling-edge launch registers then
limited setup to 0.08 ns, so the operation is decoded from the next state
and registered on the rising edge, which leaves the falling-edge registers a
register-to-register path. Setup slack is then 0.76 ns at the slow corner.

18. DIN and Q shorted between abutted columns
=============================================

Two columns abutted at 4.80 um and extracted in Magic gave `merge "c0/din"
"c1/din"` and `merge "c0/q" "c1/q"` in the parent's .ext file. The metal1
strap of DIN in the write driver and that of Q in the sense amplifier ran
across the whole cell width. Column LVS sees one column and the array's SPICE
gives each column its own ports, so no check saw it. DIN now comes up from
the column's bottom edge on metal3 over the VDD track and drops to a short
strap through via2 and via1, and Q goes down to the bottom edge on metal2 in
the place that the BL track left. Only the wordlines, BDT, WCE, SAE, VDD and
VSS reach a side edge. Two copies abutted plain to plain, plain to mirrored
and mirrored to plain now merge only on those nets, and the planted fault
write_driver_din_full_strap puts the old strap back for the array's LVS to
catch.

19. Unbalanced bitlines and SAE in the sense amplifier
======================================================

BL and BLB ran as metal2 stubs down the whole sense amplifier, and the SAE
riser ran 8.4 um beside BL at minimum spacing (note 11). The bitlines now end
at the sources of the isolation devices, and SAE rises on two metal2 risers
at the side edges that feed the isolation gate strip from both ends. The
extracted column then has 10.04 fF of wiring on BL and 9.92 fF on BLB, and
couples 0.0505 fF from SAE into BL and 0.0513 fF into BLB (signoff extract of
the repaired column). The threshold search on the extracted column moved
from -10.6 mV to +6.2 mV at tt with this repair and the delayed tail of the
sense amplifier, which came in the same change.

20. Rules met while the sense amplifier grew
============================================

The delayed tail needs an inverter, placed in a new row under the tail. LVS
first found one nfet and one pfet more in the layout than in the schematic,
until the schematic gained the inverter. The new well island was 0.78 um
tall against the 0.84 um of nwell.1 and is now 0.86 um. Magic joined the
inverter's n implant to that of the well tap and left a 0.27 um sliver
(nsdm.2), so the tap was moved until the implants stood 0.38 um apart. The
tap enclosed its contact by 0.105 um (licon.7) and is now 0.41 um wide.
Metal1, metal2 and metal3 pads were short of Magic's via sizes by 0.025 to
0.045 um on two sides (met1.4, via.5a, m2.5, m3.4), so the straps, risers
and pads were lengthened.

21. Labels and cell names in the array
======================================

A label placed in the array over a column's metal stayed unconnected in
Magic's hierarchical extraction, so each port label is painted in the array
as well. Saving the array to a full path renamed the cell to that path, and
the GDS top cell with it, so KLayout's deck found no linetag_array. The
script now sets the cell's folder with cellname filepath and saves by name.
The first run also found no column until the build folder was added to
Magic's search path, which the log check caught.

22. Bench set-up traps
======================

An .ic on a net name that the netlist does not hold gives warnings and then
an .ic syntax error, which voids the run. A schematic array names a cell's
node xcol3.xcell5.q and the flat extraction xcol3_xcell5_q, and a listed
parent hides its child's layout, so the array bench was developed on an
inline copy of the extraction. With only the two written rows preset, the
other cells of the array settled at their metastable point (0.79 V) in the
operating point, so the bench presets every cell. In ngspice a vector made
in the op plot is gone after a tran, so the tail bench passes it on through
a control variable. Two signoff sim runs of one configuration at once are
refused unless each has its own --out folder, and signoff sim run outside
make finds no scipy for the model bench, because the venv is first on PATH
only under make.

23. Model cell held at its metastable point
===========================================

With the repaired column the model bench failed at tt with "seed 1: the cell
flipped when it was read". The mismatch deck found the cell's current from
an operating point with the wordline on and both bitlines at VDD, and the
stored 0 was only a .nodeset. The two new devices of each sense amplifier
change the draws that a seed gives the cell, and under the new draw the
operating point settled at the metastable point (QB - Q of 48 mV, 14 uA).
The stored 0 is now an initial condition, and the current is read at the end
of a 1 ns transient. The bench then gave a model access within 0.69% of its
own extracted read at tt (signoff sim of the model bench).

24. Tail on while the isolation returned
========================================

The sense amplifier of release 0.4 drove its isolation gates from SAE and its
tail from sae_late, two inverters behind SAE. When SAE fell, the isolation
pair conducted again while sae_late still held the tail on. A scratch run on
the extracted column of commit 07cf3c1 at ff_hot, with BDT rising 0.4 ns
before SAE falls as in the macro, put the tail gate below the nfet threshold
137 ps after the isolation gate had fallen below VDD less the pfet threshold,
so the new falling-edge row reads -137 ps there (the rising edge read
+87 ps). The tail bench had never let SAE fall. The isolation gate is now the
OR of SAE and the tail's enable (a NOR and an inverter), and the enable is the
NAND of SAE and the isolation gate with a 2 um PMOS on iso against a 0.84 um
stack, followed by an inverter, so the tail starts only with iso near VDD and
stops before iso can fall. With SAE low, at power-up and in writes, the
enable is low and the isolation pair is on, and no state is held. The bitline
on the low side still dips when the isolation pair reconnects it (to about
1.64 V at ff_hot, as before), because the sense node that lost sits at 0 V
and shares its charge with the bitline. The tail is off by then, so no
current flows through the latch, and the precharge restores the bitline.

25. Both output gates fired on the common-mode dip
==================================================

With the bitlines isolated, both sense nodes fall together before they
split. The output NOR gates of release 0.4 took each sense node on a PMOS
gate that conducts below VDD less the pfet threshold, so the dip alone began
to set both. In the scratch run of note 24 the losing gate rose to 44% of VDD
at +30 mV of split, 24% at -30 mV and 71% at -8 mV, against the new row's
25%. The output stage now compares the two nodes. An NMOS whose gate is one
sense node and whose source reaches the other through an enable device pulls
set_b or reset_b low only once the split exceeds the nfet threshold, and a
dip of both turns on neither. A NAND latch of set_b and reset_b drives Q. The
latch PMOS grew to 2 um so that the winning node recovers soon after the
split. On the schematic column the losing gate dipped 10 to 14% of VDD at the
five corners (design runs).

26. Slow SAE to Q
=================

In release 0.4 the march spent 1.06 ns from SAE to Q at ss_cold. A scratch
run of its schematic at ss_cold with 300 mV of split put 334 ps between SAE
and sae_late (a 0.25 um PMOS that held the tail back), 145 ps in the latch,
121 ps in the set NOR and, for a falling Q, 86, 226 and 147 ps in three more
stages. The repair reaches the tail in four small stages (about 255 ps at
ss_cold) and drives Q one NAND after the detector for a rising Q and two for
a falling Q. Three candidates were tried. A pass gate from SAE to iso, to
save the NOR and inverter, left iso stalled at 0.65 V at ss_cold, because
neither device conducts near mid-supply there, and it was 90 ps slower. Low
threshold detectors saved 20 ps and were not taken, to keep the cell to one
implant. A latch pair of 3 um by 0.3 um instead of 2 um by 0.5 um saved
about 190 ps at ss_cold and gave an offset sigma of 7.8 mV at tt (30 seeds),
within the 12 mV limit, and was taken. The schematic macro with estimated
wiring then read SAE to Q of 0.612 ns at ss_cold (march, design run), still
above the aim of 0.5 ns, which now needs the faster SAE edge of the re-sized
chain.

27. Rules met while the sense amplifier was drawn again
=======================================================

LVS first found the tail node and the tail's VSS source open, because the
local interconnect stubs from the tail strap stopped 0.095 um short of the
contact strips. They now run into them. DRC then found the set_b and reset_b
jog 0.075 um from the detector PMOS contacts (li.3), the output latch's poly
contacts 0.195 to 0.215 um from p-diffusion (poly.2, licon.9) and the
cross-coupling contact 0.215 um from the latch PMOS (licon.9), so the
detectors were raised 0.34 um in steps and the latch PMOS 0.04 um. The
isolation and enable risers and the Q track ended flush with their vias
(met2.5), a tap contact stood 0.10 um from the end of its tap (licon.7), an
mcon had no local interconnect under it (li.6), and the shared nwell of the
detector and output PMOS stopped short once the detectors were raised
(nwell.2a). Each was mended in the script. The first extraction coupled
0.0061 fF from the tail enable into BLB and none into BL, and put sense
1.7 to 2.5% above sense_b. A dead riser and a VDD stub now mirror the live
enable riser and a latch source column, and the channel's tap rail stands
0.30 um further from the cross straps with its contacts mirrored, which gives
0.0048 and 0.0050 fF and 0.1%.

28. Model bench and bench traps with the new amplifier
======================================================

The clean-clone CI run of commit 0e462e9 failed the model row at two
corners. At ss_cold the sense run's shortest SAE delays (0 and 0.03 ns after
the wordline) gave splits of -3 to +4 mV at SAE, and the amplifier still
read them right, because it takes its split when the isolation pair closes,
up to 0.15 ns after SAE. The model's sense table refuses a split that is not
positive. At fs_hot the longest delay (1.0 ns) left a split of 1539 mV,
just short of the 95% of VDD that the table needs for its full-swing point.
The delays now run from 0.09 to 1.5 ns. The smallest split in the table is
then 14 mV at ss_cold (design run of the model bench), but 180 mV at fs_hot,
so the split that the offset requires is coarse there, which the model's
repair replaces with one from the offset distribution. In ngspice, max() of
two scalars is refused in a let, and a vector made before a tran is gone
after it, so the threshold bench compares the two dips with an if and
carries the first in a control variable.

29. An undrawn driver in the array's configuration
==================================================

The clean-clone CI run of commit 0b2d20c gave SIGNOFF FAIL for
signoff/linetag_array.toml. The array bench now drives WCE through the
control's own driver, linetag_wce_driver, which is not drawn, and in a
configuration of kind analog a row whose bench simulates one of the
project's cells from its schematic is an item that fails ("has no layout
yet"), next to a second item that judges the schematic figure. That item was
met (0 errors at tt, ss_cold and ff_hot). The driver is drawn with the
control, so until then the row array_function stands in signoff/pending
with its figure, and the configuration reads SIGNOFF OPEN. The run stopped
at the array, so the column's configuration did not run in it.

30. The losing gate read whatever state the solver gave Q
=========================================================

In the CI run of commit 0b2d20c the losing gate read 8.25% of VDD at tt,
against 11.7% in the run of commit 0e462e9 on the same amplifier. Copies of
the run's threshold deck at tt read 11.69% with ngspice's default solver and
1.82% with KLU. The output latch is bistable and the bench never set it, so
each run began with Q wherever the operating point left it. Where Q started
at the value opposite to the read, the winning gate flipped the latch, and
the fall of the latch's inner node coupled into the losing gate, a dip of
150 mV over about 100 ps at tt; where Q already held the read value, nothing
flipped and the dip was small. The bench now holds Q through a pass gate
until 0.9 ns: at 0 in the search, and in each losing-gate run at the value
opposite to the one that its split reads, as in a read after a read of the
other value. It checks that Q started there and flipped, and gives no figure
otherwise. 1 um switches left Q at 0.40 V against the latch's 2 um NAND
stack, so the switches are 4 um. The losing gate now reads 9.8 to 11.3% at
the five corners on the extracted column (CI run of 6163fe2), the threshold
is unchanged, and at tt KLU and the default solver both give 10.67% (scratch
copies of that deck).

31. Flipped rowgates landed 0.14 um off their tracks
====================================================

The first rowgate's bounding box began at x = 0.14 um, and Magic's
upsidedown and move place a cell by its bounding box, so in a scratch stack
of four rows every odd row sat 0.14 um to the right of the even ones, off
the predecode tracks and the supply stripes. The same stack's DRC found the
VSS contacts of rows 1 and 2, which meet at a flipped edge, 0.17 um apart.
The cell's ground rail now starts at x = 0, so its box is exactly
(0, 0) to (12.90, 1.875), and the contacts at the shared edge were moved
apart. The four-row stack, with a via on a different track in every row,
then read zero DRC errors in Magic and KLayout and extracted with the four
wordlines, the eight predecode lines, DEN, DONEB, VDD and VSS apart.

32. A stack of rowgates without substrate taps on the left
==========================================================

The rowgate has its substrate tap to the right of its nwell column, so the
series stack at the cell's left end lies more than the latch-up distance
from any tap in the middle rows of the sixteen, and Magic's LU.2 rule
failed there, although each cell alone passed. The decoder script places a
substrate tap at the stack's left edge on every second row boundary, where
the ground rails of two rows meet. The decoder's configuration then read
zero DRC errors in both decks.

33. Foot wells too close to the array's periphery
=================================================

The first core read seven nwell spacing errors in KLayout and four in
Magic, with three HVI spacing errors that Magic reports beside them. The
array's write driver and precharge carry nwell to the array's left edge over
y = 32.90 to 39.32 um, and the foot's kit rows end 0.56 to 1.02 um short of
the decoder's right edge, under the 1.27 um nwell spacing. Both wells are at
VDD, so the core script bridges the foot's two well bands to the array's
well, and the filler at the right end of the foot's lowest row, whose well
came within 1.06 um of the sense amplifier's well diagonally, was removed.
The core then read zero errors in both decks with the LVS match unchanged.

34. The array-load deck printed a vector
========================================

The first run of the array-load deck divided each charge by {vdd} inside
its control block, where the name is the supply node's vector, so every
figure came out as a vector of the run's length, and a second version with
.meas param lines found no parameter vdd and printed none. The deck now
divides by the supply's first sample and prints four numbers.

35. Two SAE stages left 8 mV of split once the decoder was drawn
================================================================

The extracted decoder carries 26.8 fF on DEN, 11 to 14 fF on each predecode
line and 8.4 fF on doneb, against the 6 and 5 fF that its schematic
estimated, so the wordline rose 115 to 240 ps later than on the schematic
decoder while the SAE chain, which starts from the clock, did not move. In
scratch runs of a four-cycle copy of the march on the extracted core, the
wordline led SAE by only 13 to 38 ps with the two-stage chain of release
0.4, and the least split at SAE was 8 mV at ss_cold and 21 mV at fs_hot,
under the 100 mV limit. A third linetag_sae_delay stage, with the stage's
load devices cut to 75% of their width, put the wordline 92 to 174 ps ahead
of SAE and the least split at 153 mV (fs_hot) to 358 mV (ff_hot) in the same
runs.

36. The core configuration named the decoder without its schematic
==================================================================

The first full run of the core's configuration stopped its bench with
"linetag_rowdec has no schematic": the core's schematic instantiates the
decoder and the array, and the configuration listed them in its library
without a [[cell]] giving their SPICE. The decoder, the array and the column
now have [[cell]] entries with their hand-written SPICE and no layout, so
the core is extracted flat and the bench simulates its extraction; the next
run met the row core_function on the extracted core at three corners.

37. The four-cycle march overstated the least split
===================================================

The SAE chain was first sized in scratch runs of a four-cycle copy of the
march, which gave a least split of 175 mV at ss_cold and 153 mV at fs_hot
with the stage loads at 75% of an inv_2's gate. The whole march of the CI
run of 806909d gave 123.3 mV at ss_cold and 141.2 mV at fs_hot with the same
chain, because its latest wordline, on a row that the short copy never read,
led SAE by only 142.6 ps at ss_cold against 174 ps. Whole marches at ss_cold
and fs_hot with the loads at 85% gave 200.5 and 191.4 mV (scratch runs on
the tree of 806909d), and the loads were set between, at 80%.

38. The self-test model counted its blank read as late
======================================================

The first read-unknown case of the self-test bench reported one late read
beside its expected failure, because the macro model timed every read's Q
against the access and the blanked read never settled. The model now leaves
the faulty read out of its timing check when the fault blanks it.

39. Result changes counted once per idle edge
=============================================

The first check that pass and the failing address stay put after done
counted every idle edge whose result differed from the one taken at done,
so one change after done read as 8. It now counts transitions, and one
change reads 1.

40. The model's split lay 13 to 30% below the transistors
=========================================================

With the re-sized SAE chain the model bench's split was 139 to 284 mV
against 174 to 398 mV in its own short read of the extracted core. The
bitline capacitance had been read from a slow ramp at 50 uA (about 30 fF
near VDD at tt against 25 fF at the cell's own current), the wordline load
was averaged over 1 ns instead of its 0.15 ns rise, and the start level and
the couplings were missing. A first repair with the start level, the
couplings and the capacitance at the cell's current missed the new row by
0.8% at tt (15.76%). Taking the wordline load over its rise as well brought
every corner within 1.95 to 7.11% in model bench runs at five corners with
the SAE stage loads of 806909d, and within 0.19 to 8.26% in the CI run of
8576ffa with the loads at 80%.

41. Floating bitlines in the noise deck
=======================================

The first noise deck left the bitlines floating with BDT low, and leakage
alone took them to 1.41 V at tt before the analysis, so the operating point
was not a read's. The deck now holds them with BDT high, and its input
source carries the `ac 1` that ngspice's noise analysis needs.

42. ngspice read "0 -1" as one expression
==========================================

The first timing deck built its expected rows with `compose rows values 0 1
0 -1 1`, which gave four values, because ngspice reads "0 -1" as a
subtraction. The codes are now never negative (16 for no row, 2 for no
read). The same deck's `write timing_step$step.raw` failed with "no such
variable", because ngspice takes `step.raw` as the name, and now writes
`{$step}`.

43. The least CLK high time lay above the first bracket
=======================================================

The first search of the least CLK high time at ss_cold set its upper bound
at 3.56 ns, which failed with 4 errors. On the drawn core the wordline falls
below 10% of VDD 3.24 to 3.27 ns after the clock edge, later than the
schematic decoder's, and the rule of 0.5 ns before the CLK fall then needs
a high phase of about 3.77 ns. The bracket was moved to 2.72 to 4.0 ns, and
the search found 3.765 ns.
