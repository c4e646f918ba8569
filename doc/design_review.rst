.. ----------------------------------------------------------------------------
.. design_review.rst    Findings against the plan and their cover
.. ----------------------------------------------------------------------------

=====================
linetag design review
=====================

1. Scope
========

The plan was reviewed before design by reviewers who had only the
specification and the plan. A second reading of the plan and the
specification, with no simulation, added three cases (rows 12 to 14). A
review of the first macro and its CI run added rows 15 to 19, and a review
of release 0.3 (the layout scripts, netlists, model, controller and the CI
run's waveforms, with two drawn columns abutted and extracted in Magic)
added rows 20 to 30. A review of release 0.4 (the sense amplifier's
schematic and layout script, the threshold, tail and array benches and the
CI run's cells.spice, with a copy of the threshold bench run at ff_hot on the
extracted column) added rows 31 to 38. Drawing the decoder and the core
added rows 39 to 43, found in their DRC, LVS and extraction and in runs of
the march on the extracted core. The repair of the model, the self-test
bench and the datasheet in release 0.6 added rows 44 to 50. Rows 24, 37,
38, 41, 46 and 48 are open and stand in signoff/pending. Each
row gives the failing case, its severity, the fix taken and the test or run
that covers it. Section 4 lists the planted faults with the figure that
each moves. A run named "signoff run" is the whole sign-off that CI runs,
with the drawn blocks extracted and the rest on the schematic, at the five
locked corners unless the row says otherwise.

2. Findings
===========

The table below lists every finding with its cover.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With inputs registered on the clock edge the old predecode line falls
       after a clock-started DEN at ss_cold, so the previous row fires with
       the new one and its word is overwritten.
     - fatal
     - Inputs are held in transparent-low latches (dlxtn_1), so predecode
       settles before the edge. DEN rises at least 300 ps after predecode
       settles with the address at the setup limit.
     - Row decoder_den_after_predecode (decoder bench). March bench with
       inputs valid only inside the setup and hold window, rows march and
       march_one_wordline.
   * - 2
     - A budget built on registered inputs is faster than the kit's
       registers, so an SAE chain sized to it fires before the wordline is
       up and the split is near 0 mV.
     - serious
     - Budget rebuilt around the latch front end. SAE is sized at fs_hot and
       checked at ss_cold.
     - Rows access_time and bitline_split (march bench).
   * - 3
     - A level DEN holds the wordline on until CLK falls, so the precharge
       fights 16 selected cells for about 2.9 ns a cycle and the supply
       current misses 0.9 mA, or a strong reset lets the row fire again.
     - serious
     - DEN is a pulse that the fired row's done line ends, DEN low
       precharges the dynamic node, and DEN is also gated by the internal
       clock.
     - Rows march_one_wordline and march_wordline_fired, which count the
       wordline pulses of every access. Row decoder_low_before_clock_fall.
       Row supply_current (power bench, tt).
   * - 4
     - With WE registered on the edge the WCE lead shrinks from 250 ps at tt
       to 80 ps at ss_cold.
     - serious
     - WE is latched while CLK is low, so WCE settles before the edge. The
       WCE driver is skewed for a fast rise.
     - Row wce_lead, measured on every read of the windowed march.
   * - 5
     - The kit's sf section makes NMOS fast and PMOS slow, so a corner named
       for the opposite skew times SAE at the wrong corner and never runs
       the read SNM at its worst.
     - serious
     - Corner sf_hot for read stability and fs_hot for split and write. The
       corners are locked.
     - Row read_snm at all five corners. Row bitline_split at fs_hot. Block
       benches run outside CI at ss 85 C, fs -40 C, ff 1.62 V and ss 1.98 V
       (Section 3).
   * - 6
     - One march may take 20 to 80 minutes and 3.4 GB, against a default
       limit of 30 minutes a run.
     - serious
     - The march was timed at tt and its time and memory are in the README.
       Its maximum step is explicit and its bench limit is twice the
       measured time. CI runs signoff with jobs chosen by memory.
     - README record of the march run. CI log of signoff run.
   * - 7
     - A model built only from cell current, bitline load and offset misses
       the access time by about 97%, because the cell term is 2% of it.
     - serious
     - The model bench also simulates clock to wordline, clock to SAE and
       sense to Q against split.
     - Row model_agreement at all five corners. The model bench runs the
       control and decoder, the cell, the extracted column and its sense
       amplifier at each corner, and its access lies within 0.13 to 1.35% of
       the slowest edge of its own extracted macro read in the CI run of
       4b108c7.
   * - 8
     - signoff loads mismatch only for rows with samples, so a model fed from
       the corners alone sees 0 mV offset.
     - serious
     - The model bench draws its own fixed-seed mismatch samples at its
       corner.
     - Model bench at all five corners, CI run of 4b108c7: 16 fixed-seed
       draws of the extracted sense amplifier and the schematic cell give
       an offset sigma of 5.25 to 6.72 mV and a cell current sigma of 4.2 to
       7.3%. At tt the 16 draws give 5.45 mV against 6.85 mV for the
       30-sample sense_offset row on the schematic sense amplifier. The
       difference is about 1.1 times the standard error of a 16-sample sigma
       (about 18%), and the netlists differ.
   * - 9
     - Benches changed inputs 2 ns after the edge, so hold was never
       exercised.
     - serious
     - Setup 1.0 ns and hold 0.6 ns. The march drives every input valid only
       inside that window and inverted outside it.
     - Row march (bit_errors), every corner. Test of the stimulus generator
       (tests/test_stimulus.py).
   * - 10
     - Standby leakage of about 2.8 uA at ff_hot with standard-threshold
       periphery.
     - minor
     - Periphery devices that are off in standby use pfet_01v8_hvt.
     - Stretch row standby_leakage (leakage bench, ff_hot).
   * - 11
     - The output latches power up alike, so one checkerboard read toggles 8
       bits one way and the slower edge may never be timed.
     - minor
     - The model bench writes a word and its inverse into two rows and needs
       16 rising and 16 falling timed edges.
     - Model bench: every Q bit must be timed rising and falling or the
       bench fails. In the CI run of 4b108c7 it timed 32 rising and 24
       falling edges (24 and 32 at fs_hot) at every corner. The march
       also times both edges of every bit, because consecutive reads flip
       every bit.
   * - 12
     - In a checkerboard row data depends on A0 alone, so a decoder that
       ignores A2 and A3 stores 4 words and still gives no bit error.
     - serious
     - The march counts 16 bit errors for every access that does not pulse
       exactly one wordline, once, on the addressed row.
     - Row march (bit_errors), rows march_one_wordline and
       march_wordline_fired. Tests in tests/test_march.py with a wrong,
       double and missing wordline.
   * - 13
     - EN low is never exercised once the array holds data, so an ignored EN
       would overwrite a tag or change Q unseen.
     - serious
     - The march has EN-low cycles with WE high and low in both read phases,
       with D inverted and the address of a row still to be read. Q must
       hold, no wordline may rise, and the following reads must be right.
     - Row march (bit_errors). Row decoder_strays (decoder bench). Tests in
       tests/test_march.py with a pulse and a Q change in an EN-low cycle.
   * - 14
     - The controller's flow is given only a 125 MHz clock, so default port
       delays hide a 10 ns compare path and relax the hold check.
     - serious
     - The flow must give the macro-facing outputs an output delay of 1.0 ns
       maximum and -0.6 ns minimum, and the Q inputs an input delay of
       4.0 ns maximum.
     - flow/linetag_bist.sdc gives these delays from the mean clock arrival.
       Rows flow_setup_slack, flow_hold_slack and flow_violations (flow
       bench), CI run of 4b108c7: setup slack 0.761 ns at ss_n40C_1v60,
       hold slack 0.122 ns at ff_n40C_1v95, no violation.
   * - 15
     - The march read a row only after all 16 writes, so a read straight
       after a write, with a bitline that the write pulled to 0 V and that
       only the BDT rise restores, happened twice and never on a neighbour.
     - serious
     - The march reads row 8 right after writing row 9 and row 15 right
       after writing it, and in the inverse phase row 7 right after writing
       row 6 and row 0 right after writing it (74 cycles). Rows 8 and 7 hold
       the opposite word, so the read needs the bitline that the write pulled
       low. Every read still flips every bit of Q.
     - Row march (bit_errors) on the extracted column at all five corners,
       0 errors in the CI run of 66b4c7a. Tests of the schedule in
       tests/test_stimulus.py.
   * - 16
     - The offset bench echoed an error when the offset lay outside its
       +-80 mV range, then printed the clamped end of the range as a figure.
     - serious
     - Outside the range the bench prints no figure, so the sample fails.
     - A scratch run of the offset bench with the BL-side input device of a
       copy of the sense amplifier at 0.5 um instead of 2.0 um (signoff sim,
       tt, nominal): ngspice printed the range error, no offset_mv was
       printed, and signoff sim exited with status 1. The same run was
       repeated, with the same result, after the search moved to altered DC
       sources.
   * - 17
     - Sign-off ran with 7 jobs fixed in the Makefile, which overloads a CI
       machine with 2 cores.
     - minor
     - The jobs are the lesser of the cores and the available memory in
       3 GB parts, chosen when make runs.
     - CI log line "signoff jobs" (7 on 8 cores and 23 GB). README record of
       the CI CPU time (127 minutes) and the time that it implies on 2
       cores.
   * - 18
     - The BDT fall led the wordline rise by 124 ps at ff_hot in the decoder
       bench, with a stand-in array, and the extracted loads move both edges.
       A wordline that rises while the precharge is on lets the selected cell
       fight the precharge.
     - serious
     - DEN is delayed by two more inverters, which gives 186 ps at ff_hot in
       the decoder bench with the extracted wiring loads. The march times
       this edge pair on every access of the extracted array.
     - Row march_bdt_before_wordline at all five corners, with the
       extracted column: 282 ps at ff_hot, the least, in the CI run of
       66b4c7a. Its limit was raised from 0 to 100 ps with the drawn array,
       on which it reads 277 ps at ff_hot, the least, in the CI run of
       9d5bc9c. Row decoder_bdt_before_wordline.
   * - 19
     - The leakage bench gave one total, so the gap to the 2 uA goal had no
       cause in numbers.
     - minor
     - The cell_leakage bench measures one cell in standby.
     - cell_leakage bench (make leakage-split, not in CI): 3.74 nA a cell
       at ff_hot, so 0.96 uA of the 3.29 uA of the CI run of 3a860cc is the
       256 cells and 2.33 uA the periphery. With the extracted column the
       total is 3.26 uA (linetag failures, section 4).

   * - 20
     - Two drawn columns abutted at 4.80 um and extracted in Magic merge
       c0/din with c1/din and c0/q with c1/q, because the metal1 straps of
       DIN and Q reach both side edges. Column LVS sees one column and the
       array's SPICE gives each column its own ports, so no check saw it.
     - fatal
     - Only the wordlines, BDT, WCE, SAE and the supplies reach a side edge.
       DIN enters at the bottom edge on metal3 and Q leaves it on metal2,
       each at the column's own x.
     - LVS of the drawn array (signoff/linetag_array.toml), a match in the
       CI run of 9d5bc9c. Planted fault write_driver_din_full_strap, caught
       by that LVS in the same run. Scratch Magic runs of two columns
       abutted plain to plain, plain to mirrored and mirrored to plain,
       which merge only on the shared nets and have no DRC error.
   * - 21
     - SAE couples 1.11 fF into BL and 0.10 fF into BLB, and BL and BLB run
       as dead stubs down the sense amplifier (13.26 and 12.21 fF of
       wiring). The idle bitline rose about 150 mV above VDD at tt, and at
       ss_cold a 0 needed 95 mV of split against 65 mV for a 1.
     - serious
     - The bitlines end at the isolation devices, and SAE reaches the
       isolation gates from both side edges.
     - Extracted column: BL 10.04 fF and BLB 9.92 fF, SAE into BL 0.0505 fF
       and into BLB 0.0513 fF (signoff extract, README section 3). The idle
       bitline rises at most 98 mV above VDD in the tt march of the CI run
       of 9d5bc9c. Row sense_threshold.
   * - 22
     - The latch's tail and its PMOS isolation turn on with the same SAE
       edge, so the latch regenerates into about 25 fF of bitline while the
       isolation is still on. The offset bench holds each bitline through
       5 kohm and cannot see it.
     - serious
     - The tail is driven by a second inverter after the sae_b inverter, so
       it turns on only once the isolation is off. This adds 0.1 to 0.3 ns
       of sense-to-Q delay.
     - Own row tail_after_isolation (tail bench, extracted column, SAE
       from the macro's last two stages into 16 sense amplifiers, thresholds
       from the models' vth): 175, 363 and 87 ps at tt, ss_cold and ff_hot in
       the CI run of 9d5bc9c. Row sense_threshold.
   * - 23
     - A least-split search that moves SAE until a read fails brackets
       nothing, because with a fixed offset the favoured datum never
       misreads.
     - serious
     - The sense threshold is searched as a signed split preset on floating
       bitlines of the extracted column, with SAE from the macro's driver
       into the load of 16 columns. A search whose ends do not decide
       prints no figure.
     - Own row sense_threshold, -30 to 30 mV at all five corners: 4.0 to
       6.2 mV in the CI run of 9d5bc9c. Scratch copies of the bench at tt
       (signoff sim): 1 fF more from SAE into BL alone moved the figure from
       +6.15 mV to -10.06 mV on the repaired column and from -10.45 mV to
       -25.88 mV on the column of release 0.3, and 10 fF gave the range
       error and no figure.
   * - 24
     - Re-sizing the SAE chain before the decoder is drawn would be undone,
       because the drawn decoder moves the wordline later while the chain
       stays schematic. At fs_hot 50 mV of split is only 17 to 20 ps of the
       wordline-to-SAE interval.
     - serious
     - The chain is re-sized once the decoder is drawn and extracted.
     - Not yet covered. signoff/pending, sae_chain_resize. The least split
       is 351 mV at fs_hot in the CI run of 9d5bc9c.
   * - 25
     - The model bench simulates only its own cell list, and a block that a
       deck includes directly stays schematic, so a drawn block can be
       simulated from its schematic unseen.
     - serious
     - The drawn array is named in signoff/linetag.toml and in the model
       bench's cell list in the commit that draws it.
     - The cells.spice of every march, power and leakage run and of the
       model run at fs_hot in the CI run of 9d5bc9c was read. Each holds
       the extracted array (9,919 capacitors), and the model's also holds
       the extracted column for its block decks.
   * - 26
     - Array pins named D0 to D15 fail LVS against spice/linetag_array.spice,
       and a planted DIN fault then has no passing item to break.
     - serious
     - The array's pins carry its SPICE names, dl0 to dl15 and q0 to q15.
       D0 to D15 stay the names of the top level's pins.
     - LVS of the drawn array, a match with 53 ports in the CI run of
       9d5bc9c.
   * - 27
     - New configurations could take CI over its budget of 200 CPU minutes
       and 120 minutes on 2 cores.
     - serious
     - The array bench runs one word and its inverse at three corners, and
       the threshold bench uses lumped loads for the other 15 columns.
     - README section 6: 161.5 minutes of CPU for the clean-clone CI run of
       9d5bc9c, of which the array configuration takes about 7.6, and an
       estimated 85 to 95 minutes on 2 cores, not measured.
   * - 28
     - The model's split lies 17 to 33% below the extracted march at four
       corners, and no row holds it.
     - serious
     - The start level of the bitline and the coupling of the wordline and
       SAE edges go into the model, with an own row on the split.
     - Row model_split_agreement (at most 15%, five corners), against the
       model bench's own short read of the extracted core, with the
       couplings read from the core's extraction (doc/failures.rst, note
       40).
   * - 29
     - The model's failure rate treats the frozen mismatch of a die as drawn
       again on every read.
     - serious
     - Yields of a bit, word and macro from the draws with their bounds, and
       a per-read rate from the sense amplifier's noise.
     - The model bench's yields of a bit, a word and the macro at the
       chi-squared 95% upper bound of sigma from 16 draws, and its per-read
       rate from the .noise estimate, at five corners (doc/datasheet.rst,
       section 11).
   * - 30
     - The self-test bench passes controllers that skip the final r0
       compare, end the drain a cycle early, take an unknown Q as a match or
       misplace a decoder fault.
     - serious
     - Read-flip faults, pass and cycle count checked at done, an unknown-Q
       case and the expected failing word and bit.
     - Row bist_bench with the planted faults bist_final_read_unchecked,
       bist_drain_one_short, bist_unknown_read_matches and
       bist_decoder_target_misspelt (section 4).
   * - 31
     - The tail is still on when the isolation pair conducts again at the
       SAE fall. At ff_hot on the extracted column the latch pulled BLB from
       1.980 V to 1.637 V against the precharge in every read, and the tail
       row timed only the rising edge.
     - serious
     - The isolation gate is the OR of SAE and the tail's enable, so it
       stays high until the tail is off.
     - Row tail_off_before_isolation (sense_tail bench, five corners). The
       same measure read -137 ps on the sense amplifier of 07cf3c1 (scratch
       run, doc/failures.rst note 24).
   * - 32
     - The sense nodes fall together to about 0.8 V before they split, so
       both output gates fire. At 30 mV of split the losing gate reached 35%
       of VDD, and sense_threshold partly measured the output latch.
     - serious
     - Split detectors: each output gate needs one sense node a threshold
       above the other, and a NAND latch drives Q.
     - Row sense_losing_gate (threshold bench, five corners, at most 25% of
       VDD), with Q starting opposite to the read so that the latch flips
       (note 30). The same measure read 44% on the sense amplifier of
       07cf3c1 (scratch run, note 25, whose Q started where the operating
       point left it).
   * - 33
     - The fixed pair of inverters before the tail tracks the corners badly
       (87 ps of margin at ff_hot, 363 ps at ss_cold) and added 0.13 to
       0.29 ns of access. sf_hot and fs_hot were never run.
     - minor
     - The tail's enable comes from the isolation gate through a NAND whose
       wide PMOS on iso holds it off until iso is near VDD.
     - Rows tail_after_isolation and tail_off_before_isolation at five
       corners, and the access row.
   * - 34
     - The array bench drove BDT, WCE and SAE through kit buffers with one
       timing at every corner, so its least split said nothing about the
       macro.
     - minor
     - BDT, WCE and SAE come through the control's own last stages (inv_8
       and inv_16, the WCE driver, nand2_2 and inv_16).
     - Row array_function, and the bench's printed wordline to SAE
       interval.
   * - 35
     - An isolation gate that is the OR of SAE and an enable taken from
       that gate alone forms a latch with no reset: the gate stays high once
       SAE falls, and every later read sees the first word.
     - fatal
     - The enable is the AND of SAE and the isolation gate, so SAE low
       clears both, at power-up, in writes and in EN-low cycles.
     - Row sense_pair_cleared (enable and isolation gate below the nfet
       threshold 1 ns after the SAE fall, five corners), and the march after
       its supply ramp.
   * - 36
     - The CI budget did not add up for a drawn macro, and a clean clone of
       release 0.4 took 59.7 minutes and 377 CPU-minutes on a machine of the
       same kind 2.5 times slower per core, where the model bench passed its
       13-minute limit.
     - serious
     - The march keeps only the cycles that its rows need, every bench
       gets at least three times its measured time, and the jobs are held
       to 20 GB.
     - README section 6, the CI run's cost by configuration.
   * - 37
     - The model and the SAE sizing keep the schematic control after the
       macro is drawn. At fs_hot 1% of the 0.7 ns SAE path is about 20 mV of
       split.
     - serious
     - The control is drawn and listed with its layout, and the SAE chain
       is re-sized again on the whole extracted macro.
     - Partly covered. The SAE chain was re-sized on the extracted core
       (row 39). The control stays in signoff/pending, control_layout, and
       the chain is sized again when the control is drawn.
   * - 38
     - The flow's corners lie outside the specified range: ss_n40C_1v60 is
       20 mV below 1.62 V, and no macro bench runs a fast cold corner like
       ff_n40C_1v95.
     - minor
     - The march runs at both flow corners before a Liberty view is
       characterised, and the datasheet says so.
     - Not yet covered. signoff/pending, flow_corner_march.
   * - 39
     - The drawn decoder carries 26.8 fF on DEN, 11.0 to 14.6 fF on each
       predecode line and 8.4 fF on doneb, against the 6 and 5 fF that its
       schematic estimated, so every wordline rises 115 to 240 ps later
       while the SAE chain, started by the clock, does not move. With the
       two-stage chain of release 0.4 the least split at SAE fell to 8 mV
       at ss_cold (scratch runs of a four-cycle march on the extracted
       core).
     - fatal
     - A third linetag_sae_delay stage with lighter loads, sized on the
       extracted core for about 150 mV of least split.
     - Rows bitline_split and march_one_wordline at five corners, with the
       march's printed wordline to SAE interval (README section 2.1).
       doc/failures.rst, note 35.
   * - 40
     - A decoder bench that loads the decoder with the whole extracted
       array would triple its devices at eight corner runs, and one that
       keeps the schematic decoder's estimated wire capacitors cannot be
       checked by LVS.
     - minor
     - The decoder's SPICE carries no capacitor. The decoder bench keeps
       a lumped load for the array, each value from the array-load run
       (make array-load) written beside it.
     - LVS of linetag_rowdec, and the array-load run of the array's
       configuration (wordline 34.3 fF, BDT 104.5 fF, WCE 52.8 fF and SAE
       114.7 fF at tt, charge over swing).
   * - 41
     - The predecode settles 0.444 ns after the clock edge at ss_cold with
       the address at the setup limit, so DEN, which must follow it by
       300 ps, cannot start earlier, and the access at ss_cold stays above
       the aim of 1.8 ns.
     - minor
     - None in this release. The access limit of 4.0 ns is met with 1.8 ns
       to spare, and a faster front end needs a faster input latch or
       predecode.
     - Row decoder_den_after_predecode (430.7 ps at ss_cold, decoder run
       of the macro's configuration on the extracted decoder), and
       signoff/pending, access_aim_ss_cold.
   * - 42
     - Kit cells in the decoder's foot end short of the decoder's right
       edge and meet the array's periphery wells under the nwell spacing,
       and the rowgate stack lies beyond the latch-up distance from any
       substrate tap in its middle rows.
     - serious
     - The core script bridges the foot's wells to the array's well at
       VDD, and the decoder script places substrate taps at the stack's
       left edge on every second row boundary.
     - DRC of linetag_rowdec and linetag_core in Magic's full rules and the
       kit's KLayout deck. doc/failures.rst, notes 32 and 33.
   * - 43
     - The wordline must be low before BDT rises, or the bitlines are
       restored through an open cell. Only the decoder bench checked it,
       on a lumped array load.
     - serious
     - The march times BDT's rise against the addressed wordline's fall in
       every enabled access.
     - Row march_wordline_before_bdt (at least 0 ps, five corners, on the
       extracted core).
   * - 44
     - The split that the offset requires was the first point of the sense
       delay table (180 to 366 mV at four corners), not a limit found from
       the offset, and a split below it turned into a later access, although
       the inverter chain fires SAE at a fixed time.
     - serious
     - The split needed is the offset mean plus 6.0 sigma (one bit in
       1e9), and a split below it counts as a failing read.
     - Unit tests of the required split and the failing read in
       tests/test_model.py, and the model bench's printed split needed
       (37 to 47 mV at five corners).
   * - 45
     - The decoder's doneb stripe couples 1.18 fF into column 0's BL in the
       extracted core, so column 0 gives the least split (about 22 mV more
       droop on the high side than the other columns at tt).
     - minor
     - Modelled in the read model; no shield is drawn. The march's split
       is the least over every column, so it holds the coupled column.
     - Rows bitline_split and model_split_agreement.
   * - 46
     - A weak cell (every access device drawn 0.6 um long) moves the
       model's access by +59 ps and the macro's by +14 ps at tt, while both
       splits move by about -250 mV (4.2% apart), so the model's access
       does not track a perturbation.
     - serious
     - None yet. Two attempts indexed the sense-delay table by the split 50
       and 100 ps after SAE and did not close the gap.
     - make model-perturb, recorded in doc/datasheet.rst, section 11.
       signoff/pending, model_weak_cell_access.
   * - 47
     - The macro model of the self-test bench took the read model's access
       as its Q delay, a figure that no verdict depends on because Q is
       compared 8 ns after the read, and the routed controller was never
       simulated.
     - minor
     - The model takes the datasheet's 4.0 ns, and the flow runs the same
       bench on the routed netlist with the kit's functional cell models.
     - Rows flow_netlist_bench and flow_netlist_reset. The unknown-Q case is
       not run on the routed netlist, because the gate models carry the
       unknown into pass and fail_addr, and the flow prints a note saying
       so.
   * - 48
     - The datasheet's setup of 1.0 ns and hold of 0.6 ns at every corner
       were the benches' window and had never been searched.
     - minor
     - Setup and hold searched on the extracted core at ss_cold and
       ff_hot (make sheet-timing).
     - doc/datasheet.rst, section 4. The ff_hot searches are not complete
       (signoff/pending, sheet_ff_hot_searches).
   * - 49
     - On the drawn core the wordline falls below 10% of VDD 3.27 ns after
       the clock edge at ss_cold, so a CLK high phase 0.28 ns shorter than
       the benches' breaks the rule that every wordline is low 0.5 ns
       before CLK falls (1.46 ns of margin on the schematic decoder, 0.79 ns
       now).
     - serious
     - The datasheet gives the least CLK high time, 3.765 ns at ss_cold. A
       faster wordline reset is left to a later release.
     - Row decoder_low_before_clock_fall, and the clock-phase search of
       make sheet-timing.
   * - 50
     - The datasheet claimed a bitline resistance of a few tens of ohms.
       One resistance-aware extraction of the column gives 600 ohm from the
       farthest cell to the sense amplifier, almost all in the li1 and
       contact taps.
     - minor
     - The paragraph is written from the extraction (about 15 ps into the
       bitline's 25.8 fF).
     - make column-rc.
   * - 51
     - The least setup and hold failed together at ss_cold, the searched WE
       setup cut the WCE lead below 150 ps, and 0.655 ns of CLK low failed
       back-to-back reads.
     - serious
     - Conditions added, CLK low withdrawn.
     - doc/datasheet.rst, section 4.

3. Runs outside CI
==================

The decoder bench was also run once, on the schematic, at ss and 85 C, ss and
1.98 V, fs and -40 C, ff and 1.62 V, and ff and -40 C. The column bench was run
on the schematic at ss and 85 C, fs and -40 C, ff and 1.62 V, and ss, -40 C and
1.98 V. Every decoder run gave one wordline pulse per access on the addressed
row, with the smallest BDT-fall-to-wordline margin (117 ps) at ff and -40 C,
and every column run gave no error. These were design runs of the first
macro, before DEN was delayed (row 18), and are not repeated in CI.

The read-SNM and offset benches were then run once each with signoff sim at
the crossings below, on the schematic, with 20 cell samples and 30
sense-amplifier samples. Each crossing keeps its corner's section and moves
one of supply or temperature.

.. list-table::
   :header-rows: 1
   :widths: 30 25 25

   * - Crossing
     - Read SNM, worst sample (mV)
     - Offset sigma (mV)
   * - ss, 1.62 V, 85 C
     - 348.3
     - 6.87
   * - fs, 1.62 V, -40 C
     - 394.1
     - 6.88
   * - ff, 1.62 V, 85 C
     - 291.6
     - 6.73
   * - sf, 1.62 V, -40 C
     - 276.8
     - 6.49

The column bench was run once with signoff sim on the extracted column at
the three crossings below, with the kit's buffers and flip-flop from their
SPICE. Every run gave no column error.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 20

   * - Crossing
     - Errors
     - Split at SAE (mV)
     - SAE to Q (ns)
   * - ss, 1.62 V, 85 C
     - 0
     - 802
     - 0.633
   * - fs, 1.62 V, -40 C
     - 0
     - 1013
     - 0.518
   * - ff, 1.62 V, 85 C
     - 0
     - 1293
     - 0.418

No block stopped working or missed a limit at these crossings, so no case was
added as a row. Passives were not crossed against the transistors, because
the column and its benches contain no kit resistor or capacitor, and the
extracted wiring is capacitance only.

The repaired sense amplifier's tail and threshold benches were run once each
with signoff sim on its extracted column at the five crossings below, from a
scratch configuration that includes signoff/linetag.toml and adds these
corners. The tail bench ran on commit 0b2d20c. The threshold bench ran on
the working tree that became commit 6163fe2, with the bench of that commit,
whose output preset (doc/failures.rst, note 30) starts Q opposite to each
losing-gate read, with res and cap high for ss, low for ff and nominal for
sf and fs. Every row of both benches was met.

.. list-table::
   :header-rows: 1
   :widths: 24 13 13 13 13 12 12

   * - Crossing
     - Tail on after isolation off (ps)
     - Tail off before isolation on (ps)
     - Lines high 1 ns after SAE falls
     - SAE to Q (ps)
     - Threshold (mV)
     - Losing gate (% of VDD)
   * - ss, 1.62 V, 85 C
     - 165
     - 288
     - 0
     - 687
     - 7.32
     - 10.2
   * - fs, 1.62 V, -40 C
     - 152
     - 261
     - 0
     - 564
     - 7.32
     - 8.9
   * - ff, 1.62 V, 85 C
     - 105
     - 181
     - 0
     - 489
     - 7.13
     - 10.2
   * - sf, 1.62 V, -40 C
     - 170
     - 330
     - 0
     - 592
     - 7.32
     - 13.6
   * - ff, 1.98 V, -40 C
     - 74
     - 139
     - 0
     - 321
     - 7.91
     - 12.1

4. Planted faults
=================

Each planted fault is a patch that signoff applies to a copy of the
project, and each must make its row fail there. The table below gives the
figure that each fault moves, before and after, and the row that catches it.
Every fault was caught again in the CI run of 9d5bc9c. The figures are
from the CI run of 4b108c7, whose fault check planted each patch, unless the
row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 22 30 28 20

   * - Fault
     - Slip
     - Figure, before and after
     - Caught by
   * - bitcell_weak_pulldown
     - The bitcell pull-downs are drawn at the access width (0.42 um for
       0.84 um).
     - Read SNM, worst at sf_hot: 249 mV, 73 mV. Model bench cell current
       at fs_hot: 78.7 uA, 56.0 uA, and model split 289 mV, 216 mV (both
       from signoff sim runs of the model bench, without and with the
       patch).
     - Row read_snm
   * - sense_latch_default_size
     - The latch pull-downs of the sense amplifier keep the symbol's default
       size (1 um by 0.15 um for 2.0 um by 0.5 um).
     - Offset sigma at tt, 30 samples: 6.85 mV, 34.9 mV. The model bench's
       figures do not move (a signoff sim run of it at tt with the patch
       printed the same figures), because its draws are of the extracted
       sense amplifier.
     - Row sense_offset
   * - write_driver_din_full_strap
     - The write driver's DIN strap runs across the whole cell again, as in
       release 0.3, so it reaches both side edges.
     - Array LVS: match, dl0 to dl15 shorted (CI run of 9d5bc9c). Column LVS
       still matches (a scratch run with the patch applied).
     - LVS of linetag_array
   * - write_driver_missing_via
     - The write driver's bitline via is painted as one rectangle instead
       of a pair, which leaves the BLB write stack open.
     - Column LVS: match, no match.
     - LVS of linetag_column
   * - rowgate_short_keeper
     - The rowgate's keeper is drawn at the 0.15 um length of the other
       gates instead of 0.50 um, so that it fights the evaluate stack.
     - LVS of linetag_rowdec and linetag_rowgate: match, then every row's
       keeper reads L=0.15 in the layout against L=0.5 in the schematic
       (CI run of 806909d, fault check of the decoder's configuration).
     - LVS of linetag_rowgate and linetag_rowdec
   * - bist_final_read_unchecked
     - The controller never compares the reads of its final r0 element.
     - Self-test bench wrong verdicts: 0, then 2 of 47 (the read-flip
       cases on reads 385 and 400 pass). On the routed netlist: 0, then 2
       (a direct run of flow/run_flow.py on a patched copy).
     - Row bist_bench
   * - bist_drain_one_short
     - The drain after the last operation starts one cycle short, so done
       rises before the last compare reaches the result.
     - Self-test bench wrong verdicts: 0, then 47 of 47 (done at edge 802
       against 803, and a fault on read 400 reads pass 1 on that edge).
     - Row bist_bench
   * - bist_unknown_read_matches
     - The controller's compare takes an unknown Q as a match.
     - Self-test bench wrong verdicts: 0, then 1 (the blank read 170
       passes).
     - Row bist_bench
   * - bist_decoder_target_misspelt
     - The bench passes a decoder fault's target word under a misspelt
       plusarg, so the fault lands on word 0.
     - Self-test bench wrong verdicts: 0, then 2 (the alias and double
       cases fail first at the wrong word).
     - Row bist_bench
   * - bist_descending_off_by_one
     - The first descending element of the controller walks upward.
     - Self-test bench wrong verdicts: 0, 36 of 36 (47 of 47 with the
       bench of release 0.6).
     - Row bist_bench
