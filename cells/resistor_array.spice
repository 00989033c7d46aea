* resistor_array: written by kulver_gain.cells from its parameters, not from the layout
.subckt resistor_array INN VOUT N0 B0 B1 B2 B3 B4 VSS
XR_B4_1 INN B4 VSS sky130_fd_pr__res_high_po_1p41 l=87
XR_R0_1 INN N0 VSS sky130_fd_pr__res_high_po_1p41 l=87
XR_B3_1 INN B3 VSS sky130_fd_pr__res_high_po_1p41 l=87
XR_B4_2 INN B4 VSS sky130_fd_pr__res_high_po_1p41 l=87
XR_B2_1 INN B2 VSS sky130_fd_pr__res_high_po_1p41 l=87
XR_RF_1 INN VOUT VSS sky130_fd_pr__res_high_po_1p41 l=87
XR_R0_2 INN N0 VSS sky130_fd_pr__res_high_po_1p41 l=87
XR_B4_3 INN B4 VSS sky130_fd_pr__res_high_po_1p41 l=87
XR_B3_2 INN B3 VSS sky130_fd_pr__res_high_po_1p41 l=87
XR_B4_4 INN B4 VSS sky130_fd_pr__res_high_po_1p41 l=87
XR_R0_3 INN N0 VSS sky130_fd_pr__res_high_po_1p41 l=87
XR_B1_1 INN B1 VSS sky130_fd_pr__res_high_po_1p41 l=87
XR_B4_5 INN B4 VSS sky130_fd_pr__res_high_po_1p41 l=87
XR_B3_3 INN B3 VSS sky130_fd_pr__res_high_po_1p41 l=87
XR_B4_6 INN B4 VSS sky130_fd_pr__res_high_po_1p41 l=87
XR_R0_4 INN N0 VSS sky130_fd_pr__res_high_po_1p41 l=87
XR_B2_2 INN B2 VSS sky130_fd_pr__res_high_po_1p41 l=87
XR_RF_2 INN VOUT VSS sky130_fd_pr__res_high_po_1p41 l=87
XR_B4_7 INN B4 VSS sky130_fd_pr__res_high_po_1p41 l=87
XR_B3_4 INN B3 VSS sky130_fd_pr__res_high_po_1p41 l=87
XR_R0_5 INN N0 VSS sky130_fd_pr__res_high_po_1p41 l=87
XR_B4_8 INN B4 VSS sky130_fd_pr__res_high_po_1p41 l=87
XR_R0_6 INN N0 VSS sky130_fd_pr__res_high_po_1p41 l=87
XR_B0_1 INN B0 VSS sky130_fd_pr__res_high_po_1p41 l=87
XR_B4_9 INN B4 VSS sky130_fd_pr__res_high_po_1p41 l=87
XR_R0_7 INN N0 VSS sky130_fd_pr__res_high_po_1p41 l=87
XR_B3_5 INN B3 VSS sky130_fd_pr__res_high_po_1p41 l=87
XR_B4_10 INN B4 VSS sky130_fd_pr__res_high_po_1p41 l=87
XR_RF_3 INN VOUT VSS sky130_fd_pr__res_high_po_1p41 l=87
XR_B2_3 INN B2 VSS sky130_fd_pr__res_high_po_1p41 l=87
XR_R0_8 INN N0 VSS sky130_fd_pr__res_high_po_1p41 l=87
XR_B4_11 INN B4 VSS sky130_fd_pr__res_high_po_1p41 l=87
XR_B3_6 INN B3 VSS sky130_fd_pr__res_high_po_1p41 l=87
XR_B4_12 INN B4 VSS sky130_fd_pr__res_high_po_1p41 l=87
XR_B1_2 INN B1 VSS sky130_fd_pr__res_high_po_1p41 l=87
XR_R0_9 INN N0 VSS sky130_fd_pr__res_high_po_1p41 l=87
XR_B4_13 INN B4 VSS sky130_fd_pr__res_high_po_1p41 l=87
XR_B3_7 INN B3 VSS sky130_fd_pr__res_high_po_1p41 l=87
XR_B4_14 INN B4 VSS sky130_fd_pr__res_high_po_1p41 l=87
XR_R0_10 INN N0 VSS sky130_fd_pr__res_high_po_1p41 l=87
XR_RF_4 INN VOUT VSS sky130_fd_pr__res_high_po_1p41 l=87
XR_B2_4 INN B2 VSS sky130_fd_pr__res_high_po_1p41 l=87
XR_B4_15 INN B4 VSS sky130_fd_pr__res_high_po_1p41 l=87
XR_B3_8 INN B3 VSS sky130_fd_pr__res_high_po_1p41 l=87
XR_R0_11 INN N0 VSS sky130_fd_pr__res_high_po_1p41 l=87
XR_B4_16 INN B4 VSS sky130_fd_pr__res_high_po_1p41 l=87
XR_dummy_1 VSS VSS VSS sky130_fd_pr__res_high_po_1p41 l=87
XR_dummy_2 VSS VSS VSS sky130_fd_pr__res_high_po_1p41 l=87
XR_dummy_3 VSS VSS VSS sky130_fd_pr__res_high_po_1p41 l=87
XR_dummy_4 VSS VSS VSS sky130_fd_pr__res_high_po_1p41 l=87
.ends resistor_array
