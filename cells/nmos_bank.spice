* nmos_bank: written by kulver_gain.cells from its parameters, not from the layout
.subckt nmos_bank VBN VBP RBS VCP SU TAIL TAUX OUT G7 VKG VBG VSS
XMB1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XMB2_1 VBP VBN RBS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XMB2_2 VBP VBN RBS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XMB2_3 VBP VBN RBS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XMB2_4 VBP VBN RBS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XMB5 VCP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XMSU2_1 SU VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XMSU2_2 SU VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XMT_1 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XMT_2 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XMT_3 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XMT_4 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XMT_5 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XMT_6 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XMT_7 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XMT_8 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XMT_9 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XMT_10 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XMT_11 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XMT_12 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XMT_13 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XMT_14 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XMT_15 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XMT_16 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XMT_17 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XMT_18 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XMT_19 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XMT_20 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XMT_21 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XMT_22 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XMT_23 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XMT_24 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XMT_25 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XMT_26 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XMT_27 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XMT_28 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XMT_29 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XMT_30 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XMT_31 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XMT_32 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XMTA_1 TAUX VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XMTA_2 TAUX VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XMTA_3 TAUX VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM7_1 OUT G7 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM7_2 OUT G7 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM7_3 OUT G7 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM7_4 OUT G7 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM7_5 OUT G7 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM7_6 OUT G7 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM7_7 OUT G7 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM7_8 OUT G7 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM7_9 OUT G7 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM7_10 OUT G7 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM7_11 OUT G7 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM7_12 OUT G7 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM7_13 OUT G7 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM7_14 OUT G7 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM7_15 OUT G7 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM7_16 OUT G7 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM7_17 OUT G7 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM7_18 OUT G7 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM7_19 OUT G7 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM7_20 OUT G7 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM7_21 OUT G7 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM7_22 OUT G7 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM7_23 OUT G7 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM7_24 OUT G7 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM7_25 OUT G7 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM7_26 OUT G7 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM7_27 OUT G7 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM7_28 OUT G7 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM7_29 OUT G7 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM7_30 OUT G7 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM7_31 OUT G7 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM7_32 OUT G7 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM7_33 OUT G7 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM7_34 OUT G7 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM7_35 OUT G7 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM7_36 OUT G7 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM7_37 OUT G7 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM7_38 OUT G7 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM7_39 OUT G7 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM7_40 OUT G7 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XMGK_1 VKG VKG VBG VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XMGK_2 VKG VKG VBG VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XMGK_3 VKG VKG VBG VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XMGK_4 VKG VKG VBG VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XMGK_5 VKG VKG VBG VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XMGK_6 VKG VKG VBG VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XMGK_7 VKG VKG VBG VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XMGK_8 VKG VKG VBG VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XMGK_9 VKG VKG VBG VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XMGK_10 VKG VKG VBG VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XMGK_11 VKG VKG VBG VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XMGK_12 VKG VKG VBG VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XMGK_13 VKG VKG VBG VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XMGK_14 VKG VKG VBG VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XMGK_15 VKG VKG VBG VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XMGK_16 VKG VKG VBG VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XMGR VBG VBG VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XMD_1_left_1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XMD_1_right_1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XMD_2_left_1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XMD_2_right_1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XMD_3_left_1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XMD_3_right_1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
.ends nmos_bank
