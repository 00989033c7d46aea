* second_stage: written by kulver_gain.cells from its parameters, not from the layout
.subckt second_stage OUT OUT1 VCP SU VDD VSS
XM6_1 OUT OUT1 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.35
XM6_2 OUT OUT1 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.35
XM6_3 OUT OUT1 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.35
XM6_4 OUT OUT1 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.35
XM6_5 OUT OUT1 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.35
XM6_6 OUT OUT1 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.35
XM6_7 OUT OUT1 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.35
XM6_8 OUT OUT1 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.35
XM6_9 OUT OUT1 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.35
XM6_10 OUT OUT1 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.35
XM6_11 OUT OUT1 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.35
XM6_12 OUT OUT1 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.35
XM6_13 OUT OUT1 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.35
XM6_14 OUT OUT1 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.35
XM6_15 OUT OUT1 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.35
XM6_16 OUT OUT1 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.35
XM6_17 OUT OUT1 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.35
XM6_18 OUT OUT1 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.35
XM6_19 OUT OUT1 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.35
XM6_20 OUT OUT1 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.35
XMB6 VCP VCP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=2
XMSU1 SU VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8
XMD_1_left_1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.35
XMD_1_right_1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=2
.ends second_stage
