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
9b61902 with an empty HOME, which ran `signoff run` on the five
configurations in signoff/. In the macro benches (march, power, leakage and
the model bench's macro read) the core, that is the drawn decoder abutted to
the drawn 16x16 array, is simulated from its extraction. The control, its
wiring to the core and the kit cells outside the core are simulated from
their schematics and SPICE, so signoff labels every macro figure "on the
schematic", because not every cell is drawn. The cells.spice of the tt
march run was read in this run. It holds "linetag_core, extracted by Magic"
as one flat subcircuit with 2,587 transistors (the decoder's kit cells
flattened into it) and 10,941 capacitors, followed by the kit cells of the
control and the schematics of linetag_wce_driver and linetag_sae_delay. The
cells.spice of the model run at fs_hot holds the same core for the macro
read, the extracted decoder alone (251 transistors, 791 capacitors) for the
control deck, the extracted column (551 capacitors) for the column, sense
and mismatch decks, and the extracted array (10,131 capacitors), which no
deck of the model instantiates because the core is extracted flat. The
column, threshold and tail benches simulate the extracted column alone, and
the decoder bench the extracted decoder with a lumped array load.

Each cell of the table below gives the figure of release 0.5 part 1 first
(extracted array with the repaired sense amplifier, CI run of commit
6163fe2) and this release's figure second (extracted core with the re-sized
SAE chain, this run). A dash marks a row that part 1 did not have.

| Row | Limit | tt | ss_cold | ff_hot | sf_hot | fs_hot |
|---|---|---|---|---|---|---|
| March bit errors | 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| Wordline pulses per enabled access (min, max) | 1, 1 | 1, 1 / 1, 1 | 1, 1 / 1, 1 | 1, 1 / 1, 1 | 1, 1 / 1, 1 | 1, 1 / 1, 1 |
| Read access, CLK pin to Q (ns) | 4.0 max | 1.335 / 1.436 | 2.012 / 2.173 | 1.049 / 1.142 | 1.620 / 1.737 | 1.670 / 1.787 |
| Bitline split at SAE (mV) | 100 min | 397 / 311 | 395 / 156 | 409 / 396 | 384 / 262 | 243 / 161 |
| Wordline at 50% ahead of SAE at 50%, least (ps) | printed | - / 129 | - / 163 | - / 102 | - / 128 | - / 141 |
| WCE rise ahead of BDT fall (ps) | 150 min | 1032 / 1033 | 1013 / 1014 | 1039 / 1036 | 1021 / 1022 | 1078 / 1078 |
| BDT fall ahead of the wordline rise (ps) | 100 min | 331 / 449 | 500 / 730 | 278 / 359 | 411 / 569 | 384 / 529 |
| Wordline low ahead of the BDT rise (ps) | 0 min | - / 405 | - / 758 | - / 285 | - / 517 | - / 417 |
| Sense threshold, signed split at which Q flips (mV) | -30 to 30 | 7.71 / 7.71 | 7.71 / 7.71 | 8.30 / 8.30 | 7.13 / 7.13 | 7.13 / 7.13 |
| Losing output gate at 30 mV of split (% of VDD) | 25 max | 10.67 / 10.67 | 10.35 / 10.35 | 10.94 / 10.94 | 11.26 / 11.26 | 9.81 / 9.81 |
| Tail on after isolation off, rising SAE (ps) | 0 min | 108 / 108 | 197 / 197 | 63 / 63 | 133 / 133 | 132 / 132 |
| Tail off before isolation on, falling SAE (ps) | 0 min | 194 / 194 | 366 / 366 | 119 / 119 | 245 / 245 | 215 / 215 |
| Tail enable or isolation gate high 1 ns after SAE falls | 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| Model against transistors, access (%) | 15 max | 1.00 / 0.84 | 0.19 / 0.39 | 1.19 / 0.08 | 0.54 / 0.09 | 0.24 / 0.47 |
| Read SNM, worst of 20 samples (mV), schematic | 100 min | 356 / 356 | 367 / 367 | 313 / 313 | 249 / 249 | 369 / 369 |
| Column bench errors, extracted column | 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |

The threshold, losing-gate, tail and SNM rows run on the extracted column or
the schematic cells, which this release did not change, and read the same
as in part 1. The access stretch row of 3.0 ns reads the same figure as the
access row and is met at every corner. The rows below are set at one or two
corners, or come from the other configurations.

| Row | Limit | Part 1 | This run | Corner |
|---|---|---|---|---|
| Sense amplifier offset sigma, 30 samples, schematic | 12 mV max | 7.78 mV | 7.78 mV | tt |
| Sense amplifier offset sigma, 30 samples, schematic (own row) | 12 mV max | 7.12 and 7.88 mV | 7.12 and 7.88 mV | ss_cold, fs_hot |
| Average supply current, writes and reads alternating | 0.9 mA max | 0.608 mA | 0.637 mA | tt |
| Standby leakage (stretch) | 2 uA max | 7.78 uA, missed | 7.78 uA, missed | ff_hot |
| Array bench errors, extracted array alone (own row) | 0 | 0, 0, 0 | 0, 0, 0 | tt, ss_cold, ff_hot |
| Decoder bench wrong rows, extracted decoder (own row) | 0 | - | 0, 0, 0 | tt, ss_cold, ff_hot |
| Core bench errors, extracted core (own row) | 0 | - | 0, 0, 0 | tt, ss_cold, ff_hot |
| Core area (own row) | 7,000 um2 max | - | 6,724.1 um2 | |
| Self-test bench, wrong verdicts in 36 cases | 0 | 0 | 0 | Icarus |
| Self-test reset test, unknown outputs | 0 | 0 | 0 | Icarus |
| Controller setup slack at 125 MHz, worst of both corners | 0 ns min | 0.761 ns | 0.761 ns | ss_n40C_1v60 |
| Controller hold slack, worst of both corners | 0 ns min | 0.122 ns | 0.122 ns | ff_n40C_1v95 |
| Controller routing, DRC, antenna and electrical violations | 0 | 0 | 0 | |

The decoder's rows in the macro's configuration, which simulate the
extracted decoder with a lumped array load, hold at every corner: no wrong
row or stray edge, DEN 430.7 ps after predecode at ss_cold, BDT 270.8 ps
ahead of the wordline and the wordline low 289.8 ps ahead of the BDT rise at
ff_hot, and every wordline low 0.79 ns before the CLK fall at ss_cold (DEN
848 ps after predecode and the wordline low 1.46 ns before the CLK fall on
the schematic decoder of part 1). The decoder's, the core's and the
array's own rows are met with the control's linetag_wce_driver and
linetag_sae_delay on their schematics, so signoff fails each as "no layout
yet" beside its met schematic item, and each stands in signoff/pending and
reads SIGNOFF OPEN in its configuration.

Every binding row and every own row is met. The SAE chain now has three
linetag_sae_delay stages, each loaded with 80% of an inv_2's gate, and the
least split is 155.8 mV at ss_cold and 161.0 mV at fs_hot, against the
design target of about 150 mV (243 mV at fs_hot and 395 mV at ss_cold in
part 1). At ss_cold the latest wordline leads SAE by 163 ps. The BDT fall
leads the wordline by 359 to 730 ps, and the wordline is low 285 to 758 ps
before BDT rises. The sense threshold lies at +7.1 to +8.3 mV at every
corner. With six times the largest offset sigma (7.88 mV, fs_hot) it comes
to 56 mV, so the least split is 2.8 times what the sense amplifier needs.

### 2.1 Where the access goes

The march splits its slowest read into the CLK rise at the pin to the BDT
fall, the BDT fall to the wordline at 50%, the wordline to SAE, and SAE to
the last Q transition (linetag/march.py, from the march's own edges). The
table gives part 1 (CI run of 6163fe2) and this run at each corner.

| Corner | CLK to BDT (ns) | BDT to wordline (ns) | Wordline to SAE (ns) | SAE to Q (ns) | Access (ns) |
|---|---|---|---|---|---|
| tt, part 1 | 0.342 | 0.341 | 0.150 | 0.502 | 1.335 |
| tt | 0.343 | 0.458 | 0.129 | 0.506 | 1.436 |
| ss_cold, part 1 | 0.511 | 0.503 | 0.274 | 0.724 | 2.012 |
| ss_cold | 0.512 | 0.744 | 0.190 | 0.727 | 2.173 |
| ff_hot, part 1 | 0.282 | 0.283 | 0.103 | 0.382 | 1.049 |
| ff_hot | 0.283 | 0.364 | 0.102 | 0.394 | 1.142 |
| sf_hot, part 1 | 0.410 | 0.422 | 0.168 | 0.620 | 1.620 |
| sf_hot | 0.412 | 0.583 | 0.128 | 0.614 | 1.737 |
| fs_hot, part 1 | 0.443 | 0.396 | 0.180 | 0.651 | 1.670 |
| fs_hot | 0.444 | 0.545 | 0.141 | 0.658 | 1.787 |

The drawn decoder moved the wordline 0.08 to 0.24 ns later after the BDT
fall, because DEN, the predecode lines and doneb carry two to five times
the wire that the schematic estimated (section 3.1), and the SAE chain's
third stage put SAE back behind it. The access grew by 0.09 to 0.16 ns and
is 2.173 ns at ss_cold, against the aim of 1.8 ns for this release, which
is not met and stands in signoff/pending (access_aim_ss_cold). The front
end cannot start the wordline sooner, because the predecode settles
0.444 ns after the clock edge at ss_cold with the address at the setup
limit and DEN must follow it by 300 ps (430.7 ps in the decoder bench), and
SAE to Q, 0.727 ns at ss_cold against an aim of 0.5 ns
(signoff/pending, sense_q_aim), did not move, because the chain still ends
in the same inv_16 into 16 columns.

### 2.2 The model

The model bench gives the figures below, against the slowest timed edge and
the least split of its own short read of the extracted core. The datasheet
(doc/datasheet.rst, section 11) gives the model's equations. Each cell
gives the model of release 0.5 first (CI run of 9b61902) and the repaired
model of release 0.6 second (CI run of 8576ffa, whose macro benches gave
the same figures as that of 9b61902 in every row of section 2 but the
model's).

| Figure | tt | ss_cold | ff_hot | sf_hot | fs_hot |
|---|---|---|---|---|---|
| Model access (ns) | 1.422 / 1.418 | 2.176 / 2.169 | 1.140 / 1.131 | 1.732 / 1.724 | 1.791 / 1.777 |
| Extracted short read, slowest edge (ns) | 1.434 / 1.434 | 2.167 / 2.167 | 1.139 / 1.139 | 1.734 / 1.734 | 1.782 / 1.782 |
| Model split at SAE (mV) | 262 / 324 | 139 / 183 | 284 / 365 | 202 / 272 | 150 / 174 |
| Extracted short read, split at SAE (mV) | 323 / 323 | 181 / 181 | 398 / 398 | 274 / 274 | 174 / 174 |
| Split error (%), row model_split_agreement, 15 max | - / 0.41 | - / 1.30 | - / 8.26 | - / 0.68 | - / 0.19 |
| Split needed, offset mean plus 6.0 sigma (mV) | - / 37.9 | - / 46.8 | - / 39.5 | - / 37.2 | - / 37.0 |
| Offset sigma of 16 draws (mV), extracted sense amplifier | 4.77 / 4.77 | 6.59 / 6.59 | 4.93 / 4.93 | 4.81 / 4.81 | 4.74 / 4.74 |
| Macro yield at the 95% upper bound of sigma (%) | - / 100.000000 | - / 99.999957 | - / 100.000000 | - / 100.000000 | - / 99.999943 |
| Sense amplifier input noise, .noise estimate (uV) | - / 633 | - / 553 | - / 693 | - / 691 | - / 684 |

The repaired model starts each bitline at the level that the column run
shows at the wordline rise, and adds the coupling of the wordline, SAE, the
done line and the neighbouring bitlines with capacitances read from the
core's extraction. Mismatch is frozen in a die, so the model gives the
yield of a bit, a word and the 256-bit macro from its 16 draws at the
chi-squared 95% upper bound of sigma, and a per-read failure rate from the
sense amplifier's noise, which is an estimate (doc/datasheet.rst, section
11). A weak cell (`make model-perturb`, every access device drawn 0.6 um
long) moves the model's split and the macro's alike (-244.4 and -255.1 mV
at tt, 4.2% apart) but not its access (+59.3 against +14.3 ps), which
stands in signoff/pending (model_weak_cell_access). The plot below is one
read of the tt march of the CI run of 9b61902 (extracted core, written by
`python3 -m linetag.plot_read build/signoff/linetag/spec/march/tt/march.raw
doc/plots/read_cycle_tt.png`, or by `make plots` with the datasheet's other
plots).

![Read of row 1 at tt](doc/plots/read_cycle_tt.png)

### 2.3 Bitline swing and supply

Every read still discharges one bitline of each column nearly to ground,
because the wordline stays high for 0.93 ns at tt (1.48 ns at ss_cold,
1.12 ns at fs_hot) and the bitline swings 1.83 V on average. The repaired
sense amplifier isolates the bitlines as SAE rises, so the swing after
that is of no use to it. It needs a split of about 56 mV (threshold and six
offset sigma, above), and the least it gets is 243 mV at fs_hot. A wordline ended soon after SAE would
leave the bitline swing below, read from the tt, ss_cold and fs_hot marches
of the CI run of 0b2d20c (extracted array; its marches gave the same figures
as this run's) at the instant after the SAE rise, on average over their 32
reads (a scratch reading of the march's waveforms, not a simulation with a
shorter wordline).

| Wordline ended after SAE by | tt | ss_cold | fs_hot |
|---|---|---|---|
| 100 ps | 0.93 V | 0.77 V | 0.50 V |
| 150 ps | 1.23 V | 0.97 V | 0.67 V |
| 200 ps | 1.48 V | 1.16 V | 0.85 V |
| Full read (now) | 1.83 V | 1.65 V | 1.64 V |

The precharge takes 0.142 mA of the supply at tt (section 2.4). Half the
cycles of the supply bench are writes, whose bitline swings fully either
way, so with the swing of reads scaled to 0.67 of today's (150 ps after
SAE) the precharge would take about 0.118 mA, and 0.107 mA at 100 ps, an
estimate that takes the restore charge as proportional to the swing. No
wordline timing is changed in this release.

### 2.4 Supply current by block

`make power-split` runs benches/power_split.sp at tt, outside CI. It wires
the macro from its blocks as spice/linetag.spice does, with each block on a
supply of its own and each column split onto four supplies. The leaf cells
are the schematics, and the wires that cross a column (bitlines, wordlines,
BDT, WCE and SAE) carry the capacitance of the extracted array as lumped
loads. The figures below are from that run on commit 0b2d20c (4.7 minutes
alone), beside release 0.4's run on commit 9d5bc9c.

| Block | Release 0.4 (mA) | Now (mA) | Share now |
|---|---|---|---|
| Control and clock (input latches, clock buffer, BDT, WCE and SAE drivers) | 0.198 | 0.195 | 37% |
| Precharge and bit select (restores the bitlines after every access) | 0.139 | 0.142 | 27% |
| Sense amplifiers and Q with its load | 0.064 | 0.114 | 22% |
| Row decoder and wordlines | 0.062 | 0.062 | 12% |
| Write drivers | 0.010 | 0.010 | 2% |
| Cells | 0.004 | 0.004 | 1% |
| Sum | 0.477 | 0.528 | |

The sum is 0.528 mA against the 0.608 mA of the extracted macro, because
the split lumps only the wires that cross the blocks and leaves out the
wiring inside the cells and the sense amplifiers. The repaired sense
amplifiers take 0.050 mA more than release 0.4's: each has an isolation
NOR, an enable NAND and their inverters, two split detectors and an output
latch that switch on every read. The supply goal of 0.40 mA lies 0.21 mA
below the extracted figure. The control and its clock take the largest
share, and the clock buffer (clkbuf_16 into the estimated 60 fF of the
internal clock) and the 22 input latches toggle on every cycle, whether the
macro is accessed or not. The bitline restore is the second, and it scales
with the swing that a read leaves on the bitlines (section 2.3).

### 2.5 Interface

The datasheet's interface figures come from make targets outside CI, each
run once on the extracted core with the control from its schematic, inputs
driven through buf_2 and CLK through clkbuf_4, and each Q loaded with a
dfxtp_1 D pin and 10 fF unless the table sweeps it (doc/datasheet.rst,
sections 4, 6 and 7, which name each run's commit).

| Figure | ss_cold | ff_hot |
|---|---|---|
| Setup of A0 to A3, searched (ns) | 0.320 | 0.073 at most, search stopped |
| Hold of A0 to A3, searched (ns) | 0.114 | 0.069 |
| Setup and hold of EN, WE and D, searched (ns) | 0.099 at most | partly run |
| Least CLK high time (ns) | 3.765 | not run |
| CLK to Q, 5 fF to 50 fF on Q, inputs set up 1.0 ns (ns) | 2.099 to 2.312 | 1.108 to 1.218 |
| Input capacitance of CLK, other inputs (fF) | 6.2, 1.2 | 7.4, 1.4 |

At tt a read takes 10.67 pJ, a write 6.09 pJ and an idle clock cycle
0.76 pJ. The macro's standby current is 0.154, 0.100, 7.78, 0.292 and
2.96 uA at tt, ss_cold, ff_hot, sf_hot and fs_hot, and the 256 cells take
0.96 uA of the 7.78 uA at ff_hot. The benches keep their window of 1.0 ns
setup and 0.6 ns hold, which every searched figure lies inside. Each setup
is searched with the input held 0.6 ns and each hold with it set up 1.0 ns,
and the least setup and the least hold fail together at ss_cold (a
whole-macro run with the core and the control's kit cells extracted,
datasheet section 4). The searches of EN, WE and D judge function alone,
so every pin keeps the setup and hold of A0 to A3. No least CLK low time is
given, because a read straight after a read fails at ss_cold with a short
low phase in the same run, and CLK keeps its 50% duty. The ff_hot searches
that were not run stand in signoff/pending (sheet_ff_hot_searches).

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
SAE crosses the column on metal1 along the bottom edge of the sense
amplifier, where its isolation and enable gates sit, more than 8 um from BL
and BLB. The isolation gate strip is fed from metal2 risers at both side
edges, so it couples to BL and BLB alike. From the bottom, the sense
amplifier holds the isolation NOR, its inverter, the enable NAND and its
inverter, then the output NAND latch, the two split detectors drawn as
mirror images, the latch with its tail beside the NMOS pair, and the
isolation pair. The latch pairs are two identical devices of the same
orientation with dummy poly at both ends, and sense and sense_b are wired
alike. A dead riser and a VDD stub mirror the live enable riser and a latch
source column, so that BL and BLB see the same metal.

The array abuts 16 columns at the 4.80 um pitch, odd columns mirrored so that
neighbours meet edge to like edge. Its ports carry the names of
spice/linetag_array.spice: dl0 to dl15 and q0 to q15 at the bottom edge, at
each column's own DIN and Q, which the script reads from the column's
labels, and the wordlines, BDT, WCE and SAE at the left edge. Two metal3
straps above the columns join the VDD and VSS tracks through via2.

In the CI run of commit 6163fe2, signoff/linetag_column.toml (kind analog)
gives SIGNOFF PASS, and signoff/linetag_array.toml gives SIGNOFF OPEN, its
one open item being array_function, whose bench drives WCE through the
undrawn linetag_wce_driver (section 2). Every leaf,
the column and the array have no violation in Magic's full rules and the
kit's KLayout deck. The sense amplifier matches its schematic with 35
devices, the column matches its SPICE (146 transistors, 23 ports), and the
array matches spice/linetag_array.spice (2,336 transistors, 53 ports). The
column bench gives no error on the extracted column at tt, ss_cold and
ff_hot, and the array bench writes 0x5555 and 0xAAAA into two rows of the
extracted array and reads both back with no error at the same corners. The
tail rows moved to signoff/linetag.toml, so that they run at all five
corners (section 2). Their thresholds are the models' vth at the corner,
read from a reference device of the tail's and the isolation pair's size
with 50 mV across it. The sizes are given below.

| Cell | Release 0.4 (um) | Width x height (um) | Area (um2) |
|---|---|---|---|
| linetag_bitcell | 4.80 x 1.875 | 4.80 x 1.875 | 9.00 |
| linetag_precharge | 4.80 x 6.70 | 4.80 x 6.70 | 32.16 |
| linetag_write_driver | 4.80 x 5.65 | 4.80 x 5.65 | 27.12 |
| linetag_sense_amp | 4.80 x 20.26 | 4.80 x 27.85 | 133.68 |
| linetag_column | 4.80 x 65.41 | 4.80 x 73.00 | 350.40 |
| linetag_array | 76.80 x 67.31 | 76.80 x 74.90 | 5,752.3 |

The extracted wiring capacitance is given below (capacitance only, `signoff
extract` on the column and array of commit 54b065d for release 0.4, and of
commit 0b2d20c now). Junction and gate capacitance are in the device models
and come on top. An array figure of a line that crosses the array is its
whole wiring, with its sixteenth in parentheses.

| Net | Column, 0.4 (fF) | Column, now (fF) | Array, now (fF) |
|---|---|---|---|
| BL | 10.04 | 9.974 | 9.998 (column 0), 10.322 (column 7) |
| BLB | 9.92 | 9.718 | 10.068 (columns 0 and 7) |
| sense, sense_b | | 3.557, 3.553 | |
| SAE to BL, BLB | 0.0505, 0.0513 | none, none | |
| Isolation gate to BL, BLB | | 0.0634, 0.0634 | |
| Tail enable to BL, BLB | | 0.0048, 0.0050 | |
| Wordline (wl5) | 1.42 | 1.42 | 21.76 (1.36) |
| BDT | 1.57 | 1.57 | 24.76 (1.55) |
| WCE | 1.32 | 1.32 | 20.74 (1.30) |
| SAE | 4.66 | 2.38 | 37.18 (2.32) |
| DIN | 4.71 | 5.74 | |
| Whole cell | 113.4 | 130.7 | 2,041.3 |

In the column alone BL and BLB differ by 2.6%. The new sense amplifier is
balanced by itself (0.366 and 0.367 fF on its own BL and BLB stubs), and
the rest of the column carries about 0.25 fF more on BL, mostly to VSS,
which the longer BLB strap of the old amplifier happened to cancel. sense
and sense_b differ by 0.1%. In the array a bitline that faces its
neighbour's like bitline across a shared edge gains 0.3 fF (column 7's BL
faces column 8's). SAE no longer runs near the bitlines, so Magic extracts no
coupling from it into either.

The plots below are the column turned a quarter, sense amplifier at the
left, and the array with its sense amplifiers at the bottom (`make
layout-plot`, which runs linetag/plot_layout.py with the kit's KLayout
Python in PYTHON_EXE).

![Column layout](doc/plots/column_layout.png)

![Array layout](doc/plots/array_layout.png)

### 3.1 Decoder and core

The decoder is drawn by layout/linetag_rowdec.tcl from two leaf scripts. The
rowgate (layout/linetag_rowgate.tcl) holds the footed domino gate, its
keeper, its self-reset and the wordline driver in one row pitch of 1.875 um,
12.90 um wide, and odd rows are mirrored like the cells. The eight predecode
lines run up the stack on metal2 tracks at the gate's inputs, and DEN, VDD,
VSS and doneb on metal2 stripes, so each row lands its two predecode inputs
on its own tracks. The done line (layout/linetag_done.tcl) sits below row 0.
Below it four rows of the kit's own sky130_fd_sc_hd layouts, placed by the
script with their taps, hold the predecode NORs and address inverters, the
done latch, the enable NAND and the DEN chain, and a few metal1 bars and
metal2 tracks join them to the stack. layout/linetag_core.tcl abuts the
decoder to the array's left edge with each wordline driver on its row's
wordline, bridges the foot's nwell to the array's periphery well, and labels
the core's ports with the names of spice/linetag_core.spice.

In the CI runs of commits 806909d and 9b61902 both configurations give zero DRC errors in
Magic's full rules and the kit's KLayout deck and an LVS match, and each
reads SIGNOFF OPEN only because its bench drives the block through the
undrawn linetag_wce_driver and linetag_sae_delay (section 7). The rowgate
matches its schematic with 15 devices, the done line with 8, the decoder
spice/linetag_rowdec.spice with 222 and the core spice/linetag_core.spice
with 2,593. The sizes are given below.

| Cell | Width x height (um) | Area (um2) |
|---|---|---|
| linetag_rowgate | 12.90 x 1.875 | 24.19 |
| linetag_done | 12.90 x 2.00 | 25.80 |
| linetag_rowdec | 12.975 x 47.22 | 612.68 |
| linetag_core | 89.775 x 74.90 | 6,724.1 |

The core's own row core_area holds it under 7,000 um2. Of its 6,724.1 um2
the array takes 5,752.3 and the decoder 612.7. The other 359 um2 is the
strip beside the array's sense amplifiers and write drivers, below the
decoder's foot, which the control is to use when it is drawn.

The decoder's extracted wiring (capacitance only, same run) is far above the
schematic's estimates, which left its SPICE when it was drawn (an ideal
capacitor fails LVS). Each wordline carries 2.1 fF in the decoder and about
24 fF in the core, with the array's 21.8 fF.

| Net | Schematic estimate (fF) | Extracted (fF) |
|---|---|---|
| DEN | 6 | 26.8 |
| Predecode pa0 to pa3, pb0 to pb3 | 5 | 11.0 to 14.6 |
| doneb | none | 8.4 |
| bdone | none | 3.6 |

The decoder bench of the decoder's own configuration simulates the extracted
decoder with the control from its schematic and a lumped array load, each
value from `make array-load` (wordline 34.3 fF, BDT 104.5 fF, WCE 52.8 fF
and SAE 114.7 fF at tt, charge over swing on the extracted array). The
core bench (signoff/linetag_core.toml) writes 0x5555 and 0xAAAA into words
0 and 1 of the extracted core through the decoder and reads both back, with
no error at tt, ss_cold and ff_hot in the same run. The plot below is the
core, decoder at the left (`make layout-plot`).

![Core layout](doc/plots/core_layout.png)

Five faults are planted in copies by signoff, and each was caught in the CI
run of commit 6163fe2. A write-driver script whose DIN strap runs across the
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
keep the symbol's default size has an offset sigma of 36.4 mV at tt,
which row sense_offset catches (tests/faults/sense_latch_default_size.patch,
made again for the repaired amplifier). A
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
Q delay is the datasheet's greatest access of 4.0 ns. The model can stick a
bit, stop one of its transitions, couple two bits, alias, double or drop a
decoded word, and flip or blank a single read,
and the bench expects the word and bit of each first failure, the cycle
count at done and a pass that stays put after it. flow/run_flow.py takes
the controller through the stock OpenROAD flow for sky130_fd_sc_hd and then
runs the same bench on the routed netlist with the kit's functional cell
models. After routing it has 433 standard cells (fill, decap and
taps left out) in 4,243 um2, on a die of 96.1 x 96.1 um (CI run of commit
4b108c7, the same in that of 9d5bc9c). The datasheet, section 9, describes it.

## 5. Running it

Two commands do all of the set-up, from a clone with nothing beside it:

| Command | What it does |
|---|---|
| `make sim` | Netlists the schematics, draws the column, the array, the decoder and the core, makes the Python venv and runs the march at tt, printing its figures |
| `make test` | Runs pytest, then `signoff run` on every configuration in signoff/ |

CI runs `.ci/run`, which checks the tools and calls `make test`. The targets
below are not part of CI.

| Target | What it does |
|---|---|
| `make model` | Runs the model bench at tt |
| `make bist` | Runs the controller's Icarus benches |
| `make flow` | Takes the controller through the OpenROAD flow |
| `make model-perturb` | Runs the model bench at tt, then again with every access device drawn 0.6 um long, and prints both shifts |
| `make datasheet-runs` | Runs the datasheet's searches and sweeps: `sheet-timing` (setup, hold and clock phases), `sheet-clock-q` (CLK-to-Q against Q load), `sheet-pins` (input capacitance), `sheet-energy` (energy per cycle), `sheet-standby` (standby and leakage split at five corners) and `column-rc` (one resistance-aware extraction of the column) |
| `make plots RUN=...` | Draws the datasheet plots in doc/plots from a whole signoff run (default build/signoff/linetag/spec) |
| `make layout-plot` | Draws the layout plots of the column, the array and the core |
| `make array-load` | Runs the array-load bench at tt, which gives the decoder bench's lumped loads |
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

Each whole run below is `.ci/run` on a clean clone with an empty HOME on
this kind of machine (8 cores, 24 GB), timed by /usr/bin/time, with the
wall and CPU time of each configuration as `make signoff` prints them. CPU
is user plus system time.

| Run | Jobs | linetag.toml | linetag_array.toml | linetag_column.toml | linetag_core.toml | linetag_rowdec.toml | Whole run | Largest resident set |
|---|---|---|---|---|---|---|---|---|
| Release 0.4, commit 9d5bc9c | 7 | not recorded | not recorded | not recorded | - | - | 26.4 min, 161.5 CPU-min | 2.7 GB |
| Release 0.4, commit 07cf3c1, another machine of this kind | 7 | not recorded | not run | not run | - | - | 59.7 min, 377 CPU-min, failed at the model bench's time-out | not recorded |
| Commit 0b2d20c | 6 | 36.1 min, 206.3 CPU-min | 3.4 min, 9.5 CPU-min | not run | - | - | 40.0 min, 216.5 CPU-min, failed at the array's row | 2.7 GB |
| Commit 6163fe2 | 4 | 59.9 min, 226.7 CPU-min | 3.2 min, 8.9 CPU-min | 0.5 min, 1.6 CPU-min | - | - | 64.3 min, 237.8 CPU-min | 2.7 GB |
| Commit 65fb2c5 | 6 | 32.5 min, 185.7 CPU-min | 2.8 min, 8.1 CPU-min | 0.6 min, 1.6 CPU-min | - | - | 36.5 min, 196.1 CPU-min | 2.7 GB |
| Commit 806909d, extracted core | 6 | 32.5 min, 186.3 CPU-min | 2.6 min, 7.5 CPU-min | 0.4 min, 1.1 CPU-min | 2.1 min, 6.1 CPU-min | 1.3 min, 3.6 CPU-min | 39.4 min, 205.3 CPU-min | 2.8 GB |
| Commit 9b61902, other runs beside it | 2 | 92.8 min, 181.3 CPU-min | 4.2 min, 6.5 CPU-min | 0.6 min, 0.9 CPU-min | 3.4 min, 5.2 CPU-min | 1.7 min, 2.6 CPU-min | 103.2 min, 197.1 CPU-min | 2.8 GB |
| Commit 8576ffa, release 0.6 | 6 | 32.8 min, 179.4 CPU-min | 2.6 min, 7.4 CPU-min | 0.4 min, 1.1 CPU-min | 2.1 min, 6.0 CPU-min | 0.9 min, 2.4 CPU-min | 39.2 min, 196.9 CPU-min | 2.8 GB |

In the run of 0b2d20c a supply-split run of 4.7 minutes went beside the
first minutes of CI, and the array's configuration failed (doc/failures.rst,
note 29), so the column's did not run. The run of 65fb2c5 took 36.5 minutes
and 196.1 CPU-minutes. The run of 806909d, the first with the extracted core
in the macro benches and the decoder's and core's configurations, took 39.4
minutes and 205.3 CPU-minutes, 2.6% over the 200 allowed, and gave SIGNOFF
PASS for the macro and the column and OPEN for the array, the core and the
decoder. The run of 9b61902 started while other simulations held most of
the memory, so the Makefile chose two jobs, and it ran as on a 2-core
machine: 103.2 minutes and 197.1 CPU-minutes, within the 120 minutes
allowed on 2 cores, with the same verdicts. The run of 8576ffa, which adds
the repaired model and self-test bench, the routed-netlist bench and four
planted faults, took 39.2 minutes and 196.9 CPU-minutes on 8 cores, within
the 200 allowed, and gave the same verdicts. On 2 cores it would take about
100 minutes, as the run of 9b61902 did with 197.1 CPU-minutes. No run met
the aim of 30 minutes, and the CPU time stays open in signoff/pending
(ci_cpu_budget), because three of the last five runs with four or six jobs exceeded
it.
The same benches took longer in the run of 6163fe2 with four jobs than in
the others with six (each march 25 to 28 minutes against 22 to 24 and 20 to
22), so four jobs saved no CPU time here, and the jobs are held to six. The
CPU time of one deck varies from run to run on this kind of machine: one
threshold deck took 98 s alone at one hour and 88 s at another, and 142 to
195 s with five more runs beside it (scratch runs).

The longest run of each bench side by side is given below, from the file
times of the run folders, with its limit in its configuration, which is at
least three times the longest.

| Bench | 0b2d20c, 6 jobs (min) | 6163fe2, 4 jobs (min) | 65fb2c5, 6 jobs (min) | 9b61902, 2 jobs (min) | 8576ffa, 6 jobs (min) | Limit (min) |
|---|---|---|---|---|---|---|
| march | 24.4 | 27.5 | 22.3 | 23.0 | 21.7 | 90 |
| power | 5.9 | 7.9 | 5.6 | 6.8 | 5.8 | 30 |
| model | 7.7 | 7.5 | 6.5 | 6.2 | 6.4 | 30 |
| leakage | 4.7 | 5.7 | 4.3 | 4.5 | 4.4 | 20 |
| threshold | 3.3 | 3.4 | 2.2 | 2.5 | 2.4 | 30 |
| flow | 1.8 | 2.1 | 1.7 | 1.5 | 1.5 | 15 |
| decoder | 0.9 | 0.7 | 0.8 | 0.9 | 0.9 | 30 |
| sense_tail | 0.8 | 0.6 | 0.5 | 0.5 | 0.5 | 30 |
| column | 0.4 | 0.4 | 0.4 | 0.3 | 0.3 | 30 |
| offset, one sample | 0.2 | 0.2 | 0.2 | 0.1 | 0.1 | 30 |
| core (linetag_core.toml) | - | - | - | 1.7 | 1.9 | 10 |

On a machine 2.5 times slower a march would take about 69 minutes, within
its 90. A machine with 2 cores runs two jobs. With two more beside it, a
march took 20.6 minutes of CPU (below), and a model run took about 5 alone
in release 0.4, so the whole run needs an estimated 175 CPU-minutes there, about 90 to 100 minutes of wall time on two
cores, within the 120 allowed. No run on 2 cores has been made.

The march writes and reads the checkerboard and its inverse, the reads
after a write and the EN-low cycles, in 68 cycles instead of 74: its reads
after a write fold into the read phases and its idle cycles are gone, and no
row loses a corner, pattern or cycle type. Its maximum step stays at 50 ps:
against 50 ps, a step of 100 ps moved the access by +1.4% and the split by
-39 mV, and one of 200 ps by +2.1% and -38 mV (signoff sim at tt on the
extracted array of commit daa94e9), beyond the 1% and 5 mV that a larger
step may move them. Three marches run at once at tt on this machine (signoff sim, scratch runs
beside no other work) took 1,305 s of CPU for release 0.4's march of 74
cycles (commit 07cf3c1), 1,206 s for the same circuit with the march of 68
cycles (commit daa94e9), 8% less with the same access of 1.518 ns, and
1,234 s for this release's (commit 6163fe2), 5% less than release 0.4's
with the repaired sense amplifier's 96 more transistors. Each held 2.7 GB. Reading the netlist takes about 2 minutes of
each macro run, because each kit transistor brings its own copy of the
kit's binned models (the model bench's short read of 7 cycles takes about
4 minutes against the march's 23 for 68). KLU gave the same waveforms as
the default solver to 5 pV over the first 120 ns of the extracted march in
release 0.2 and took 27% less time once the netlist was read, so the macro
benches use it. The jobs are the lesser of the cores, the available memory
in 3 GB parts and six, so that the runs at once fit in 20 GB.

## 7. Open items

signoff/pending lists what is not met or not built. Every binding row and
every own row of the specification is met on the extracted core; the
array's, the decoder's and the core's own rows are met with the control's
WCE driver and SAE delay stages on their schematics. The standby leakage
misses its stretch goal (7.78 uA at ff_hot against 2 uA), because the
repaired sense amplifier leaks 395 nA in standby. The access at ss_cold is
2.173 ns against the aim of 1.8 ns, and SAE to Q there is
0.727 ns against the aim of 0.5 ns. The control is not drawn, and the march
has not been run at the flow's corners. The clean-clone CI run takes more
than its 200 CPU-minutes on 8 cores (section 6). The model's access does not
track a weak cell, the datasheet's searches at ff_hot are not complete, and
the locked text of the two slack rows names one corner each, while their
figures are the worst of both corners.
doc/datasheet.rst is the datasheet of the macro and its controller.
doc/design_review.rst keeps the review of the plan and of the earlier
releases with the test or run that covers each finding, the runs made
outside CI at the corner crossings, and the planted faults.
doc/failures.rst keeps the design, DRC, LVS and flow failures met so far.
