.. ------------------------------------------------------------------------------
.. vga.rst     the VGA block, datasheet section
.. ------------------------------------------------------------------------------

===
VGA
===

1  Design
=========

The VGA is a non-inverting amplifier. The op-amp (Op-amp section) drives VOUT,
and the gain network (Gain network section) feeds a fraction of VOUT back to
INN. The feedback resistor RF runs from VOUT to INN, and the shunt of R0 and
the five binary bits runs from INN through the unit switches to VREF. At code k
the gain is 1 + RF / R_shunt(k). A feed-forward MiM capacitor Cf of 16 x 16 um
(about 0.5 pF) across RF adds a zero that offsets the pole of the INN
capacitance.

The restore loop is not built yet. The auxiliary inputs of the op-amp (AUXP
and AUXN) are both tied to VREF inside the cell, so that the auxiliary pair
adds no offset, and the RESTORE pin is a labelled pad that connects to nothing.

The pins of the cell are listed in the table below, in the order of the
schematic.

=======  =========  ===========================================================
Pin      Direction  Description
=======  =========  ===========================================================
VIN      input      signal input, baseline at VREF
VREF     input      signal reference, 1.2 V, at most 1 ohm of source resistance
VOUT     output     drives 2 pF, baseline at VREF
G0-G4    input      gain code, G4 is the MSB, high switches a bit in
C0-C2    input      compensation code, C2 is the MSB
RESTORE  input      restore gate, not connected yet
VDD      supply     1.8 V
VSS      supply     ground and substrate
=======  =========  ===========================================================

2  Layout
=========

The floorplan puts the gain network on the left and the op-amp on the right.
The resistor array sits at the bottom left, and the switch array is placed above
it, flipped, so that its VREF plate and branch bars face the array and its gate
pins reach the top edge. Each of the six branch nets drops from its switch bar
to its bus in the top band of the array on metal 4, which crosses the VREF
plate (metal 3) and the other buses. A drop is as wide as its bar, up to 3 um.
The VREF pin is labelled at the middle of the plate, and a metal 4 strap and
column take VREF from the plate down to a tie under the op-amp that joins AUXP
and AUXN.

Cf is placed over the resistor bodies at the right of the array, where the
array carries nothing above metal 1. Its bottom plate (metal 3) is joined to
the VOUT column, and a metal 4 stub joins its top plate to the INN column. The
columns of VOUT, INN, VIN and VREF stand in the gap between the array and the
op-amp, and INN is labelled on its column. The gate pins G0 to G4, VIN and
RESTORE are on the top edge, and VOUT and C0 to C2 are on the bottom edge. VDD
and VSS are labelled on the op-amp's rails.

The cell is 356.2 x 125.3 um (44,647 um2, the vga.area_um2 figure of
``signoff run signoff/vga.toml --only drc,lvs,pex`` at commit 118cb7e), below
the 50,000 um2 of the stretch row and above the 40,000 um2 target of the plan.
The op-amp alone is 30,299 um2, of which its MiM bank takes 11,202 um2 and the
sink capacitor 387 um2. Neither is placed over active circuitry yet.

3  Channel
==========

The channel bench (``benches/channel.sp``) runs on the extracted vga cell with
R and C. VREF is fed through 1 ohm, VOUT carries 2 pF, and the cap code is 7.
One deck prints the gain at 100 kHz of each of the 32 codes, the current from
VDD at VIN = VREF, the input noise at 1 MHz at code 31, and the resistances of
a replica unit switch (two pfet_01v8 fingers of 8/0.15 um, source at VREF) and
a replica unit resistor (res_high_po, 1.41 x 87 um) at the operating point of
the network. The post script ``benches/channel_law.py`` computes the gain law
from the extracted resistor sizes of the same run, scaled to the replicas, and
prints the largest deviation of the simulated gain from it.

The op-amp's operating point does not converge by plain Newton iteration, and
every AC analysis finds it again. The deck therefore takes the first operating
point of its corner as nodeset (folding nets and compensation-switch gates),
with the gain-switch gates at a third of the supply, and the 32 AC points then
take about 15 iterations each. The gains are the same to five digits as those
of a run without the gate nodesets.

The figures below come from ``signoff sim signoff/vga.toml channel --corner
tt,tt_cold,tt_hot,ss_cold,ss_hot,ff_cold,ff_hot --samples 0`` on the layout
of this landing.

=======  ======  ======  =====  ========  ========  =======  ====  =========  =======
Corner   G(0)    G(31)   Ratio  Step max  Step min  DNL      IDD   Noise      Law dev
                                (%)       (%)       (LSB)    (mA)  (nV/rtHz)  (%)
=======  ======  ======  =====  ========  ========  =======  ====  =========  =======
tt       3.6651  11.159  3.045  6.610     2.211     0.0035   0.92  9.81       0.357
tt_cold  3.6247  11.005  3.036  6.582     2.208     0.0035   0.78  8.96       0.471
tt_hot   3.6794  11.214  3.048  6.619     2.212     0.0034   1.02  10.60      0.327
ss_cold  3.5988  10.907  3.031  6.564     2.206     0.0031   0.66  9.32       0.508
ss_hot   3.6757  11.200  3.047  6.617     2.212     0.0030   0.87  11.08      0.310
ff_cold  3.6400  11.062  3.039  6.593     2.208     0.0041   0.95  8.58       0.480
ff_hot   3.6799  11.213  3.047  6.620     2.211     0.0039   1.26  10.09      0.371
Limit                    >= 3   <= 7      >= 0.5    <= 0.5   <= 2  <= 15      <= 1
=======  ======  ======  =====  ========  ========  =======  ====  =========  =======

The least ratio (3.031 at ss_cold) leaves 1.0 % of margin. The largest law
deviation is at code 31 at every corner.

The replica figures of the same runs are given below.

=======  ==========  ==========
Corner   Ron, unit   Ru, unit
         (ohm)       (ohm)
=======  ==========  ==========
tt       557         20,315
tt_cold  827         19,742
tt_hot   469         20,989
ss_cold  1,161       22,298
ss_hot   572         23,707
ff_cold  604         16,963
ff_hot   389         18,034
=======  ==========  ==========

4  Wiring of the network
========================

The law counts only the resistor devices and the replica switch, so every
resistance that the R and C extraction adds in the network shows as law
deviation. The table below compares G(31) of the run above with the same runs
on a capacitance-only extraction of the vga cell (a copy of the configuration
with parasitics = "c" for vga, not kept).

=======  ==============  =============  ==========  ===============
Corner   G(31), R and C  G(31), C only  Change (%)  Law dev, C only
                                                    (%)
=======  ==============  =============  ==========  ===============
tt       11.159          11.196         -0.33       0.032
tt_cold  11.005          11.054         -0.44       0.030
tt_hot   11.214          11.247         -0.29       0.035
ss_cold  10.907          10.958         -0.47       0.040
ss_hot   11.200          11.230         -0.26       0.045
ff_cold  11.062          11.112         -0.46       0.024
ff_hot   11.213          11.252         -0.34       0.031
=======  ==============  =============  ==========  ===============

The extraction moves G(31) by 0.26 to 0.47 %, more than the 0.2 % that the
plan allows for wiring. The network cells alone give 0.23 to 0.32 % with the
ideal amplifier of the network bench (Gain network, section 6), and most of it
is the resistance of the p+ contacts of the unit switches (585 ohm per cut in
the extraction, about 50 ohm per unit), which no bus width removes. The
capacitance-only law deviation of 0.02 to 0.05 % is the loop-gain error at
100 kHz. The gain_law row holds with 0.49 % of margin at ss_cold.

5  Mismatch
===========

The channel rows with samples run over 40 mismatch samples with fixed seeds
at tt. The spread below comes from ``signoff run signoff/vga.toml`` in the CI
run of this landing (channel bench, extracted vga cell).

===================  =======  =======  =======  ========  =========
Figure               Least    Mean     Largest  Sigma     Limit
===================  =======  =======  =======  ========  =========
Ratio                3.0428   3.0447   3.0469   0.0010    >= 3
Step max (%)         6.586    6.611    6.637    0.012     <= 7
Step min (%)         2.204    2.211    2.220    0.004     >= 0.5
DNL (LSB)            0.0051   0.0133   0.0356   0.0073    <= 0.5
Noise (nV/rtHz)      9.42     9.78     10.32    0.20      <= 15
IDD (mA)             0.772    0.932    1.041    0.054     <= 2
===================  =======  =======  =======  ========  =========

The supply current spreads by 5.8 % (one sigma), because the mismatch of the
bias cell moves its current. The gain figures hardly move, because every
branch is made of units of 1.41 x 87 um.

6  Start-up
===========

The start-up bench (``benches/startup.sp``) ramps VDD, VREF and VIN from 0 in
1 us at gain code 0 and runs for 20 us. The figure is the last time at which
the supply current lies outside 10 % of the current of the conducting
operating point of the same corner, which must be at least 0.2 mA, and a run
that never enters the band prints the run length. The time step may grow to
50 ns, so the figure can read up to 50 ns late. The figures below come from
``signoff sim signoff/vga.toml opamp startup`` at the seven corners on this
landing, the first run with the 50 ns step.

=======  ==========  ==========
Corner   Conducting  Settled
         (mA)        (us)
=======  ==========  ==========
tt       0.918       1.22
tt_cold  0.778       1.25
tt_hot   1.025       1.21
ss_cold  0.663       1.30
ss_hot   0.874       1.27
ff_cold  0.954       1.19
ff_hot   1.256       1.11
Limit                <= 10
=======  ==========  ==========

7  Planted faults
=================

The faults of the vga cell are patches that signoff applies to a copy of the
project, which is built, extracted and run on the row that must catch it. The
results below come from the same CI run.

======================  ==========================================  ===========  =================================
Fault                   Patch                                       Row          Copy
======================  ==========================================  ===========  =================================
msb_switch_quarter      B4 unit switches at a quarter of their      gain_rising  -3.75 to -0.47 % at the seven
                        width, in layout and schematic                           corners
msb_switch_quarter_dnl  the same patch                              gain_dnl     1.15 to 2.22 LSB
startup_removed         start-up injector MSU3 removed              startup      20 us (the run length) at the
                                                                                 seven corners
comp_cap_removed        the 4-unit capacitor K1 made dummies, in    rise_min     Rise time and calibration,
                        layout and schematic                                     section 7
======================  ==========================================  ===========  =================================

The patch of unit_resistor_short no longer applied to the resistor array
after its buses were redrawn, and signoff reported it as an error in that CI
run. The patch was made again on the new generator, and its copy fails LVS
with INN and B4 shorted (signoff extract on the patched copy).

8  Not covered yet
==================

The following were not run on the vga cell: the restore loop and its bench,
the linearity bench, a loop-gain stability bench over every gain and cap code,
and the crossing study. The RESTORE pin and the HOLD net are not drawn yet.
The rise bench with the calibrated tables is described in Rise time and
calibration.
