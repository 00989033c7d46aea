.. ------------------------------------------------------------------------------
.. fold_mirror.rst     cascoded mirror of the first stage, datasheet section
.. ------------------------------------------------------------------------------

===========
Fold mirror
===========

1  Design
=========

fold_mirror is the NMOS low-voltage (wide-swing) cascoded mirror into which the
PMOS cascodes of the folded-cascode first stage fold the signal. It converts the
two folded currents into the single-ended first-stage output OUT. The bottom
devices MA and MB have their gates on IN. The cascode MCA runs from IN down to
the drain of MA (net A), and MCB from OUT down to the drain of MB (net B), with
both cascode gates on VCN. IN is diode-connected through MCA, so the bottom
gates are tied to the top of the input cascode and VCN alone sets how far the
drains of MA and MB sit above VSS. Sources and bodies are on VSS.

The device sizes are given in the table below. Every device is nfet_01v8.

======  =============  ======  ======  ===========
Device  Drain, source  W (um)  L (um)  Fingers
======  =============  ======  ======  ===========
MA      A, VSS         40      2       8 of 5 um
MB      B, VSS         40      2       8 of 5 um
MCA     IN, A          20      0.5     4 of 5 um
MCB     OUT, B         20      0.5     4 of 5 um
======  =============  ======  ======  ===========

The ports are listed in the table below, in the order of the schematic.

====  ==========================================  ==========================
Port  Function                                    Pin
====  ==========================================  ==========================
IN    mirror input, diode through MCA             metal 2 at the top edge
OUT   mirror output, first-stage output           metal 2 at the top edge
VCN   cascode gate bias                           metal 2 at the top edge
VSS   sources, bodies and guard ring              metal 1, lower ring band
====  ==========================================  ==========================

2  Layout
=========

The cell is drawn by the primitive ``CascodeMirror``
(``kulver_gain/primitives/cascode_mirror.py``). Its parameters are given in the
table below with the values of fold_mirror. Widths are per finger and finger
counts are per device.

===============  =====  ===================================================
Parameter        Value  Limit
===============  =====  ===================================================
bottom_width     5.0    at least 1.1 um, the two metal 2 lanes of the row
bottom_fingers   8      positive and even
bottom_length    2.0    at least 0.26 um
cascode_width    5.0    at least 1.8 um, the three metal 2 lanes of the row
cascode_fingers  4      positive and even
cascode_length   0.5    at least 0.26 um
dummies          1      at least 1, dummy fingers at each row end
===============  =====  ===================================================

Every width and length must be a whole number of 10 nm, because the kit's
generator draws the device about its centre and rounds edges that fall on
half a grid step (a cascode length of 0.355 um was drawn as 0.36 um and failed
LVS). Below 0.26 um the generator alternates the gate contacts of a
multi-finger device between the top and the bottom, which the routing does not
take. The kit's own minimum sizes are checked as well.

The bottom row is one multi-finger device. Every source stripe is on VSS and
runs down to the ring, and the drain stripes are shared by two fingers each and
ordered A B B A A B B A, so that the centroids of MA and MB coincide whenever
the fingers per device are a multiple of four. One dummy finger stands at each
end with its gate and stripes on VSS. The gates are contacted at the top and
joined by a metal 1 strap that also carries IN.

The cascode row holds four equal diffusions in the order MCA MCB MCB MCA, each
with half the fingers of its device, and a dummy diffusion at each end. Each
diffusion has its drains at the ends and its source in the middle, so that A
and B lie between their own drains and see the same neighbours. The MCA drains
run down to the IN strap. The gates are contacted at the top and joined by the
VCN bar.

A and B are routed as mirror images. Each has one metal 2 lane across the
bottom row and one across the cascode row, in the same position in both rows,
joined by a riser outside the rows (A on the left, B on the right). A closed p+
guard ring on VSS encloses both rows and the risers and is the substrate tap.
IN, OUT and VCN leave on metal 2 lines that cross the upper ring band to the
top edge, where they are labelled for the op-amp to route to.

3  Sign-off
===========

The cell is clean in the kit's DRC (KLayout and Magic), LVS and extraction
with R and C (parasitics = "rc") under ``signoff run signoff/vga.toml --only
drc,lvs,pex``. Its outline is 44.16 um by 13.43 um, and that run gives an area
of 593.07 um2 and 60.9 fF of extracted wiring capacitance.

The extracted wiring capacitance of A and B to the other nets is given in the
table below, summed over the pieces of each net in the netlist of ``signoff
extract signoff/vga.toml fold_mirror``. The capacitance to VCN is equal within
1 %, and A has 10 % less than B to VSS. The coupling to IN and OUT differs
because IN also carries the bottom gates and the strap, and OUT carries the
lane over the MCB drains. The totals are 21.5 fF on A and 22.4 fF on B.

====  ========  ========
Net   A (fF)    B (fF)
====  ========  ========
IN    6.68      4.63
OUT   0.24      2.57
VCN   0.92      0.93
VSS   5.38      6.00
B, A  8.28      8.28
====  ========  ========

The schematic lists the dummy fingers, but LVS drops devices whose terminals
are all on one net, so it would not notice a missing dummy.
