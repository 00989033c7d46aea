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

The figures below come from ``signoff run signoff/vga.toml`` at commit 406fddb
(the op-amp with the class-AB sink, the G7 restorer and MSA at 5/0.18).

=======  ======  ======  =====  ========  ========  =======  ====  =========  =======
Corner   G(0)    G(31)   Ratio  Step max  Step min  DNL      IDD   Noise      Law dev
                                (%)       (%)       (LSB)    (mA)  (nV/rtHz)  (%)
=======  ======  ======  =====  ========  ========  =======  ====  =========  =======
tt       3.6653  11.160  3.045  6.610     2.211     0.0035   0.92  9.78       0.348
tt_cold  3.6250  11.007  3.036  6.583     2.207     0.0035   0.77  8.93       0.456
tt_hot   3.6792  11.211  3.047  6.619     2.211     0.0034   1.02  10.60      0.346
ss_cold  3.5992  10.909  3.031  6.564     2.206     0.0030   0.66  9.25       0.490
ss_hot   3.6757  11.200  3.047  6.617     2.211     0.0029   0.87  11.01      0.314
ff_cold  3.6403  11.063  3.039  6.593     2.208     0.0041   0.95  8.58       0.466
ff_hot   3.6792  11.208  3.046  6.619     2.211     0.0039   1.25  10.16      0.420
Limit                    >= 3   <= 7      >= 0.5    <= 0.5   <= 2  <= 15      <= 1
=======  ======  ======  =====  ========  ========  =======  ====  =========  =======

The least ratio (3.031 at ss_cold) leaves 1.0 % of margin. The largest law
deviation is at code 31 at every corner. At ff_hot it is 0.420 %, against
0.371 % before the slew booster MSA was added, because MSA conducts at rest
there and lowers the open-loop gain (Op-amp, section 3).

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
deviation. The table below compares G(31) with the same runs on a
capacitance-only extraction of the vga cell (a copy of the configuration with
parasitics = "c" for vga, not kept). Both columns come from the op-amp before
the full-size pulse change (the channel runs of that landing), and the
comparison was not run again on the present op-amp, whose G(31) differs from
that of the earlier runs by 0.045 % or less (ff_hot).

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
100 kHz. The gain_law row holds with 0.51 % of margin at ss_cold in the run of
section 3.

5  Mismatch
==========

The channel rows with samples run over 40 mismatch samples with fixed seeds
at tt. The spread below comes from the run of section 3 (channel bench,
extracted vga cell). Sigma is the sample standard deviation.

===================  =======  =======  =======  ========  =========
Figure               Least    Mean     Largest  Sigma     Limit
===================  =======  =======  =======  ========  =========
Ratio                3.0418   3.0450   3.0478   0.0014    >= 3
Step max (%)         6.577    6.612    6.638    0.016     <= 7
Step min (%)         2.201    2.211    2.220    0.005     >= 0.5
DNL (LSB)            0.0048   0.0117   0.0253   0.0057    <= 0.5
Noise (nV/rtHz)      9.57     9.78     10.17    0.15      <= 15
IDD (mA)             0.847    0.915    0.965    0.032     <= 2
===================  =======  =======  =======  ========  =========

The supply current spreads by 3.4 % (one sigma), because the mismatch of the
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
the run of section 3.

=======  ==========  ==========
Corner   Conducting  Settled
         (mA)        (us)
=======  ==========  ==========
tt       0.915       1.39
tt_cold  0.775       1.81
tt_hot   1.023       1.55
ss_cold  0.661       2.21
ss_hot   0.873       1.89
ff_cold  0.948       1.45
ff_hot   1.253       1.39
Limit                <= 10
=======  ==========  ==========

Before the full-size pulse change the bias settled in 1.11 to 1.30 us, so the
change added 0.1 to 0.9 us. The cause was not examined.

7  Planted faults
=================

The faults of the vga cell are patches that signoff applies to a copy of the
project, which is built, extracted and run on the row that must catch it.
signoff runs the corners of a fault one after the other, so the faults that
need a simulation meet own rows that hold a locked row at one corner. Their
runs are those of the spec check, so the rows cost nothing on the product.
The copies below are from the run of section 3, in which the first three
faults still met the locked rows at the seven corners.

======================  ==========================================  ====================  =================================
Fault                   Patch                                       Row                   Copy
======================  ==========================================  ====================  =================================
msb_switch_quarter      B4 unit switches at a quarter of their      gain_rising_ss_cold   -3.74 % at ss_cold, and -3.74 to
                        width, in layout and schematic                                    -0.47 % at the seven corners
msb_switch_quarter_dnl  the same patch                              gain_dnl_ss_cold      2.22 LSB at ss_cold, and 1.15 to
                                                                                          2.22 LSB at the seven corners
startup_removed         start-up injector MSU3 removed              startup_ff_hot        20 us (the run length) at the
                                                                                          seven corners
comp_cap_removed        the 4-unit capacitor K1 made dummies, in    rise_min_ff_cold      5.89 ns at ff_cold
                        layout and schematic
unit_resistor_short     one unit resistor shorted by metal 1, in    LVS of                ports INN and B4 shorted
                        the layout only                             resistor_array
======================  ==========================================  ====================  =================================

The corner of each one-corner row is the one where the fault shows most
(ss_cold for the quartered MSB switches), or where the bias would most likely
be started by leakage or coupling (ff_hot, Design review, section 5, case F2).
On the product the rows read 2.206 %, 0.0030 LSB, 1.39 us and 13.49 ns.

8  Full-size pulse
=================

8.1  Pulse rows
---------------

The detector pulse takes VOUT down by up to 1.0 V from VREF, and the next bunch
crossing comes 106 ns later. The pulse bench (Full-size pulse bench) steps the
output of the extracted vga 1.0 V down from VREF, holds it for 400 ns and
returns it, at gain codes 0 and 31, with the table code of the corner's part,
2 pF on VOUT and VREF through 1 ohm. It prints the worst of the four edges
under the own rows pulse_rise, pulse_settle and pulse_overshoot. The figures
below come from ``signoff run signoff/vga.toml`` at commit 406fddb. An edge is
named by its gain code and the direction of the output (down for the fall, up
for the return).

=======  ====  ========  ========  ===============  ===============  ===============
Corner   Part  Caps      Swing     Longest rise     Longest          Largest
               0 / 31    off 1 V   (ns), edge       settling (ns),   overshoot (%),
                         (%)                        edge             edge
=======  ====  ========  ========  ===============  ===============  ===============
tt       tt    6 / 0     0.08      15.90, 0 up      35.00, 31 down   0.004, 0 down
tt_cold  tt    6 / 0     0.12      18.61, 0 down    33.63, 0 up      0.69, 0 down
tt_hot   tt    6 / 0     0.07      15.70, 31 down   36.62, 31 down   0.000
ss_cold  ss    4 / 0     0.19      22.50, 0 down    42.48, 0 down    1.64, 0 down
ss_hot   ss    4 / 0     0.02      20.65, 31 down   47.29, 31 down   0.000
ff_cold  ff    7 / 1     0.10      16.57, 31 down   37.67, 31 down   1.18, 0 down
ff_hot   ff    7 / 1     0.10      17.29, 31 down   40.46, 31 down   0.01, 0 down
Limit                    <= 2      <= 25            <= 100           <= 5
=======  ====  ========  ========  ===============  ===============  ===============

The three rows hold at every corner. The rise row is the tightest, with
2.50 ns of margin at ss_cold, where the fall of code 0 is limited by the slew
of the first stage. Before the op-amp was mended the same bench gave 26.9 to
61.2 ns of rise, up to 151 ns of settling and 6.3 to 17.1 % of overshoot
(Full-size pulse bench, section 5). The fall of code 0 at ff_hot (9.63 ns,
22.9 ns, 0.01 %) agrees with the control run of section 8.3 (9.51 ns, 22.2 ns,
0.008 %), which reads the same edge with another deck and a 2 ns step.

8.2  Linearity
--------------

The linearity bench (Linearity) ramps the output of the extracted vga from
VREF to 1.0 V below it at gain codes 0 and 31. The figures below come from the
same run, under the stretch rows inl and gain_vs_level.

=======  ========  ========  ===========  ===========  =========  =========
Corner   INL,      INL,      Gain change  Gain change  Slope at   Slope at
         code 0    code 31   code 0       code 31      VREF,      VREF,
         (%)       (%)       (%)          (%)          code 0     code 31
=======  ========  ========  ===========  ===========  =========  =========
tt       0.0061    0.0034    0.043        0.039        3.6652     11.1612
tt_cold  0.0246    0.0105    0.181        0.078        3.6250     11.0078
tt_hot   0.0040    0.0047    0.045        0.103        3.6791     11.2129
ss_cold  0.0513    0.0205    0.395        0.154        3.5992     10.9112
ss_hot   0.0045    0.0038    0.040        0.076        3.6756     11.2024
ff_cold  0.0135    0.0060    0.094        0.042        3.6402     11.0633
ff_hot   0.0048    0.0068    0.066        0.175        3.6792     11.2082
Limit    <= 1      <= 1      <= 0.5       <= 0.5
=======  ========  ========  ===========  ===========  =========  =========

Both stretch rows are met at every corner. The gain change of code 0 at
ss_cold uses 79 % of its limit. At the hot corners the gain change of code 31
grew against the op-amp before the change (0.175 % against 0.061 % at ff_hot),
because MSA lowers the open-loop gain there.

8.3  Overload
-------------

The overload bench (``make overload``, not in CI and not under a row) holds
VIN 1.5 V / G below VREF for 2 us, so that the output clips near VSS, returns
it to VREF and applies the 1.0 V pulse of section 8.1 one bunch crossing
(106 ns) after the return. The figures below come from ``signoff sim
signoff/vga.toml overload --corner tt,tt_cold,tt_hot,ss_cold,ss_hot,ff_cold,ff_hot
--samples 0`` at commit 406fddb. The baseline error is read just before the
fall of the pulse. The figures of the pulse are those of the fall of code 0,
which has the largest overshoot at every corner. The longest settling of any
edge is 45.85 ns (ss_hot, fall of code 31).

=======  ===========  ===========  ==========  ==========  ===========
Corner   Baseline     Baseline     Rise        Settling    Overshoot
         error,       error,       (ns)        (ns)        (%)
         code 0 (mV)  code 31 (mV)
=======  ===========  ===========  ==========  ==========  ===========
tt       -1.87        -2.01        11.28       36.33       2.63
tt_cold  -1.17        -1.27        14.46       43.46       4.27
tt_hot   -2.34        -2.31        9.34        38.95       6.97
ss_cold  -0.69        -0.82        17.64       45.11       4.30
ss_hot   -1.49        -1.76        11.92       20.39       0.54
ff_cold  -1.75        -2.46        10.64       38.21       5.44
ff_hot   -2.79        -3.08        8.05        40.19       11.28
=======  ===========  ===========  ==========  ==========  ===========

Every pulse after the overload settles within 46 ns and swings within 0.2 %
of the 1.0 V swing, but its fall overshoots by more than 5 % at tt_hot,
ff_cold and ff_hot. A control run at ff_hot, the same deck with the overload
level set to 0, gave 0.008 % of overshoot, so the overload leaves a state
that lasts past the next crossing. The pulse rows are judged on a pulse from
rest, so no row fails, but a pulse that follows an overload at the fast and
hot corners is not shaped as the rows require. The state is G7, which the
restorer leaves below VBG at the crossing, so that M7 sinks less than its rest
current. This is open (Design review, section 5, case F1, and section 7, case
R2-1).

9  Not covered yet
==================

The following were not run on the vga cell: the restore loop and its bench,
a loop-gain stability bench over every gain and cap code, the crossing study,
and the pulse and linearity benches over mismatch samples. An overload that
drives the output above VREF was run only on the schematic (Design review,
section 7). The RESTORE pin and the HOLD net are not drawn yet.
The rise bench with the calibrated tables is described in Rise time and
calibration.
