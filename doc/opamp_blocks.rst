.. ------------------------------------------------------------------------------
.. opamp_blocks.rst     block cells of the op-amp, datasheet section
.. ------------------------------------------------------------------------------

=====================
Op-amp block cells
=====================

1  Design
=========

Every transistor and resistor of the op-amp that is not inside one of the
subcells (input_pair, aux_pair, fold_mirror, comp_switches, comp_caps,
sink_cap) is drawn in one of six block cells. Each block takes its devices by
name from ``kulver_gain.opamp.DEVICES``, the table that also writes the op-amp
schematic, so a size changed there changes the block and the op-amp alike.
The blocks and their contents are listed in the table below. Sizes are W/L
per finger in um.

==============  =================================================  =====================================
Cell            Devices                                            Arrangement
==============  =================================================  =====================================
nmos_bank       MB1 1, MB2 4, MB5 1, MSU2 2, MT 32, MTA 3, M7 40,  three rows, M7 10, MT 16 and M7 10
                MGK 16, MGR 1 (nfet 5/1)                           in the outer rows, MGK 8 at each end
                                                                   of the middle row and MGR beside
                                                                   MB2 MB2 MB1 MB2 MB2
pmos_bank       MB3 1, MB4 1, MB7 1, MGP 1, MP1 26, MP2 26         four rows, MP1 and MP2 in common
                (pfet 6/2)                                         centroid (7 6, 6 7, 6 7, 7 6), MGP
                                                                   beside MB3
fold_cascodes   MP3 16, MP4 16, MSB 3 (pfet 5/0.5), MSA 3          two rows of four-finger groups,
                (pfet 5/0.18)                                      ABBA and BAAB, and a row with MSA
                                                                   as three one-finger groups and MSB
                                                                   as one group
second_stage    M6 20 (pfet 5/0.35), MSU1 1 (0.42/8),              one row
                MB6 1 (1.5/2)
bias_nmos       MB8 1 (nfet 1/4), MSU3 1 (1/1), MGC 1 (1/1)        one row
bias_resistors  RB (res_high_po 1.41 x 30), RZ 2 (1.41 x 1)        one row, RZ units in parallel
==============  =================================================  =====================================

The ports are listed in the table below, in the order of the schematics. Every
signal pin is a metal 2 line 0.3 um wide at the top edge of the cell. The rail
(VSS for the NMOS cells and the resistors, VDD for the PMOS cells) is a metal 1
band 1 um tall along the whole bottom edge.

==============  ================================================  ======
Cell            Ports                                             Rail
==============  ================================================  ======
nmos_bank       VBN VBP RBS VCP SU TAIL TAUX OUT G7 VKG VBG VSS   VSS
pmos_bank       VBP VBN VCN FA FB VKG VDD                         VDD
fold_cascodes   IN OUT1 FA FB VCP VDD                             VDD
second_stage    OUT OUT1 VCP SU VDD VSS                           VDD
bias_nmos       VCN VBP SU VBG VKG G7 VSS                         VSS
bias_resistors  RBS OUT1 Z VSS                                    VSS
==============  ================================================  ======

M7 has its gate on G7, so the outer rows of nmos_bank have a G7 bus beside the
VBN bus of MT. MGK and MGR have their gates on VKG and VBG, so the middle row
has gate buses for both beside VBN, and source and drain buses for both. MT
stands whole in the outer rows to leave the ends of the middle row to MGK. In
fold_cascodes the boosters have their sources on VDD, the rail, and their gates
on FA and FB, which are already nets of the cell.

2  Device row
=============

The five MOS cells are drawn by the primitive ``DeviceRow``
(``kulver_gain/primitives/device_row.py``). Its parameters are given in the
table below.

============  ================================================================
Parameter     Meaning and limit
============  ================================================================
kind          nmos (nfet_01v8) or pmos (pfet_01v8)
devices       ``Mos`` entries: name, drain, gate, source, finger width,
              length and finger count; names differ, fingers are positive
              whole numbers, drain and source differ, and no device has both
              gate and drain on the rail
rows          (device, fingers) groups of each row, bottom row first; every
              device's fingers are used exactly; empty puts all devices in
              one row
dummies       dummy fingers at each row end, at least 1
port_order    the schematic's ports, exactly the nets and the rail
bottom        nets whose pins go to the bottom edge instead
left          nets that rise in the left channel; others are shared out
============  ================================================================

Widths and lengths must be at least the kit's minimum and whole numbers of
10 nm, because the kit's generator draws each device about its centre. Below
0.26 um the generator alternates the gate contacts of a multi-finger device
between top and bottom, so a device shorter than that is accepted only where
every group of it has one finger, and the dummies beside it as well (dummies =
1). At 0.15 um and at 0.18 um (the two lengths that MSA has had, each built
and passed through LVS) the generator puts the gate contact of a single finger
below it, as the row expects, and the layout stops on any group whose gate contacts
are not all below its fingers. The two stripes of a one-finger dummy
both meet the rail bus, and at such lengths their via patches come closer than
the metal 1 spacing, so the gap between them is filled.

Each group of a row is one multi-finger device from Magic's generator, with its
gate contacts below the fingers. Sources and drains alternate from the outer
end of the group, so that groups on the two halves of a row are mirror images.
The dummy groups at the row ends have the size of their neighbours and their
gates tied over their own stripes. Below each row lies a zone of metal 2 gate
buses, reached by a metal 1 stub from each group's gate bar, and above it a
zone of metal 2 source and drain buses, reached by the metal 1 stripes. The
rail bus is nearest the row and 0.8 um tall.

Every signal net rises on metal 1 in a channel at the left or right end of the
rows, with a via on each of its buses, and turns to metal 2 beyond the last
zone to cross the ring to its pin. The rail buses run out to the ring on both
sides. A closed p+ ring (NMOS) or an n+ ring in an n-well (PMOS) on the rail
encloses everything. A tap strip of the same kind crosses between neighbouring
rows on local interconnect only, because every diffusion must lie within 15 um
of a tap.

3  Resistor row
===============

bias_resistors is drawn by the primitive ``ResistorRow``
(``kulver_gain/primitives/resistor_row.py``). Each unit is one res_high_po
of 1.41 um width with its own length, and the units stand side by side at a
pitch of 2 um with their bottom terminals in line. A dummy unit of the end
unit's length stands at each end with both terminals strapped to the ring. A
terminal on VSS is strapped to the nearer ring band, and every other net
leaves on its own metal 2 line to the top edge. The line of a bottom terminal
passes over its unit, 0.8 um to the left of the top terminal's line. A net may
appear on more than one terminal only where these are all bottom terminals, or
all top terminals of units of one length, on neighbouring units. Such units
are joined on metal 1, and a net that is a port leaves on the line of the
leftmost, as the two RZ units in parallel do. A net listed as inner is no
port and gets no line. It joins the units of a chain, whose neighbours meet
top to top and bottom to bottom, so the units alternate their ends. The device
table of the op-amp can mark a resistor as such a chain, whose inner nodes are
then written as NAME_N1 up, but bias_resistors holds none. ``check`` refuses an
inner net that is a port, the ground or no net of the units, one that lies on
fewer than two terminals, and one named twice. A closed p+ ring on VSS encloses
the row.

4  Sign-off
===========

Every block is clean alone in the kit's DRC (KLayout and Magic), LVS and
extraction under ``signoff run signoff/vga.toml --only drc,lvs,pex``, with
resistance extraction (parasitics = "rc"). The size of each block's outline,
and the extracted wiring capacitance and number of wire resistors that the
same run reports, are given in the table below.

==============  ================  ======================  ==============
Cell            Size (um)         Wiring capacitance      Resistors
==============  ================  ======================  ==============
nmos_bank       60.98 x 38.94     258.6 fF                5904
pmos_bank       50.35 x 49.59     467.8 fF                10899
fold_cascodes   24.94 x 36.31     218.4 fF                2658
second_stage    35.98 x 14.95     108.3 fF                850
bias_nmos       20.91 x 11.26     15.1 fF                 169
bias_resistors  11.65 x 37.73     11.0 fF                 135
==============  ================  ======================  ==============

These figures come from that run at commit 118cb7e. The number of wire
resistors moves by far more than the drawn change between builds. At commit
7441347 nmos_bank had 12865 and pmos_bank 6524, and the cause has not been
found. The folding nodes carry 48.7 fF (FA) and 48.4 fF (FB) of wiring
capacitance in pmos_bank, and 32.3 fF and 33.6 fF in fold_cascodes, summed
over the pieces of each net in the netlists of the same run. The PMOS cells
have no substrate tap, so their extracted netlists hold the n-well capacitance
to a node called untied_substrate, which becomes VSS once the cell stands in
the op-amp beside the NMOS cells.

The schematics list the dummy fingers, but LVS drops devices whose terminals
are all on one net, so it would not notice a missing dummy.
