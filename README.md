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
4b108c7, which ran `signoff run` at the five locked corners with the
extracted column in all 16 columns of every macro bench (march, power,
leakage and the model bench's macro read) and in the column bench. Every
figure of the march, power, leakage, column, snm, offset and decoder benches
equals that of the earlier CI runs of commits 66b4c7a and 1d7f2dc, row for
row. The control, decoder and kit cells are simulated from their schematics
and SPICE, and signoff labels every such figure "on the schematic" because
not every cell is drawn. The cells.spice of each march, power, leakage and
column run was read in the CI run of 66b4c7a and holds the extracted column
("extracted by Magic", 545 capacitors). Beside each extracted figure stands
the schematic figure of release 0.1, from the CI run of commit 3a860cc, with
estimated wire loads. Model figures are marked as such. The first table
gives the rows that hold at every corner.

| Row | Limit | tt sch | tt ext | ss_cold sch | ss_cold ext | ff_hot sch | ff_hot ext | sf_hot sch | sf_hot ext | fs_hot sch | fs_hot ext |
|---|---|---|---|---|---|---|---|---|---|---|---|
| March bit errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| Wordline pulses per enabled access (min, max) | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 |
| Read access, CLK pin to Q (ns) | 4.0 max | 1.254 | 1.332 | 1.944 | 2.103 | 0.995 | 1.047 | 1.499 | 1.611 | 1.543 | 1.653 |
| Bitline split at SAE (mV) | 100 min | 1213 | 585 | 1265 | 653 | 1319 | 663 | 1232 | 617 | 750 | 347 |
| WCE rise ahead of BDT fall (ps) | 150 min | 1015 | 1030 | 978 | 1013 | 1026 | 1040 | 993 | 1020 | 1061 | 1078 |
| BDT fall ahead of the wordline rise (ps) | 0 min | | 330 | | 505 | | 282 | | 413 | | 385 |
| Column bench errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

The model bench (row model_agreement) gives the figures below at every
corner, against the slowest timed edge of its own short read of the
extracted macro. The datasheet (doc/datasheet.rst, section 11) gives the
model's equations and its other figures.

| Figure | Limit | tt | ss_cold | ff_hot | sf_hot | fs_hot |
|---|---|---|---|---|---|---|
| Model access (ns) | | 1.326 | 2.117 | 1.032 | 1.607 | 1.642 |
| Extracted short read, slowest edge (ns) | | 1.328 | 2.092 | 1.046 | 1.605 | 1.648 |
| Model against transistors (%) | 15 max | 0.16 | 1.19 | 1.35 | 0.13 | 0.33 |
| Model split at SAE (mV) | | 439 | 660 | 446 | 445 | 289 |
| Read margin (sigma), model | | 18.3 | 12.8 | 22.9 | 17.7 | 13.4 |

The march of release 0.1 compared 832 bits and timed 32 reads. The march of
this release reads rows straight after writes as well, and compared 992 bits
and timed 36 reads at every corner. The BDT row is new with the extracted
march. The rows below are judged on the schematic in both runs, because they
simulate the cell, the sense amplifier or the control and decoder alone. The
read SNM figures equal those of release 0.1. The decoder bench now has two
more DEN delay stages and the extracted wiring as its array load, and its
figures are from this run.

| Row | Limit | tt | ss_cold | ff_hot | sf_hot | fs_hot |
|---|---|---|---|---|---|---|
| Read SNM, worst of 20 samples (mV) | 100 min | 356 | 367 | 313 | 249 | 369 |
| Decoder bench wrong rows and stray edges | 0 | 0 | 0 | 0 | 0 | 0 |
| Decoder bench, BDT fall ahead of the wordline rise (ps) | 0 min | 231 | 359 | 186 | 289 | 279 |

The rows set at one or two corners are given below.

| Row | Limit | Release 0.1, schematic | This run | Corner |
|---|---|---|---|---|
| Sense amplifier offset sigma, 30 samples | 12 mV max | 6.84 mV | 6.85 mV (schematic) | tt |
| Sense amplifier offset sigma, 30 samples (own row) | 12 mV max | | 6.65 mV and 6.94 mV (schematic) | ss_cold, fs_hot |
| Average supply current, writes and reads alternating | 0.9 mA max | 0.482 mA | 0.515 mA (extracted) | tt |
| Standby leakage (stretch) | 2 uA max | 3.29 uA, missed | 3.26 uA, missed (extracted) | ff_hot |
| Read access (stretch) | 3.0 ns max | 1.944 ns | 2.103 ns (extracted) | ss_cold |
| Self-test bench, wrong verdicts in 36 cases | 0 | | 0 | Icarus |
| Self-test reset test, unknown outputs | 0 | | 0 | Icarus |
| Controller setup slack at 125 MHz | 0 ns min | | 0.761 ns | ss_n40C_1v60 |
| Controller hold slack | 0 ns min | | 0.122 ns | ff_n40C_1v95 |
| Controller routing, DRC, antenna and electrical violations | 0 | | 0 | |

Every binding row is met on the extracted column. The split fell by about
half and the access grew by up to 0.16 ns against release 0.1, for two
reasons. DEN now passes two more inverters, so the BDT fall leads the
wordline by at least 186 ps in the decoder bench and 282 ps in the march at
ff_hot (linetag failures, section 10), and the wordline rises later while SAE
does not. The extracted wordline also carries 1.4 fF of wire a column
against the 0.6 fF estimated. The smallest split, 347 mV at fs_hot, is still
3.5 times the limit.

The standby leakage misses its stretch goal. One cell takes 3.74 nA at
ff_hot (`make leakage-split`, schematic, bitlines held by the precharge), so the 256 cells take 0.96 uA and
the periphery the other 2.30 uA of the 3.26 uA (linetag failures, section 4).
The plot below is one read of the tt march of the CI run of commit 4b108c7
(extracted column, written by `python3 -m linetag.plot_read
build/signoff/linetag/spec/march/tt/march.raw doc/plots/read_cycle_tt.png`,
or by `make plots` with the datasheet's other plots).

![Read of row 1 at tt](doc/plots/read_cycle_tt.png)

## 3. Layout

One column is drawn in Magic by the scripts under layout/, which `make
layout` runs into build/layout. From the bottom, the column holds the sense
amplifier, the write driver, the precharge with the bit-select NOR and 16
cells, each block 4.80 um wide. BL, BLB, VDD and two VSS lines run through
every block on metal2, wordlines and the control lines cross it on metal1,
and the cells use li1 inside. A 1.40 um gap separates the sense amplifier
from the write driver and the precharge from the cells. The cells are
mirrored in pairs, so neighbours share the supply edge with its nwell and
supply metal. They share no diffusion contact, because the bitline edge keeps
half the spacing rules so that one cell passes DRC alone. The latch pairs of
the sense amplifier are two identical devices of the same orientation with
dummy poly at both ends, and sense and sense_b are wired alike (2.69 fF and
2.58 fF of extracted wiring in the column of commit 66b4c7a).

signoff/linetag_column.toml (kind analog) gives SIGNOFF PASS in the CI run of
commit 66b4c7a: every leaf and the column have no violation in Magic's full
rules and the kit's KLayout deck, the column matches its SPICE in netgen
(138 devices, 23 ports), and the column bench on the extracted column gives
no error at tt, ss_cold and ff_hot. The sizes are given below.

| Cell | Width x height (um) | Area (um2) |
|---|---|---|
| linetag_bitcell | 4.80 x 1.875 | 9.00 |
| linetag_precharge | 4.80 x 6.70 | 32.16 |
| linetag_write_driver | 4.80 x 5.65 | 27.12 |
| linetag_sense_amp | 4.80 x 17.55 | 84.24 |
| linetag_column | 4.80 x 62.70 | 300.96 |

The extracted wiring capacitance of one column is given below (`signoff
extract` on the column of commit 66b4c7a, capacitance only). Junction and gate capacitance are in the device
models and come on top.

| Net | Wiring (fF) | Estimate of release 0.1 (fF) |
|---|---|---|
| BL | 13.26 | 12 |
| BLB | 12.21 | 12 |
| Each wordline, per column | 1.38 to 1.42 | 0.6 |
| BDT | 1.57 | 4 |
| WCE | 1.32 | 4 |
| SAE | 3.87 | 4 |
| Whole column | 110.4 | |

The plot below is the column turned a quarter, sense amplifier at the left
(`make layout-plot`, which runs linetag/plot_layout.py with the kit's
KLayout Python in PYTHON_EXE).

![Column layout](doc/plots/column_layout.png)

Four faults are planted in copies by signoff, and each was caught in the CI
run of commit 4b108c7. A write-driver script that paints the bitline via
with rect instead of pair leaves the BLB write stack open, which LVS reports
(tests/faults/write_driver_missing_via.patch). A bitcell whose pull-downs are
drawn at the access width reads a worst SNM of 73 mV at sf_hot, which row
read_snm catches (tests/faults/bitcell_weak_pulldown.patch). The same patch
lowers the model bench's cell current at fs_hot from 78.7 uA to 56.0 uA and
its split from 289 mV to 216 mV (signoff sim runs without and with the
patch). A sense amplifier whose latch pull-downs keep the symbol's default
size has an offset sigma of 34.9 mV at tt, which row sense_offset catches
(tests/faults/sense_latch_default_size.patch). A controller whose first
descending element walks upward gives 36 wrong verdicts in the self-test
bench, which row bist_bench catches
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
Q delay is the read model's slowest access (2117 ps at ss_cold, model, the
same in the CI run of 4b108c7), and
flow/run_flow.py takes it through the stock OpenROAD flow for
sky130_fd_sc_hd. After routing it has 433 standard cells (fill, decap and
taps left out) in 4,243 um2, on a die of 96.1 x 96.1 um (CI run of commit
4b108c7). The datasheet, section 9, describes it.

## 5. Running it

Two commands do all of the set-up, from a clone with nothing beside it:

| Command | What it does |
|---|---|
| `make sim` | Netlists the schematics, draws the column, makes the Python venv and runs the march at tt, printing its figures |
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
| `make layout-plot` | Draws the layout plot |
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

The march is the longest bench. Run alone at tt on the extracted column with
the default solver (`signoff sim signoff/linetag.toml march --corner tt`,
50 ps maximum step), it took 35.3 minutes of wall time and 2,118 s of CPU,
with a peak of 2.6 GB, for 14,871 timepoints over 612 ns. The schematic march
of release 0.1 took 1,414 s for 580 ns. Reading the netlist takes about
4 minutes of each macro run, because each kit transistor brings its own
copy of 48 binned models. The KLU solver then gave the same waveforms to
5 pV over the first 120 ns and took 27% less time after reading, so the
macro benches use it. In the CI run the five marches ran side by side with
KLU and took 19.5 to 20.3 minutes each. The march bench limit is 70 minutes,
twice the run with the default solver. The offset search now alters two DC
sources instead of reloading the circuit for each step, which cut 30
samples at tt (schematic, `signoff sim`) from 920 s to 223 s of CPU with
every sample within one bisection step.

The model bench, run alone at tt on the files of commit 4b108c7 (`signoff
sim signoff/linetag.toml model --corner tt`), took 5.7 minutes of wall time and 341 s of CPU with a peak of
2.6 GB. About 150 s of that is the seven-cycle macro read and 146 s the 17
mismatch runs. Its bench limit is 13 minutes. The controller's Icarus
benches take about 4 s, and its OpenROAD flow about 1.6 minutes on 2 cores.

The whole CI run, `.ci/run` on a clean clone of commit 4b108c7 with an empty
HOME, took 27.3 minutes on 8 cores with `signoff run -j 7`, within the
30-minute aim, and used 10,271 s (171 minutes) of CPU, with a peak of 2.6 GB
for one process. In that run the five marches took 19.8 to 21.6 minutes
each, and the five model runs 5.8 to 6.1 minutes each, side by side. The
earlier CI runs of release 0.2, without the model, controller and flow
benches, took 19.1 to 23.7 minutes and 114 to 143 minutes of CPU. The jobs
are the lesser of the cores and the available memory in 3 GB parts. On a
machine with 2 cores the same run needs at least 86 minutes of CPU for each
core, an estimated 90 to 100 minutes of wall time, within the 120 allowed
but with little to spare. No run on 2 cores has been made.

## 7. Open items

signoff/pending lists what is not met. Every binding row of the
specification is met, and every part of it is built. The standby leakage
misses its stretch goal (3.26 uA at ff_hot against 2 uA), and the control
and decoder are not drawn. doc/datasheet.rst is the datasheet of the macro
and its controller. doc/design_review.rst keeps the review of the plan and of
the first macro with the test or run that covers each finding, the runs
made outside CI at the corner crossings, and the planted faults.
doc/failures.rst keeps the design, DRC, LVS and flow failures met so far.
