.. ------------------------------------------------------------------------------
.. rise.rst     rise-time calibration and rise bench, datasheet section
.. ------------------------------------------------------------------------------

=========================
Rise time and calibration
=========================

1  Design
=========

The compensation code of the op-amp is a trim of each part. For every gain
code the control logic looks up a cap code in its table (Control logic,
section 2), and the table of a part is measured once on that part at 27 C. The
calibration routine (``python3 -m kulver_gain.calibrate sweep``, run by
``make calibrate``) steps the input of the extracted vga by 5 mV with 2 pF on
VOUT, at each of the 32 gain codes and each of the 8 cap codes. For each gain
code it keeps the cap code whose 10 to 90 % rise time lies closest to 15.8 ns
on a log scale, among those that settle to 1 % within 60 ns. An exact tie goes
to the larger cap code. Temperature is not trimmed, so every table must hold
the window from -40 C to 85 C.

The tables of this project are obtained by that routine on the extracted
netlist of each process. On silicon the same sweep is run on each part itself
at 27 C, with a small test pulse on its input and the rise time read at its
output, and the table it writes is loaded at power-up.

Three parts are calibrated, one for each process of the corner table, and each
corner of the sign-off loads the table of its process. The ss and ff parts
take the model headers that signoff writes for the ss_hot and ff_hot corners,
and the routine forces 27 C on them.

=====  ================================  ===================
Part   Process, resistors and MiM        Table
=====  ================================  ===================
tt     tt, typical                       data/cap_lut_tt.mem
ss     ss, high                          data/cap_lut_ss.mem
ff     ff, low                           data/cap_lut_ff.mem
=====  ================================  ===================

Each worker of the routine is one ngspice session on one thread. It finds the
operating point once, hands it on as nodesets (as the channel bench does), and
then runs one transient per pair of codes, 100 ns after a step at 20 ns. The
routine reads the waveform files itself (``kulver_gain/rise.py``). The base is
the mean of the 5 ns before the step and the final value the mean of the last
10 ns, and crossings are interpolated linearly between samples. Every run also
checks the temperature twice, in the line that ngspice prints for each
analysis (``Doing analysis at TEMP = ...``) and in every sample of a B source
on ``temper``, and fails unless both give the one asked for.

2  Rise bench
=============

The rise bench (``benches/rise.py``) is a command of the sign-off on the
extracted vga. It loads the table of the corner's part into the co-simulated
control logic through the register port, with a 10 MHz clock, and then writes
GAIN with the codes 0 to 31, one every two cycles. 50 ns after each gain edge
the input steps by 5 mV, up at even gain codes and back down at odd ones, so
the input never leaves VREF by more than one step. Each step is read over the
100 ns that follow it, as in the calibration. Before it measures a step the
bench reads G0 to G4 and C0 to C2 off the bridged pins and fails unless they
carry the gain code and the table's cap code. It sets the temperature from
$SIGNOFF_TEMP and fails when ngspice reports another, in either of the two
ways of the calibration.

The whole bench is one transient of 9.9 us in one ngspice run. Its settings
are those of the calibration: a truncation tolerance of 1 (``option
trtol=1``) and steps of at most 10 ns (``kulver_gain/rise.py``). A run of the
command at tt on the extraction of the op-amp before the full-size pulse
change took 116 s to 143 s of CPU time, as
the load of the machine varied. In a CI run on two cores, with two runs side
by side, a run took about 180 s. On the mended op-amp the tt deck of the run
of section 4, run again alone by ngspice on an otherwise idle core with the
start-up file that signoff writes, took 428 s of CPU time for its 2490 time
points, about three times as much. The cause was not found in this landing.

3  Tables
=========

The tables below come from ``make calibrate`` on the op-amp with the G7
restorer and MSA at 5/0.18 (the run whose tables were committed with the
recalibration, commit 06d0c1d). Rise and settling are those of the chosen code
at 27 C, read from that run's sweeps.

====  ===  =======  =======  ===  =======  =======  ===  =======  =======
Gain  tt   Rise     Settle   ss   Rise     Settle   ff   Rise     Settle
code  cap  (ns)     (ns)     cap  (ns)     (ns)     cap  (ns)     (ns)
====  ===  =======  =======  ===  =======  =======  ===  =======  =======
0     6    16.63    35.39    4    15.96    33.34    7    14.09    28.80
1     5    15.81    33.71    4    17.64    37.39    7    15.18    32.79
2     5    17.30    35.81    3    15.44    33.00    7    16.51    35.53
3     4    15.95    33.24    3    16.81    36.91    6    15.77    34.00
4     4    17.04    36.45    2    14.10    31.88    6    17.03    35.72
5     3    14.69    32.33    2    15.14    33.73    5    15.75    33.27
6     3    15.57    34.37    2    16.43    35.34    5    16.83    35.74
7     3    16.52    36.23    2    17.65    38.40    4    15.20    32.61
8     3    17.57    37.65    1    13.73    30.43    4    15.96    34.57
9     2    14.67    32.20    1    14.52    32.40    4    16.71    36.33
10    2    15.45    33.27    1    15.15    33.89    4    17.34    37.77
11    2    16.35    35.06    1    15.91    35.62    3    14.83    32.71
12    2    17.09    36.93    1    16.54    37.00    3    15.52    33.88
13    2    17.80    38.67    1    17.14    38.32    3    16.31    35.00
14    1    13.72    29.90    1    17.73    39.57    3    17.05    36.07
15    1    14.34    31.44    1    18.51    40.89    2    14.12    30.50
16    1    14.84    32.67    0    13.11    30.18    2    14.69    31.34
17    1    15.34    33.85    0    13.65    30.90    2    15.25    32.38
18    1    15.77    34.83    0    14.07    31.54    2    15.74    33.61
19    1    16.31    36.04    0    14.66    32.47    2    16.32    35.06
20    1    16.71    36.95    0    15.05    33.16    2    16.77    36.14
21    1    17.16    37.97    0    15.48    33.75    2    17.24    37.17
22    1    17.59    38.92    0    16.04    34.34    2    17.74    38.38
23    1    18.05    39.93    0    16.43    34.91    2    18.27    39.63
24    1    18.46    40.82    0    16.81    36.18    1    13.88    30.05
25    1    19.03    41.68    0    17.19    37.29    1    14.27    31.03
26    0    13.04    29.64    0    17.51    38.14    1    14.60    31.98
27    0    13.49    30.33    0    17.91    39.21    1    15.00    32.83
28    0    13.83    30.86    0    18.24    40.00    1    15.32    33.64
29    0    14.32    31.17    0    18.59    40.83    1    15.66    34.41
30    0    14.65    31.66    0    18.92    41.60    1    15.98    35.13
31    0    15.03    32.23    0    19.30    42.44    1    16.33    35.91
====  ===  =======  =======  ===  =======  =======  ===  =======  =======

At 27 C the chosen codes lie between 13.04 and 19.30 ns. The ss part reaches
cap code 0 at gain code 16 and keeps it to code 31, where it rises in 19.30 ns.
At gain code 0 the fast part needs the top cap code (14.09 ns).

4  Rise rows
============

The rise rows at the seven corners, each with the table of its part, are given
below from ``signoff run signoff/vga.toml`` at commit 406fddb, with the tables
of section 3.

=======  ====  =============  =============  ================
Corner   Part  Least rise     Longest rise   Longest settling
               (ns)           (ns)           (ns)
=======  ====  =============  =============  ================
tt       tt    13.06          19.05          41.92
tt_cold  tt    12.74          18.63          40.23
tt_hot   tt    13.88          19.97          43.14
ss_cold  ss    12.75          18.62          40.65
ss_hot   ss    13.91          19.90          43.90
ff_cold  ff    13.49          17.63          38.39
ff_hot   ff    14.28          18.69          40.69
=======  ====  =============  =============  ================

Every row holds at every corner. The least rise is 12.74 ns (tt_cold) against
10 ns, the longest 19.97 ns (tt_hot) against 25 ns, and the longest settling
43.90 ns (ss_hot) against 60 ns. On the tt table a gain code rises 2.2 to
5.0 % faster at -40 C and 1.6 to 6.3 % slower at 85 C than at 27 C, in the
same run.

5  One table for every part
===========================

A table for every part was sought from the same sweeps, run at each corner's
own temperature (``make study`` at commit 6ff9ad4, whose circuit is that of
commit 406fddb). For each gain code
it takes the cap code whose worst rise time over the seven corners lies
closest to 15.8 ns on a log scale, among those that settle within 60 ns at
every corner. Because the window of 10 to 25 ns is centred on 15.8 ns on a log
scale, this choice leaves the largest margin to the nearer limit. The tables
below were written by ``python3 -m kulver_gain.calibrate study`` and are
copied here unchanged.

The first table gives the rise time in ns of every gain code with the table of
each part (cap codes of the tt, ss and ff tables).

=====  ========  =========  =========  =========  =========  =========  =========  =========
Gain   Cap       tt         tt_cold    tt_hot     ss_cold    ss_hot     ff_cold    ff_hot
=====  ========  =========  =========  =========  =========  =========  =========  =========
0      6/4/7     16.62      15.80      17.56      15.15      16.44      13.75      14.58
1      5/4/7     15.80      14.95      16.61      17.02      18.09      14.94      16.08
2      5/3/7     17.30      16.68      17.66      14.69      15.93      16.02      17.24
3      4/3/6     15.94      15.30      16.38      16.15      17.75      15.26      16.43
4      4/2/6     17.04      16.51      17.30      13.49      15.05      16.36      17.33
5      3/2/5     14.69      14.19      15.13      14.50      16.16      15.12      16.11
6      3/2/5     15.57      15.16      16.03      15.55      17.11      16.31      16.92
7      3/2/4     16.52      16.08      17.34      16.88      18.07      14.66      15.34
8      3/1/4     17.57      16.84      18.29      12.92      14.21      15.54      16.20
9      2/1/4     14.67      14.02      15.40      13.79      15.11      16.39      17.21
10     2/1/4     15.45      14.81      16.11      14.47      15.90      17.11      18.05
11     2/1/3     16.35      15.76      16.91      15.27      16.87      14.51      15.52
12     2/1/3     17.09      16.52      17.56      15.91      17.63      15.09      16.25
13     2/1/3     17.79      17.25      18.19      16.52      18.36      15.67      16.93
14     1/1/3     13.72      13.18      14.17      17.10      19.05      16.46      17.57
15     1/1/2     14.33      13.80      14.69      17.82      19.78      13.59      14.67
16     1/0/2     14.84      14.31      15.13      12.75      13.91      14.18      15.17
17     1/0/2     15.34      14.80      15.79      13.20      14.33      14.76      15.65
18     1/0/2     15.77      15.22      16.33      13.56      14.68      15.25      16.07
19     1/0/2     16.31      15.72      16.99      14.06      15.13      15.84      16.56
20     1/0/2     16.70      16.11      17.47      14.40      15.45      16.23      16.93
21     1/0/2     17.16      16.55      18.01      14.82      15.82      16.77      17.54
22     1/0/2     17.59      16.97      18.52      15.23      16.17      17.27      18.13
23     1/0/2     18.05      17.41      19.08      15.69      16.56      17.80      18.76
24     1/0/1     18.46      17.94      19.56      16.08      17.03      13.49      14.30
25     1/0/1     19.03      18.34      20.04      16.48      17.50      13.86      14.72
26     0/0/1     13.04      12.74      13.87      16.81      18.00      14.18      15.07
27     0/0/1     13.49      13.15      14.22      17.24      18.51      14.57      15.51
28     0/0/1     13.83      13.45      14.50      17.59      18.90      14.89      15.87
29     0/0/1     14.32      13.78      14.79      17.96      19.36      15.22      16.24
30     0/0/1     14.65      14.10      15.07      18.32      19.74      15.54      16.60
31     0/0/1     15.03      14.47      15.39      18.72      20.19      15.89      17.00
=====  ========  =========  =========  =========  =========  =========  =========  =========

The second table gives the rise time in ns with one table for every part.

=====  ========  =========  =========  =========  =========  =========  =========  =========
Gain   Cap       tt         tt_cold    tt_hot     ss_cold    ss_hot     ff_cold    ff_hot
=====  ========  =========  =========  =========  =========  =========  =========  =========
0      6         16.62      15.80      17.56      21.34      23.10      11.87      12.26
1      5         15.80      14.95      16.61      20.19      21.74      11.06      11.49
2      5         17.30      16.68      17.66      21.56      23.53      12.21      12.93
3      4         15.94      15.30      16.38      19.79      21.69      11.03      11.80
4      4         17.04      16.51      17.30      21.31      22.97      11.90      12.81
5      4         18.08      17.64      18.76      22.98      24.25      12.71      13.75
6      3         15.57      15.16      16.03      19.95      21.23      10.86      11.77
7      3         16.52      16.08      17.34      21.30      22.73      11.64      12.61
8      3         17.57      16.84      18.29      22.36      24.02      12.43      13.20
9      2         14.67      14.02      15.40      18.79      20.31      10.24      11.03
10     2         15.45      14.81      16.11      19.60      21.24      10.81      11.49
11     2         16.35      15.76      16.91      20.50      22.29      11.46      12.18
12     2         17.09      16.52      17.56      21.28      23.18      11.97      12.86
13     2         17.79      17.25      18.19      22.03      24.04      12.46      13.49
14     2         18.46      17.91      18.82      22.95      24.86      12.92      14.07
15     1         14.33      13.80      14.69      17.82      19.78      9.95       10.77
16     1         14.84      14.31      15.13      18.35      20.38      10.31      11.18
17     1         15.34      14.80      15.79      19.01      20.98      10.65      11.58
18     1         15.77      15.22      16.33      19.66      21.48      10.93      11.90
19     1         16.31      15.72      16.99      20.44      22.11      11.44      12.30
20     1         16.70      16.11      17.47      21.03      22.56      11.81      12.59
21     1         17.16      16.55      18.01      21.69      23.09      12.25      12.92
22     1         17.59      16.97      18.52      22.32      23.61      12.66      13.36
23     1         18.05      17.41      19.08      23.00      24.17      13.11      13.87
24     1         18.46      17.94      19.56      23.60      24.87      13.49      14.30
25     1         19.03      18.34      20.04      24.19      25.59      13.86      14.72
26     1         19.53      18.81      20.45      24.72      26.25      14.18      15.07
27     0         13.49      13.15      14.22      17.24      18.51      9.54       10.29
28     0         13.83      13.45      14.50      17.59      18.90      9.75       10.54
29     0         14.32      13.78      14.79      17.96      19.36      9.98       10.82
30     0         14.65      14.10      15.07      18.32      19.74      10.20      11.07
31     0         15.03      14.47      15.39      18.72      20.19      10.45      11.33
=====  ========  =========  =========  =========  =========  =========  =========  =========

The windows that both reach at the seven corners are given below.

==================  ===============  =================  =====================
Tables              Least rise (ns)  Longest rise (ns)  Longest settling (ns)
==================  ===============  =================  =====================
Per part            12.74            20.19              43.15
One for every part  9.54             26.25              54.97
==================  ===============  =================  =====================

The table for every part is 65544433322222211111111111100000 (gain codes 0
to 31).

With one table the window is 9.54 to 26.25 ns, which misses both rise rows:
at ff_cold the top gain codes fall below 10 ns on cap code 0, and the next
code, cap code 1, takes the codes below them past 25 ns at ss_hot. A cap code
spans a factor of about 2.0 from ff_cold to ss_hot, and adjacent codes differ
by up to 1.5 at the low end of the bank, which together exceed the factor of
2.5 of the window. With a table for each part the window is 12.74 to
20.19 ns. The per-part figures of the study come from the sweeps, which step
each code from a fresh operating point, and the rise bench steps each code
50 ns after its gain change. The rise bench gave 12.74 to 19.97 ns (section
4).

6  Comparisons
==============

The measurement and the transient settings were compared with a hand
calculation and with second simulations, as given in the table below. The
comparisons on the extracted vga were run on the op-amp before the full-size
pulse change and were not run again on the present op-amp.

.. list-table:: Comparisons of the rise measurement
   :header-rows: 1
   :widths: 40 30 30

   * - Case
     - Expected
     - Measured
   * - Single RC stage of 7.2 ns on a 0 V baseline, 5 mV up and down, at the
       bench's settings (tests/test_rise.py)
     - ln 9 RC = 15.820 ns, ln 100 RC = 33.157 ns
     - rise 15.828 ns up (+0.05 %) and 15.738 ns down (-0.52 %), settling
       32.509 ns (-1.95 %) and 33.026 ns (-0.39 %)
   * - The same stage under the ports of the vga on the 1.2 V baseline of the
       benches, through the calibration sweep (tests/test_calibrate.py)
     - 15.820 ns and 33.157 ns
     - rise 15.178 ns (-4.06 %), settling 30.852 ns (-6.95 %); listed miss
   * - Extracted vga at tt, 5 mV step, bench settings against steps of at
       most 0.1 ns: gain code 31 at cap code 0
     - 14.267 ns, 33.245 ns (0.1 ns steps)
     - 14.183 ns (-0.59 %), 32.693 ns (-1.66 %)
   * - The same, gain code 0 at cap code 6
     - 16.127 ns, 32.566 ns
     - 16.208 ns (+0.50 %), 31.730 ns (-2.57 %)
   * - The same, gain code 16 at cap code 1
     - 14.331 ns, 32.300 ns
     - 14.359 ns (+0.20 %), 31.227 ns (-3.32 %)
   * - Calibration runner against the rise bench at tt_cold (-40 C), gain
       code 12 at its tt table code 2 (``make rise``)
     - rise bench: 15.961 ns, 34.981 ns
     - calibration runner: 15.957 ns, 34.968 ns

On the 1.2 V baseline ngspice judges the truncation error against the charge
of the baseline, so on a lone RC stage it doubles its step up to the 10 ns
limit within 16 ns of the edge, and only 12 samples span the rise. The vga's
own inner nodes keep its steps short, and there the bench's settings read
within 0.6 % of the 0.1 ns runs on rise, and 1.7 % to 3.3 % short on
settling. Against the rows this is 0.1 ns on rise and about 1.5 ns on the
44.56 ns of settling, well inside the margins of section 4. The RC case on the
1.2 V baseline stays in the tests as an expected failure of both the
calibration and the rise bench.

At 27 C the bench at tt reads within 0.2 % of the calibration on the chosen
codes (least rise 13.058 ns in the run of section 4 against 13.037 ns in the
calibration), although the bench reaches each
step through a gain change 50 ns earlier and the calibration from a fresh
operating point.

7  Planted fault
================

The fault comp_cap_removed turns the four units of K1, the 4-unit capacitor of
bit C1, into dummies in both the layout and the schematic generator
(``tests/faults/comp_cap_removed.patch``). Cap codes 2, 3, 6 and 7 then lose
four of their units, and the ff table, which uses cap code 7 at gain codes 0
to 2, drives the fastest codes below the window.

On a patched copy of the op-amp before the full-size pulse change,
``signoff sim signoff/vga.toml rise`` at three corners gave the least rise
times below, so rise_min misses at each of
them while rise_max and settle_max still hold. Cap code 2 keeps only the fixed
part and is then as fast as cap code 0.

=======  ===========  ================  ====================
Corner   Least rise   At gain code,     Gain codes below
         (ns)         cap code          10 ns
=======  ===========  ================  ====================
tt_cold  5.19         9, 2              9
ff_cold  5.61         16, 2             14
ff_hot   6.34         16, 2             12
=======  ===========  ================  ====================

The fault is now judged by the own row rise_min_ff_cold, which holds rise_min
at ff_cold alone, so that the copy runs one rise bench in place of seven. In
``signoff run signoff/vga.toml`` at commit 406fddb the copy read 5.89 ns there
against 13.49 ns on the product.

Note that the plan weights the switched capacitors 1:2:4 and calls the largest
of them the 4-unit capacitor. The bank as built weights them 2:4:8 units over
a fixed part of 3 units (Op-amp, section 6), so the 4-unit capacitor of the
patch is the middle bit.

8  Not covered
==============

The rise rows are measured with one 5 mV step per gain code, and each gain
code sees either a rising or a falling step, not both. Mismatch is not run on
the rise rows. The tables are calibrated on the corner models of each process,
not on mismatch samples, and the universal-table study uses the same sweeps.
The crossings of the supply range are not run.
