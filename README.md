# linetag

linetag is a 16-word by 16-bit single-port SRAM macro for the tag directory of
an instruction cache, designed at transistor level on the SKY130 PDK
(sky130A). One access takes one cycle of a 125 MHz clock, and read data is due
at Q within 4.0 ns of the rising clock edge over -40 to 85 C and 1.62 to
1.98 V.

The macro is pseudostatic, after the IBM directory macro described in
"Superfast CMOS SRAM Macros With Copper Interconnects Cut Access Times To
430 ps" (Electronic Design). The row decoder is a footed domino gate per row,
fired by a decode-enable pulse (DEN) that the fired row's own done line ends.
The bit-decode true signal (BDT) precharges both bitlines of every column to
the full supply between accesses. Each column selects itself for a write
through a NOR of the write-control enable (WCE) and BDT, and the WCE driver is
skewed so that its rise leads the BDT fall.

## 1. Block diagram

```
            CLK EN WE A0-A3 D0-D15
                  |
   +--------------v---------------+        +------------------------------+
   | linetag_control              |  BDT   | linetag_array                |
   |  dlxtn_1 input latches       |------->|  16 x linetag_column         |
   |  clock buffer (clki)         |  WCE   |   16 x linetag_bitcell (6T)  |
   |  BDT driver, fired latch     |------->|   linetag_precharge          |
   |  skewed WCE driver           |  SAE   |     (precharge, BS=NOR)      |
   |  SAE inverter delay chain    |------->|   linetag_write_driver       |
   +--+---------------------^-----+  DL    |   linetag_sense_amp          |---> Q0-Q15
      | AL0-AL3, ENL, clki  | BDONE ------>|                              |
   +--v---------------------+-----+  WL0-  |                              |
   | linetag_rowdec               |  WL15  |                              |
   |  NOR predecode, DEN pulse    |------->|                              |
   |  16 x linetag_rowgate        |        |                              |
   |  done line (linetag_done)    |        |                              |
   +------------------------------+        +------------------------------+
```

## 2. Results

The figures below come from one run of `.ci/run` on a clean clone of commit
9d5bc9c with an empty HOME, which ran `signoff run` on the three
configurations in signoff/. In the macro benches (march, power, leakage and
the model bench's macro read) the array is the extraction of the drawn
16x16 array, with the coupling between its columns. The column, threshold
and tail benches simulate the extracted column alone. The control, decoder
and kit cells are simulated from their schematics and SPICE, so signoff
labels every macro figure "on the schematic", because not every cell is
drawn. The cells.spice of every march, power and leakage run and of the
model run at fs_hot was read in this run, and each holds "linetag_array,
extracted by Magic" with its 9,919 capacitors. The model run also holds the
extracted column (555 capacitors) for its column, sense and mismatch decks,
and the threshold run holds only the extracted column.

Each cell of the table below gives the release 0.3 figure first (extracted
column in each of the 16 columns, CI run of commit 4b108c7) and the release
0.4 figure second (extracted array, this run).

| Row | Limit | tt | ss_cold | ff_hot | sf_hot | fs_hot |
|---|---|---|---|---|---|---|
| March bit errors | 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| Wordline pulses per enabled access (min, max) | 1, 1 | 1, 1 / 1, 1 | 1, 1 / 1, 1 | 1, 1 / 1, 1 | 1, 1 / 1, 1 | 1, 1 / 1, 1 |
| Read access, CLK pin to Q (ns) | 4.0 max | 1.332 / 1.518 | 2.103 / 2.391 | 1.047 / 1.176 | 1.611 / 1.858 | 1.653 / 1.867 |
| Bitline split at SAE (mV) | 100 min | 585 / 578 | 653 / 622 | 663 / 604 | 617 / 593 | 347 / 351 |
| WCE rise ahead of BDT fall (ps) | 150 min | 1030 / 1032 | 1013 / 1013 | 1040 / 1040 | 1020 / 1021 | 1078 / 1078 |
| BDT fall ahead of the wordline rise (ps) | 0 min in 0.3, 100 min now | 330 / 331 | 505 / 500 | 282 / 277 | 413 / 410 | 385 / 384 |
| Sense threshold, signed split at which Q flips (mV) | -30 to 30 | -10.64 / 6.15 | -7.13 / 4.00 | -19.24 / 6.15 | -8.89 / 5.96 | -11.82 / 5.76 |
| Model against transistors, access (%) | 15 max | 0.16 / 0.69 | 1.19 / 1.30 | 1.35 / 0.06 | 0.13 / 0.66 | 0.33 / 0.44 |
| Read SNM, worst of 20 samples (mV), schematic | 100 min | 356 / 356 | 367 / 367 | 313 / 313 | 249 / 249 | 369 / 369 |
| Column bench errors, extracted column | 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |

The sense threshold is a row of this release. Its 0.3 figures come from
design runs of the same bench on the column of commit 10e7efb (`signoff
sim`, one corner each), not from CI. The access stretch row of 3.0 ns reads
the same figure as the access row and is met at every corner. The rows
below are set at one or two corners, or come from the array and column
configurations.

| Row | Limit | Release 0.3 | This run | Corner |
|---|---|---|---|---|
| Sense amplifier offset sigma, 30 samples, schematic | 12 mV max | 6.85 mV | 6.93 mV | tt |
| Sense amplifier offset sigma, 30 samples, schematic (own row) | 12 mV max | 6.65 and 6.94 mV | 6.58 and 7.10 mV | ss_cold, fs_hot |
| Average supply current, writes and reads alternating | 0.9 mA max | 0.515 mA | 0.530 mA | tt |
| Standby leakage (stretch) | 2 uA max | 3.26 uA, missed | 3.28 uA, missed | ff_hot |
| Array bench errors, extracted array alone (own row) | 0 | | 0, 0, 0 | tt, ss_cold, ff_hot |
| Tail on after isolation off, extracted column (own row) | 0 ps min | | 175, 363, 87 ps | tt, ss_cold, ff_hot |
| Self-test bench, wrong verdicts in 36 cases | 0 | 0 | 0 | Icarus |
| Self-test reset test, unknown outputs | 0 | 0 | 0 | Icarus |
| Controller setup slack at 125 MHz | 0 ns min | 0.761 ns | 0.761 ns | ss_n40C_1v60 |
| Controller hold slack | 0 ns min | 0.122 ns | 0.122 ns | ff_n40C_1v95 |
| Controller routing, DRC, antenna and electrical violations | 0 | 0 | 0 | |

The decoder bench simulates the control and decoder on the schematic with a
lumped array load, and its rows hold at every corner with the same least
figures as in release 0.3: no wrong row or stray edge, DEN 848 ps after
predecode at ss_cold, BDT 186 ps ahead of the wordline and the wordline low
256 ps ahead of the BDT rise at ff_hot, and every wordline low 1.46 ns
before the CLK fall at ss_cold. The array bench gives a least split at SAE
of 1098, 468 and 1582 mV at tt, ss_cold and ff_hot.

Every binding row and every own row is met. The access grew by 0.13 to
0.29 ns, because the latch's tail now waits until the PMOS isolation is off
(section 3). In the column bench the sense-to-Q delay went from 0.417 to
0.594 ns at tt, from 0.676 to 0.990 ns at ss_cold and from 0.304 to
0.413 ns at ff_hot (design runs of the column bench before and after the
change). The access at ss_cold, 2.391 ns, still meets the stretch goal of
3.0 ns. The least split moved by -59 to +4 mV. SAE no longer lifts BL as
the latch starts, which in release 0.3 widened the split of every read of a
1 (linetag failures, note 11). The smallest split, 351 mV at fs_hot, is 3.5
times the limit. The sense threshold now lies at +4.0 to +6.2 mV at every
corner against -7 to -19 mV before. Together with six times the offset sigma
of 7.10 mV (fs_hot, the largest) it stays under the 100 mV limit of the
split, at 49 mV.

The model bench gives the figures below, against the slowest timed edge of
its own short read of the extracted array. The datasheet (doc/datasheet.rst,
section 11) gives the model's equations.

| Figure | tt | ss_cold | ff_hot | sf_hot | fs_hot |
|---|---|---|---|---|---|
| Model access (ns) | 1.523 | 2.413 | 1.169 | 1.861 | 1.869 |
| Extracted short read, slowest edge (ns) | 1.513 | 2.382 | 1.170 | 1.849 | 1.861 |
| Model split at SAE (mV) | 430 | 614 | 423 | 422 | 284 |
| Extracted short read, split at SAE (mV) | 613 | 663 | 620 | 631 | 378 |
| Offset sigma of 16 draws (mV), extracted sense amplifier | 4.03 | 7.28 | 3.62 | 3.85 | 4.02 |

The model still puts the split 1 to 30% below the march (signoff/pending,
model_split_agreement). The plot below is one read of the tt march of this
run (extracted array, written by `python3 -m linetag.plot_read
build/signoff/linetag/spec/march/tt/march.raw doc/plots/read_cycle_tt.png`,
or by `make plots` with the datasheet's other plots).

![Read of row 1 at tt](doc/plots/read_cycle_tt.png)

### 2.1 Supply current by block

`make power-split` runs benches/power_split.sp at tt, outside CI. It wires
the macro from its blocks as spice/linetag.spice does, with each block on a
supply of its own and each column split onto four supplies. The leaf cells
are the schematics, and the wires that cross a column (bitlines, wordlines,
BDT, WCE and SAE) carry the capacitance of the extracted array as lumped
loads. The figures below are from that run on commit 9d5bc9c.

| Block | Supply (mA) | Share |
|---|---|---|
| Control and clock (input latches, clock buffer, BDT, WCE and SAE drivers) | 0.198 | 41% |
| Precharge and bit select (restores the bitlines after every access) | 0.139 | 29% |
| Sense amplifiers and Q with its load | 0.064 | 13% |
| Row decoder and wordlines | 0.062 | 13% |
| Write drivers | 0.010 | 2% |
| Cells | 0.004 | 1% |
| Sum | 0.477 | |

The sum is 0.477 mA against the 0.530 mA of the extracted macro, because
the split lumps only the wires that cross the blocks and leaves out the
wiring inside the cells and the sense amplifiers. The supply goal of 0.40 mA
lies 0.13 mA below the extracted figure. The control and its clock take the
largest share, and the clock buffer (clkbuf_16 into the estimated 60 fF of
the internal clock) and the 22 input latches toggle on every cycle, whether
the macro is accessed or not. The bitline restore is the second, and it
scales with the swing that a read leaves on the bitlines.

## 3. Layout

The column and the array are drawn in Magic by the scripts under layout/,
which `make layout` runs into build/layout. From the bottom, the column holds
the sense amplifier, the write driver, the precharge with the bit-select NOR
and 16 cells, each block 4.80 um wide. BL, BLB, VDD and two VSS lines run
through the blocks on metal2, wordlines and the control lines cross the
column on metal1, and the cells use li1 inside. BL and BLB end at the
sources of the sense amplifier's isolation devices. A 1.40 um gap separates
the sense amplifier from the write driver and the precharge from the cells.
The cells are mirrored in pairs, so neighbours share the supply edge with its
nwell and supply metal. They share no diffusion contact, because the bitline
edge keeps half the spacing rules so that one cell passes DRC alone.

Only the wordlines, BDT, WCE, SAE, VDD and VSS reach a side edge of the
column. DIN enters at the bottom edge on metal3, over the VDD track, and
drops to the write driver through via2 and via1. Q leaves at the bottom edge
on metal2, in the place below the sense amplifier that BL no longer takes.
SAE rises to the isolation gates on two metal2 risers, one at each side
edge, which feed the gate strip from both ends, so SAE couples to BL and BLB
alike. The latch's tail is driven by sae_late, a second inverter after the
sae_b inverter in a new row under the tail, so that the latch starts only
once the isolation devices are off. The latch pairs are two identical
devices of the same orientation with dummy poly at both ends, and sense and
sense_b are wired alike.

The array abuts 16 columns at the 4.80 um pitch, odd columns mirrored so that
neighbours meet edge to like edge. Its ports carry the names of
spice/linetag_array.spice: dl0 to dl15 and q0 to q15 at the bottom edge, at
each column's own DIN and Q, which the script reads from the column's
labels, and the wordlines, BDT, WCE and SAE at the left edge. Two metal3
straps above the columns join the VDD and VSS tracks through via2.

In the CI run of commit 9d5bc9c, signoff/linetag_column.toml and
signoff/linetag_array.toml (kind analog) both give SIGNOFF PASS. Every leaf,
the column and the array have no violation in Magic's full rules and the
kit's KLayout deck. The column matches its SPICE in netgen (140 devices, 23
ports), and the array matches spice/linetag_array.spice (2,293 devices and
901 nets as netgen counts them, 53 ports). The column bench gives no error
on the extracted column at tt, ss_cold and ff_hot, and the array bench
writes 0x5555 and 0xAAAA into two rows of the extracted array and reads both
back with no error at the same corners. The tail bench (own row
tail_after_isolation) drives SAE through the macro's last two SAE stages
into 16 sense amplifiers and finds that the tail gate reaches the nfet
threshold 175, 363 and 87 ps after SAE passes VDD less the pfet threshold
(isolation off) at tt, ss_cold and ff_hot. The thresholds are the models'
vth at the corner. At tt the nfet's vth (755 mV for 2 um by 0.15 um) lies
about 70 mV above the gate voltage at which it carries 100 nA per square, so
the margin is that of a threshold defined by vth. The sizes are given below.

| Cell | Release 0.3 (um) | Width x height (um) | Area (um2) |
|---|---|---|---|
| linetag_bitcell | 4.80 x 1.875 | 4.80 x 1.875 | 9.00 |
| linetag_precharge | 4.80 x 6.70 | 4.80 x 6.70 | 32.16 |
| linetag_write_driver | 4.80 x 5.65 | 4.80 x 5.65 | 27.12 |
| linetag_sense_amp | 4.80 x 17.55 | 4.80 x 20.26 | 97.25 |
| linetag_column | 4.80 x 62.70 | 4.80 x 65.41 | 313.97 |
| linetag_array | | 76.80 x 67.31 | 5,169.4 |

The extracted wiring capacitance is given below (capacitance only, `signoff
extract` on the column of commit 66b4c7a for release 0.3, and on the column
and array of commit 54b065d, whose layout scripts are those of 9d5bc9c). Junction and
gate capacitance are in the device models and come on top. An array figure
of a line that crosses the array is its whole wiring, with its sixteenth in
parentheses.

| Net | Column, 0.3 (fF) | Column, now (fF) | Array (fF) |
|---|---|---|---|
| BL | 13.26 | 10.04 | 10.07 (column 0), 10.39 (column 7) |
| BLB | 12.21 | 9.92 | 10.27 (columns 0 and 7) |
| SAE to BL | 1.108 | 0.0505 | 0.050 (column 0) |
| SAE to BLB | 0.102 | 0.0513 | 0.051 (column 0) |
| Wordline (wl5) | 1.42 | 1.42 | 21.76 (1.36) |
| BDT | 1.57 | 1.57 | 24.76 (1.55) |
| WCE | 1.32 | 1.32 | 20.74 (1.30) |
| SAE | 3.87 | 4.66 | 62.51 (3.91) |
| DIN | 1.49 | 4.71 | |
| Whole cell | 110.4 | 113.4 | 1,758.6 |

In the column alone BL and BLB differ by 1.2% and the SAE coupling into them
by 1.6%. In the array a bitline that faces its neighbour's like bitline
across a shared edge gains 0.3 fF (column 7's BL faces column 8's), so BL
and BLB of one column differ by 1.2 to 2.0%. SAE carries less wiring per
column in the array than alone, because the risers of two neighbours at a
shared edge are the same net.

The plots below are the column turned a quarter, sense amplifier at the
left, and the array with its sense amplifiers at the bottom (`make
layout-plot`, which runs linetag/plot_layout.py with the kit's KLayout
Python in PYTHON_EXE).

![Column layout](doc/plots/column_layout.png)

![Array layout](doc/plots/array_layout.png)

Five faults are planted in copies by signoff, and each was caught in the CI
run of commit 9d5bc9c. A write-driver script whose DIN strap runs across the
whole cell again, as in release 0.3, still gives a column that matches its
SPICE alone, but the array's LVS finds dl0 to dl15 shorted
(tests/faults/write_driver_din_full_strap.patch). A write-driver script that
paints the bitline via with rect instead of pair leaves the BLB write stack
open, which the column's LVS reports
(tests/faults/write_driver_missing_via.patch). A bitcell whose pull-downs are
drawn at the access width reads a worst SNM of 73.3 mV at sf_hot, which row
read_snm catches (tests/faults/bitcell_weak_pulldown.patch). The same patch
lowered the model bench's cell current at fs_hot from 78.7 uA to 56.0 uA and
its split from 289 mV to 216 mV in release 0.3 (signoff sim runs without
and with the patch, not repeated). A sense amplifier whose latch pull-downs
keep the symbol's default size has an offset sigma of 34.7 mV at tt, which
row sense_offset catches (tests/faults/sense_latch_default_size.patch). A
controller whose first descending element walks upward gives 36 wrong
verdicts in the self-test bench, which row bist_bench catches
(tests/faults/bist_descending_off_by_one.patch). doc/design_review.rst,
section 4, lists them.

## 4. Self-test controller

rtl/linetag_bist.sv is a March C- controller in synthesisable SystemVerilog.
It runs the six elements over the 16 words for five data backgrounds (0x0000,
0x5555, 0x3333, 0x0F0F and 0x00FF with their inverses), launches EN, WE, A
and D on the falling clock edge so that they meet the macro's setup and hold
with about 3 ns to spare, and compares Q one cycle after each read. It
reports done, pass and the address and lowest bit of the first failing read.
tb/ holds its Icarus benches around a behavioural model of the macro, whose
Q delay is the read model's slowest access (2413 ps at ss_cold, model, CI
run of 9d5bc9c, written by `make bist-timing`), and
flow/run_flow.py takes it through the stock OpenROAD flow for
sky130_fd_sc_hd. After routing it has 433 standard cells (fill, decap and
taps left out) in 4,243 um2, on a die of 96.1 x 96.1 um (CI run of commit
4b108c7, the same in that of 9d5bc9c). The datasheet, section 9, describes it.

## 5. Running it

Two commands do all of the set-up, from a clone with nothing beside it:

| Command | What it does |
|---|---|
| `make sim` | Netlists the schematics, draws the column and the array, makes the Python venv and runs the march at tt, printing its figures |
| `make test` | Runs pytest, then `signoff run` on every configuration in signoff/ |

CI runs `.ci/run`, which checks the tools and calls `make test`. The targets
below are not part of CI.

| Target | What it does |
|---|---|
| `make model` | Runs the model bench at tt |
| `make bist` | Runs the controller's Icarus benches |
| `make flow` | Takes the controller through the OpenROAD flow |
| `make bist-timing RUN=...` | Writes the macro model's access into tb/linetag_macro_timing.svh from a signoff run of the model bench at the five corners |
| `make plots RUN=...` | Draws the datasheet plots in doc/plots from a whole signoff run (default build/signoff/linetag/spec) |
| `make layout-plot` | Draws the layout plots of the column and the array |
| `make power-split` | Runs the supply bench with one supply for each block at tt |
| `make leakage-split` | Runs the one-cell leakage bench at ff_hot |
| `make stimulus` | Writes the PWL sources of the macro benches again |

The project needs these tools on PATH: ngspice 45, xschem, Magic, netgen,
KLayout, Icarus Verilog 13 (iverilog, vvp), Yosys, OpenROAD, GNU make,
Python 3.11 with venv and pip (the Makefile installs numpy, scipy, pytest
and matplotlib from PyPI into build/venv), and `signoff`, the project's
sign-off tool. PDK_ROOT must hold sky130A, and FLOW_HOME must hold
OpenROAD-flow-scripts (default /opt/orfs/flow). The last line of a `signoff
run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every failing item stands in signoff/pending.

## 6. Run times

The march is the longest bench. Run alone at tt on the extracted array with
KLU (`signoff sim signoff/linetag.toml march --corner tt`, 50 ps maximum
step, commit 54b065d with the array listed), it took 19.3 minutes of wall
time and 1,155 s of CPU, with a peak of 2.7 GB. The same march on the
extracted column with the default solver took 35.3 minutes and 2,118 s in
release 0.2. Reading the netlist takes about 4 minutes of each macro run,
because each kit transistor brings its own copy of 48 binned models. KLU gave
the same waveforms as the default solver to 5 pV over the first 120 ns of the
extracted march and took 27% less time once the netlist was read, so the
macro benches use it. The march bench limit stays at 70 minutes. The model
bench, run alone at tt in the same way, took 5.2 minutes and 305 s of CPU
with a peak of 2.6 GB, against its limit of 13 minutes. The offset search
alters two DC sources instead of reloading the circuit for each step.

The whole CI run, `.ci/run` on a clean clone of commit 9d5bc9c with an empty
HOME, timed by /usr/bin/time, took 26.4 minutes on 8 cores with `signoff run
-j 7`, within the 30-minute aim, and used 9,689 s (161.5 minutes) of CPU,
with a peak of 2.7 GB for one process. The five marches took about 17 to 19
minutes each and the five model runs 4 to 5 minutes each, side by side, as
the times of their files show. Release 0.3 took 27.3 minutes and
171 minutes of CPU on a clean clone of 4b108c7, and 18.9 minutes and 119
minutes on a clean clone of 10e7efb. The array configuration, run alone with
`signoff run -j 2 signoff/linetag_array.toml` at commit 74d53a6, took
4.8 minutes of wall time and 7.6 minutes of CPU. Almost all of it is the
array bench at three corners, and its DRC, LVS and extraction take under
20 s. The threshold bench adds about 1 minute of CPU at each of the five
corners (design runs of `signoff sim`). The jobs are the lesser of the cores
and the available memory in 3 GB parts. On a machine with 2 cores the same
run needs at least 81 minutes of CPU for each core, an estimated 85 to 95
minutes of wall time, within the 120 allowed. No run on 2 cores has been
made.

## 7. Open items

signoff/pending lists what is not met or not built. Every binding row and
every own row of the specification is met on the extracted array. The
standby leakage misses its stretch goal (3.28 uA at ff_hot against 2 uA),
and the control and the row decoder are not drawn. The review of release 0.3
found four faults that later releases repair, and pending lists them: the
SAE chain is still sized for the schematic decoder, the model's split lies
1 to 30% below the march, the model treats frozen mismatch as drawn again on
every read, and the self-test bench passes four kinds of broken controller.
doc/datasheet.rst is the datasheet of the macro and its controller.
doc/design_review.rst keeps the review of the plan and of the earlier
releases with the test or run that covers each finding, the runs made
outside CI at the corner crossings, and the planted faults.
doc/failures.rst keeps the design, DRC, LVS and flow failures met so far.
