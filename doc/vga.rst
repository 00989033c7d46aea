.. ------------------------------------------------------------------------------
.. vga.rst     the VGA block, datasheet section
.. ------------------------------------------------------------------------------

===
VGA
===

1  Design
=========

The VGA is a non-inverting amplifier. The op-amp (Op-amp section) drives VOUT,
and the gain network (Gain network section) feeds a fraction of VOUT back to
INN. The feedback resistor RF runs from VOUT to INN, and the shunt of R0 and
the five binary bits runs from INN through the unit switches to VREF. At code k
the gain is 1 + RF / R_shunt(k). A feed-forward MiM capacitor Cf of 16 x 16 um
(about 0.5 pF) across RF adds a zero that offsets the pole of the INN
capacitance.

The restore loop is not built yet. The auxiliary inputs of the op-amp (AUXP
and AUXN) are both tied to VREF inside the cell, so that the auxiliary pair
adds no offset, and the RESTORE pin is a labelled pad that connects to nothing.

The pins of the cell are listed in the table below, in the order of the
schematic.

=======  =========  ===========================================================
Pin      Direction  Description
=======  =========  ===========================================================
VIN      input      signal input, baseline at VREF
VREF     input      signal reference, 1.2 V, at most 1 ohm of source resistance
VOUT     output     drives 2 pF, baseline at VREF
G0-G4    input      gain code, G4 is the MSB, high switches a bit in
C0-C2    input      compensation code, C2 is the MSB
RESTORE  input      restore gate, not connected yet
VDD      supply     1.8 V
VSS      supply     ground and substrate
=======  =========  ===========================================================

2  Layout
=========

The floorplan puts the gain network on the left and the op-amp on the right.
The resistor array sits at the bottom left, and the switch array is placed above
it, flipped, so that its VREF plate and branch bars face the array and its gate
pins reach the top edge. Each of the six branch nets drops from its switch bar
to its bus in the top band of the array on metal 4, which crosses the VREF
plate (metal 3) and the other buses. A drop is as wide as its bar, up to 3 um.
The VREF pin is labelled at the middle of the plate, and a metal 4 strap and
column take VREF from the plate down to a tie under the op-amp that joins AUXP
and AUXN.

Cf is placed over the resistor bodies at the right of the array, where the
array carries nothing above metal 1. Its bottom plate (metal 3) is joined to
the VOUT column, and a metal 4 stub joins its top plate to the INN column. The
columns of VOUT, INN, VIN and VREF stand in the gap between the array and the
op-amp, and INN is labelled on its column. The gate pins G0 to G4, VIN and
RESTORE are on the top edge, and VOUT and C0 to C2 are on the bottom edge. VDD
and VSS are labelled on the op-amp's rails.
