* input_pair: written by kulver_gain.cells from its parameters, not from the layout
.subckt input_pair DA DB GA GB S VSS
XM_A_1 DA GA S VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM_A_2 DA GA S VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM_A_3 DA GA S VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM_A_4 DA GA S VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM_A_5 DA GA S VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM_A_6 DA GA S VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM_A_7 DA GA S VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM_A_8 DA GA S VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM_A_9 DA GA S VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM_A_10 DA GA S VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM_A_11 DA GA S VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM_A_12 DA GA S VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM_A_13 DA GA S VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM_A_14 DA GA S VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM_A_15 DA GA S VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM_A_16 DA GA S VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM_A_17 DA GA S VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM_A_18 DA GA S VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM_A_19 DA GA S VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM_A_20 DA GA S VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM_A_21 DA GA S VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM_A_22 DA GA S VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM_A_23 DA GA S VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM_A_24 DA GA S VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM_A_25 DA GA S VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM_A_26 DA GA S VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM_A_27 DA GA S VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM_A_28 DA GA S VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM_A_29 DA GA S VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM_A_30 DA GA S VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM_A_31 DA GA S VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM_A_32 DA GA S VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM_B_1 DB GB S VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM_B_2 DB GB S VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM_B_3 DB GB S VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM_B_4 DB GB S VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM_B_5 DB GB S VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM_B_6 DB GB S VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM_B_7 DB GB S VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM_B_8 DB GB S VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM_B_9 DB GB S VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM_B_10 DB GB S VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM_B_11 DB GB S VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM_B_12 DB GB S VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM_B_13 DB GB S VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM_B_14 DB GB S VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM_B_15 DB GB S VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM_B_16 DB GB S VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM_B_17 DB GB S VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM_B_18 DB GB S VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM_B_19 DB GB S VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM_B_20 DB GB S VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM_B_21 DB GB S VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM_B_22 DB GB S VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM_B_23 DB GB S VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM_B_24 DB GB S VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM_B_25 DB GB S VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM_B_26 DB GB S VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM_B_27 DB GB S VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM_B_28 DB GB S VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM_B_29 DB GB S VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM_B_30 DB GB S VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM_B_31 DB GB S VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM_B_32 DB GB S VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM_dummy_1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM_dummy_2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM_dummy_3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM_dummy_4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM_dummy_5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM_dummy_6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM_dummy_7 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM_dummy_8 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
.ends input_pair
