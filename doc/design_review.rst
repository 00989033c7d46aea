.. ------------------------------------------------------------------------------
.. design_review.rst     design review findings and their cover
.. ------------------------------------------------------------------------------

=============
Design review
=============

The design plan of the VGA went through one design review before any design work began. The readers had no part in the plan and were given only the statement of work and the plan. Each of them hunted one kind of failure across the whole design (ordinary operation, limits and mode changes, and the budgets). They worked concrete cases by reading and hand calculation, and checked some numbers with short ngspice runs of single devices against the kit's models. Only faults that could be shown with a failing case were reported, and each finding was checked against the models before the plan was fixed. No requirement was eased. A proposed fourth compensation bit was not taken, because the specification fixes a 3-bit bank with weights 1:2:4.

1  Findings
===========

The findings and their fixes are listed in the table below, serious ones first. The fix column names the section of the plan that now carries it. At this stage the project contains the gain network cells (resistor_array, gain_switches, guard_ring), the op-amp cell with its subcells and blocks, the vga cell that joins them, the control logic with its co-simulation model, the compensation tables of the three parts, the network, op-amp, channel, start-up, rise, full-size pulse and linearity testbenches run at the seven corners of the specification (the channel bench also over mismatch samples), the resistor-ratio calculation and both halves of the layout check. Every other covering run is open and stands in the pending list of the sign-off under the row named in the status column.

.. list-table:: Findings of the design review
   :header-rows: 1
   :widths: 12 28 7 25 14 14

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1 The first stage has no headroom.
     - VIN = VREF = 1.2 V puts the pair's sources at 0.42 to 0.5 V, while a diode-connected pfet_01v8 load (threshold 1.0 V, 1.15 V at ss_cold) holds the drains at 0.4 to 0.65 V. The first-stage gain was 27 to 50 with a 200/1 load and below 1 with a 100/2 load. The code-31 gain reads 1.2 % low at tt and 2.2 % low at ss_cold against the 1.0 % row, and the ratio falls to 1.98 with the long load.
     - serious
     - NMOS-input folded cascode with an NMOS low-voltage cascoded mirror, the same structure for the auxiliary pair and the restore OTA, and no diode PMOS load under a gate near VREF. Open-loop gain at least 74 dB with the network load at every corner (plan, section 4.1).
     - Operating-point bench of the op-amp at the seven corners (drain-source margins, open-loop gain), gain_law and gain_ratio rows.
     - Partly run. The opamp_op bench on the schematic (signoff sim --schematic) gave a least drain-source margin of 0.105 V over the signal path at VIN = VREF, and the own row opamp_a0 held at 81.3 dB or more on the extraction, both at the seven corners (Op-amp, section 5, commit 406fddb). The channel bench on the extracted vga cell gave a law deviation of 0.49 % or less and a ratio of 3.031 or more at the seven corners (VGA, section 3), so the gain_law and gain_ratio rows hold.
   * - R2 A switch in RF sees the signal.
     - A 1.0 V output step moves INN to 1.113 V at code 31 and 0.933 V at code 0. A 12 um RF switch goes from 760 ohm to 5.96 kohm at tt and to 194 kohm at ss_cold. The small-signal gain at the bottom of the swing moves by +6 % (code 31, tt), x3.6 (code 0, tt) and +161 % (code 31, ss_cold).
     - serious
     - RF of plain units without a switch, switches only at the VREF end of R0 and the bits. Unit switch 16 um at L = 0.15 um (x at most 0.06 at ss_cold), gain law with x, and the law check with the resistance of a replica unit switch (plan, sections 3.1 and 3.3).
     - Linearity bench (inl, gain_vs_level), gain_ratio at every corner.
     - Run. The gain_ratio and gain_step_max rows hold on the extracted vga cell at the seven corners (least ratio 3.031 at ss_cold, largest step 6.62 % at tt_hot and ff_hot, VGA, section 3). The linearity bench gave an INL of 0.051 % or less and a gain change of 0.395 % or less over 1.0 V of output at gain codes 0 and 31, so the stretch rows inl and gain_vs_level are met at the seven corners (VGA, section 8.2).
   * - R3 One compensation table cannot hold the rise-time window at every corner.
     - Adjacent cap codes at the low end differ by 28.5 %, so the nearest pick can sit 13 % from 15.8 ns. Gain code 24 gets 14.0 ns at tt and 10.0 ns at ff_cold. Gain code 23 gets 23.6 ns at ss_hot with 49.6 to 52 ns of settling. Gain code 0 at the top cap code gave 6.8 to 9.1 ns at the fast corners.
     - serious
     - The table is a trim of each part, measured at 27 C on the extracted netlist of each process, and each corner loads the table of its process. The bank is sized by simulation (gain code 0 at cap code 7 reaches 12 ns at ff_cold, gain code 31 at cap code 0 stays under 21 ns at ss_hot). The own settling row is 60 ns (plan, sections 4.3 and 7).
     - rise_min, rise_max and settle_max at the seven corners, and the universal-table study reported in the datasheet.
     - Run. Each part's table is calibrated at 27 C on the extracted vga of its process, and the rise bench loads it into the co-simulated control logic at the corners of that process. rise_min, rise_max and settle_max hold at the seven corners: 12.74 to 19.97 ns, and at most 43.90 ns of settling (Rise time and calibration, section 4, commit 406fddb). The universal-table study is reported in section 5 of the same document.
   * - R4 The stuck restore gate is caught only by chance.
     - With the gate held low and HOLD at the balance point, the code-31 offset is 11.5 x N(0, 0.5 to 0.75 mV). All 40 samples stay under 20 mV with a probability of 0.44 to 0.98, and the corner runs carry no mismatch. The correction range was only 5.2 mV at -40 C.
     - serious
     - The restore bench starts HOLD at one end of the correction range with a 1.5 mV input baseline error. The clean copy must recover within one 2 us gate, and the faulted copy then shows at least 40 mV in every run. Correction range at least +/-8 mV at every corner (plan, section 5).
     - restore_gate_low fault entry and the restore_offset rows.
     - Open (unbuilt:fault:restore_gate_low, vga:spec:restore_offset, vga:spec:restore_offset_mc).
   * - R5 CI overruns 60 minutes on two cores.
     - Every ngspice run parses the kit for 4 to 7 s of CPU, a table rebuild is 256 transients, and each fault copy re-extracts and repeats its row. The planned 100 CPU minutes for the sign-off alone are 50 minutes on two cores, before install, tests, build and table rebuild.
     - serious
     - Gain, noise and supply figures share the channel deck. The tables are generated outside CI and checked by the rise rows. Own runners keep one ngspice session per worker. The sign-off budget is 60 CPU minutes counted from report.json, fault copies included (plan, sections 7 and 9.5).
     - Measured CI time in the closing note of each landing.
     - Open. The CI time of each landing is given in its closing note.
   * - R6 INN carries about 2 pF, not 1 pF.
     - Input device 1.0 pF, resistor ends 0.3 pF, switched-off units 0.5 pF behind 670 ohm, and wiring. The feedback pole at code 0 is then 59 MHz, 2.7 times the crossover against a rule of 4.
     - minor
     - Feed-forward capacitor across RF, input devices between 120 and 200 um2 within the noise budget (plan, section 4.3).
     - settle_max at the fast corners and the op-amp stability bench.
     - Partly run. The op-amp benches place a 16 x 16 um MiM device across RF, and the own row opamp_settle holds at 53.7 ns or less at the seven corners (Op-amp, section 5.1, commit 406fddb). With 4 x 4 um a draft run overshot by 85 % at code 0, cap code 0, ff_cold (Op-amp, section 4). The settle_max row holds at 43.90 ns or less (Rise time and calibration, section 4). The vga cell now draws Cf as a 16 x 16 um MiM device over the resistor array (VGA, section 2). A loop-gain stability bench over every gain and cap code is not built yet.
   * - R7 A cascoded tail runs out of headroom at the bottom of the code-0 swing.
     - The tail node is 0.19 V at ss_cold with INN at 0.933 V, below the 0.25 to 0.3 V that a cascode needs.
     - minor
     - One wide tail device with Vdsat at most 0.12 V. The cascoded mirror serves the fold (plan, section 4.1).
     - Linearity bench.
     - Run. The opamp_op bench with VIN 0.267 V below VREF (VOUT near 0.22 V at code 0) left the single tail device at least 0.110 V of drain-source margin at the seven corners (Op-amp, section 5.3, commit 406fddb). The linearity bench meets the stretch rows inl and gain_vs_level at the seven corners, with the largest gain change at ss_cold, code 0 (0.395 %, VGA, section 8.2).
   * - R8 The narrow MSB switch gives a negative DNL.
     - The 15 to 16 step becomes -0.7 to -4 %, a DNL of -1.2 to -2.3 LSB. This passes if the largest signed DNL is printed, and no step passes 7 %.
     - minor
     - dnl_lsb is the largest magnitude, and the patch has two fault entries, on gain_rising and on gain_dnl (plan, section 9.2).
     - The two fault entries.
     - The channel bench prints the DNL as the largest magnitude. The patch msb_switch_quarter quarters the width of the B4 unit switches in the layout and the schematic, and its two fault entries fail on gain_rising and gain_dnl. A design run of the patched copy (signoff sim, tt, ss_cold and ff_hot) gave steps of -0.47 to -3.75 % and a DNL of 1.15 to 2.22 LSB (VGA, section 7).
   * - R9 The loop-gain target did not support the gain_law estimate.
     - 50 dB of loop gain at code 0 leaves code 31 0.97 % low at 100 kHz against the 1.0 % row.
     - minor
     - Open-loop gain at least 74 dB with the network load, so G/A0 is at most 0.23 % (plan, section 4.2).
     - gain_law at the seven corners.
     - The own row opamp_a0 holds the open-loop gain with the network load at 81.3 dB or more (ff_hot) at the seven corners (commit 406fddb). It was 92.9 dB before the slew booster MSA, which conducts at rest at the hot corners, was added. On the capacitance-only extraction of the vga cell the law deviation, which is then the loop-gain error at 100 kHz, was 0.02 to 0.05 % on the op-amp before the full-size pulse change. The gain_law row holds at 0.49 % or less on the R and C extraction, where the contact and wiring resistance of the network add the rest (VGA, section 4).
   * - R10 Ru up to 40 kohm was listed as a noise remedy.
     - It raises the network noise from 2.7 to 3.8 nV/rtHz and halves the INN pole.
     - minor
     - Removed. Ru stays near 20 kohm (plan, section 3.2).
     - noise_in.
     - Run. Ru is 20.3 kohm at tt, and the noise at 1 MHz, code 31, is 8.58 to 11.01 nV/rtHz at the seven corners on the extracted vga cell (VGA, section 3).
   * - R11 The unit-switch width was off by a factor of two.
     - At 16.4 to 19.4 kohm um, units of 8 to 16 um give x of 5 to 12 %, not 3 to 6 %.
     - minor
     - 16 um units, measured 1.13 kohm at ss_cold (plan, section 3.3).
     - gain_ratio and gain_step_max at ss_cold.
     - Run. The replica unit switch reads 1,161 ohm at ss_cold against a replica unit of 22.3 kohm (x = 0.052), and gain_ratio and gain_step_max hold at every corner (VGA, section 3).

2  Second review
================

A second review of the plan found the four cases below by reading only, and some of them may be wrong. The table gives each case, the check run on it or the reason none was run, the result and the disposition. Where a part is not built yet, the disposition carries the rule that the part must follow.

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 34 22 14 30

   * - Case
     - Check
     - Result
     - Disposition
   * - 1 The startup row passes a bias cell that never starts. The beta multiplier has a second stable state near zero current. If start-up fails at ss_cold, the bias stays at leakage, and a figure taken to within 10 % of its own final value passes at about 1 us against the 10 us limit. A current still creeping up at the end can pass too. The channel bench starts from a DC operating point, which finds the conducting state, so its rows pass. The 1 ms ramp of the crossing study is equally blind.
     - The op-amp's start-up bench follows the rule (reference at least 0.2 mA, 20 us run, run length printed when the band is never reached). It was run by signoff run at the seven corners, on the product and on the copy of the planted fault startup_removed, which deletes the start-up device.
     - The case holds: without the start-up device the bias stays at leakage at every corner, and the copy printed 20 us. The product printed 1.14 to 1.35 us.
     - fixed. The start-up bench follows the rule and now runs on the vga cell under the locked startup row, and the fault copy of startup_removed rebuilds the vga (VGA, section 6). The 1 ms ramp of the crossing study is not run yet (unbuilt:study:crossings) and must follow the same rule.
   * - 2 No hold time is set, so the restored baseline can drift past 20 mV unseen. At code 31 HOLD reaches VOUT with a gain of 0.12 x 11.2 = 1.35. A residual of up to 6 mV leaves 14 mV at VOUT, which is 10 mV on HOLD or 21 fC on 2 pF. Leakage of 100 pA at 85 C uses it in 0.2 ms, and 1 nA in 21 us. Signal pulses drive the open-loop restore OTA to its rail.
     - None run, because the restore loop and the sequencer are not built yet. The plan gives a 2 us gate but no longest interval between gates (sections 5 and 6).
     - Not run.
     - not built yet. The longest interval between restore gates must be specified, and the offset is read at the end of it with the restore OTA output at its worse rail. The hold capacitor and its switch are sized for that interval.
   * - 3 The VREF impedance is unspecified, and 10 ohm breaks the gain ratio. At ss_cold (x = 0.06, Ru = 20 kohm) the shunt is 505 ohm at code 31 and 1927 ohm at code 0, ratio 3.034. With 10 ohm in series with VREF the gains become 10.71 and 3.58, ratio 2.99. VREF is shared, and one full pulse draws 180 uA, which moves VREF by 1.8 mV and the output of a neighbour at code 31 by about 18 mV.
     - The ratios were recomputed by hand from G = 1 + RF / shunt with RF = 5 kohm (3.034 without and 2.99 with 10 ohm). The network bench was run at ss_cold with 1 ohm and 10 ohm in series with VREF.
     - The case holds. The bench gave a ratio of 3.034 with 1 ohm and 2.9999 with 10 ohm.
     - fixed. The VGA allows at most 1 ohm of VREF source resistance (Gain network, section 4), every bench feeds VREF through 1 ohm, and the own row network_ratio_vref holds the ratio at every corner. The crosstalk between channels through a shared VREF belongs to the four-channel tile, which is not built yet (unbuilt:phase2:tile).
   * - 4 The typical part is never run at -40 or 85 C, where its trim table must hold. The corner table has tt at 27 C only, and each process loads its own table, so the tt table is judged only at its calibration temperature. An 18.7 ns entry with a damping factor of 0.7 settles in 58 ns, and +5 % over temperature gives 61 ns against 60 ns. Suggested fix: tt_cold and tt_hot corners in the locked table, which only the owner of the specification can add.
     - The rise time of the tt table cannot be run before the calibration exists. The network bench was run at tt at -40 C and 85 C for its gain figures only.
     - Not run for rise time. The network gave a ratio of 3.039 at -40 C and 3.050 at 85 C.
     - fixed by the specification. The locked corner table now holds tt_cold (-40 C) and tt_hot (85 C) at typical process, so every row, the rise rows of the tt table included, runs at seven corners. The rise rows hold on the tt table at tt_cold and tt_hot (Rise time and calibration, section 4).

3  Review of the first work orders
==================================

One reader went through the plan, the locked table and the work orders of the op-amp, the VGA channel and the control logic with the rise calibration, and found the five cases below. The table gives each case, the fix, and the test or run that covers it.

.. list-table:: Cases of the review of the work orders
   :header-rows: 1
   :widths: 34 30 36

   * - Case
     - Fix
     - Covered by
   * - W1 The CI budget was read from elapsed seconds. The checks in report.json run side by side on max(2, cores) threads, so on 8 cores the channel runs show about an eighth of their CPU time.
     - Every closing note times .ci/run on a clean clone pinned to two cores, under GNU time (plan, section 9.5).
     - The closing note of each landing, from this one on.
   * - W2 The gain law mixed a corner switch with a nominal resistor. With Ru at nominal sheet resistance, G(31) reads 0.50 % high at ff_cold and 0.37 % low at ss_hot, and 23 ohm of metal 2 bus against a 476 ohm shunt can pass unseen.
     - A replica unit resistor in the channel deck scales every unit, the hand comparison is made at ff_cold, and the buses are drawn so that the wiring moves G(31) by at most 0.2 % (plan, section 9.1).
     - Built. The channel bench carries the replica unit resistor and switch, its post script scales every unit to them, and its hand comparison at ff_cold is a test (tests/test_channel.py). The vga joins the switch bars to the array buses by short metal 4 drops, and on the extracted vga cell the R and C extraction moves G(31) by 0.26 to 0.47 %, more than the 0.2 % of the plan (VGA, section 4). The gain_law row holds at 0.49 % or less. The network cells are extracted with R and C, and their buses were widened and strapped on metal 3 (Gain network, sections 2 and 6). On that extraction the network bench is 0.062 % to 0.085 % away from the law at the seven corners, against 0.31 % to 0.43 % on the earlier buses. G(31) still reads 0.23 % to 0.32 % below the capacitance-only extraction, mostly from the p+ contacts of the unit switches, which the measured unit switch resistance carries into the law. The law test compares with the capacitance-only extraction (-D network_parasitics=c).
   * - W3 Each corner is handed its own table, so a tt pick of 13.35 ns becomes 9.75 ns at ff_cold and one of 18.7 ns becomes 24.9 ns at ss_hot.
     - Not changed. A table is a trim of each part, made at 27 C on the extraction of that part's process, and temperature, which is not trimmed, is checked on every table. The datasheet reports what one table for every part reaches (plan, section 7).
     - Built. The three tables are written by ``make calibrate`` and committed in data/, and the rise rows hold on each of them from -40 C to 85 C (Rise time and calibration, sections 3 and 4).
   * - W4 A command bench is not held to the corner's temperature, so a rise command that reuses the calibration runner at 27 C prints 27 C figures under tt_cold and tt_hot.
     - The command takes $SIGNOFF_TEMP and fails when ngspice reports another temperature. The calibration is cross-checked at tt_cold (plan, section 7).
     - Built. The rise bench sets the temperature from $SIGNOFF_TEMP and fails when the temperature that ngspice prints for its analysis, or a B source on temper in any sample, differs from it. A test runs a copy that asks ngspice for 27 C under tt_cold and sees it fail. The calibration runner at tt_cold gave 15.957 ns for gain code 12, the rise bench 15.961 ns (Rise time and calibration, section 6).
   * - W5 A dead bias could pass the startup row, because limits are inclusive and a 10 us run that prints its length reads 10.0 against 10 us.
     - The start-up bench runs at least 20 us (plan, section 9.1).
     - The start-up bench runs 20 us, on the vga cell under the locked startup row (VGA, section 6).

4  Changes found while building the op-amp
==========================================

Three choices of the plan did not hold when the op-amp was sized with the kit's models. Each case below was found by simulation, and the fix was checked by the op-amp benches on the extraction. No limit was eased.

.. list-table:: Changes of the op-amp work
   :header-rows: 1
   :widths: 34 30 36

   * - Case
     - Fix
     - Covered by
   * - C1 The transmission gates alone do not make a usable nulling resistor. At OUT1 (0.57 to 0.83 V) only their nfet conducts, so their resistance follows neither Rb nor the MiM corner. With branches of equal RC and no other resistor, a draft run gave 12.4 ns at ff_cold and 30.3 ns at ss_hot for one and the same step (gain code 0, cap code 7), so no bank met both reach conditions of plan section 4.3.
     - A res_high_po nulling resistor RZ (two units of 1.41 x 1 um, 334 ohm) between OUT1 and the switches, which tracks the bias resistor, and wider gates (Op-amp, sections 4 and 6).
     - The own rows opamp_tr_reach_min, opamp_tr_reach_max and opamp_settle at the seven corners.
   * - C2 The corner spread of the rise time is about 2.0 (ss_hot over ff_cold), not the 1.82 of the plan, because the MiM corners add to those of Rb. With a span of 3.8 a draft run left the code-31 reach at 22.7 ns at ss_hot against 21 ns.
     - The fixed part of the bank is 3 units against 2, 4 and 8, a span of 5.67. Adjacent cap codes now differ by up to 5/3 at the low end, which the calibration must absorb (Op-amp, section 6).
     - The own rows opamp_tr_reach_min and opamp_tr_reach_max. The tables of each part absorb the uneven steps, and the rise rows hold at the seven corners (Rise time and calibration, sections 3 and 4).
   * - C3 The noise at 1 MHz, code 31, is 8.5 to 10.9 nV/rtHz on the extraction, above the plan's budget of 7 nV/rtHz, with the input pair at 160/1 against the planned 200/1.
     - None. The figure is below the 15 nV/rtHz of the noise row, and the Monte Carlo run of the channel bench did not need a longer pair.
     - The opamp_noise bench gave 8.56 to 10.98 nV/rtHz at the seven corners (Op-amp, section 5.1, commit 406fddb). The noise_in row holds at 11.01 nV/rtHz or less at the seven corners and noise_in_mc at 10.17 nV/rtHz or less over 40 samples (VGA, sections 3 and 5).
