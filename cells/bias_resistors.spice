* bias_resistors: written by kulver_gain.cells from its parameters, not from the layout
.subckt bias_resistors RBS OUT1 Z VBN G7 VSS
XRB RBS VSS VSS sky130_fd_pr__res_high_po_1p41 l=30
XRZ_1 OUT1 Z VSS sky130_fd_pr__res_high_po_1p41 l=1
XRZ_2 OUT1 Z VSS sky130_fd_pr__res_high_po_1p41 l=1
XRG_1 VBN RG_N1 VSS sky130_fd_pr__res_high_po_1p41 l=30
XRG_2 RG_N2 RG_N1 VSS sky130_fd_pr__res_high_po_1p41 l=30
XRG_3 RG_N2 RG_N3 VSS sky130_fd_pr__res_high_po_1p41 l=30
XRG_4 RG_N4 RG_N3 VSS sky130_fd_pr__res_high_po_1p41 l=30
XRG_5 RG_N4 RG_N5 VSS sky130_fd_pr__res_high_po_1p41 l=30
XRG_6 RG_N6 RG_N5 VSS sky130_fd_pr__res_high_po_1p41 l=30
XRG_7 RG_N6 RG_N7 VSS sky130_fd_pr__res_high_po_1p41 l=30
XRG_8 RG_N8 RG_N7 VSS sky130_fd_pr__res_high_po_1p41 l=30
XRG_9 RG_N8 RG_N9 VSS sky130_fd_pr__res_high_po_1p41 l=30
XRG_10 RG_N10 RG_N9 VSS sky130_fd_pr__res_high_po_1p41 l=30
XRG_11 RG_N10 RG_N11 VSS sky130_fd_pr__res_high_po_1p41 l=30
XRG_12 RG_N12 RG_N11 VSS sky130_fd_pr__res_high_po_1p41 l=30
XRG_13 RG_N12 RG_N13 VSS sky130_fd_pr__res_high_po_1p41 l=30
XRG_14 G7 RG_N13 VSS sky130_fd_pr__res_high_po_1p41 l=30
XRD_left_1 VSS VSS VSS sky130_fd_pr__res_high_po_1p41 l=30
XRD_right_1 VSS VSS VSS sky130_fd_pr__res_high_po_1p41 l=30
.ends bias_resistors
