* law_hand with RF and R0 exchanged at their outer terminals
.subckt law_hand INN VOUT B0 VREF G0B VDD VSS
X0 VREF INN VSS sky130_fd_pr__res_high_po_1p41 l=87
X1 VOUT INN VSS sky130_fd_pr__res_high_po_1p41 l=29
X2 B0 INN VSS sky130_fd_pr__res_high_po_1p41 l=58
X3 B0 G0B VREF VDD sky130_fd_pr__pfet_01v8 ad=2.48 pd=16.62 as=2.48 ps=16.62 w=8 l=0.15
X4 VSS VSS VSS sky130_fd_pr__res_high_po_1p41 l=87
.ends law_hand
