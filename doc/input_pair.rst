.. ------------------------------------------------------------------------------
.. input_pair.rst     input pair of the op-amp, datasheet section
.. ------------------------------------------------------------------------------

==========
Input pair
==========

1  Design
=========

The input pair of the first stage is two matched nfet_01v8 sides, A and B,
each 160 um wide at L = 1 um and built from 32 fingers of 5 um. Both sides
share the source net S, and their body is the p substrate on VSS. The cell is
drawn by the ``InputPair`` generator in ``kulver_gain/primitives/input_pair.py``.

The fingers stand in two rows in a cross-coupled quad, A B over B A, so each
quad section holds 16 fingers and the centroids of both sides fall on the
centre of the cell. Two dummy fingers stand at each end of both rows with
gate, source and drain on VSS, and a closed p+ tap ring on VSS encloses the
whole pair.

The wiring is drawn so that the two sides see the same parasitics. Each row
carries three metal 2 buses across its fingers (drain A on top, source in the
middle, drain B below), each running the full row. The gates of the top row
are contacted below and those of the bottom row above, into a channel between
the rows that holds the two metal 2 gate lines. The gate lines swap levels at
the centre, so every gate stub has the same length. Metal 1 jumps at the two
sides join the rows, drain A on the left and drain B on the right, each beside
a source jump. A source bar runs above and below the rows at the same distance
from the outer drain buses.

The wiring capacitance of each port is listed in the table below. It is the
sum of the capacitors on every piece of the net in the R and C extraction
written by ``signoff extract signoff/vga.toml input_pair``.

====  ================
Net   Wiring (fF)
====  ================
DA    40.47
DB    40.51
GA    40.46
GB    40.41
S     80.58
====  ================

2  Cell
=======

The cell input_pair is clean alone in the kit's DRC (KLayout and Magic), LVS
and extraction with R and C (parasitics = "rc") under ``signoff run
signoff/vga.toml --only drc,lvs,pex``. Its outline is 53.25 um by 16.19 um,
and that run gives its area as 862.1 um2.

The ports are placed on the edges of the cell for the op-amp above, as given
in the table below. ``Layout.pins`` holds the layer and shape of each.

=====  ========  ===============================================
Port   Layer     Place
=====  ========  ===============================================
DA     metal 2   top edge, left
DB     metal 2   top edge, right
GA     metal 2   left edge, at the gate channel
GB     metal 2   right edge, at the gate channel
S      metal 2   bottom edge, centre
VSS    metal 1   top side of the guard ring
=====  ========  ===============================================

3  Generator
============

The parameters of ``InputPair`` are given in the table below. ``check(kit)``
refuses a value out of range with a message that names it.

===============  ========  =====================================================
Parameter        Cell      Range
===============  ========  =====================================================
finger_width     5.0 um    2.25 um or more, on the 5 nm grid
length           1.0 um    0.3 um or more, on the 5 nm grid
fingers          32        per side, sections of an even number of fingers
placement        quad      quad (A B over B A) or abba (A B B A over B A A B)
dummies          2         dummy fingers at each row end, at least 1
===============  ========  =====================================================

The finger width must hold three metal 2 buses, and below L = 0.3 um the kit's
generator places gate contacts above and below the fingers in turn, which the
one-sided gate channel cannot take. A side is split into two sections in quad
and four in abba, so its fingers must be a multiple of 4 or 8. A section
narrower than 2 um leaves no room for the gate line crossover, which the
layout refuses.

4  Layout check
===============

``python3 -m kulver_gain.layout_check guard build/gds/input_pair.gds --cell
input_pair`` (part of ``make checks``) fails unless one closed p+ tap ring
(tap under p+ implant, merged, with a hole) has every transistor gate (poly
over diffusion) of the cell inside its hole. It prints the number of gates,
of closed rings, and of gates that the best ring encloses. The planted fault
guard_ring_deleted removes the ring from the generator and is caught by this
check.
