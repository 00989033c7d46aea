.. ------------------------------------------------------------------------------
.. comp_switches.rst     compensation switch array, datasheet section
.. ------------------------------------------------------------------------------

============================
Compensation switch array
============================

1  Design
=========

The compensation capacitance of the op-amp is a fixed part and three switched
parts on the first-stage output OUT1. The cell comp_switches holds their
switches. Each unit switch is a transmission gate, one nfet_01v8 of 1.0 um and
one pfet_01v8 of 2.0 um in parallel at L = 0.15 um, between its group's
capacitor node and OUT1. Group Kb has 2^(b+1) units and is on when input Cb is
high, and group CF has 5 units that are always on (nfet gates on VDD, pfet
gates on VSS). Every group's on-resistance is the unit's divided by its unit
count, so that each branch with its capacitor has the same RC product.

Each controlled group has one driver of two inverters in series. The first
takes Cb and drives the pfet gates, and the second drives the nfet gates from
the first, so Cb sees the gates of one small inverter only.

The groups are listed in the table below.

=====  ====  =====  =======
Group  Node  Units  Control
=====  ====  =====  =======
CF     CAPF  5      on
K0     CAP0  2      C0
K1     CAP1  4      C1
K2     CAP2  8      C2
=====  ====  =====  =======

2  Cell
=======

comp_switches is clean alone in the kit's DRC (KLayout and Magic), LVS and
extraction under ``signoff run signoff/vga.toml``. It is 20.1 um wide and
14.9 um tall (297.8 um2).

The ports are given in the table below, in the order of the schematic.

=====  =========  ======  ===============================================
Port   Direction  Layer   Pin
=====  =========  ======  ===============================================
CAPF   analog     metal2  top edge
CAP0   analog     metal2  top edge
CAP1   analog     metal2  top edge
CAP2   analog     metal2  top edge
OUT1   analog     metal2  right edge
C0     input      metal2  bottom edge
C1     input      metal2  bottom edge
C2     input      metal2  bottom edge
VDD    supply     metal1  lower side of the n+ tap ring
VSS    supply     metal1  lower p+ tap rail
=====  =========  ======  ===============================================

Each group is drawn as one multi-finger pfet and one multi-finger nfet with the
same fingers, the pfets in an n-well with an n+ tap ring on VDD and the nfets
above the ring, tapped by a p+ rail on VSS along the top. Two metal 2 buses run
over the fingers of each device. OUT1 takes the lower pfet bus, which is one bus
along the whole row, and the upper nfet bus of each group, which joins it on the
group's right. The group node takes the two inner buses, which are strapped
across the ring and led up to the top edge on the group's left. The drivers sit
below the ring in its n-well, above a second p+ rail on VSS, and the nfet gates
are fed up the right of each group, under the pfet bus on metal 1 and over the
ring on metal 2.

The primitive (``SwitchArray`` with ``kind = "tgate"``) takes the unit widths,
the number of fingers per unit and the length as parameters. Its check refuses
fingers below the kit minimum, and fingers of either device below 0.72 um,
which two buses and their spacing need.

3  On-resistance
================

The design bench ``benches/comp_ron.sp`` (``signoff sim signoff/vga.toml
comp_ron``) turns every group on, holds OUT1 and the group nodes at one node
voltage, and reads each group's small-signal resistance at 1 kHz on the
extracted netlist. The unit figure is the mean of units times group resistance.
The extraction has no wire resistance, so the four groups give the same unit
figure to within 0.001 %.

The figures at a node voltage of 0.6 V, the first-stage output at tt, are
listed in the table below.

=========  ==========  ==========  ==========  ==========  =========
Corner     Unit (ohm)  CF (ohm)    K0 (ohm)    K1 (ohm)    K2 (ohm)
=========  ==========  ==========  ==========  ==========  =========
tt         1844        368.8       921.9       461.0       230.5
tt_cold    1546        309.2       773.0       386.5       193.3
tt_hot     2075        415.0       1037.5      518.8       259.4
ss_cold    1964        392.8       981.9       490.9       245.5
ss_hot     2571        514.1       1285.3      642.7       321.3
ff_cold    1232        246.5       616.2       308.1       154.1
ff_hot     1677        335.4       838.5       419.3       209.6
=========  ==========  ==========  ==========  ==========  =========

At 0.6 V the nfet carries nearly all the current, because the pfet has only
0.6 V of gate drive. The unit resistance therefore rises steeply with the node
voltage, as the table below shows.

=========  =========  =========  =========  =========
Corner     0.55 V     0.60 V     0.77 V     0.90 V
=========  =========  =========  =========  =========
tt         1620       1844       3757       9973
ss_cold    1654       1964       6161       56843
ss_hot     2256       2571       5082       10209
ff_hot     1518       1677       2609       3915
=========  =========  =========  =========  =========

The first-stage output is expected between 0.55 and 0.77 V over the corners,
where the unit lies between 1.1 and 6.2 kohm. The rise-time calibration sees
this spread through the nulling resistance of the bank.
