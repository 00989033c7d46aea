.. ------------------------------------------------------------------------------
.. gain_network.rst     gain network of the VGA, datasheet section
.. ------------------------------------------------------------------------------

============
Gain network
============

1  Design
=========

The gain is set by the resistor network at the inverting input INN. RF joins
VOUT to INN, and a fixed branch R0 and five binary-weighted bits join INN to
VREF through PMOS unit switches, so that

    G(k) = 1 + RF / R_shunt(k).

Every branch is built from one unit resistor (res_high_po, w = 1.41 um,
l = 87 um, near 20 kohm) and one unit switch (pfet_01v8, two fingers of 8 um at
L = 0.15 um). RF has no switch. The switches sit at the VREF end of their
branch, where their source stays at VREF and their drain moves by a few percent
of the INN swing only. Gain bit b is on when input Gb is high, through one
inverter per bit, and the 11 switches of R0 have their gates on VSS.

The branches of the two cells are listed in the table below.

======  ====  ==============  =============  ==================
Branch  Node  Unit resistors  Unit switches  Resistance
======  ====  ==============  =============  ==================
RF      VOUT  4               none           Ru / 4
R0      N0    11              11             (Ru + Ron) / 11
B0      B0    1               1              Ru + Ron
B1      B1    2               2              (Ru + Ron) / 2
B2      B2    4               4              (Ru + Ron) / 4
B3      B3    8               8              (Ru + Ron) / 8
B4      B4    16              16             (Ru + Ron) / 16
======  ====  ==============  =============  ==================

2  Cells
========

The network is drawn as two cells, both clean alone in the kit's DRC (KLayout
and Magic), LVS and extraction under ``signoff run signoff/vga.toml``.

The cell ports are given in the table below.

===============  =============================================  ==========
Cell             Ports                                          Area (um2)
===============  =============================================  ==========
resistor_array   INN VOUT N0 B0 B1 B2 B3 B4 VSS                 10505
gain_switches    N0 B0 B1 B2 B3 B4 VREF G0 G1 G2 G3 G4 VDD VSS  900
guard_ring       D G S VSS                                      6.2
===============  =============================================  ==========

resistor_array places its 46 active units in one row in a common-centroid
order. The single unit of B0 is next to the centre, one unit of R0 takes the
slot beside it, and every other group is placed in mirrored pairs, spread from
the centre outwards. The centroid of B0 is half a pitch (1 um) off the row
centre and that of R0 a twentieth of a pitch, and every other centroid is on the
centre. Two dummy units stand at each end with both terminals on VSS, and a p+
tap ring encloses the array.

Every upper terminal is led up on a 1 um metal 1 stub to the bus of its branch.
The buses lie over the upper terminals, VOUT lowest and B4 highest, and each is
metal 2 strapped with metal 3 of the same width, joined by via 2 between every
two stubs. Each bus is widened roughly in proportion to its share of the
code-31 current, as listed in the table below, and ends in its pin on the
right edge. INN runs on metal 1, metal 2 and metal 3 along the lower
terminals, with via 1 on every terminal and via 2 between them, and its pin is
the metal 2 of that band. Metal 3 is used only in these two bands and metal 4
and metal 5 not at all, so the 87 um over the resistor bodies is free of every
metal above metal 1 for a later MiM capacitor.

The bus widths of resistor_array are given in the table below.

=====  ==========
Bus    Width (um)
=====  ==========
VOUT   1.5
N0     2.0
B0     0.5
B1     0.5
B2     0.8
B3     1.5
B4     3.0
=====  ==========

gain_switches places each group as one multi-finger device inside an n-well
with an n+ tap ring on VDD. The sources go to a 3 um metal 2 bus over the upper
half of the row and the drains to one 3 um metal 2 bus per branch over the
lower half, each stripe with one via area over the whole height of its bus. A
metal 3 plate over the sources, joined to the source bus by via 2 above every
drain stripe, reaches the top edge and is the VREF pin, wide enough for the
assembly to strap. The branch pins are the drain buses, N0 on the left and B4
on the right. The driver inverters sit below the ring in the same n-well, with
a p+ tap rail on VSS, and the inputs G0 to G4 leave at the bottom edge.

guard_ring is the ring primitive around one nfet_01v8, as an example of its use
alone.

3  Gain law
===========

The design bench ``benches/network.sp`` drives the extracted resistor_array
and gain_switches with an ideal amplifier of gain 1e7 in place of the op-amp,
so that the network is measured alone. VREF is fed through 1 ohm, the largest source
resistance that the VGA allows (section 4). The bench runs one AC point at
1 kHz for each of the 32 codes, and reads the resistance of the unit switch and
of the unit resistor of B0 through ammeters between the cells, with every bit
on.

The figures below come from ``signoff sim signoff/vga.toml -D
network_parasitics=c network`` at the seven corners of the specification, on
the capacitance-only extraction of the layouts of the op-amp landing. Section 6
gives the same bench on the R and C extraction, which the sign-off uses.

=========  ======  ======  =====  ============  ============  ========  ======
Corner     G(0)    G(31)   Ratio  Largest step  Least step    DNL       x
                                  (%)           (%)           (LSB)
=========  ======  ======  =====  ============  ============  ========  ======
tt         3.675   11.199  3.047  6.614         2.211         0.0017    0.027
tt_cold    3.638   11.057  3.039  6.588         2.209         0.0014    0.042
tt_hot     3.689   11.251  3.050  6.623         2.213         0.0014    0.022
ss_cold    3.613   10.963  3.034  6.571         2.207         0.0016    0.052
ss_hot     3.684   11.235  3.050  6.620         2.214         0.0013    0.024
ff_cold    3.654   11.115  3.042  6.598         2.210         0.0017    0.036
ff_hot     3.690   11.255  3.050  6.623         2.212         0.0017    0.022
=========  ======  ======  =====  ============  ============  ========  ======

Every figure is inside the limits of the gain rows with room to spare. The ratio is smallest at
ss_cold, where the switch resistance is highest (x = 0.052), as the plan
expects (3.03 to 3.06). The largest step is always the first one, from code 0
to code 1, and stays below 7 % by 0.38 points at the worst corner. The DNL is
below 0.002 LSB because the network is linear in code by construction.

A 40-sample mismatch run at tt on the capacitance-only extraction of the
first landing (``signoff sim signoff/vga.toml network --corner tt --samples
40``) gave a ratio of 3.045 to 3.051, a largest step of
6.56 % to 6.64 %, a least step of 2.197 % to 2.223 % and a DNL of 0.005 to
0.021 LSB. This run is not a specification row, because the gain rows with
samples belong to the channel bench of the whole VGA.

4  VREF source resistance
=========================

The source resistance of VREF is in series with the whole shunt, so it lowers
the high gains most. The network bench was run at ss_cold with 1 ohm and
10 ohm (``--at vref_ohm=1,10``), which gave a ratio of 3.034 and 2.9999. The
VGA therefore needs a VREF source resistance of at most 1 ohm over the signal
bandwidth, and every bench feeds VREF through that resistance. The own row
network_ratio_vref holds the network's ratio at 3.0 or more at every corner
with 1 ohm in series.

5  Resistor-ratio calculation
=============================

``kulver_gain.law`` computes 1 + RF / R_shunt(k) for all 32 codes from the
extracted netlists alone. It finds each branch by its labelled node, takes the
resistance of each unit from its drawn length and width, and takes the switch
resistance from a given unit on-resistance scaled by the drawn width. The VREF
source resistance is added in series with the shunt.

It was compared with the network bench at the five corners of the first
landing, on the capacitance-only extraction, using the unit
switch resistance and the unit resistor of the same run. The largest deviation
over the 32 codes was 0.0003 % (tt) to 0.0006 % (ss_cold and ff_cold). The
test ``tests/test_law_bench.py`` repeats the comparison at tt in every CI run
with a bar of 0.01 %, on the capacitance-only extraction of the same cells
(``-D network_parasitics=c``), and shows that a factor of two in the switch resistance
and a missing VREF source resistance each move the result well past that bar.
The calculation is also compared with a hand calculation on a three-resistor
network with one switch (``tests/test_law.py``).

The reader takes the extractor's wire pieces (NET__n, joined by wire
resistors Rw) back onto their nets and leaves the wiring out of the law, so on
an R and C extraction the wiring shows as deviation from the simulated gain.

6  R and C extraction
=====================

Every cell of the sign-off is extracted with R and C. The figures below come
from ``signoff sim signoff/vga.toml network --corner
tt,tt_cold,tt_hot,ss_cold,ss_hot,ff_cold,ff_hot`` on the R and C extraction of
the buses described in section 2. The capacitance-only figures of section 3
are the same on these buses to every printed digit.

=========  ======  ======  =====  ============  ============  ========  ======
Corner     G(0)    G(31)   Ratio  Largest step  Least step    DNL       x
                                  (%)           (%)           (LSB)
=========  ======  ======  =====  ============  ============  ========  ======
tt         3.667   11.169  3.046  6.612         2.213         0.0031    0.030
tt_cold    3.630   11.028  3.038  6.588         2.211         0.0032    0.044
tt_hot     3.681   11.221  3.049  6.622         2.214         0.0031    0.025
ss_cold    3.606   10.937  3.033  6.570         2.208         0.0028    0.054
ss_hot     3.677   11.209  3.048  6.619         2.215         0.0027    0.026
ff_cold    3.645   11.080  3.040  6.597         2.211         0.0037    0.038
ff_hot     3.681   11.221  3.048  6.622         2.214         0.0036    0.024
=========  ======  ======  =====  ============  ============  ========  ======

The same run was made on the earlier buses (0.5 um metal 2, branch pins at the
end of 91 um buses, VREF on one metal 2 bus). G(31) of both runs is compared
with the capacitance-only run (``-D network_parasitics=c``, section 3) in the
table below. The last column is the deviation from ``kulver_gain.law`` at the
worst code, computed from the same R and C netlists with the unit switch
resistance and unit resistor that the run measured, the figure of the gain_law
row.

=========  ======  ======  ======  ======  ======  =========  =========
Corner     G(31)   G(31) R and C   Change (%)      Law deviation (%)
---------  ------  --------------  --------------  --------------------
           C only  Before  After   Before  After   Before     After
=========  ======  ======  ======  ======  ======  =========  =========
tt         11.199  11.141  11.169  -0.518  -0.267  0.364      0.072
tt_cold    11.057  11.000  11.028  -0.522  -0.269  0.368      0.073
tt_hot     11.251  11.194  11.221  -0.507  -0.260  0.355      0.070
ss_cold    10.963  10.913  10.937  -0.455  -0.234  0.322      0.064
ss_hot     11.235  11.185  11.209  -0.448  -0.230  0.314      0.062
ff_cold    11.115  11.047  11.080  -0.612  -0.315  0.430      0.085
ff_hot     11.255  11.189  11.221  -0.588  -0.303  0.412      0.081
=========  ======  ======  ======  ======  ======  =========  =========

The wiring of the two cells now lowers G(31) by 0.23 % (ss_hot) to 0.32 %
(ff_cold). Most of that is not bus wiring but the p+ contacts of the unit
switches. Magic's extraction gives each p+ contact cut 585 ohm, and the 23
cuts on an 8 um stripe give about 25 ohm, so each unit switch carries about
50 ohm of contact resistance on its source and drain stripes against 557 ohm
of channel at tt. The capacitance-only extraction leaves it out, and it alone
lowers G(31) by about 0.22 % at tt. It belongs to the unit switch, which no
bus can shorten, and it shows in the bench's x (0.030 against 0.027 at tt).
Taking it into the law through the measured unit switch resistance leaves at
most 0.085 % of wiring deviation, within the 0.1 % that the two cells may
take of the 0.2 % allowed for the VGA's wiring. The rest of the budget is
for the VREF and INN wiring of the assembly. Note that the law's unit switch
is the one of B0, whose two source stripes are its own, so it carries about
12 ohm less contact resistance than a unit of a larger group and a part of
the remaining deviation comes from that difference. The own row
network_ratio_vref holds at every corner on this extraction, at 3.033 or
more.
