* law_hand_wires, the law_hand network in the form of an R and C extraction
.subckt law_hand INN VOUT B0 VREF G0B VDD VSS
X0 VOUT__1 INN__2 VSS sky130_fd_pr__res_high_po_1p41 l=87
X1 VREF INN__1 VSS sky130_fd_pr__res_high_po_1p41 l=29
X2 B0__1 INN VSS sky130_fd_pr__res_high_po_1p41 l=58
X3 B0 G0B VREF__1 VDD sky130_fd_pr__pfet_01v8 ad=2.48 pd=16.62 as=2.48 ps=16.62 w=8 l=0.15
X4 VSS VSS VSS sky130_fd_pr__res_high_po_1p41 l=87
Rw0 INN INN__1 12.5
Rw1 INN__1 INN__2 3.25
Rw2 VOUT VOUT__1 8.0
Rw3 B0__1 B0 4.1
Rw4 VREF__1 VREF 0.9
Cw0 B0 INN 5.92768e-15
Cw1 VOUT INN 1.2e-15
.ends law_hand
