* fold_mirror: written by kulver_gain.cells from its parameters, not from the layout
.subckt fold_mirror IN OUT VCN VSS
XMA_1 A IN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2
XMA_2 A IN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2
XMA_3 A IN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2
XMA_4 A IN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2
XMA_5 A IN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2
XMA_6 A IN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2
XMA_7 A IN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2
XMA_8 A IN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2
XMB_1 B IN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2
XMB_2 B IN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2
XMB_3 B IN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2
XMB_4 B IN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2
XMB_5 B IN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2
XMB_6 B IN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2
XMB_7 B IN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2
XMB_8 B IN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2
XMCA_1 IN VCN A VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5
XMCA_2 IN VCN A VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5
XMCA_3 IN VCN A VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5
XMCA_4 IN VCN A VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5
XMCB_1 OUT VCN B VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5
XMCB_2 OUT VCN B VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5
XMCB_3 OUT VCN B VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5
XMCB_4 OUT VCN B VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5
XMD_bottom_1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2
XMD_bottom_2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2
XMD_cascode_1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5
XMD_cascode_2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5
.ends fold_mirror
