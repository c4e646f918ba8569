.. ----------------------------------------------------------------------------
.. datasheet.rst    linetag macro datasheet
.. ----------------------------------------------------------------------------

==========================================================
linetag 16-word by 16-bit tag-directory SRAM, release 0.3
==========================================================

1. Description
==============

linetag is a single-port static RAM of 16 words of 16 bits for the tag
directory of an instruction cache, designed at transistor level on the
SKY130 PDK (sky130A) with 1.8 V devices. Every access takes one cycle of a
125 MHz clock. Read data is valid at Q within 4.0 ns of the rising clock edge
from -40 to 85 C and from 1.62 to 1.98 V, and Q holds until the next read.

The macro is pseudostatic, after the IBM directory macro described in
"Superfast CMOS SRAM Macros With Copper Interconnects Cut Access Times To
430 ps" (Electronic Design). Its row decoder is a footed domino gate per row,
fired by a decode-enable pulse (DEN) that the fired row's own done line ends,
so the decoder resets itself and no clock phase ends an access. The
bit-decode true signal (BDT) precharges both bitlines of every column to the
full supply between accesses. Each column selects itself for a write
through a NOR of the write-control enable (WCE) and BDT, and the WCE driver
is skewed so that its rise leads the BDT fall. A cross-coupled latch sense
amplifier, enabled by SAE from an inverter delay chain timed from the clock,
drives Q through two split detectors and an output latch.

A March C- self-test controller in synthesisable SystemVerilog comes with the
macro and is described in section 9.

2. Block diagram
================

The macro contains the control, the row decoder and an array of 16 columns.

.. code-block:: text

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

3. Ports
========

The macro has the ports below.

.. list-table::
   :header-rows: 1
   :widths: 16 12 60

   * - Port
     - Direction
     - Function
   * - CLK
     - input
     - Clock, 125 MHz, 50% duty. Inputs are latched on the rising edge.
   * - EN
     - input
     - Access enable. A cycle with EN low leaves the array and Q unchanged.
   * - WE
     - input
     - 1 writes D into row A, 0 reads row A.
   * - A0 to A3
     - input
     - Row address.
   * - D0 to D15
     - input
     - Write data.
   * - Q0 to Q15
     - output
     - Read data, held through writes and idle cycles until the next read.
       Unknown after power-up until the first read.
   * - VDD, VSS
     - supply
     - 1.62 V to 1.98 V.

4. Timing
=========

The inputs are held in latches that are transparent while CLK is low, so the
address is decoded before the rising edge. The timing parameters are given
below at the macro's pins. Setup, hold and the least CLK high time are the
worst figures of the searches at the end of this section, and CLK-to-Q is
given there against the load on Q. The macro benches give every input a
wider window than the searched one, from 1.0 ns before to 0.6 ns after the
edge at their sources, with each input inverted outside it, and no bit error
was seen at any corner with that window.

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 32

   * - Parameter
     - Min
     - Max
     - Condition
   * - Clock period
     - 8.0 ns
     -
     - 125 MHz, 50% duty
   * - Setup of EN, WE, A, D before CLK rise
     - 0.320 ns
     -
     - A0 to A3 at ss_cold, the largest of the searches run, with the input
       held 0.6 ns after the rise
   * - Hold of EN, WE, A, D after CLK rise
     - 0.114 ns
     -
     - A0 to A3 at ss_cold, the largest of the searches run, with the input
       set up 1.0 ns before the rise
   * - CLK high
     - 3.765 ns
     -
     - ss_cold, searched (ff_hot not run)
   * - CLK rise (50%) to a change of Q (50%)
     - 1.108 ns
     -
     - ff_hot, 5 fF of wire, bounds the hold check of the next stage
   * - Access, CLK rise (50%) to Q (50%)
     -
     - 4.0 ns
     - every corner; 2.173 ns at ss_cold, extracted core (CI run of 8576ffa)

The least setup and the least hold do not hold together. An input valid
only from 0.320 ns before to 0.114 ns after the rise fails at ss_cold,
where the EN latch is left near mid-supply and no wordline fires
(whole-macro run, below).

A read cycle is drawn below. A write is the same, except that WCE is low,
the write driver pulls one bitline to ground while the wordline is high, and
SAE stays low, so Q keeps its last read value.

.. code-block:: text

              0 ns                4 ns                8 ns
   CLK    ____/-------------------\___________________/------
   EN,A   ====|==XXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXX=====|==XXX
         |<-->|<>|
         setup hold (window of the benches, 1.0 ns and 0.6 ns)
   BDT    ------\________/------------------------------------
   WL     ________/---\_______________________________________
   SAE    _________/-------\__________________________________
   Q      ===========X=========================================
              |<---->|
              access (4.0 ns max)

The diagram is drawn at 0.2 ns a character from the edges at tt, except
that the SAE fall is not to scale. Q changes only in a read and keeps its
value otherwise.

The plot below is a read of row 1 in the march at tt on the extracted
core, from the CI run of commit 8576ffa. It is drawn by `python3 -m
linetag.plot_read RUN/march/tt/march.raw doc/plots/read_cycle_tt.png`,
where RUN is the spec folder of that run, and `make plots RUN=...` draws it
with the other plots of this datasheet. The bitline that is not discharged
floats up to 63 mV above VDD between the wordline rise and the BDT rise.

.. image:: plots/read_cycle_tt.png

The internal edges below are from the decoder bench of the CI run of commit
8576ffa (the decoder extracted from its layout, the control on its
schematic, and the array as a lumped load from its extraction), in ns after
the clock edge at the pin. The drawn decoder's wiring (26.8 fF on DEN and
11 to 15 fF on each predecode line) makes the wordline rise 0.12 to 0.24 ns
later than on the schematic decoder of release 0.5 part 1, and the third
SAE delay stage keeps SAE behind it.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14 14

   * - Edge (ns after CLK)
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_hot
   * - Internal clock (clki)
     - 0.134
     - 0.211
     - 0.109
     - 0.160
     - 0.166
   * - BDT fall
     - 0.341
     - 0.523
     - 0.273
     - 0.409
     - 0.443
   * - DEN rise
     - 0.556
     - 0.875
     - 0.441
     - 0.676
     - 0.681
   * - Wordline rise
     - 0.786
     - 1.277
     - 0.626
     - 0.976
     - 0.966
   * - SAE rise
     - 0.921
     - 1.457
     - 0.734
     - 1.118
     - 1.130
   * - Wordline low
     - 1.948
     - 3.176
     - 1.531
     - 2.396
     - 2.359
   * - BDT rise
     - 2.429
     - 4.037
     - 1.879
     - 3.002
     - 2.875

Every access fires exactly one wordline, once. The margins that the edges
must keep are given below, each as the least value over the five corners in
the CI run of 8576ffa (extracted core in the march, extracted decoder in the
decoder bench).

.. list-table::
   :header-rows: 1
   :widths: 50 16 16 18

   * - Margin
     - Required
     - Least
     - Corner
   * - DEN rise after predecode settles
     - 300 ps
     - 431 ps
     - ss_cold
   * - WCE rise ahead of BDT fall (extracted march)
     - 150 ps
     - 1014 ps
     - ss_cold
   * - BDT fall ahead of the wordline rise (extracted march)
     - 100 ps
     - 359 ps
     - ff_hot
   * - Wordline low ahead of BDT rise
     - 0 ps
     - 285 ps
     - ff_hot
   * - Wordline and DEN low ahead of CLK fall
     - 0.5 ns
     - 0.79 ns
     - ss_cold

The last margin is from the decoder bench. On the drawn core
the wordline falls below 10% of VDD 3.24 to 3.27 ns after the CLK edge at
ss_cold (timing bench, below), which leaves 0.77 ns before CLK falls with a
4 ns high phase. The least CLK high time below follows from it.

The setup, hold and clock-phase figures come from the timing bench, run by
`make sheet-timing` outside CI, on the tree of commit ca6997b and, for the
CLK high time, of a9ebd42, which moved its bracket. It simulates
the extracted core (decoder and array) with the control from its schematic,
as the macro benches do. The control's kit cells are simulated from the
kit's SPICE, which has no junction areas or cell wiring, so the control's
delays are shorter than the drawn cells give. Every input is driven through
sky130_fd_sc_hd__buf_2 and CLK through sky130_fd_sc_hd__clkbuf_4, and each Q
is loaded with the D pin of a sky130_fd_sc_hd__dfxtp_1 and 10 fF. The 10 to
90% edges at the pins are 74 ps for an input and 81 ps for CLK at ss_cold,
and 42 ps and 53 ps at ff_hot (clock-to-Q bench, below).

The failures that this section gives for the least setup and hold together,
the WE setup, the CLK low time and a late address come from runs of the
whole macro at 125 MHz, made outside the make targets, whose deck is not
kept in the tree. They drive and load the macro as the timing bench does
and add a last read of row 0 to its sequence. The core is extracted, and
the control's kit cells are extracted from the kit's own cell layouts, so
they carry their junction areas and cell wiring.

A run writes a word and its inverse into rows 0 and 1, reads row 0 straight
after the write of row 1, makes a write into row 0 with EN low, and reads
row 1, so that every bit of Q flips. It passes when both words are on Q from
0.7 to 0.5 ns before the next edge, no row but the addressed one fires in
any cycle (and none with EN low), and every wordline is below 10% of VDD for
the 0.5 ns before CLK falls at the pin. A setup search moves the opening of
the window of one pin group in every cycle, and a hold search its closing,
while every other pin keeps the benches' window. The groups are EN, WE, A0
to A3 and D0 to D15, and each pin is inverted outside its window. A search
first checks that the top of its bracket passes and the bottom fails, and
then halves the bracket to 20 ps, six times for setup and hold (from -0.28
to 1.0 ns at the sources) and the high time (2.72 to 4.0 ns), and seven
times for the low time (0.2 to 2.76 ns). The figure is referred to the pins
through the delays of the CLK driver and of the group's first driver,
measured in the same run, and the worse of the input's rising and falling
edge is taken. The tables give the least value that passed, with the
greatest that failed in parentheses.

The setup and hold of each pin group are given below, in ns at the pins.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Pins
     - Setup, ss_cold
     - Setup, ff_hot
     - Hold, ss_cold
     - Hold, ff_hot
   * - EN
     - 0.099 (0.079)
     - -0.014 (-0.034)
     - 0.099 (0.079)
     - not run
   * - WE
     - 0.039 (0.019)
     - not run
     - 0.099 (0.079)
     - not run
   * - A0 to A3
     - 0.320 (0.300)
     - 0.073 (-0.247), stopped
     - 0.114 (0.094)
     - 0.069 (0.049)
   * - D0 to D15
     - 0.039 (0.019)
     - not run
     - 0.099 (0.079)
     - not run

These searches judge function alone. With WE set up 0.039 ns the WCE rise
leads the BDT fall by less than the specification's 150 ps at ss_cold, so
every pin keeps the setup and hold of the parameter table.

Every search at ss_cold ran. At ff_hot the setup of EN and the hold of A0
to A3 ran whole, and the setup of A0 to A3 was stopped after four of its
eight steps, so its cell gives the bracket that those steps left (it passed
at 0.073 ns and failed at -0.247 ns). The setup of WE and D0 to D15 and the
hold of EN, WE and D0 to D15 were not run at ff_hot, nor were the clock
phases. A step of the extracted core takes about 2 minutes on one core, so
a search takes about 17 minutes, and the runs were held to three cores at
once. Where both corners ran, ff_hot needs less than ss_cold. Every searched
figure lies well inside the benches' window of 1.0 ns and 0.6 ns.

The least CLK high time is given below, in ns at the CLK pin. In its search
the CLK fall moves, the period stays 8 ns, and the input windows stay at the
benches' 1.0 ns and 0.6 ns around each edge.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Phase
     - ss_cold
     - ff_hot
   * - Least CLK high
     - 3.765 (3.745)
     - not run

At ss_cold the high time is set by the rule that every wordline is low 0.5
ns before CLK falls. The wordline falls below 10% of VDD 3.24 to 3.27 ns
after the edge, so CLK must stay high for 3.765 ns at the pin. The benches'
clock is high for 4.045 ns at the pin, so a clock whose high phase is
0.28 ns shorter than that fails the rule at ss_cold.

The low-time search, which shortens every low phase alike, passed 0.655 ns
at ss_cold with the control's kit cells on the kit's SPICE. A read straight
after a read fails at ss_cold with CLK low for 0.655 ns when those cells
carry their extracted layouts, so no least low time is given, and CLK keeps
its 50% duty.

CLK-to-Q against the load on Q is given below, from the clock-to-Q bench
(`make sheet-clock-q`, tree of commit ca6997b, extracted core). Each Q
carries the D pin of a sky130_fd_sc_hd__dfxtp_1 and the wire capacitance of
the table. The bench writes a word and its inverse into rows 0 and 1 and
reads rows 0, 1 and 0, and every bit of Q is timed rising and falling in the
last two reads (32 edges at each load), from CLK at 50% to Q at 50%. Every
input is set up 1.0 ns before the edge. An address set up later reaches the
decoder later, and Q then comes later than the table gives.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Wire on Q (fF)
     - Least, ss_cold
     - Greatest, ss_cold
     - Least, ff_hot
     - Greatest, ff_hot
   * - 5
     - 2.099
     - 2.143
     - 1.108
     - 1.131
   * - 10
     - 2.123
     - 2.157
     - 1.122
     - 1.138
   * - 20
     - 2.167
     - 2.181
     - 1.145
     - 1.155
   * - 50
     - 2.236
     - 2.312
     - 1.195
     - 1.218

The least CLK-to-Q, 1.108 ns at ff_hot with 5 fF, is the figure for the next
stage's hold check. Q changes only in a read, and holds through writes and
cycles with EN low. The greatest figure at 10 fF is 2.157 ns at ss_cold,
against the march's 2.173 ns in the parameter table (CI run of 8576ffa),
whose Q carries the same load.

5. Operating conditions
=======================

The macro is specified over the conditions below, which the five locked
corners bound.

.. list-table::
   :header-rows: 1
   :widths: 30 15 15 15

   * - Parameter
     - Min
     - Typical
     - Max
   * - Supply VDD
     - 1.62 V
     - 1.80 V
     - 1.98 V
   * - Junction temperature
     - -40 C
     - 25 C
     - 85 C
   * - Clock frequency
     -
     - 125 MHz
     - 125 MHz

The corners are given below with the role that each plays. In this kit the
section sf makes the NMOS fast and the PMOS slow, and fs the reverse.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 14 48

   * - Corner
     - Process
     - VDD (V)
     - Temp. (C)
     - Role
   * - tt
     - tt
     - 1.80
     - 25
     - nominal
   * - ss_cold
     - ss
     - 1.62
     - -40
     - access time and headroom
   * - ff_hot
     - ff
     - 1.98
     - 85
     - leakage, races, WCE lead
   * - sf_hot
     - sf
     - 1.62
     - 85
     - read stability (fast access device, weak pull-up)
   * - fs_hot
     - fs
     - 1.62
     - 85
     - bitline split and write margin

6. Electrical characteristics
=============================

The figures below come from three kinds of run, each named in the table.
"Extracted" figures are from the CI run of commit 8576ffa (`signoff run`
at the five locked corners), in which the macro holds the extraction of the
drawn core (decoder and 16x16 array) and the control and its kit cells are
simulated from their schematics and SPICE. "Schematic" figures of the whole macro are
from the CI run of commit 3a860cc (release 0.1, estimated wire loads, with
the sense amplifier of that release), and the cell and sense-amplifier rows
are on the schematic in the same run. "Model" figures are printed by the
model bench in the same run (section 11). The access and split rows are measured on every read
of the march, which writes and reads a checkerboard and its inverse with no
bit error at any corner.

.. list-table::
   :header-rows: 1
   :widths: 34 10 11 11 11 11 12

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_hot
   * - Access (ns), schematic
     - 4.0 max
     - 1.254
     - 1.944
     - 0.995
     - 1.499
     - 1.543
   * - Access (ns), extracted
     - 4.0 max
     - 1.436
     - 2.173
     - 1.142
     - 1.737
     - 1.787
   * - Access (ns), model
     -
     - 1.418
     - 2.169
     - 1.131
     - 1.724
     - 1.777
   * - Bitline split at SAE (mV), schematic
     - 100 min
     - 1213
     - 1265
     - 1319
     - 1232
     - 750
   * - Bitline split at SAE (mV), extracted
     - 100 min
     - 311
     - 156
     - 396
     - 262
     - 161
   * - Bitline split at SAE (mV), model
     -
     - 324
     - 183
     - 365
     - 272
     - 174
   * - Sense threshold, split at which Q flips (mV), extracted column
     - -30 to 30
     - 7.71
     - 7.71
     - 8.30
     - 7.13
     - 7.13
   * - Losing output gate at 30 mV of split (% of VDD), extracted column
     - 25 max
     - 10.67
     - 10.35
     - 10.94
     - 11.26
     - 9.81
   * - Tail on after isolation off, rising SAE (ps), extracted column
     - 0 min
     - 108
     - 197
     - 63
     - 133
     - 132
   * - Tail off before isolation on, falling SAE (ps), extracted column
     - 0 min
     - 194
     - 366
     - 119
     - 245
     - 215
   * - SAE to Q, slowest read of the march (ns), extracted
     -
     - 0.502
     - 0.724
     - 0.382
     - 0.620
     - 0.651
   * - WCE rise ahead of BDT fall (ps), extracted
     - 150 min
     - 1032
     - 1013
     - 1039
     - 1021
     - 1078
   * - Read SNM, worst of 20 samples (mV), schematic
     - 100 min
     - 356
     - 367
     - 313
     - 249
     - 369
   * - Sense offset sigma, 30 samples (mV), schematic
     - 12 max
     - 7.78
     - 7.12
     - 
     - 
     - 7.88
   * - Sense offset sigma, 16 draws (mV), model bench, extracted
     -
     - 4.77
     - 6.59
     - 4.93
     - 4.80
     - 4.74
   * - Cell read current (uA), model bench, schematic cell
     -
     - 133.4
     - 89.6
     - 183.9
     - 114.9
     - 78.7
   * - BL capacitance (fF), model bench, extracted
     -
     - 25.8
     - 24.1
     - 29.0
     - 24.4
     - 28.1

The extracted split is a fraction of the schematic one of release 0.1,
because DEN is delayed behind the BDT fall, the drawn decoder and wordlines
carry more wire than was estimated, and the SAE chain is sized for a least
split near 150 mV. The smallest split, 155.8 mV at ss_cold, is 1.56 times
the limit. The sense threshold plus six times the largest offset sigma
(7.88 mV at fs_hot) is 56 mV, within the 100 mV limit of the split. The
model's split agrees with its own short read of the extracted core within
8.3%, and its access within 1.2%. SAE to Q is 0.727 ns at ss_cold against
the aim of 0.5 ns (section 12).

The plot below gives the access and the split of the extracted march at
every corner in the CI run of 8576ffa (`python3 -m linetag.plot_datasheet
corners RUN doc/plots/access_split_corners.png`).

.. image:: plots/access_split_corners.png

The butterfly curves below are those of the first tt sample and of the
worst sample of all, sample 18 at sf_hot, in the read condition (`python3
-m linetag.plot_datasheet butterfly RUN doc/plots/butterfly.png`).

.. image:: plots/butterfly.png

The offset spread below is that of the 30 samples of the sense amplifier at
the three corners where it is judged (`python3 -m linetag.plot_datasheet
offset RUN doc/plots/offset_spread.png`).

.. image:: plots/offset_spread.png

The input capacitance of each pin is given below, from the pin capacitance
bench (`make sheet-pins`, tree of commit ca6997b, extracted core). An
ideal 100 ps ramp swings one pin at a time, and the capacitance is the charge
that it delivers from 0.1 ns before the edge to 1.4 ns after it, divided by
VDD. CLK is low while the inputs swing, so their latches are transparent,
and EN is low while CLK swings, so no access starts. Each of EN, WE, A0 and
D0 drives the D input of one sky130_fd_sc_hd__dlxtn_1, and A1 to A3 and D1
to D15 are the same circuit. CLK drives a sky130_fd_sc_hd__clkbuf_16. The
control is not drawn, so the figures hold the kit cells' input charge and no
wire.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Pin (fF)
     - Rise, ss_cold
     - Fall, ss_cold
     - Rise, ff_hot
     - Fall, ff_hot
   * - CLK
     - 6.18
     - 6.20
     - 7.38
     - 7.41
   * - EN, WE, A0 to A3, D0 to D15
     - 1.22
     - 1.21
     - 1.43
     - 1.43

7. Supply current and standby leakage
=====================================

The average supply current with writes and reads alternating at 125 MHz is
0.637 mA at tt on the extracted core (power bench, CI run of commit
8576ffa; 0.608 mA on the extracted array with the schematic decoder, CI run
of 6163fe2), against a limit of 0.9 mA. The supply bench with one supply for
each block (`make power-split`, tt, commit 0b2d20c, schematic leaf cells
with the wires that cross the array lumped from its extraction) divides it
as below. Its sum is 0.528 mA, because it leaves out the wiring inside the
cells and the sense amplifiers.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Block
     - Supply (mA)
     - Share
   * - Control and clock
     - 0.195
     - 37%
   * - Precharge and bit select
     - 0.142
     - 27%
   * - Sense amplifiers and Q with its load
     - 0.114
     - 22%
   * - Row decoder and wordlines
     - 0.062
     - 12%
   * - Write drivers
     - 0.010
     - 2%
   * - Cells
     - 0.004
     - 1%

The energy of each kind of cycle at tt is given below, from the energy bench
(`make sheet-energy`, tree of commit ca6997b, extracted core). It is the
charge drawn from the macro's supply over one 8 ns period that starts 1.5 ns
before the edge, times VDD, so it holds the cycle's own input change, its
access, the clock fall and the restore. The inputs and CLK are driven as in
section 4, from drivers with a supply of their own, and each Q is loaded
with the D pin of a sky130_fd_sc_hd__dfxtp_1 and 10 fF, which the macro
charges. An input changes only where the next cycle's value differs, at the
opening of that cycle's window. A write counts where it flips every cell of
its row, a read where it flips every bit of Q, and an idle cycle (EN low,
clock running) where no input moves.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Cycle
     - Energy (pJ)
     - Current at 125 MHz (mA)
     - Cycles averaged
   * - Read
     - 10.67
     - 0.741
     - 3
   * - Write
     - 6.09
     - 0.423
     - 2
   * - Idle
     - 0.76
     - 0.053
     - 4

Writes and reads alternating would draw 0.582 mA by these figures, against
the power bench's 0.608 mA on the extracted array, whose words and addresses
differ. A read costs more than a write, because the 16 sense amplifiers, SAE
(160 fF) and Q with its load switch only in a read.

Standby current with the clock stopped is given below at the five corners,
from the leakage bench, and the split into array and periphery from the
one-cell leakage bench (schematic cell, bitlines held by the precharge), both
run by `make sheet-standby` on the tree of commit ca6997b (extracted core).
The array is 256 times the one-cell figure, and the periphery is the rest.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14 16

   * - Standby
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_hot
   * - Whole macro (uA)
     - 0.154
     - 0.100
     - 7.78
     - 0.292
     - 2.96
   * - One cell (nA)
     - 0.022
     - 0.009
     - 3.74
     - 0.066
     - 4.67
   * - 256 cells (uA)
     - 0.006
     - 0.002
     - 0.956
     - 0.017
     - 1.20
   * - Periphery (uA)
     - 0.149
     - 0.098
     - 6.82
     - 0.275
     - 1.77

The macro leaks most at ff_hot, the corner of the stretch row, and the
figure there, 7.78 uA, is the same in the CI run of 8576ffa on the extracted
core as in that of 6163fe2 on the extracted array.
The cells are 12% of it at ff_hot and 40% at fs_hot, where the fs section's
fast PMOS leaks most in the cell. The stretch goal of 2 uA is missed at
ff_hot and met at the other four corners, and is missed by more than in
release 0.4 (3.28 uA).
One repaired sense amplifier takes 395 nA in standby at ff_hot against
124 nA for the old one (schematic, one-amplifier transient, a design run
not in CI), from its 3 um tail and the standard-threshold NOR, inverters and
NAND of its isolation and enable logic, which are off in standby. The
periphery also has standard-threshold devices that are off in standby in
the kit cells of the control (latches, clock buffer, BDT drivers).

8. The technique on SKY130
==========================

The IBM macro was built in a 0.18 um bulk process with seven levels of
copper and some tungsten local interconnect, and ran at a 2 GHz cycle with
430 ps of access over hundreds of rows and 120 bit-select circuits on one
WCE driver. linetag keeps its four timing ideas and changes the rest, for
the reasons below. The figures in this section are from the CI run of commit
6163fe2 (extracted array, schematic decoder) unless named, each marked
schematic, extracted or model.

Local interconnect and metal. SKY130 has titanium-nitride local interconnect
(li1) under five levels of aluminium. li1 is resistive, so it is used only
inside a cell (the cross-coupling of the bitcell and the short straps of the
periphery). Bitlines and supplies run on metal2 and wordlines and control
lines on metal1. At sixteen rows the whole column, bitline included, is
73.0 um long. One extraction of the column with wire resistance (`make
column-rc`, parasitics "rc", tree of commit 2e35aef) shows at most 16.9 ohm
of wire along BL between its taps. Each tap adds a few hundred ohms of
li1 and contacts (239 to 240 ohm at a cell, 342 ohm at the sense
amplifier), so the top cell reaches the sense amplifier through 600 ohm in
all. The largest resistance between two devices on a cell's storage node,
which is drawn in li1, is 1.54 kohm. Both are small next to the access
device, which passes 79 to 184 uA at a bitline near VDD (about 10 to 20
kohm), and 600 ohm into the 25.8 fF of the bitline is a time constant of
15 ps, so no copper-like wiring is needed. Every other figure of this
datasheet is from extractions of capacitance only, which leave these
resistances out.

Sixteen rows instead of hundreds. A bitline of 16 cells carries 10.0 fF of
extracted wiring plus the cells' junctions and the isolation device, 25.8 fF
in all at tt (model bench, extracted column), so a cell current of about 80 uA pulls it
down by 100 mV within tens of picoseconds. The bitline is therefore not the
limit of the access time. The limit is the chain of self-timed edges from
the clock through the latches, the decoder and the SAE chain, whose delays
vary by a factor of about two from ff_hot to ss_cold (clock to SAE 0.678 ns
and 1.343 ns in the decoder bench, schematic). Because there is one
word per row, no column multiplexer is used and every column has its own
sense amplifier.

1.8 V devices. All devices are nfet_01v8 and pfet_01v8, with their hvt
variants where a periphery device is off in standby. The cell's read current
spans 79 uA at fs_hot to 184 uA at ff_hot (model bench, schematic cell),
and the kit's sf
and fs sections skew NMOS and PMOS in opposite directions, so read
stability is judged at sf_hot and the split at fs_hot.

Sense amplifier. The bitlines are isolated from the latch before it
regenerates, so the latch drives only its own sense nodes (3.6 fF of wiring
each, with the latch's gates and junctions) and not the bitlines (about
25 fF each). The isolation gate is the OR of SAE and the tail's
enable, and the enable is the AND of SAE and the isolation gate, taken
through a NAND whose 2 um PMOS on the isolation gate holds it off until that
gate is near VDD. The tail therefore conducts only while the isolation pair
is off, on both edges of SAE, and with SAE low the pair is back on the
bitlines with no state held. Both sense nodes dip together before they
split, so Q is read through split detectors. Each pulls its output low only
once one sense node stands an nfet threshold above the other, and a NAND
latch of the two outputs drives Q and holds it through writes and idle
cycles.

Timing margins. The inputs are held in transparent-low latches so that predecode
settles before the edge, DEN rises at least 300 ps after predecode settles
(848 ps at ss_cold in the decoder bench, schematic), WE is latched while
CLK is low so WCE settles before the edge, and the WCE rise leads the BDT
fall by 1013 to 1078 ps in the extracted march against 150 ps required. BDT must fall before the
wordline rises and rise after it falls, and every wordline is low at least
0.5 ns before CLK falls. The SAE chain is sized at fs_hot, where the cell is
weakest against the chain, and checked at ss_cold.

9. Self-test controller
=======================

9.1 Function
------------

linetag_bist (rtl/linetag_bist.sv) runs March C- over the 16 words when
start is raised in idle: up w0, up r0 w1, up r1 w0, down r0 w1, down r1 w0,
up r0. It repeats the march for five data backgrounds (0x0000, 0x5555,
0x3333, 0x0F0F and 0x00FF, each with its inverse as the written 1), so that
every pair of bits in a word is written to opposite values and coupling
between the bits of a word can be found as well as between words. One test is
800 operations. done is first high at the 803rd rising edge after the edge
that samples start, and done, pass, fail_addr and fail_bit then hold until
the next start. Reset is synchronous and active low. The ports are given
below.

.. list-table::
   :header-rows: 1
   :widths: 18 10 10 62

   * - Port
     - Dir.
     - Width
     - Function
   * - clk
     - in
     - 1
     - 125 MHz clock, the macro's CLK
   * - rst_n
     - in
     - 1
     - Synchronous reset, active low, held for one rising and one falling edge
   * - start
     - in
     - 1
     - Starts a test when high in idle
   * - mem_en, mem_we
     - out
     - 1 each
     - Macro EN and WE
   * - mem_addr
     - out
     - 4
     - Macro A
   * - mem_data
     - out
     - 16
     - Macro D
   * - mem_q
     - in
     - 16
     - Macro Q
   * - done
     - out
     - 1
     - Test finished
   * - pass
     - out
     - 1
     - With done, no read mismatched
   * - fail_addr, fail_bit
     - out
     - 4 each
     - Address and lowest bit of the first mismatching read

EN, WE, A and D are launched on the falling edge of clk, so they change
4 ns from either rising edge and meet the benches' window of 1.0 ns setup
and 0.6 ns hold, which holds the searched setup and hold of section 4, with
about 3 ns to spare. The word read at one rising edge is compared
in two steps. Its difference from the expected word is registered at the
next rising edge, when Q has been valid for 4 ns at the worst corner, and the
verdict is taken one edge later, because the slow corner leaves too little
of the cycle after the access for the compare and the lowest-bit encoder
together.

9.2 Verification
----------------

The controller is simulated in Icarus Verilog against a behavioural model of
the macro (tb/linetag_macro_model.sv). Its Q is unknown from the rising edge
of a read until 4.0 ns later, the maximum access of section 4, and then
holds the word. The model also counts every change of EN inside the setup
and hold window of a rising edge, and of WE, A or D inside the window of an
enabled edge. The bench runs a fault-free test and one test for each
injected fault below, and compares every operation with a reference list of
March C- operations. The result is sampled at the first rising edge that
finds done high and is watched for eight more edges.

A verdict is wrong when any of the following holds:

* the fault-free test does not pass, or a faulty test passes,
* done is first high at an edge other than the 803rd after start, or the
  result changes after that edge,
* the first failure does not name the expected word and bit,
* an operation differs from the reference, or a stray access follows done,
* an input window is violated, a macro-facing output is unknown while EN is
  high, or Q is still unknown at the edge after a read.

The injected faults are given below. Reads are counted from 1 at the start
of the test, so reads 321 to 400 are those of the last background (0x00FF).
A read fault changes what Q returns on one read and leaves the cells as they
are. An unknown word has no lowest bit, so that case checks the word alone.

.. list-table::
   :header-rows: 1
   :widths: 30 10 60

   * - Case
     - Runs
     - Fault and expected first failure
   * - Fault-free
     - 1
     - none
   * - Stuck-at
     - 4
     - one bit at 0 or 1, words 0, 5, 10 and 15, named by word and bit
   * - Transition
     - 2
     - a bit that cannot rise, a bit that cannot fall, named by word and bit
   * - Address decoder
     - 5
     - two addresses on one word, an address on no word, an address on two
       words, each named by the word where the first background finds it
       and bit 0
   * - Coupling
     - 24
     - idempotent to 0 and to 1, and inversion, on rising and falling
       aggressors, for two word pairs (aggressor below and above) and two
       bit pairs of one word (both orders), named by the victim
   * - Read flip
     - 10
     - one bit inverted on the first and on the last read of each element
       of the last background, named by that read's word and the bit
   * - Unknown read
     - 1
     - every bit of Q unknown on read 170, named by that read's word (9)

In a run of the bench at commit 26422f6 (signoff sim) the 47 cases gave no
wrong verdict. The reset test (row bist_reset) starts every register
unknown, holds rst_n low, and counts every unknown output bit at each clock
edge through idle and a whole test (1638 edges). It counted none.

Each planted fault below is a patch in tests/faults that signoff applies to
a copy of the project. The wrong verdicts are those of the bench on a
patched copy at commit 26422f6.

.. list-table::
   :header-rows: 1
   :widths: 34 46 20

   * - Planted fault
     - Change
     - Wrong verdicts
   * - bist_descending_off_by_one
     - The first descending element walks upward.
     - 47 of 47
   * - bist_final_read_unchecked
     - No read of element 5 is compared.
     - 2 (reads 385 and 400 pass)
   * - bist_drain_one_short
     - done rises one cycle early.
     - 47 of 47 (done at edge 802, read 400 passes on that edge)
   * - bist_unknown_read_matches
     - The match is a plain assignment, so an unknown Q matches.
     - 1 (read 170 passes)
   * - bist_decoder_target_misspelt
     - The bench passes the decoder target under a name the model does not
       read, so the target is word 0.
     - 2 (first failures at words 6 and 2)

9.3 Implementation
------------------

flow/run_flow.py takes the controller through the stock OpenROAD flow for
sky130_fd_sc_hd at 125 MHz, with the slow corner ss_n40C_1v60 and the fast
corner ff_n40C_1v95, a 5% derate early and late, and the constraints of
flow/linetag_bist.sdc. These give the macro-facing outputs an output delay of
1.0 ns maximum and -0.6 ns minimum and the Q inputs an input delay of 4.0 ns
maximum, counted from the mean clock arrival at the registers. The routed
design is then timed once per corner with its extracted parasitics. The
setup and hold slack of rows flow_setup_slack and flow_hold_slack are the
worst of both corners.

After routing, the flow runs the bench of section 9.2 on its final netlist,
with the PDK's functional Verilog models of sky130_fd_sc_hd (FUNCTIONAL,
1 ns in each register) in place of the RTL. The run checks function only,
because the slack rows hold the timing. The unknown-read case is not run on
the netlist, because the gate models carry an unknown Q into pass and
fail_addr, and the flow prints a note saying so. The bench of the other 46
cases and the reset test are held by rows flow_netlist_bench and
flow_netlist_reset.

The results of the CI run of commit 4b108c7 are given below. The CI runs of
9d5bc9c and 6163fe2 gave the same, and a run of commit 26422f6 (signoff sim)
and the CI run of 8576ffa gave the same with the 47 cases of release 0.6 and
the netlist figures.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Value
     - Limit
   * - Setup slack, worst of both corners (ss_n40C_1v60 binds)
     - 0.761 ns
     - 0 min
   * - Hold slack, worst of both corners (ff_n40C_1v95 binds)
     - 0.122 ns
     - 0 min
   * - Routing, DRC, antenna and electrical violations, unrouted nets
     - 0
     - 0
   * - Wrong verdicts of the routed netlist, 46 cases
     - 0
     - 0
   * - Unknown outputs of the routed netlist after reset
     - 0
     - 0
   * - Standard cells (fill, decap and taps left out)
     - 433
     -
   * - Standard-cell area
     - 4,243 um2
     -
   * - Die
     - 96.1 x 96.1 um
     -

10. Layout
==========

The column and the array are drawn in Magic by the short Tcl scripts under
layout/, which `make layout` runs. From the bottom, the column holds the
sense amplifier, the write driver, the precharge with the bit-select NOR and
16 cells mirrored in pairs. Bitlines and supplies run on metal2, wordlines
and control lines on metal1, and the cells are wired in li1. The bitlines end
at the sense amplifier's isolation devices. SAE crosses the column along the
bottom edge of the sense amplifier, far from the bitlines, and the isolation
gate couples to BL and BLB alike (0.0634 fF each, extracted column). DIN
enters the column at its bottom edge on
metal3 and Q leaves it on metal2, so only the wordlines, BDT, WCE, SAE and
the supplies cross a side edge. The array abuts 16 columns, odd ones
mirrored, and joins their supply tracks with two metal3 straps above them.

The column and the array are free of violations in Magic's full rules and
in the kit's KLayout deck. The column matches its SPICE in netgen (146
transistors, 23 ports), and the array matches spice/linetag_array.spice (53
ports), in the CI run of commit 0b2d20c (signoff/linetag_column.toml and
signoff/linetag_array.toml). The sizes of the drawn cells are given below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Cell
     - Width x height (um)
     - Area (um2)
   * - linetag_bitcell
     - 4.80 x 1.875
     - 9.00
   * - linetag_precharge
     - 4.80 x 6.70
     - 32.16
   * - linetag_write_driver
     - 4.80 x 5.65
     - 27.12
   * - linetag_sense_amp
     - 4.80 x 27.85
     - 133.68
   * - linetag_column
     - 4.80 x 73.00
     - 350.40
   * - linetag_array
     - 76.80 x 74.90
     - 5,752.3

The control and the row decoder are not drawn, so the macro has no area
figure yet. The plots below are the column turned a quarter, sense amplifier
at the left, and the array with its sense amplifiers at the bottom (`make
layout-plot`, which runs linetag/plot_layout.py).

.. image:: plots/column_layout.png

.. image:: plots/array_layout.png

11. Read model
==============

11.1 Equations
--------------

linetag/model.py predicts the split at SAE and the access of every bit of a
read from block figures at the same corner. Both bitlines of a column start
at the level V0 that the extracted column shows when the wordline rises,
about 30 to 50 mV above VDD, where the BDT fall has lifted them. The read
cell then discharges one of them (VL), and the other (VH) moves only by
coupling:

.. math::

   C_{BL}(V_L)\,\frac{dV_L}{dt} = -I_{cell}(V_{WL}(t), V_L)
      + \sum_k C_{kL}\,\frac{dV_k}{dt} + C_{nL}\,\frac{dV_H}{dt}

   C_{BL}(V_H)\,\frac{dV_H}{dt} = \sum_k C_{kH}\,\frac{dV_k}{dt}
      + C_{nH}\,\frac{dV_L}{dt}

The sum runs over the edges that reach the bitlines through wire
capacitance: the wordline of the read row, SAE and the decoder's done line
(doneb), each with its own waveform. Mirrored columns put like bitlines side
by side, so in a checkerboard the high bitline of one column lies beside a
falling bitline of the next. CnH is the capacitance from the high bitline to
such a neighbour, and CnL that from the falling bitline to a neighbour that
stays high. The neighbours are taken to move as the column itself does. The
cell table ends at VDD, so above VDD the cell draws its current at VDD.

The split at SAE is VH - VL at the SAE rise. It is found for each of the 16
columns in each of the four reads, and the least is compared with the least
of the macro read. The access of a bit is

.. math::

   t_{access} = t_{SAE} + t_{sense}(\Delta V_{SAE}),

where the sense-to-Q delay is interpolated in the logarithm of the split
from reads of one extracted column at set SAE times. Below the smallest
split of that table the latch law of its two smallest points is carried
down to a quarter of it, and no further.

The split needed is the offset mean plus 6.0 sigma of the offset, which
fails one bit in 1e9 on the offset alone. SAE fires from the inverter chain
at its own time and does not wait for the bitline, so a split below the one
needed is counted as a failing read, never turned into a later access. The
access is that of a bit with the mean offset at the SAE's own time. A read
that fails even at the mean offset has no access, and the model bench then
prints no access figure.

11.2 Inputs
-----------

The model bench (linetag/model_bench.py) takes every input from its own
runs at the corner that it is given. Benches share no results, so the split
and access are compared with a short read of the macro that the same bench
runs: one idle cycle, two writes of a word and its inverse into rows 5 and
10, and four reads that alternate between them, which fail unless every Q
bit is timed rising and falling. The inputs are listed below.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Input
     - Run
   * - Cell current against wordline and bitline voltage
     - DC sweep of one schematic cell
   * - Bitline capacitance against voltage
     - Extracted column, each bitline discharged by a constant current equal
       to the cell's current at full wordline
   * - Start level V0
     - Extracted column, mean of BL and BLB as the wordline rises, 1 ns
       after the BDT fall
   * - Wordline, SAE and doneb waveforms
     - Control and extracted decoder, with every array line loaded by 16
       times the charge of one extracted column
   * - Coupling capacitances
     - Capacitors of the extracted core (linetag_core) in the cell netlist
       that signoff writes for the run
   * - Sense-to-Q delay against split
     - Reads of the extracted column at seven SAE delays
   * - Offset and cell current spread
     - 16 fixed-seed draws of the extracted column and one schematic cell
       with the kit's mismatch switch
   * - Sense amplifier noise
     - .noise of the extracted column at the end of the precharge

Two of these runs are set up against an effect that is easy to miss. The
sense nodes sit behind the isolation pair and lag a fast discharge, so a
slow 50 uA ramp read about 30 fF near VDD at tt, against 25 fF at the cell's
own 133 uA, and left the model's split about 20% short. The wordline's load
is its charge over its 0.15 ns rise only. Over a whole nanosecond the cell
discharges the floating bitline and pulls about 10% more charge through the
access device's gate-drain capacitance, which delayed the wordline by 9 ps
at tt.

The coupling capacitances below are those of the extracted core in the tt
run. The core is extracted with capacitance only, so the figures are the
same at every corner.

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Nets of the extracted core
     - C (fF)
   * - Wordline 5 and BL of column 1 (xarr_xcol1_bl)
     - 0.095
   * - Wordline 5 and BLB of column 1
     - 0.098
   * - SAE and either bitline of any column
     - 0
   * - doneb (xdec_doneb) and BL of column 0
     - 1.184
   * - BLB of column 0 and BLB of column 1
     - 1.851
   * - BL of column 7 and BL of column 8
     - 1.847

Column 0 has the least split at every corner. When it reads a 1, its high
BL lies beside doneb, which every wordline pulls low during the read. At tt
the split of that read is 322 mV from the discharge alone, 333 mV with the
start level and 283 mV with every coupling.

11.3 Agreement
--------------

The figures below are from `signoff sim -j 3 signoff/linetag.toml model`
at the five locked corners on the tree of commit 8fcae43. The model bench
took 5.6 to 6.1 minutes at each corner, three corners side by side. The
same command with -j 2 on the tree of commit d971a9e gave the same figures. The
specification's limit on the access difference is 15% at every corner, and
the own row model_split_agreement holds the split to 15% as well.

.. list-table::
   :header-rows: 1
   :widths: 34 13 13 13 13 14

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_hot
   * - Clock to wordline (ns)
     - 0.800
     - 1.276
     - 0.648
     - 0.993
     - 0.983
   * - Clock to SAE (ns)
     - 0.924
     - 1.437
     - 0.736
     - 1.111
     - 1.128
   * - Start level above VDD (mV)
     - 45.6
     - 29.1
     - 51.6
     - 43.1
     - 37.2
   * - Model split, least (mV)
     - 283.0
     - 156.0
     - 326.1
     - 239.8
     - 158.6
   * - Extracted macro read, least split (mV)
     - 288.6
     - 148.1
     - 351.1
     - 227.2
     - 154.2
   * - Split difference (%)
     - 1.95
     - 5.35
     - 7.11
     - 5.58
     - 2.81
   * - Model access (ns)
     - 1.407
     - 2.157
     - 1.116
     - 1.714
     - 1.770
   * - Extracted macro read, slowest edge (ns)
     - 1.426
     - 2.158
     - 1.138
     - 1.727
     - 1.770
   * - Access difference (%)
     - 1.32
     - 0.05
     - 1.88
     - 0.77
     - 0.01
   * - Edges timed, rising and falling
     - 32, 24
     - 32, 24
     - 32, 24
     - 32, 24
     - 32, 24

The model's split was 13 to 30% low before the start level, the couplings
and the two measurement choices of section 11.2 were added (CI run of
commit 806909d: 223, 113, 247, 173 and 135 mV against 289, 148, 351, 227
and 154 mV). The access agrees closely because it is set by the clock-to-SAE
chain and the sense delay, which change little over the large splits of
this macro.

The plot below is drawn by `python3 -m linetag.plot_datasheet model RUN
doc/plots/model_agreement.png` from the same run.

.. image:: plots/model_agreement.png

11.4 Yield and noise
--------------------

Offset and cell current are frozen in each die, so a bit fails on every read
or on none. A bit is one cell and the sense amplifier of its column. Given
the amplifier's offset, a cell fails when its split, spread by the cell
current through the discharge equation, falls below the offset on either
edge. The bit yield is that pass probability averaged over the offset
distribution. A word holds 16 bits of 16 amplifiers, so its yield is the bit
yield to the 16th power. The 16 cells of a column share one amplifier, so
the macro's yield is the 16th power of the column's, which is the average
over the offset of the 16th power of the cell's pass probability. The
weakest rise and fall of any column are taken for every column. The upper
bound of each sigma that 16 draws allow is the sigma times
sqrt(15 / 7.26), the 5% point of chi-squared with 15 degrees of freedom,
which is 1.44 times the sigma of the draws.

Reads fail at random only from noise. Its input-referred sigma is estimated
from .noise of the extracted column at the end of the precharge, which is
the noise that the bitlines and sense nodes hold when BDT falls. It is an
estimate: ngspice has no periodic noise analysis, and the latch's own
noise while it regenerates is not in it. The per-read rate is that of a bit
whose frozen margin lies at the failure target (6.0 sigma of the offset and
split spread below the mean), and the rate over 1e9 reads follows from it.

.. list-table::
   :header-rows: 1
   :widths: 34 13 13 13 13 14

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_hot
   * - Offset mean, 16 draws (mV)
     - 9.26
     - 7.24
     - 9.96
     - 8.41
     - 8.58
   * - Offset sigma, 16 draws, and its bound (mV)
     - 4.77, 6.86
     - 6.59, 9.47
     - 4.93, 7.08
     - 4.81, 6.91
     - 4.74, 6.81
   * - Cell current sigma, 16 draws, and its bound (%)
     - 7.56, 10.86
     - 10.03, 14.41
     - 5.97, 8.58
     - 7.75, 11.14
     - 10.27, 14.75
   * - Split needed (mV)
     - 37.9
     - 46.8
     - 39.5
     - 37.2
     - 37.0
   * - Failing reads predicted
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Margin of the weakest bit, and at the bound (sigma)
     - 12.29, 8.55
     - 8.15, 5.67
     - 16.04, 11.16
     - 12.16, 8.46
     - 8.25, 5.74
   * - Macro yield at the bound (%)
     - 100.000000
     - 99.999815
     - 100.000000
     - 100.000000
     - 99.999881
   * - Sense noise, estimate (uV)
     - 633
     - 553
     - 693
     - 691
     - 684
   * - Margin at the failure target (mV)
     - 140.1
     - 39.2
     - 197.9
     - 117.3
     - 41.0
   * - log10 of the noise failure of one read
     - -10642
     - -1096
     - -17727
     - -6248
     - -783

The bit, word and macro yields at the sigmas of the draws print as
100.000000% at every corner, so the macro loses less than one in 1e8 there.
At the upper bounds the macro loses 1.9 parts per million at ss_cold and
1.2 at fs_hot, where the cell current spreads most. A bit at the failure
target still holds 39 mV at ss_cold, about 70 times the noise sigma, so
noise adds no failure that the frozen spread does not already set. The
figures of 16 draws say nothing about a tail beyond about three sigma, and
the yields below one in a million rest on the normal law alone.

11.5 Weak cell
--------------

`make model-perturb` runs the model bench at tt, then runs it again on a
copy of the run's cell netlist in which every access device (an nfet gated
by a wordline with a bitline on its drain or source) is drawn at 0.6 um
instead of 0.15 um. The copy halves the cell current and is used by every
block run and by the macro read, so the model and the transistors see the
same weak cell. The record below is from that target on the tree of commit
d971a9e.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure at tt
     - Nominal
     - Weak cell
     - Shift
     - Shift difference (%)
   * - Cell current (uA)
     - 133.43
     - 68.59
     - -64.84
     -
   * - Clock to wordline (ns)
     - 0.800
     - 0.844
     - 0.044
     -
   * - Model split, least (mV)
     - 283.0
     - 38.6
     - -244.4
     - 4.2
   * - Extracted macro read, least split (mV)
     - 288.6
     - 33.5
     - -255.1
     -
   * - Model access (ns)
     - 1.4069
     - 1.4662
     - 0.0593
     - 315
   * - Extracted macro read, slowest edge (ns)
     - 1.4258
     - 1.4401
     - 0.0143
     -

The longer access devices also load the wordline more, which rises 44 ps
later, so the split falls by almost 90%. The model follows the split within
4.2%, and flags two reads of the weak cell as failing at the failure
target (split needed 52.7 mV). The access shift is missed. The macro's
SAE-to-Q delay grows by 14 ps only, while the sense run's table gives 59 ps
more at 39 mV than at 283 mV, so the model's access moves from 1.3% fast to
1.8% slow. A likely cause, not yet shown by a run, is that the short SAE
delays of the sense run fire while its wordline, driven from a kit buffer,
is still rising at the cell, whereas the macro's wordline is mostly up at
SAE, so that the table's small splits grow more slowly after SAE than the
macro's. Taking the table and the model at the split 50 or 100 ps after SAE
instead, from the same runs, left the weak cell's model access at 1.463 and
1.474 ns. The access shift stays an open finding of the model.

12. Open items
==============

The items below are open, and signoff/pending lists each of them.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - State
   * - Standby leakage, stretch
     - 7.78 uA at ff_hot against 2 uA (section 7). The periphery's
       standard-threshold devices that are off in standby, most of them
       now in the sense amplifier, are not yet replaced.
   * - SAE to Q
     - 0.727 ns at ss_cold in the march on the extracted core against an
       aim of 0.5 ns (CI run of 9b61902).
   * - Access at ss_cold
     - 2.173 ns in the same march against an aim of 1.8 ns. The predecode
       settles 0.444 ns after the clock edge there, and DEN must follow it
       by 300 ps, so the front end cannot start the wordline sooner.
   * - Control layout
     - Not drawn. The control is simulated from its schematic and the
       kit's SPICE, with an estimated 60 fF on the internal clock. The
       array's, the decoder's and the core's benches drive the undrawn WCE
       driver and SAE delay stages, so their configurations hold one row
       open each (met on the schematic, 0 errors at three corners).
   * - March at the flow's corners
     - Not run at ss_n40C_1v60 and ff_n40C_1v95, which a Liberty view would
       need.
   * - Model access under a weak cell
     - With every access device drawn 0.6 um long, the model's access moves
       by +59 ps and the macro's by +14 ps at tt, while the splits move
       alike (section 11).
   * - Datasheet searches at ff_hot
     - The setup of WE and D0 to D15, the hold of EN, WE and D0 to D15 and
       both clock phases were not searched at ff_hot, and the setup of A0 to
       A3 there was stopped with a bracket of 0.32 ns (section 4).

A replica-bitline self-timed sense enable is left to a later release.
