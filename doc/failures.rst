.. ----------------------------------------------------------------------------
.. failures.rst    Design failures met, with cause and fix
.. ----------------------------------------------------------------------------

================
linetag failures
================

Each note gives what failed, its cause and the fix. Every figure is from the
schematic with estimated wire loads. Notes 1 and 2 come from runs of the
offset and column benches made during design, which were not kept. Notes 3 and
4 quote the CI run of commit 3a860cc (signoff run, five corners).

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
