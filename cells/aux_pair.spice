* aux_pair: written by kulver_gain.cells from its parameters, not from the layout
.subckt aux_pair DA DB GA GB S VSS
XM_A_1 DA GA S VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1
XM_A_2 DA GA S VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1
XM_A_3 DA GA S VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1
XM_A_4 DA GA S VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1
XM_B_1 DB GB S VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1
XM_B_2 DB GB S VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1
XM_B_3 DB GB S VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1
XM_B_4 DB GB S VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1
XM_dummy_1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1
XM_dummy_2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1
XM_dummy_3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1
XM_dummy_4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1
XM_dummy_5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1
XM_dummy_6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1
XM_dummy_7 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1
XM_dummy_8 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1
.ends aux_pair
