* pmos_bank: written by kulver_gain.cells from its parameters, not from the layout
.subckt pmos_bank VBP VBN VCN FA FB VKG VDD
XMB3 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2
XMB4 VBN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2
XMB7 VCN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2
XMGP VKG VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2
XMP1_1 FA VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2
XMP1_2 FA VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2
XMP1_3 FA VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2
XMP1_4 FA VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2
XMP1_5 FA VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2
XMP1_6 FA VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2
XMP1_7 FA VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2
XMP1_8 FA VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2
XMP1_9 FA VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2
XMP1_10 FA VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2
XMP1_11 FA VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2
XMP1_12 FA VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2
XMP1_13 FA VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2
XMP1_14 FA VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2
XMP1_15 FA VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2
XMP1_16 FA VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2
XMP1_17 FA VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2
XMP1_18 FA VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2
XMP1_19 FA VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2
XMP1_20 FA VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2
XMP1_21 FA VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2
XMP1_22 FA VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2
XMP1_23 FA VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2
XMP1_24 FA VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2
XMP1_25 FA VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2
XMP1_26 FA VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2
XMP2_1 FB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2
XMP2_2 FB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2
XMP2_3 FB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2
XMP2_4 FB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2
XMP2_5 FB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2
XMP2_6 FB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2
XMP2_7 FB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2
XMP2_8 FB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2
XMP2_9 FB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2
XMP2_10 FB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2
XMP2_11 FB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2
XMP2_12 FB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2
XMP2_13 FB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2
XMP2_14 FB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2
XMP2_15 FB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2
XMP2_16 FB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2
XMP2_17 FB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2
XMP2_18 FB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2
XMP2_19 FB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2
XMP2_20 FB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2
XMP2_21 FB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2
XMP2_22 FB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2
XMP2_23 FB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2
XMP2_24 FB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2
XMP2_25 FB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2
XMP2_26 FB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2
XMD_1_left_1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2
XMD_1_right_1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2
XMD_2_left_1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2
XMD_2_right_1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2
XMD_3_left_1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2
XMD_3_right_1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2
XMD_4_left_1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2
XMD_4_right_1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2
.ends pmos_bank
