* bias_nmos: written by kulver_gain.cells from its parameters, not from the layout
.subckt bias_nmos VCN VBP SU VBG VKG G7 VSS
XMB8 VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XMSU3 VBP SU VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
XMGC VBG VKG G7 VSS sky130_fd_pr__nfet_01v8 w=1 l=1
XMD_1_left_1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XMD_1_right_1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
.ends bias_nmos
