* law_hand, three resistors and one switch, in Magic's extracted form
.subckt law_hand INN VOUT B0 VREF G0B VDD VSS
X0 VOUT INN VSS sky130_fd_pr__res_high_po_1p41 l=87
X1 VREF INN VSS sky130_fd_pr__res_high_po_1p41 l=29
X2 B0 INN VSS sky130_fd_pr__res_high_po_1p41 l=58
X3 B0 G0B VREF VDD sky130_fd_pr__pfet_01v8 ad=2.48 pd=16.62 as=2.48 ps=16.62 w=8 l=0.15
X4 VSS VSS VSS sky130_fd_pr__res_high_po_1p41 l=87
Cw0 B0 INN 5.92768e-15
Cw1 VOUT INN 1.2e-15
.ends law_hand
