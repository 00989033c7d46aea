* law_garbled, a resistor array cut off mid-line
.subckt resistor_array INN VOUT N0 B0 B1 B2 B3 B4 VSS
X0 B4 INN VSS sky130_fd_pr__res_high_po_1p41 l=87
X1 B4 INN VSS sky130_fd_pr__res_high_po_1p41 l=87
X2 N0 INN VSS sky130_fd_pr__res_hi
.ends resistor_array
