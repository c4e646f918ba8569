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
3a860cc, which ran `signoff run` at the five locked corners. Every figure is
from the schematic with estimated wire loads. No layout has been extracted
yet, and no figure comes from a model. The first table gives the rows that
hold at every corner.

| Row | Limit | tt | ss_cold | ff_hot | sf_hot | fs_hot |
|---|---|---|---|---|---|---|
| March bit errors (832 bits compared, 32 reads timed) | 0 | 0 | 0 | 0 | 0 | 0 |
| Wordline pulses per enabled access (min, max) | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 |
| Read access, CLK pin to Q (ns) | 4.0 max | 1.254 | 1.944 | 0.995 | 1.499 | 1.543 |
| Bitline split at SAE (mV) | 100 min | 1213 | 1265 | 1319 | 1232 | 750 |
| WCE rise ahead of BDT fall (ps) | 150 min | 1015 | 978 | 1026 | 993 | 1061 |
| Read SNM, worst of 20 samples (mV) | 100 min | 356 | 367 | 313 | 249 | 369 |
| Column bench errors | 0 | 0 | 0 | 0 | 0 | 0 |
| Decoder bench wrong rows and stray edges | 0 | 0 | 0 | 0 | 0 | 0 |

The rows set at one corner are given below.

| Row | Limit | Figure | Corner |
|---|---|---|---|
| Sense amplifier offset sigma, 30 samples | 12 mV max | 6.84 mV | tt |
| Average supply current, writes and reads alternating | 0.9 mA max | 0.482 mA | tt |
| Standby leakage (stretch) | 2 uA max | 3.29 uA, missed | ff_hot |
| Read access (stretch) | 3.0 ns max | 1.944 ns | ss_cold |

The specification sets the march, access, split and WCE rows on the
extracted column. The column is not drawn yet, so these rows are judged on
the schematic, and the drawn column stands open in signoff/pending
(column_layout).
The standby leakage misses its stretch goal (doc/failures.rst, note 4). The
plot below is one read of the tt march of the CI run of commit cee9f1b, whose
figures equal those of 3a860cc row for row (schematic, written by
`python3 -m linetag.plot_read` into doc/plots/read_cycle_tt.png).

![Read of row 1 at tt](doc/plots/read_cycle_tt.png)

## 3. Running it

Two commands do all of the set-up, from a clone with nothing beside it:

| Command | What it does |
|---|---|
| `make sim` | Netlists the schematics, makes the Python venv and runs the march at tt, printing its figures |
| `make test` | Runs pytest, then `signoff run` on every configuration in signoff/ |

CI runs `.ci/run`, which checks the tools and calls `make test`.

The project needs these tools on PATH: ngspice 45, xschem, GNU make,
Python 3.11 with venv and pip (the Makefile installs numpy, scipy, pytest and
matplotlib from PyPI into build/venv), and `signoff`, the project's sign-off
tool. PDK_ROOT must hold sky130A. The last line of a `signoff run` is its
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item stands in signoff/pending.

## 4. Run times

The march is the longest bench. Run alone at tt (`signoff sim
signoff/linetag.toml march --corner tt`, schematic, 50 ps maximum step), it
took 23.6 minutes of wall time and 1,414 s of CPU, with a peak of 2.6 GB, for
14,034 timepoints over 580 ns. Reading the netlist is a few minutes of that. The
same deck with its analysis removed took 4.0 minutes to read while a CI run
shared the machine. With a 25 ps step the same
march took 34.7 minutes and read the access 23 ps shorter (1.231 ns against
1.254 ns), so the 50 ps step errs on the slow side. The march bench limit is
48 minutes, twice the measured time. Power (11.4 minutes alone) has 24 and
leakage (5.8 minutes alone) has 12.

The whole CI run, `.ci/run` on a clean clone of commit 3a860cc with an empty
HOME, took 20.5 minutes on 8 cores with `signoff run -j 7`, within the
30-minute aim. Up
to seven macro runs (five marches, power and leakage) go side by side, each
of about 2.6 GB at its peak in the single runs above.

## 5. Open items

signoff/pending lists every row and part that is not met or not built yet.
In short, the column is not drawn, so the rows that the specification sets on
the extracted column are judged on the schematic. The Python model, the
March C- self-test controller with its OpenROAD flow, the datasheet and the
four planted faults are not built. doc/design_review.rst keeps the review of
the plan with the test or run that covers each finding, and doc/failures.rst
the design failures met so far.
