.. ------------------------------------------------------------------------------
.. comp_caps.rst     MiM compensation bank of the op-amp, datasheet section
.. ------------------------------------------------------------------------------

===========================
Compensation capacitor bank
===========================

1  Design
=========

The compensation capacitor of the op-amp is a bank of square
sky130_fd_pr__cap_mim_m3_1 units of 12 um side, drawn by Magic's generator and
placed by the ``CapBank`` primitive. Every active unit has its bottom plate
(metal 3) on VOUT and its top plate (capm, through via3 to metal 4) on the net
of its group. The op-amp output thus carries the bottom-plate stray, and the
switched nets see only the small stray of the top plates. LVS takes the top
plate of a MiM first, so each unit is written as ``CAPx VOUT`` in the
schematic.

The groups are a fixed part and three binary parts, as listed in the table
below.

=====  =====  =====  ================================
Group  Net    Units  Use
=====  =====  =====  ================================
CF     CAPF   5      fixed part Cfix
K0     CAP0   2      switched, compensation bit 0
K1     CAP1   4      switched, compensation bit 1
K2     CAP2   8      switched, compensation bit 2
=====  =====  =====  ================================

The 19 active units and one spare slot fill a block of 5 columns by 4 rows,
and one ring of 22 dummy units surrounds the block. Every unit of the block is
placed in a pair with its mirror image through the block centre. The spare
slot and the odd unit of CF take the innermost pair, and the other pairs go
from the centre outwards to the group whose units lie farthest from them. The
centroid of CF is therefore a tenth of a row above the centre, and every other
centroid is on the centre. The map of the block is given below, top row first,
with the columns counted from the pin side.

=====  =====  =====  =====  =====  =====
Row    1      2      3      4      5
=====  =====  =====  =====  =====  =====
4      K2     K2     K0     CF     K2
3      CF     K1     CF     K2     K1
2      K1     K2     dummy  K1     CF
1      K2     CF     K0     K2     K2
=====  =====  =====  =====  =====  =====

Every dummy has both plates on VSS. The ring dummies are joined to each other
on metal 4, and the spare slot is tied to a VSS line.

The nets are carried by metal 3 lines in two horizontal channels, one between
rows 1 and 2 and one between rows 3 and 4. Each plate reaches its line with a
metal 4 drop and a via3. Every active unit thus has a channel on one side and
another unit at the normal spacing of 1.2 um on the other. The lines are kept
1.4 um from capm, because Magic requires 1.34 um between capm and any metal 3
that is not its own bottom plate. Metal 4 spines at the left side join the
lines of the two channels, and every line ends at the left edge of the bank.

2  Ports
========

The ports are listed in the table below, in the order of the subcircuit. Every
pin is a metal 3 line end at the left edge of the lower channel, facing the
op-amp.

======  ============  ===========================================
Port    Plate         Description
======  ============  ===========================================
VOUT    bottom        op-amp output, common to every active unit
CAPF    top           fixed part
CAP0    top           bit 0, to its compensation switch
CAP1    top           bit 1, to its compensation switch
CAP2    top           bit 2, to its compensation switch
VSS     both          dummies
======  ============  ===========================================

3  Parameters
=============

The parameters of the primitive and their values in the cell are given below.
``check`` refuses a side outside the kit's 2 to 30 um or off the 10 nm grid
(the generator centres the plate), a spacing below 1.2 um, groups with a
repeated name or net or a unit count that is not a positive whole number, a
block too small for the units, a block with a whole row or column spare, and a
ring outside 0 to 3.

=========  =========================================  ===========
Parameter  Meaning                                    comp_caps
=========  =========================================  ===========
groups     (group, net, units) of each group          see section 1
columns    columns of the active block                5
rows       rows of the active block                   4
side       side of the unit, um                       12.0
ring       rings of dummy units around the block      1
spacing    bottom plate to bottom plate, um           1.2
common     bottom-plate net                           VOUT
ring_net   net of the dummies                         VSS
=========  =========================================  ===========

4  Results
==========

The cell is clean alone in KLayout and Magic DRC, LVS and extraction under
``signoff run signoff/vga.toml``. Its area is 10,526 um2 (112.2 um by
93.8 um), of which the active plates take 2,736 um2. Magic's resistance
extraction can fail on a cell without MOS devices, so the cell keeps
capacitance-only parasitics.

The capacitance of each group to VOUT below comes from the design bench
``benches/comp_caps.sp`` on the extracted netlist (``signoff sim
signoff/vga.toml comp_caps --corner tt,ss_cold,ff_cold``). Each group includes
the wiring between its net and VOUT, and the unit is a lone kit device of the
same size without wiring. The span is the whole bank over CF.

===========  ======  ======  ======  ======  ======  =====  =====  =====
Corner       Unit    CF      K0      K1      K2      Span   K1/K0  K2/K1
             (fF)    (fF)    (fF)    (fF)    (fF)
===========  ======  ======  ======  ======  ======  =====  =====  =====
tt           295.3   1550.2  621.8   1238.2  2482.8  3.802  1.991  2.005
ss_cold      334.4   1745.8  700.0   1394.7  2795.8  3.801  1.992  2.005
ff_cold      258.7   1367.3  548.7   1092.0  2190.3  3.802  1.990  2.006
===========  ======  ======  ======  ======  ======  =====  =====  =====

K0 is 0.40 of CF, which gives the span of 3.8. The wiring adds 14 to 16 fF per
unit to each group.

The strays and couplings of the plate nets are listed below. The stray to VSS
and the substrate comes from the same bench, and the wiring to VOUT and the
couplings between group nets from the capacitors of the extracted netlist
(``signoff extract signoff/vga.toml comp_caps``). VOUT has 86.7 fF of stray,
mostly from its bottom plates to the substrate.

======  ==========  ==========  ==========================================
Net     Stray (fF)  To VOUT     Coupling to other group nets (fF)
                    (fF)
======  ==========  ==========  ==========================================
CAPF    8.8         73.9        14.7 to CAP2, 14.2 to CAP1, 2.9 to CAP0
CAP0    7.8         31.3        13.0 to CAP1, 2.9 to CAPF, 0.7 to CAP2
CAP1    7.5         57.3        14.2 to CAPF, 13.0 to CAP0, 4.8 to CAP2
CAP2    21.5        120.9       14.7 to CAPF, 4.8 to CAP1, 0.7 to CAP0
======  ==========  ==========  ==========================================

The couplings come from neighbouring lines in the channels, which run side by
side for up to 110 um. They matter only while a group is switched off, when
they add to the selected capacitance, and the calibrated table of each part
takes them in with the rest.
