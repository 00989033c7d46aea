.. ------------------------------------------------------------------------------
.. design_review.rst     design review findings and their cover
.. ------------------------------------------------------------------------------

=============
Design review
=============

The design plan of the VGA went through one design review before any design work began. The readers had no part in the plan and were given only the statement of work and the plan. Each of them hunted one kind of failure across the whole design (ordinary operation, limits and mode changes, and the budgets). They worked concrete cases by reading and hand calculation, and checked some numbers with short ngspice runs of single devices against the kit's models. Only faults that could be shown with a failing case were reported, and each finding was checked against the models before the plan was fixed. No requirement was eased. A proposed fourth compensation bit was not taken, because the specification fixes a 3-bit bank with weights 1:2:4.

1  Findings
===========

The findings and their fixes are listed in the table below, serious ones first. The fix column names the section of the plan that now carries it. At this stage the project contains the gain network cells (resistor_array, gain_switches, guard_ring), the network testbench run at the five corners, the resistor-ratio calculation and the layout check of the resistor dummies. Every other covering run is open and stands in the pending list of the sign-off under the row named in the status column.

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
     - Operating-point bench of the op-amp at the five corners (drain-source margins, open-loop gain), gain_law and gain_ratio rows.
     - Open (vga:spec:gain_law, vga:spec:gain_ratio). The operating-point bench is not built yet.
   * - R2 A switch in RF sees the signal.
     - A 1.0 V output step moves INN to 1.113 V at code 31 and 0.933 V at code 0. A 12 um RF switch goes from 760 ohm to 5.96 kohm at tt and to 194 kohm at ss_cold. The small-signal gain at the bottom of the swing moves by +6 % (code 31, tt), x3.6 (code 0, tt) and +161 % (code 31, ss_cold).
     - serious
     - RF of plain units without a switch, switches only at the VREF end of R0 and the bits. Unit switch 16 um at L = 0.15 um (x at most 0.06 at ss_cold), gain law with x, and the law check with the resistance of a replica unit switch (plan, sections 3.1 and 3.3).
     - Linearity bench (inl, gain_vs_level), gain_ratio at every corner.
     - Partly run: network bench. Open: gain_ratio and gain_step_max rows of the extracted VGA, and the linearity bench (stretch:inl, stretch:gain_vs_level).
   * - R3 One compensation table cannot hold the rise-time window at every corner.
     - Adjacent cap codes at the low end differ by 28.5 %, so the nearest pick can sit 13 % from 15.8 ns. Gain code 24 gets 14.0 ns at tt and 10.0 ns at ff_cold. Gain code 23 gets 23.6 ns at ss_hot with 49.6 to 52 ns of settling. Gain code 0 at the top cap code gave 6.8 to 9.1 ns at the fast corners.
     - serious
     - The table is a trim of each part, measured at 27 C on the extracted netlist of each process, and each corner loads the table of its process. The bank is sized by simulation (gain code 0 at cap code 7 reaches 12 ns at ff_cold, gain code 31 at cap code 0 stays under 21 ns at ss_hot). The own settling row is 60 ns (plan, sections 4.3 and 7).
     - rise_min, rise_max and settle_max at the five corners, and the universal-table study reported in the datasheet.
     - Open (vga:spec:rise_min, vga:spec:rise_max, vga:spec:settle_max). The study has not been run.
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
     - Open (vga:spec:settle_max). The stability bench is not built yet.
   * - R7 A cascoded tail runs out of headroom at the bottom of the code-0 swing.
     - The tail node is 0.19 V at ss_cold with INN at 0.933 V, below the 0.25 to 0.3 V that a cascode needs.
     - minor
     - One wide tail device with Vdsat at most 0.12 V. The cascoded mirror serves the fold (plan, section 4.1).
     - Linearity bench.
     - Open (stretch:inl, stretch:gain_vs_level).
   * - R8 The narrow MSB switch gives a negative DNL.
     - The 15 to 16 step becomes -0.7 to -4 %, a DNL of -1.2 to -2.3 LSB. This passes if the largest signed DNL is printed, and no step passes 7 %.
     - minor
     - dnl_lsb is the largest magnitude, and the patch has two fault entries, on gain_rising and on gain_dnl (plan, section 9.2).
     - The two fault entries.
     - The DNL figure is the largest magnitude in the network bench and the law calculation. Open (unbuilt:fault:msb_switch_quarter, unbuilt:fault:msb_switch_quarter_dnl).
   * - R9 The loop-gain target did not support the gain_law estimate.
     - 50 dB of loop gain at code 0 leaves code 31 0.97 % low at 100 kHz against the 1.0 % row.
     - minor
     - Open-loop gain at least 74 dB with the network load, so G/A0 is at most 0.23 % (plan, section 4.2).
     - gain_law at the five corners.
     - Open (vga:spec:gain_law).
   * - R10 Ru up to 40 kohm was listed as a noise remedy.
     - It raises the network noise from 2.7 to 3.8 nV/rtHz and halves the INN pole.
     - minor
     - Removed. Ru stays near 20 kohm (plan, section 3.2).
     - noise_in.
     - Open (vga:spec:noise_in, vga:spec:noise_in_mc).
   * - R11 The unit-switch width was off by a factor of two.
     - At 16.4 to 19.4 kohm um, units of 8 to 16 um give x of 5 to 12 %, not 3 to 6 %.
     - minor
     - 16 um units, measured 1.13 kohm at ss_cold (plan, section 3.3).
     - gain_ratio and gain_step_max at ss_cold.
     - Partly run: network bench. Open: gain_ratio and gain_step_max rows of the extracted VGA.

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
     - None run, because the bias cell and the startup bench are not built yet. The plan gives the figure as the bias current to within 10 % and does not name the reference value (section 9.1).
     - Not run.
     - not built yet. The startup figure is the time to come within 10 % of the conducting operating-point current of the same corner, checked against a minimum current, and the bench prints a failing figure if that is never reached. The rule holds for the 1 us and the 1 ms ramp.
   * - 2 No hold time is set, so the restored baseline can drift past 20 mV unseen. At code 31 HOLD reaches VOUT with a gain of 0.12 x 11.2 = 1.35. A residual of up to 6 mV leaves 14 mV at VOUT, which is 10 mV on HOLD or 21 fC on 2 pF. Leakage of 100 pA at 85 C uses it in 0.2 ms, and 1 nA in 21 us. Signal pulses drive the open-loop restore OTA to its rail.
     - None run, because the restore loop and the sequencer are not built yet. The plan gives a 2 us gate but no longest interval between gates (sections 5 and 6).
     - Not run.
     - not built yet. The longest interval between restore gates must be specified, and the offset is read at the end of it with the restore OTA output at its worse rail. The hold capacitor and its switch are sized for that interval.
   * - 3 The VREF impedance is unspecified, and 10 ohm breaks the gain ratio. At ss_cold (x = 0.06, Ru = 20 kohm) the shunt is 505 ohm at code 31 and 1927 ohm at code 0, ratio 3.034. With 10 ohm in series with VREF the gains become 10.71 and 3.58, ratio 2.99. VREF is shared, and one full pulse draws 180 uA, which moves VREF by 1.8 mV and the output of a neighbour at code 31 by about 18 mV.
     - The ratios were recomputed by hand from G = 1 + RF / shunt with RF = 5 kohm (3.034 without and 2.99 with 10 ohm). The network bench was run at ss_cold with 1 ohm and 10 ohm in series with VREF.
     - The case holds. The bench gave a ratio of 3.034 with 1 ohm and 2.9999 with 10 ohm.
     - fixed. The VGA allows at most 1 ohm of VREF source resistance (Gain network, section 4), every bench feeds VREF through 1 ohm, and the own row network_ratio_vref holds the ratio at every corner. The crosstalk between channels through a shared VREF belongs to the four-channel tile, which is not built yet (unbuilt:phase2:tile).
   * - 4 The typical part is never run at -40 or 85 C, where its trim table must hold. The corner table has tt at 27 C only, and each process loads its own table, so the tt table is judged only at its calibration temperature. An 18.7 ns entry with a damping factor of 0.7 settles in 58 ns, and +5 % over temperature gives 61 ns against 60 ns. Suggested fix: tt_cold and tt_hot corners in the locked table, which only the owner of the specification can add.
     - The rise time of the tt table cannot be run before the op-amp and the calibration exist. The network bench was run at tt at -40 C and 85 C for its gain figures only.
     - Not run for rise time. The network gave a ratio of 3.039 at -40 C and 3.050 at 85 C.
     - not built yet. The rise rows of the tt part must also run at -40 C and 85 C with the tt table, as own rows of the project's configuration, because the locked corner table holds tt at 27 C only. Listed under vga:spec:rise_min, vga:spec:rise_max, vga:spec:settle_max and unbuilt:calibration:tables.
