.. ------------------------------------------------------------------------------
.. opamp_layout.rst     op-amp cell layout, datasheet section
.. ------------------------------------------------------------------------------

==================
Op-amp cell layout
==================

1  Floorplan
============

The cell opamp places the six subcells (input_pair, aux_pair, fold_mirror,
comp_switches, comp_caps, sink_cap) and the six block cells (Op-amp block
cells) as Magic instances, and routes every net of the op-amp schematic
between them. The cells stand in three rows between a VSS rail along the
bottom edge and a VDD rail along the top, with the MiM bank comp_caps on the
right. The rows are listed in the table below, from the bottom.

======  ===================================================  ===========
Row     Cells, left to right                                 Orientation
======  ===================================================  ===========
bottom  nmos_bank, bias_nmos, bias_resistors, comp_switches  as drawn
middle  input_pair, aux_pair, fold_mirror                    input_pair mirrored left to right
top     pmos_bank, fold_cascodes, second_stage               upside down
======  ===================================================  ===========

Every cell of the bottom row stands with its lowest metal 1 band (its VSS rail
or ring band) ending on the top edge of the VSS rail. The top row is turned
upside down, so that the rail of each PMOS block lies on the VDD rail and its
pins face down. The middle row stands on the routing channel below it.
input_pair is mirrored so that its INN gate line leaves on the left, 2.5 um
from the cell edge. comp_caps is placed so that its six pins, metal 3 line ends
at its left edge, fall on tracks of the lower channel, and it lies wholly
between the rails.

sink_cap, the capacitor CB of the class-AB sink, stands upside down 1 um above
the upper channel, in the free space under the right end of second_stage. Its
two pins are metal 3 line ends at its left edge. Each gets a via2 and a metal
2 lead on the left of the cell down into the upper channel, the lower pin (G7)
on the lead nearer the cell. The cell is placed
as far right as the stubs of second_stage's VCP, SU and VSS pins allow, and
its leads keep clear of the stubs of OUT and OUT1 at the other end, so it adds
neither width nor height to the op-amp. The build stops if it does not fit
there. The piece of second_stage's ring band that is given to the router as
a VDD pin is chosen outside the capacitor and its leads, so no metal 2 of
another net runs under it. No MiM capacitor of the op-amp lies over active
circuitry.

The layout is built by ``python3 -m kulver_gain build opamp``, which builds
the subcells and blocks first and reads their outlines from their GDS and their
metal 1 bands from their .mag files. A missing cell or an unrouted net stops
the build.

2  Ports
========

The ports are listed in the table below, in the order of the schematic.

=====  =========  ======  =====================================================
Port   Direction  Layer   Pin
=====  =========  ======  =====================================================
INP    input      metal3  left edge, end of a track of the upper channel
INN    input      metal2  left edge, the input pair's gate line led straight out
AUXP   input      metal4  bottom edge, riser from the lower channel
AUXN   input      metal4  bottom edge, riser from the lower channel
OUT    output     metal3  left edge, end of a track of the lower channel
C0     input      metal2  bottom edge, comp_switches pin led down over the rail
C1     input      metal2  bottom edge
C2     input      metal2  bottom edge
VDD    supply     metal1  rail along the top edge, 2 um
VSS    supply     metal1  rail along the bottom edge, 2 um
=====  =========  ======  =====================================================

3  Routing
==========

The nets are routed by the channel router of ``kulver_gain/route.py`` in the
two channels between the rows. Each pin on the edge of a cell that faces a
channel gets a metal 2 stub of 0.3 um straight into the channel, with a via1
where the pin is on metal 1. Each net has one metal 3 track in each channel
that it uses, joined to its stubs by via2. A net with pins in both channels is
joined by a metal 4 riser with a via3 on each track, which crosses the middle
row. The channels are given in the table below.

=======  ==========================  ===========  ===========
Channel  Between                     Track width  Track pitch
=======  ==========================  ===========  ===========
ch1      bottom and middle row       0.5 um       1.0 um
ch2      middle and top row          0.4 um       0.7 um
=======  ==========================  ===========  ===========

ch1 takes the pitch of the bank's pins, which its tracks meet end on. Tracks
are assigned from the bottom by the left-edge rule, so nets whose spans do not
meet share a track, and a net whose stub rises from below where another net's
stub comes down from above takes the lower track. Metal 3 and metal 4 are kept
out of the bank's outline, apart from the track ends over its own pins. The
lowest and highest track of a channel keep 0.33 um from its edges, so that a
via2 at either keeps the metal 2 spacing from the cells beside the channel.

Side pins get metal 2 leads beside their cell: the INP gate line of input_pair
up into ch2, the gate lines of aux_pair down into ch1 (and from there on metal
4 to the bottom edge), the OUT1 bus of comp_switches (net Z) up into ch1, and
the metal 3 pins of sink_cap (OUT1 and G7) down into ch2. G7 has pins in both
channels (nmos_bank and bias_nmos below, sink_cap above), and so has VKG
(nmos_bank and bias_nmos below, pmos_bank above). Each is joined by a riser.
The n-well ring of comp_switches, which is enclosed by the cell, is reached by
metal 1 from its right side and then on metal 2 up into ch1.

The router refuses, with a message naming the nets, two nets fixed on one
track, stubs that overlap or lie closer than the metal 2 spacing on one edge,
stubs whose order across a channel no track order can serve, a pin on any
layer but metal 1, 2 or 3, a pin that does not reach the channel, a net with a
single connection in a channel, more nets than a channel has tracks, and a
riser that finds no free place. Before it returns, it checks every pair of its
shapes, the caller's wires and the pins against the kit's width and spacing of
metal 1 to 4, and refuses the routing at the first short or spacing error.

4  Supplies
===========

The bottom and top rows sit on the 2 um metal 1 rails. Each cell of the middle
row gets a metal 1 strap of 1.5 um from the VSS rail to the lower band of its
p+ ring, up the left edge or a gap of the bottom row and across ch1, so the
fold mirror's current does not flow through the channel tracks. VSS and VDD are
also routed as nets in the channels: VSS to the bank's dummies and the start-up
pull-up gate in second_stage, VDD to the n-well ring of comp_switches.

5  Sign-off
===========

opamp is clean in the kit's DRC (KLayout and Magic), LVS and extraction with
resistance (parasitics = "rc") under ``signoff run signoff/vga.toml --only
drc,lvs,pex``. LVS compares the flat extraction with the hierarchical
schematic, which carries the subcircuits of the five subcells in its text. The
outline is 245.06 um wide and 123.64 um tall. That run (commit 118cb7e) gives
the cell an area of 30,299 um2 and 2,163 fF of extracted wiring capacitance,
and its figures for the twelve placed cells, each extracted alone, add up to
2,019 fF. The bottom row ends 1.1 um to the right of the middle row, so it
still sets the width. The cell is 4.3 um taller than the layout with RG
(119.33 um). Of that, nmos_bank gives 1.2 um for the buses of MGK and MGR,
pmos_bank 0.7 um for the VKG bus, and the channels one more track in ch1 and
two more in ch2.

The capacitance of the signal nets in the extracted netlist of the op-amp
from the same run is given in the table below, as the sum of every capacitor
between a piece of the net and a piece of VSS, and of every capacitor from
the net to any other net. The MiM devices themselves are not counted.

====  ================  =========
Net   To VSS            Total
====  ================  =========
INN   9.9 fF            41.5 fF
OUT1  15.4 fF           103.0 fF
OUT   139.1 fF          459.2 fF
FA    9.0 fF            149.4 fF
FB    8.4 fF            140.7 fF
Z     8.4 fF            54.3 fF
G7    40.2 fF           106.0 fF
VKG   18.5 fF           72.4 fF
VBG   15.8 fF           59.3 fF
====  ================  =========

Most of the capacitance of OUT lies in the bank, whose bottom plates are on
OUT, and most of that of INN, FA and FB in input_pair and pmos_bank. OUT1
couples 25.7 fF to G7 beside CB, of which sink_cap alone holds 24.2 fF, and
G7 has most of its wiring capacitance to VSS in nmos_bank (30.9 fF in that
cell alone).
