.. ------------------------------------------------------------------------------
.. linearity.rst     transfer linearity and gain change, datasheet section
.. ------------------------------------------------------------------------------

=========
Linearity
=========

1  Bench
========

The linearity bench (``benches/linearity.sp``) measures the transfer of the
extracted vga cell with R and C at gain codes 0 and 31, over the output range
from VREF down to VREF - 1.0 V that the detector pulse uses. VREF is fed from
1.2 V through 1 ohm, VOUT carries 2 pF, the cap code is 7 and RESTORE is held
low, as in the channel bench. The cap code does not enter the transfer,
because the compensation capacitors carry no current at DC, and it only sets
the lag of the ramp, which the end-point line removes. Code 7 was kept for
that reason and was not compared with another code.

The transfer is read from slow ramps of VIN in one transient. The supplies,
VREF, VIN and the cap-code inputs rise from 0 V over 1 us, as in the start-up
bench, so the transient starts from a trivial operating point and needs no
nodeset. The sequence is given below. The input levels follow from nominal
gains of 3.64 (code 0) and 11.06 (code 31), the middle of the gains of the
channel bench over the seven corners.

==================  =========  ===================================  =====================
Time                Gain code  VIN                                  VOUT, nominal
==================  =========  ===================================  =====================
0 to 1 us           0          rises from 0 V                       power-up
1 to 20 us          0          VREF + 0.1 V / 3.64                  VREF + 0.1 V
20 us to 1.02 ms    0          ramp to VREF - 1.12 V / 3.64         ramp to VREF - 1.12 V
1.02 to 1.07 ms     0          back to VREF                         VREF
1.07 ms (1 us)      0 to 31    VREF                                 VREF
1.07 to 1.12 ms     31         rises to VREF + 0.1 V / 11.06        VREF + 0.1 V
1.12 to 2.12 ms     31         ramp to VREF - 1.12 V / 11.06        ramp to VREF - 1.12 V
==================  =========  ===================================  =====================

The code steps at VREF, where both codes put VOUT at VREF. A step at the
bottom of the range took 300 time steps. The time step is at most 20 us, which
spaces the points of a ramp by about 24 mV of output, and the deck writes
time, VIN, VOUT and G4 with wrdata. The post script
(``benches/linearity_figures.py``, with the code in ``kulver_gain/linearity.py``)
takes each ramp from its window of time, 20 us to 1.02 ms for code 0 and
1.12 to 2.12 ms for code 31, and prints the figures.

2  Figures
==========

The INL of a code is the largest deviation of VOUT from the end-point line,
in percent of 1.0 V. The line runs through the two points where VOUT passes
VREF and VREF - 1.0 V, whose VIN is interpolated linearly between the
neighbouring points of the ramp, and the deviation is read at every point
between them.

The small-signal gain at a level is the slope dVOUT/dVIN of the transfer
there, from a least-squares quadratic in VIN over the points within 75 mV of
VOUT on either side. It is read at VREF and at 0.25, 0.5, 0.75 and 1.0 V below
it. The gain change of a code is the largest magnitude of
G(level) / G(VREF) - 1, in percent. The slope is a DC gain, and section 5 compares it with the AC gain at
100 kHz.

The inl_pct and gain_change_pct figures are the worse of the two codes. The
figures of each code are printed as well, as inl_code0_pct, inl_code31_pct,
gain_change_code0_pct and gain_change_code31_pct.

The post script prints no figure and ends with an error unless every check
below holds. The tests in ``tests/test_linearity.py`` put a case just past
each limit.

=====================================================  ======================================
Check                                                  Limit
=====================================================  ======================================
VOUT of each ramp reaches past both ends of the span   1.275 V and 0.125 V (75 mV beyond)
VIN and VOUT fall at every point within that range     strictly
Largest step of VOUT between two points                30 mV
Points in each slope fit                               at least 5
G4 through the ramp of code 0                          below 0.1 V
G4 through the ramp of code 31                         above 1.6 V
Waveform file                                          columns time, vin, vout and g4, every
                                                       value a finite number
=====================================================  ======================================

A transfer that does not reach 1.0 V below VREF therefore fails rather than
give a figure over a shorter range.

3  Results
=========

The figures below come from ``signoff run signoff/vga.toml`` at commit 406fddb,
on the mended op-amp (Op-amp, section 1), under the stretch rows inl and
gain_vs_level. The gain change is largest at 1.0 V below VREF at every corner
and code.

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
Limit    <= 1.0    <= 1.0    <= 0.5       <= 0.5
=======  ========  ========  ===========  ===========  =========  =========

Both stretch rows are met at every corner. The INL leaves a factor of 19 at
ss_cold, and the gain change at ss_cold, code 0, uses 79 % of its limit. Both
figures are largest at ss_cold and tt_cold, where the slope falls most
towards VREF - 1.0 V.

The first run of the bench (``make linearity`` at commit d613094, on the
op-amp before the mend) gave nearly the same figures at the cold corners
(0.0515 % and 0.395 % at ss_cold, code 0). At the hot corners the gain change
of code 31 grew with the mend, from 0.061 % to 0.175 % at ff_hot, because the
slew booster MSA conducts at rest there and lowers the open-loop gain (Op-amp,
section 3). In that run the deviation was a bow below the line at every corner
and code, largest near the middle of the span (VOUT between 0.49 and 0.73 V).
The shape was not examined again on the mended op-amp.

4  Check by hand
================

The INL of code 0 at tt is computed again below from the points that the post
script printed in the run of commit d613094 (``tests/cases/linearity_tt/post.txt``),
on the op-amp before the mend. The test
``test_tt_inl_by_hand`` repeats the calculation in plain Python for both codes
and compares it with the printed line and figures to 1e-6 %.

===============================================  ===============================
Quantity                                         Value
===============================================  ===============================
Points around VOUT = 1.2 V (VIN, VOUT)           1.2005817116, 1.2021041221 and
                                                 1.1938784149, 1.1775355129
VIN at VOUT = 1.2 V                              1.2000076232 V
Points around VOUT = 0.2 V (VIN, VOUT)           0.9324498435, 0.2196076977 and
                                                 0.9257465468, 0.1950497009
VIN at VOUT = 0.2 V                              0.9270977695 V
Slope of the line, 1.0 V over the VIN span       3.664214
Point of largest deviation (VIN, VOUT)           1.0598124809, 0.6862341540
Line at that VIN                                 0.6862950517 V
Deviation                                        -0.060898 mV
INL                                              0.006090 % (printed: 0.006090)
===============================================  ===============================

5  Choices of the bench
=======================

The comparisons below were made at tt with draft decks on the extracted cell
of the op-amp before the mend, which are not kept, and were not run again on
the mended op-amp. The ramps were first started from an operating
point at VREF and run one code per transient.

=====================================================  ===========================================
Comparison                                             Result
=====================================================  ===========================================
Operating points at code 0, 0.75 V or more below VREF  800 to 1,800 iterations of gmin stepping each
First operating point at VREF, every corner but tt     gmin stepping, 800 iterations at ss_cold
                                                       from the nodesets of the channel bench,
                                                       from none or from the values of tt
Largest deviation, code 31, nine operating points      0.029 mV
at reltol 1e-6
The same from ramps of 1 ms, 100 us, 50 us and 5 us    0.031, 0.049, 0.071 and 0.50 mV
Shape of the 1 ms ramp against the operating points    within 5 uV once the constant lag is removed
reltol 1e-3 (kept) against 1e-5 and 1e-6               INL within 0.0003 %, gain change within
                                                       0.003 %, 137 against 210 and 272 time
                                                       steps
Power-up start against an operating point at VREF      INL within 0.0002 % and gain change within
(tt and ss_cold)                                       0.002 %; ss_cold took 39 s of CPU time
                                                       against 105 s, under different loads of
                                                       the machine
Gain change of the slope against the AC gain at        code 0: 0.041 % against 0.039 %;
100 kHz at operating points on the same levels         code 31: 0.034 % against 0.018 %
=====================================================  ===========================================

The AC gain at 100 kHz changes less over the range than the slope at code 31.
That is expected if the loop gain at 100 kHz is set by the compensation while
the DC slope follows the open-loop DC gain, which falls towards the bottom of
the range, but it was not examined further. At tt the slope is the stricter
of the two figures, and the AC gain was not compared at the other corners.
The figures moved by about 0.0003 % between the draft and the first run of the
bench (0.0412 % against 0.0408 % for the gain change of code 0 at tt).

6  Run time
===========

Each corner's deck from the run of commit d613094 was run again alone by ngspice on
one thread, two runs side by side, with a load average of 6.4 to 7.1 on the
eight cores of the machine. The figures of every run were the same as those of
that run. The CPU time includes about 9 s of parsing the kit and the netlist.

=======  ==========  ==========
Corner   CPU time    Time
         (s)         steps
=======  ==========  ==========
tt       20.1        176
tt_cold  33.3        182
tt_hot   28.2        176
ss_cold  41.1        174
ss_hot   19.5        174
ff_cold  39.7        197
ff_hot   23.3        176
=======  ==========  ==========

The seven corners take 205 s of CPU time, 29 s a corner on average, and the
cold corners take 33 to 41 s against the 30 s that the plan allows. The
bench now runs in CI under the stretch rows. On the mended op-amp the tt deck
of the run of section 3, run again alone by ngspice with the start-up file
that signoff writes, took 59.8 s and 71.9 s of CPU time in two runs at load
averages of 6 and about 15, for 198 time steps against 176 before the mend.
Without that start-up file (no ``ngbehavior=hsa``) the same deck took 190
time steps.
