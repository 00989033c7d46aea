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
switches. Each unit switch is a transmission gate, one nfet_01v8 of 2.0 um and
one pfet_01v8 of 4.0 um in parallel at L = 0.15 um, between its group's
capacitor node and OUT1. Group Kb has 2^(b+1) units and is on when input Cb is
high, and group CF has 3 units that are always on (nfet gates on VDD, pfet
gates on VSS). Every group's on-resistance is the unit's divided by its unit
count, so that each branch with its capacitor has the same RC product.

Each controlled group has one driver of two inverters in series. The first
takes Cb and drives the pfet gates, and the second drives the nfet gates from
the first, so Cb sees the gates of one small inverter only.

The groups are listed in the table below.

=====  ====  =====  =======
Group  Node  Units  Control
=====  ====  =====  =======
CF     CAPF  3      on
K0     CAP0  2      C0
K1     CAP1  4      C1
K2     CAP2  8      C2
=====  ====  =====  =======

2  Cell
=======

comp_switches is clean alone in the kit's DRC (KLayout and Magic), LVS and
extraction with R and C (parasitics = "rc") under ``signoff run
signoff/vga.toml --only drc,lvs,pex``. Its outline is 19.095 um wide and
17.85 um tall, and that run gives its area as 340.8 um2.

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
comp_ron --corner tt,tt_cold,tt_hot,ss_cold,ss_hot,ff_cold,ff_hot -j 3``)
turns every group on, holds OUT1 and the group nodes at one node voltage, and
reads each group's small-signal resistance at 1 kHz on the extracted netlist.
The unit figure is the mean of units times group resistance. The extraction
holds the wire resistance, and the unit figures of the four groups differ by
0.73 to 1.24 % over the corners (unit_spread_pct at 0.6 V).

The figures at a node voltage of 0.6 V are listed in the table below.

=========  ==========  ==========  ==========  ==========  =========
Corner     Unit (ohm)  CF (ohm)    K0 (ohm)    K1 (ohm)    K2 (ohm)
=========  ==========  ==========  ==========  ==========  =========
tt         1029        342.5       513.3       256.8       129.5
tt_cold    897         298.3       447.0       223.7       112.9
tt_hot     1132        376.6       564.5       282.4       142.3
ss_cold    1053        350.4       525.2       262.8       132.5
ss_hot     1319        438.9       658.0       329.2       165.7
ff_cold    772         256.7       384.7       192.5       97.4
ff_hot     973         323.6       484.9       242.7       122.4
=========  ==========  ==========  ==========  ==========  =========

At 0.6 V the nfet carries nearly all the current, because the pfet has only
0.6 V of gate drive. The unit resistance therefore rises steeply with the node
voltage, as the table below shows.

=========  =========  =========  =========  =========
Corner     0.55 V     0.60 V     0.77 V     0.90 V
=========  =========  =========  =========  =========
tt         935        1029       1777       4184
ss_cold    929        1053       2489       16939
ss_hot     1191       1319       2282       4492
ff_hot     905        973        1339       1847
=========  =========  =========  =========  =========

At node voltages of 0.55, 0.60 and 0.77 V the unit lies between 0.71 and
2.5 kohm over the seven corners. The rise-time calibration sees this spread
through the nulling resistance of the bank.
