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
resistor_array   INN VOUT N0 B0 B1 B2 B3 B4 VSS                 10292
gain_switches    N0 B0 B1 B2 B3 B4 VREF G0 G1 G2 G3 G4 VDD VSS  900
guard_ring       D G S VSS                                      6.2
===============  =============================================  ==========

resistor_array places its 46 active units in one row in a common-centroid
order. The single unit of B0 is next to the centre, one unit of R0 takes the
slot beside it, and every other group is placed in mirrored pairs, spread from
the centre outwards. The centroid of B0 is half a pitch (1 um) off the row
centre and that of R0 a twentieth of a pitch, and every other centroid is on the
centre. Two dummy units stand at each end with both terminals on VSS, and a p+
tap ring encloses the array. The branch nets leave on metal 2 buses above the
row, and INN on metal 2 along the lower terminals.

gain_switches places each group as one multi-finger device inside an n-well
with an n+ tap ring on VDD. Sources go to a VREF bus and drains to one bus per
branch, both on metal 2. The driver inverters sit below the ring in the same
n-well, with a p+ tap rail on VSS.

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

Every cell of the sign-off is now extracted with R and C. The figures below
come from ``signoff sim signoff/vga.toml network`` at the seven corners on the
same layouts as section 3, with the wiring resistance of both cells in the
netlist.

=========  ======  ======  =====  ============  ============  ========  ======
Corner     G(0)    G(31)   Ratio  Largest step  Least step    DNL       x
                                  (%)           (%)           (LSB)
=========  ======  ======  =====  ============  ============  ========  ======
tt         3.660   11.141  3.044  6.629         2.220         0.063     0.030
tt_cold    3.623   11.000  3.036  6.604         2.217         0.064     0.045
tt_hot     3.673   11.194  3.047  6.638         2.220         0.062     0.025
ss_cold    3.599   10.913  3.032  6.585         2.214         0.056     0.055
ss_hot     3.671   11.185  3.047  6.633         2.220         0.055     0.027
ff_cold    3.636   11.047  3.038  6.617         2.219         0.075     0.039
ff_hot     3.673   11.189  3.046  6.640         2.221         0.072     0.025
=========  ======  ======  =====  ============  ============  ========  ======

The wiring lowers G(31) by 0.45 % (ss_hot) to 0.61 % (ff_cold) against the
capacitance-only extraction, and G(0) by 0.36 % to 0.50 %, so the ratio loses
up to 0.12 % and is 3.032 at ss_cold. The bench's x then includes the bus
resistance between the ammeters and the switches. The own row
network_ratio_vref holds at every corner on this extraction. The wiring moves
G(31) by more than the 0.2 % that the VGA's gain law allows for it, so the
buses of resistor_array and gain_switches must be widened or strapped before
the gain_law row is run.
