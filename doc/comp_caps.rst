.. ------------------------------------------------------------------------------
.. comp_caps.rst     MiM compensation bank of the op-amp, datasheet section
.. ------------------------------------------------------------------------------

===========================
Compensation capacitor bank
===========================

1  Design
=========

The compensation capacitor of the op-amp is a bank of square
sky130_fd_pr__cap_mim_m3_1 units of 12.5 um side, drawn by Magic's generator and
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
CF     CAPF   3      fixed part Cfix
K0     CAP0   2      switched, compensation bit 0
K1     CAP1   4      switched, compensation bit 1
K2     CAP2   8      switched, compensation bit 2
=====  =====  =====  ================================

The 17 active units and three spare slots fill a block of 5 columns by 4
rows, and one ring of 22 dummy units surrounds the block. Every unit of the
block is placed in a pair with its mirror image through the block centre. The
spare slots and the odd unit of CF take the two innermost pairs, and the other
pairs go from the centre outwards to the group whose units lie farthest from
them. The centroid of CF therefore lies a third of a column beyond the centre,
away from the pins, and a sixth of a row above it, and every other centroid is
on the centre. The map of the block is given below, top row first, with the
columns counted from the pin side.

=====  =====  =====  =====  =====  =====
Row    1      2      3      4      5
=====  =====  =====  =====  =====  =====
4      K2     CF     K1     K0     K2
3      K2     K2     dummy  CF     K1
2      K1     dummy  dummy  K2     K2
1      K2     K0     K1     CF     K2
=====  =====  =====  =====  =====  =====

Every dummy has both plates on VSS. The ring dummies are joined to each other
on metal 4, and each spare slot is tied to a VSS line.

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
side       side of the unit, um                       12.5
ring       rings of dummy units around the block      1
spacing    bottom plate to bottom plate, um           1.2
common     bottom-plate net                           VOUT
ring_net   net of the dummies                         VSS
=========  =========================================  ===========

4  Results
==========

The cell is clean alone in KLayout and Magic DRC, LVS and extraction under
``signoff run signoff/vga.toml --only drc,lvs,pex``. It is extracted with R
and C (parasitics = "rc") like every other cell. Its outline is 115.72 um by
96.80 um, and that run (commit 7441347) gives its area as 11,202 um2, of which
the active plates take 2,656 um2.

The capacitance of each group to VOUT below comes from the design bench
``benches/comp_caps.sp`` on the extracted netlist (``signoff sim
signoff/vga.toml comp_caps sink_cap --corner tt,ss_cold,ff_cold -j 2``,
commit 7441347). Each group
includes the wiring between its net and VOUT, and the unit is a lone kit
device of the same size without wiring. The span is the whole bank over CF.

===========  ======  ======  ======  ======  ======  =====  =====  =====
Corner       Unit    CF      K0      K1      K2      Span   K1/K0  K2/K1
             (fF)    (fF)    (fF)    (fF)    (fF)
===========  ======  ======  ======  ======  ======  =====  =====  =====
tt           320.1   1008.7  674.3   1341.6  2681.6  5.657  1.990  1.999
ss_cold      362.2   1135.2  758.7   1510.4  3019.0  5.658  1.991  1.999
ff_cold      280.6   890.3   595.4   1183.8  2365.8  5.656  1.988  1.999
===========  ======  ======  ======  ======  ======  =====  =====  =====

K0 is 0.67 of CF, which gives the span of 5.66. The wiring adds 15 to 17 fF
per unit to each group.

The strays and couplings of the plate nets are listed below. The stray to VSS
and the substrate comes from the same bench, and the wiring to VOUT and the
couplings between group nets from the capacitors of the extracted netlist of
the sign-off run above, summed over the pieces of each net. VOUT has 96.5 fF
of stray in the bench, of which the extracted netlist puts 56.7 fF to the
substrate.

======  ==========  ==========  ==========================================
Net     Stray (fF)  To VOUT     Coupling to other group nets (fF)
                    (fF)
======  ==========  ==========  ==========================================
CAPF    8.2         48.5        13.0 to CAP0, 11.7 to CAP1, 1.7 to CAP2
CAP0    8.0         34.2        13.0 to CAPF, 3.5 to CAP1, 0.5 to CAP2
CAP1    7.6         61.5        16.6 to CAP2, 11.7 to CAPF, 3.5 to CAP0
CAP2    31.9        121.2       16.6 to CAP1, 1.7 to CAPF, 0.5 to CAP0
======  ==========  ==========  ==========================================

The couplings come from neighbouring lines in the channels, which run side by
side for up to 108 um. They matter only while a group is switched off, when
they add to the selected capacitance, and the calibrated table of each part
takes them in with the rest.
