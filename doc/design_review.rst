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

5  Review of the full-size pulse change
=======================================

The op-amp was changed so that a 1.0 V output step meets the three pulse rows
(Op-amp, section 1). The first form of the change had a class-AB sink, whose
gate G7 was coupled to OUT1 by the MiM capacitor CB and tied to VBN by a
100 kohm res_high_po chain RG, slew boosters MSA and MSB (pfet 3 x 5/0.5) on
the folding nodes, and a compensation unit of 12.5 um in place of 13 um. One
reader who had no part in the change was given the statement of work, the plan
and the changed schematic. It worked concrete cases on the schematic at the
seven corners with the real loads (2 pF, the gain network, VREF through
1 ohm), and reported the two findings F1 and F2 below. Runs of the first
layout on its extraction found E1 and E2. The table gives each case, the fix
and the test or run that covers it.

.. list-table:: Cases of the review of the full-size pulse change
   :header-rows: 1
   :widths: 34 30 36

   * - Case
     - Fix
     - Covered by
   * - F1 (serious) An output overload is stored on CB. With VIN 1.5 V / G below VREF for 2 us at ss_cold, gain code 0, cap code 4, the output clips at 0.04 V, OUT1 sits at 1.78 V and RG lets G7 settle back to VBN. On the return OUT1 falls by about 1.1 V and drives G7 389 mV below VBN, M7 is cut off, and the output is 39.9 mV off its baseline 106 ns after the return (schematic). A 1.0 V pulse at that crossing overshot by 10.2 % at ff_hot and 7.6 % at tt.
     - RG is removed. G7 is held by a one-sided restorer fed from a bias branch of its own: MGC (nfet 1/1) from VBG to G7, whose gate VKG lies one subthreshold diode drop (MGK, 16 x 5/1) above VBG (MGR, a unit diode). MGC conducts only when G7 falls below VBG, so the charge on CB is kept through an overload and a drop of G7 is pulled back quickly (Op-amp, section 1).
     - The overload bench (``make overload``, outside CI) at the seven corners: ``signoff sim signoff/vga.toml overload --corner tt,tt_cold,tt_hot,ss_cold,ss_hot,ff_cold,ff_hot --samples 0`` at commit 406fddb (VGA, section 8.3). The output is within 3.1 mV of its baseline at the next crossing at every corner. The pulse at that crossing still overshoots by 11.28 % at ff_hot, 6.97 % at tt_hot and 5.44 % at ff_cold, against 0.008 % at ff_hot without the overload, so a state that outlasts the crossing remains. Open: the cause is G7 left below VBG at the crossing (section 7, case R2-1).
   * - F2 (minor) CB and RG couple OUT1 into the bias core's node VBN. In the copy of the fault startup_removed the boosters conduct while the bias is dead, and the charge that CB pushes into VBN started the bias at tt_hot, ss_hot and ff_hot within the 10 us of the startup row (7.0 to 8.5 us from t = 0, schematic).
     - RG is gone, and the restorer takes its reference from its own branch (MGP, MGK, MGR), so no path from OUT1 reaches VBN.
     - The fault startup_removed at the seven corners: the copy printed 20 us (the run length) at the seven corners in ``signoff run signoff/vga.toml`` at commit 406fddb (VGA, section 7), so without MSU3 the bias stays dead and nothing from OUT1 starts it.
   * - E1 (serious) On the extraction the folding node FA collapses slower than on the schematic (its junction and wiring capacitance), so MSA turned on late. With the first form of the change, the fall of the 1.0 V step at ss_cold, gain code 0, rose in 24.25 ns against the 25 ns row (``signoff sim signoff/vga.toml pulse``, commit e9e0ce3), against 16.0 ns on the schematic.
     - MSA is made 0.18 um long, whose lower threshold turns it on earlier. MSB stays at 5/0.5, because a stronger MSB overshot by 28 % on the rising edge in runs of the extraction with MSB at 0.15 um.
     - pulse_rise at the seven corners: the fall of code 0 at ss_cold rises in 22.50 ns, the longest rise of the seven corners, and the row holds with 2.50 ns of margin (``signoff run signoff/vga.toml``, commit 406fddb, VGA, section 8.1).
   * - E2 (serious) At 0.15 um MSA conducts at rest at the hot corners, 11.2 uA per finger at ff_hot. Its transconductance across the fold lowered the open-loop gain, and the channel bench on the extraction gave a law deviation of 2.15 % at ff_hot against the 1 % row, and 14.5 nV/rtHz of noise.
     - MSA at 0.18 um (0.85 uA per finger at rest at ff_hot in single-device runs). Longer devices were tried on the extraction: 0.20 and 0.22 um rose in 23.3 and 23.9 ns at ss_cold, and 0.30 um in 25.2 ns, which misses the row.
     - gain_law and noise_in at the seven corners: in the same run the law deviation is 0.420 % at ff_hot and at most 0.490 % (ss_cold), and the noise at most 11.01 nV/rtHz (ss_hot) (VGA, section 3). MSA conducts 777 nA per finger at rest at ff_hot on the schematic (Op-amp, section 3), and the least open-loop gain is 81.3 dB (Op-amp, section 5.1).

The reader also worked the cases below, which did not fail on the first form
of the change (schematic runs): 1.0 V pulses at gain codes 2 to 24, output
steps of 0.05 to 0.7 V, trains of 106 ns pulses, pulses at 1.71 V, supply
steps of 90 mV and common-mode steps of 100 mV, the small-step reach and
settling rows, the operating point, the booster leakage at 5/0.5, the gain at
100 kHz, the noise at 1 MHz and start-up with 1 us and 1 ms ramps. Mismatch
samples, the crossings of passives against transistors and the restore loop
were not run. The reader's proposal of a DC-coupled class-AB drive was not
taken, because a translinear loop needs VSG of M6 plus VGS of M7 (1.13 V and
0.70 V at tt) below the 1.8 V supply, with room for the floating devices.

6  Review of the benches and of the second work orders
======================================================

A reader of the benches and datasheets found the first case below on the
schematic, and runs of the extracted vga confirmed it. A second reader then
went through the plan and the work orders for the full-size pulse, the restore
loop, the crossing study and the views, and found the other five. The table
gives each case, the fix and the test or run that covers it, or the work that
will cover it.

.. list-table:: Cases of the review of the benches and the second work orders
   :header-rows: 1
   :widths: 34 30 36

   * - Case
     - Fix
     - Covered by
   * - P1 The full-size pulse was never tested, and it failed. A 1.0 V output step on the extracted vga with the part's table rose in 35 ns at tt, code 0, with 13 % overshoot, and in 61 ns at ss_cold with 17 % and 153 ns of settling. The output transistor turns off while OUT1 rises, the 32-unit tail exceeds the 26-unit folding sources, and at code 0 VIN reaches the edge of the pair's common-mode range at ss_cold.
     - Own rows pulse_rise (25 ns), pulse_settle (100 ns) and pulse_overshoot (5 %) in the locked table at the seven corners. The op-amp is mended with a class-AB sink, slew boosters and a smaller compensation unit (section 5, and Op-amp, section 1).
     - The pulse bench in CI at the seven corners: ``signoff run signoff/vga.toml`` at commit 406fddb gave a rise of at most 22.50 ns, settling of at most 47.29 ns and overshoot of at most 1.64 %, so the three rows hold (VGA, section 8.1). The linearity bench for the stretch rows: in the same run the INL is at most 0.0513 % and the gain change at most 0.395 %, both at ss_cold, code 0 (VGA, section 8.2).
   * - P2 The pulse and restore benches could not both fit the 60-minute CI. The slowest clean-clone run left 720 s on two cores, and a pulse bench that loaded the whole table would take about 274 s.
     - The pulse bench writes only LUT 32 and LUT 63. A draft of each new bench was timed at tt before its measurement was written. The fault comp_cap_removed meets the one-corner row rise_min_ff_cold, so its copy runs one rise bench instead of seven in a row, and the faults msb_switch_quarter, msb_switch_quarter_dnl and startup_removed meet the one-corner rows gain_rising_ss_cold, gain_dnl_ss_cold and startup_ff_hot for the same reason.
     - The timed clean-clone CI run of this landing on two cores: the clean-clone run of commit aeca277, pinned to two cores with nothing else on the machine, passed in 1:13:53 (user 8448 s, sys 74 s; spec 3799 s, faults 517 s), which misses the 60 minutes. A rise run now costs 428 s of CPU at tt against 116 to 143 s before the mend, nearly all of it in KLU factorization (288 of 374 s of transient time, 2490 time points), and the channel runs about 60 s each over 47 runs. Open: the rise bench's table load and the cause of the factor time are the next cuts.
   * - P3 The 1 ms start-up ramp would always read as a miss, because a run of twice the limit ends while VDD is still at 34 mV, and a run past the ramp counts from t = 0.
     - The run lasts the ramp plus twice the limit, and the figure is counted from the end of the ramp.
     - Open. The crossing study (Crossing study, supply range and the stability map of every code) will cover it.
   * - P4 The stability map could not be read from the calibration sweeps, which stop 100 ns after the step and store no overshoot.
     - A sweep that reads each step over at least 300 ns and writes its overshoot, with the overshoot measurement of the pulse bench.
     - Open. The stability map of the crossing study will cover it.
   * - P5 The CI restore bench might never see the worse rail of the restore OTA, and a 10 mV input step copied from the design run would fail restore_offset on a good design.
     - The CI bench puts the OTA at the worse rail of its corner with a step of a fraction of a millivolt before the droop window. The residual for the hand comparison is read 1 us after the gate opens.
     - Open. The restore-loop work (Baseline restoration in the vga cell) will cover it.
   * - P6 The crossing parts would be judged with the wrong table, because the rise time follows Rb Cc, and a row with ``at`` but no ``corners`` runs at all seven corners.
     - The rows are judged with a table calibrated on the crossing part, the table of the part whose passives it shares is run and reported only, and a kept crossing row names its corner.
     - Open. The crossing study will cover it.

7  Review of the restorer and the short slew booster
====================================================

The restorer of G7 and MSA at 0.18 um came after the review of section 5, so
one more reader who had no part in them was given the statement of work, the
plan, the op-amp's datasheet section and its schematic. It worked the cases
below on the schematic with the real loads (2 pF, the gain network with Cf,
VREF through 1 ohm) and each part's table code, in 43 ngspice runs. Threshold
skews were modelled as gate sources, not as Monte Carlo samples. The
extraction, the passive crossings and supply corners for the overload, leakage
and train cases were not run. The table gives the one finding, which is open,
and the cases that held.

.. list-table:: Cases of the review of the restorer and MSA at 0.18 um
   :header-rows: 1
   :widths: 34 30 36

   * - Case
     - Fix
     - Covered by
   * - R2-1 (serious) An overload that clips the output low leaves G7 below VBG at the next crossing. At ff_hot, gain code 0, OUT1 rises to 1.735 V and lifts G7 184 mV above VBG, and during the 2 us MGC drains the lift, which the datasheet said it would hold, to +29 mV. On the return OUT1 falls by about 1 V and drives G7 206 mV below VBG. MGC then pulls G7 up with a current that grows only exponentially from its small hold current, so at the crossing 106 ns later G7 is still 67.7 mV low and M7 carries 214 uA against 495 uA at rest (4.2 uA on the return edge). The pulse there overshoots by 14.90 % against 3.24 % from rest in the same schematic run. G7 comes within 10 mV of VBG 0.85 us after the return. One MGC cannot both hold for 2 us and recover within 106 ns. A longer MGC (0.42/4) gave 10.03 % but held G7 14.1 mV high 10 us after an overload the other way. An ideal 20 Mohm from VBG to G7, which is not a kit device and only shows the idea, gave 5.23 %.
     - Not fixed in this landing. The reader proposed a weak two-sided bias of G7 (a pseudo-resistor of at least 20 Mohm, a time constant of 40 us or more), so that the charge of CB is kept in both directions, with a reset of G7 to VBG from the start-up circuit so that the 10 us startup row still holds. Neither was run. A second probe, on the extracted vga with the node voltages saved, confirmed the cause at ff_hot and tt_hot (G7 66 and 61 mV below VBG at the crossing, M7 at 45 and 46 % of its rest current) and tried the opposite cure, a restorer that recovers fast and does not hold: with MGC widened to 20/1 in the extracted netlist the pulse after the overload overshot by 0.42 % at ff_hot and 0.43 % at tt_hot, a pulse from rest by 0.2 to 0.3 %, the output came within 5 mV of rest 76 ns after the return against 31 ns, and VBG sagged to 0.58 V while MGC drew up to 15 uA from it. The overload the other way, the other corners, code 31 and the other benches were not run with that size, and it has no layout yet. In both probes the output stays 2.5 to 5.4 mV off its baseline at the crossing, because OUT1 is still moving there and the first stage needs an input imbalance to drive the Miller capacitor.
     - Open. The overload bench (``make overload``) shows the effect on the extraction: 11.28 % at ff_hot, 6.97 % at tt_hot and 5.44 % at ff_cold (VGA, section 8.3). No row judges a pulse after an overload.
   * - Overload the other way: VIN 1.5 V / G above VREF for 2 us, then a pulse 106 ns after the return, at the seven corners at gain code 0 and at four corners at code 31.
     - None needed.
     - Held. G7 is lifted 93 to 146 mV above VBG at the crossing and needs 2.7 to 6.3 us to come within 10 mV. Meanwhile M7 carries 3.1 to 4.3 times its rest current, and the op-amp's supply is above 1.6 mA for at most 1.05 us and above 2.0 mA for at most 0.12 us (ff_hot). The pulse at the crossing rose in 18.9 ns or less with at most 0.02 % of overshoot, and the baseline was within 1.3 mV.
   * - Threshold skew of 10 and 20 mV on MGC, MGK, MGR and the pair MGK and MGR, at ff_hot, ss_cold and tt.
     - None needed.
     - Held. G7 stays within 0.6 uV of VBG. Only MGR moves M7, through VBG: +20 mV gives 618 uA against 496 uA at ff_hot and an op-amp supply of 1.304 mA on the schematic. MGC holds G7 against an injected 100 to 200 nA at ff_hot and only 30 to 60 nA at ss_cold, so the node is weak against any current in that range.
   * - Leakage of G7 at ff_hot with MGC's extracted junction areas.
     - None needed.
     - Held. MGC carries 1.2 pA at rest and G7 lies 0.33 uV below VBG. Gate leakage of M7 is not in the kit's model (igcmod and igbmod are 0), and about 4 nA would move G7 by 1 mV at ff_hot.
   * - Start-up with a 1 us ramp at the seven corners and a 1 ms ramp at ss_cold with VDD at 1.71 V.
     - None needed.
     - Held. The restorer branch starts with the bias, and G7 comes to VBG from below within 2.1 to 4.4 us after the 1 us ramp. G7 floats only before the bias conducts, with M7 off.
   * - MSA at ff_hot with a threshold shift of 20 mV and VDD at 1.71 and 1.89 V.
     - None needed.
     - Held. The worst case (1.89 V, threshold 20 mV lower) takes MSA to 1.19 uA per finger and lowers the open-loop gain by 2.5 dB against nominal on the schematic, which would leave about 78.8 dB on the extraction against the 74 dB of opamp_a0 (an estimate, not run). The output offset at code 31 is then -14.0 mV (1.25 mV at the input).
   * - Trains of ten 1.0 V pulses, 400 ns wide, every 1 us, at ff_hot (codes 0 and 31) and ss_cold (code 0).
     - None needed.
     - Held. G7 settles within 2.4 mV above VBG before each pulse, M7 carries at least 125 uA, and the worst edge rose in 16.05 ns, settled in 36.65 ns and overshot by 3.24 % (the first fall at ff_hot, from rest, on the schematic).

The schematic reads the overshoot of a fall from rest higher than the
extraction (3.2 % against 0.01 % at ff_hot, gain code 0), so its overshoot
figures compare cases with each other and not with the pulse rows. The reader
also noted that ngspice gives other figures without the kit's spinit file
(MSA at 959 nA per finger against 777 nA), so every run took it as signoff
does.
