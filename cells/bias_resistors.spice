* bias_resistors: written by kulver_gain.cells from its parameters, not from the layout
.subckt bias_resistors RBS OUT1 Z VSS
XRB RBS VSS VSS sky130_fd_pr__res_high_po_1p41 l=30
XRZ_1 OUT1 Z VSS sky130_fd_pr__res_high_po_1p41 l=1
XRZ_2 OUT1 Z VSS sky130_fd_pr__res_high_po_1p41 l=1
XRD_left_1 VSS VSS VSS sky130_fd_pr__res_high_po_1p41 l=30
XRD_right_1 VSS VSS VSS sky130_fd_pr__res_high_po_1p41 l=1
.ends bias_resistors
