.. ------------------------------------------------------------------------------
.. pulse_bench.rst     full-size pulse bench, datasheet section
.. ------------------------------------------------------------------------------

================
Full-size pulse
================

1  Design
=========

The pulse bench (``benches/pulse.py``) is a command of the sign-off on the
extracted vga with 2 pF on VOUT and VREF fed through 1 ohm. It steps the output
1.0 V down from VREF, holds it for 400 ns and returns it, at gain codes 0 and
31, and reads the 10 to 90 % rise, the settling to 1 % and the overshoot of
each of the four edges. The co-simulated control logic writes only the two
table entries that the bench uses, LUT 63 and LUT 32, through the register
port, and then sets GAIN to 0 and later to 31. The whole table load is checked
by the rise bench.

The input is the sum of two sources. A probe source holds VIN at VREF apart
from two 20 mV offsets that measure the gain, and a unit pulse shape is scaled
by a controlled source (``Ein``) whose gain starts at 0. Every input edge takes
0.5 ns. The events of the run are given in the table below, in ns from the
start of the transient.

=========  ==============================================================
Time (ns)  Event
=========  ==============================================================
0          operating point with VIN at VREF - 20 mV and all pins low (gain code 0)
50         first clock edge in reset, the pins take the reset codes
51         VIN returns to VREF
150        LUT 63 is written with the table's code of gain code 31
250        LUT 32 is written with the table's code of gain code 0
350        GAIN is written with 0
375        base level of G(0) is read
399        halt, G(0) is derived and Ein set to -1.0 V / G(0)
400        fall of code 0
800        return of code 0
1000       end of the read of the return
1050       GAIN is written with 31, and VIN steps to VREF - 20 mV at 1051
1150       probe level of G(31) is read, VIN returns to VREF at 1151
1226       base level of G(31) is read
1250       halt, G(31) is derived and Ein set to -1.0 V / G(31)
1251       fall of code 31
1651       return of code 31
1851       end of the run
=========  ==============================================================

G(k) is the gain of the code measured in the same ngspice session, as the
change of VOUT over the change of VIN between the base level and the probe
level. Code 0 takes its probe level from the operating point, where the pins
are still low, so it costs no time. C0 to C2 are low there too, which does not
change a gain at DC. Code 31 needs a probe of its own after its
gain edge. The transient halts 1 ns before each fall (``stop when``), reads the
two levels with ``meas ... find ... at=``, sets Ein with ``alter`` and resumes.
Both halts fall where the pulse shape is 0, so the change of Ein moves nothing
until the fall. A single transient avoids a second load of the model and of
the table, which a first short analysis followed by ``alterparam`` would need.
ngspice's ``avg`` measure was not used, because it ends its window on the next
time point and failed on a window that held a single point.

The offset of the operating point ends, and the probe of code 31 begins, as
the pins change, because the solver spent far fewer iterations on one
disturbance than on two (199 against 331 Newton iterations over the first
120 ns at tt).

2  Measurement
==============

Each edge is measured by ``kulver_gain.pulse.edge_response``, a function of
the time and voltage arrays. The base is the mean of the 5 ns before the input
edge, the final value the mean of the last 10 ns of the read, and the swing is
final minus base. The rise lies between the first crossings of 10 % and 90 % of
the swing. Settling runs from the input edge to the last time the output is
outside a band of 1 % of the swing around the final value. The overshoot is the
largest excursion beyond the final value in the direction of the swing, in
percent of the swing, and 0 when the output never passes the final value. A
fall is read over its 400 ns hold and a return over 200 ns. An edge that has
not settled by the end of its read prints the length of the read (400 or
200 ns) and ``settled_<edge> = 0``.

The figures are fractions of the swing reached, so the bench fails with a
message when a swing lies more than 2 % from 1.0 V, or has the wrong sign. It
also fails when ngspice reports an error, when the waveform ends early or
cannot be read, when G0 to G4 or C0 to C2 do not carry the intended codes at
the levels and at the start and end of each edge, and when the temperature
that ngspice reports, or a B source on ``temper`` reads, is not the corner's
($SIGNOFF_TEMP). The printed figures are listed in the table below.

==============================================  ===========================================
Figure                                          Meaning
==============================================  ===========================================
``tr_max_ns``                                   longest rise of the four edges (pulse_rise)
``settle_max_ns``                               longest settling (pulse_settle)
``overshoot_max_pct``                           largest overshoot (pulse_overshoot)
``tr_<edge>_ns``, ``settle_<edge>_ns``          the figures of each edge, ``<edge>`` being
``overshoot_<edge>_pct``, ``swing_<edge>_v``    g00_fall, g00_return, g31_fall or g31_return
``settled_<edge>``                              1 when the edge settled within its read
``gain_g00``, ``gain_g31``                      G(k), read from the waveform as the deck reads it
``vin_step_g00_v``, ``vin_step_g31_v``          input step that the fall took
``cap_g00``, ``cap_g31``                        table code of the gain code
``ngspice_cpu_s``                               CPU time of the bench's ngspice session
==============================================  ===========================================

3  Transient settings and cost
==============================

The transient is ``tran 1n 1851n 0 20n`` after ``option trtol=1``, with KLU and
one thread (``kulver_gain/pulse.py``). The time points of these edges are set
by the step after each breakpoint and by the Newton iterations, not by the
truncation error. The settings were compared on decks written by
``benches/pulse.py`` of commit 85cac14, with only the maximum step or trtol
changed, run by ngspice at tt and ss_cold. The figures of code 0's fall are
given in the table below.

=======  =========  =====  ==========  ======  =======  =========  ==========
Corner   Maximum    trtol  Iterations  Points  Rise     Settling   Overshoot
         step (ns)                             (ns)     (ns)       (%)
=======  =========  =====  ==========  ======  =======  =========  ==========
tt       10         1      1571        457     34.788   85.971     13.570
tt       20         1      1466        397     34.786   85.964     13.570
tt       20         0.1    2527        702     34.822   86.349     13.594
ss_cold  5          1      1987        605     61.191   151.252    17.063
ss_cold  20         1      1627        421     61.204   150.958    17.068
=======  =========  =====  ==========  ======  =======  =========  ==========

trtol 1 and 7 gave the same 501 time points on an earlier deck with a 10 ns
maximum step. Across these runs no figure of the four edges moved by more than
0.50 ns of settling, 0.12 ns of rise or 0.11 points of overshoot, so the
largest maximum step was kept. Every run spends 18 to 26 s of CPU time reading
the extracted netlist before it simulates. Each Newton iteration then costs 22
to 41 ms, mostly in the factorization of about 5,500 equations, and the cost
varies with the load of the machine.

A draft with a gain probe at each code and a 10 ns maximum step took 79.6 s of
ngspice CPU time at tt. The bench took the CPU times below, as it printed them,
in ``signoff sim signoff/vga.toml pulse --corner
tt,tt_cold,tt_hot,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 2`` at commit
8e38a42 (the op-amp before the mend) and in ``signoff run signoff/vga.toml`` at
commit 406fddb (the mended op-amp), both on a shared machine whose load
varied. The target was about 40 s per corner, which no corner meets.

=======  ============  ============
Corner   8e38a42       406fddb
         CPU (s)       CPU (s)
=======  ============  ============
tt       55.0          62.1
tt_cold  119.8         85.4
tt_hot   79.1          108.4
ss_cold  81.1          110.2
ss_hot   75.8          81.3
ff_cold  102.0         88.9
ff_hot   71.3          87.2
Total    584           623
=======  ============  ============

4  Comparison with a fine run
=============================

``make pulse_check`` runs the bench at tt with ``--check``, which simulates
the same deck once more at a 0.05 ns maximum step, up to the return of
code 0, and fails unless the fall of code 0 agrees within 3 % of rise, 5 % of
settling, 0.5 points of overshoot and 0.2 % of swing. It was run on the op-amp
before the mend at commit 85cac14, and on the mended op-amp by ``signoff sim
signoff/vga.toml pulse_check --corner tt --samples 0`` at commit 406fddb, and
both runs passed with the figures below. At commit 85cac14 the make target took
1,469 s of CPU time with the build and the extraction, nearly all of it in the
16,028 time points of the fine run. At commit 406fddb the fine run took
1,197 s of ngspice CPU time and the bench's run 85 s.

=======  ========  ========  =========  ==========  =========
Commit   Run       Rise      Settling   Overshoot   Swing
                   (ns)      (ns)       (%)         (V)
=======  ========  ========  =========  ==========  =========
85cac14  bench     34.786    85.956     13.570      -0.99977
85cac14  fine      34.819    86.255     13.598      -0.99978
406fddb  bench     14.492    27.225     0.0037      -0.99977
406fddb  fine      14.460    27.431     0.0032      -0.99977
=======  ========  ========  =========  ==========  =========

On the mended op-amp the bench reads the rise 0.22 % long and the settling
0.75 % short against the fine run.

On a linear two-pole stage (``tests/cases/pulse_two_pole_vga.spice``) the
bench's steps grow to the maximum soon after the edge, and its overshoot reads
16.94 % against 16.29 % from the fine run and from the analytic response. The
check then fails. On the extracted vga the steps near the overshoot stay
between 1 and 2 ns, and the check passes, but a more linear op-amp may behave
like the two-pole stage, so the check must be run again after the op-amp
changes. It was run again on the mended op-amp (above) and passed, but that
fall barely overshoots, so the overshoot figure of the bench is compared there
only near 0 %. The largest overshoot of the pulse rows (1.64 % at ss_cold) was
not compared with a fine run.

5  Results
==========

The figures below come from ``signoff run signoff/vga.toml`` at commit 406fddb,
on the mended op-amp (Op-amp, section 1), with the table of each corner's
part. Every corner meets the three pulse rows. The edges of each corner are
given in VGA, section 8.1.

=======  ====  ========  =======  =======  ========  =========  ==========
Corner   Part  Caps      G(0)     G(31)    Longest   Longest    Largest
               0 / 31                      rise      settling   overshoot
                                           (ns)      (ns)       (%)
=======  ====  ========  =======  =======  ========  =========  ==========
tt       tt    6 / 0     3.666    11.161   15.90     35.00      0.004
tt_cold  tt    6 / 0     3.625    11.007   18.61     33.63      0.69
tt_hot   tt    6 / 0     3.679    11.213   15.70     36.62      0.000
ss_cold  ss    4 / 0     3.599    10.907   22.50     42.48      1.64
ss_hot   ss    4 / 0     3.676    11.198   20.65     47.29      0.000
ff_cold  ff    7 / 1     3.641    11.064   16.57     37.67      1.18
ff_hot   ff    7 / 1     3.680    11.209   17.29     40.46      0.01
Limit                                      <= 25     <= 100     <= 5
=======  ====  ========  =======  =======  ========  =========  ==========

Every swing lies within 0.19 % of 1.0 V (ss_cold, -0.99814 V), and every edge
settled within its read.

The op-amp before the mend gave the figures below, from the run of commit
8e38a42 named in section 3. Every corner missed the rise and overshoot rows,
and ss_cold and tt_cold missed the settling row.

=======  ====  ========  =======  =======  ========  =========  ==========
Corner   Part  Caps      G(0)     G(31)    Longest   Longest    Largest
               0 / 31                      rise      settling   overshoot
                                           (ns)      (ns)       (%)
=======  ====  ========  =======  =======  ========  =========  ==========
tt       tt    6 / 0     3.665    11.159   34.79     85.96      13.57
tt_cold  tt    6 / 0     3.625    11.005   54.15     131.57     16.63
tt_hot   tt    6 / 0     3.680    11.212   32.30     70.93      7.92
ss_cold  ss    4 / 0     3.599    10.903   61.19     151.11     17.07
ss_hot   ss    4 / 0     3.676    11.195   31.39     83.39      12.98
ff_cold  ff    7 / 1     3.640    11.064   40.35     98.54      16.09
ff_hot   ff    7 / 1     3.680    11.215   26.86     56.99      6.28
=======  ====  ========  =======  =======  ========  =========  ==========

The fall of code 0 set every worst figure except the longest rise at tt_hot,
ss_hot and ff_hot, where the return of code 0 was slower (32.30, 31.39 and
26.86 ns). Every swing lay within 0.18 % of 1.0 V (ss_cold, -0.9982 V), and
every edge settled within its read.
