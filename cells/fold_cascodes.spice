* fold_cascodes: written by kulver_gain.cells from its parameters, not from the layout
.subckt fold_cascodes IN OUT1 FA FB VCP VDD
XMP3_1 IN VCP FA VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMP3_2 IN VCP FA VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMP3_3 IN VCP FA VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMP3_4 IN VCP FA VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMP3_5 IN VCP FA VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMP3_6 IN VCP FA VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMP3_7 IN VCP FA VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMP3_8 IN VCP FA VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMP3_9 IN VCP FA VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMP3_10 IN VCP FA VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMP3_11 IN VCP FA VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMP3_12 IN VCP FA VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMP3_13 IN VCP FA VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMP3_14 IN VCP FA VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMP3_15 IN VCP FA VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMP3_16 IN VCP FA VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMP4_1 OUT1 VCP FB VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMP4_2 OUT1 VCP FB VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMP4_3 OUT1 VCP FB VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMP4_4 OUT1 VCP FB VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMP4_5 OUT1 VCP FB VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMP4_6 OUT1 VCP FB VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMP4_7 OUT1 VCP FB VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMP4_8 OUT1 VCP FB VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMP4_9 OUT1 VCP FB VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMP4_10 OUT1 VCP FB VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMP4_11 OUT1 VCP FB VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMP4_12 OUT1 VCP FB VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMP4_13 OUT1 VCP FB VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMP4_14 OUT1 VCP FB VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMP4_15 OUT1 VCP FB VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMP4_16 OUT1 VCP FB VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMSA_1 OUT1 FA VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.18
XMSA_2 OUT1 FA VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.18
XMSA_3 OUT1 FA VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.18
XMSB_1 IN FB VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMSB_2 IN FB VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMSB_3 IN FB VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMD_1_left_1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMD_1_right_1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMD_2_left_1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMD_2_right_1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMD_3_left_1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.18
XMD_3_right_1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5
.ends fold_cascodes
