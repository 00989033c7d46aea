* vga: written by kulver_gain.cells from its parameters, not from the layout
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

.subckt comp_switches CAPF CAP0 CAP1 CAP2 OUT1 C0 C1 C2 VDD VSS
XMP_CF_1_1 CAPF VSS OUT1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
XMN_CF_1_1 CAPF VDD OUT1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XMP_CF_2_1 CAPF VSS OUT1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
XMN_CF_2_1 CAPF VDD OUT1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XMP_CF_3_1 CAPF VSS OUT1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
XMN_CF_3_1 CAPF VDD OUT1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XMP_K0_driver_1 K0_gate_p C0 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XMN_K0_driver_1 K0_gate_p C0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMP_K0_driver_2 K0_gate_n K0_gate_p VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XMN_K0_driver_2 K0_gate_n K0_gate_p VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMP_K0_1_1 CAP0 K0_gate_p OUT1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
XMN_K0_1_1 CAP0 K0_gate_n OUT1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XMP_K0_2_1 CAP0 K0_gate_p OUT1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
XMN_K0_2_1 CAP0 K0_gate_n OUT1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XMP_K1_driver_1 K1_gate_p C1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XMN_K1_driver_1 K1_gate_p C1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMP_K1_driver_2 K1_gate_n K1_gate_p VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XMN_K1_driver_2 K1_gate_n K1_gate_p VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMP_K1_1_1 CAP1 K1_gate_p OUT1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
XMN_K1_1_1 CAP1 K1_gate_n OUT1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XMP_K1_2_1 CAP1 K1_gate_p OUT1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
XMN_K1_2_1 CAP1 K1_gate_n OUT1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XMP_K1_3_1 CAP1 K1_gate_p OUT1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
XMN_K1_3_1 CAP1 K1_gate_n OUT1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XMP_K1_4_1 CAP1 K1_gate_p OUT1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
XMN_K1_4_1 CAP1 K1_gate_n OUT1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XMP_K2_driver_1 K2_gate_p C2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XMN_K2_driver_1 K2_gate_p C2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMP_K2_driver_2 K2_gate_n K2_gate_p VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XMN_K2_driver_2 K2_gate_n K2_gate_p VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMP_K2_1_1 CAP2 K2_gate_p OUT1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
XMN_K2_1_1 CAP2 K2_gate_n OUT1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XMP_K2_2_1 CAP2 K2_gate_p OUT1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
XMN_K2_2_1 CAP2 K2_gate_n OUT1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XMP_K2_3_1 CAP2 K2_gate_p OUT1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
XMN_K2_3_1 CAP2 K2_gate_n OUT1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XMP_K2_4_1 CAP2 K2_gate_p OUT1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
XMN_K2_4_1 CAP2 K2_gate_n OUT1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XMP_K2_5_1 CAP2 K2_gate_p OUT1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
XMN_K2_5_1 CAP2 K2_gate_n OUT1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XMP_K2_6_1 CAP2 K2_gate_p OUT1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
XMN_K2_6_1 CAP2 K2_gate_n OUT1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XMP_K2_7_1 CAP2 K2_gate_p OUT1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
XMN_K2_7_1 CAP2 K2_gate_n OUT1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XMP_K2_8_1 CAP2 K2_gate_p OUT1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
XMN_K2_8_1 CAP2 K2_gate_n OUT1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
.ends comp_switches

.subckt comp_caps VOUT CAPF CAP0 CAP1 CAP2 VSS
XC_CF_1 CAPF VOUT sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
XC_CF_2 CAPF VOUT sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
XC_CF_3 CAPF VOUT sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
XC_K0_1 CAP0 VOUT sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
XC_K0_2 CAP0 VOUT sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
XC_K1_1 CAP1 VOUT sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
XC_K1_2 CAP1 VOUT sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
XC_K1_3 CAP1 VOUT sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
XC_K1_4 CAP1 VOUT sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
XC_K2_1 CAP2 VOUT sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
XC_K2_2 CAP2 VOUT sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
XC_K2_3 CAP2 VOUT sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
XC_K2_4 CAP2 VOUT sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
XC_K2_5 CAP2 VOUT sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
XC_K2_6 CAP2 VOUT sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
XC_K2_7 CAP2 VOUT sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
XC_K2_8 CAP2 VOUT sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
XC_dummy_1 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
XC_dummy_2 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
XC_dummy_3 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
XC_dummy_4 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
XC_dummy_5 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
XC_dummy_6 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
XC_dummy_7 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
XC_dummy_8 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
XC_dummy_9 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
XC_dummy_10 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
XC_dummy_11 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
XC_dummy_12 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
XC_dummy_13 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
XC_dummy_14 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
XC_dummy_15 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
XC_dummy_16 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
XC_dummy_17 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
XC_dummy_18 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
XC_dummy_19 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
XC_dummy_20 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
XC_dummy_21 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
XC_dummy_22 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
XC_dummy_23 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
XC_dummy_24 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
XC_dummy_25 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
.ends comp_caps

.subckt sink_cap OUT1 G7
XC_CB_1 G7 OUT1 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
.ends sink_cap

.subckt opamp INP INN AUXP AUXN OUT C0 C1 C2 VDD VSS
XPAIR FB FA INP INN TAIL VSS input_pair
XAUX FB FA AUXP AUXN TAUX VSS aux_pair
XMIR IN OUT1 VCN VSS fold_mirror
XSW CAPF CAP0 CAP1 CAP2 Z C0 C1 C2 VDD VSS comp_switches
XCAPS OUT CAPF CAP0 CAP1 CAP2 VSS comp_caps
XCB OUT1 G7 sink_cap
XMB1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XMB2_1 VBP VBN RBS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XMB2_2 VBP VBN RBS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XMB2_3 VBP VBN RBS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XMB2_4 VBP VBN RBS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XRB RBS VSS VSS sky130_fd_pr__res_high_po_1p41 l=30
XMB3 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2
XMB4 VBN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2
XMB5 VCP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XMB6 VCP VCP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=2
XMB7 VCN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2
XMB8 VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XMSU1 SU VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8
XMSU2_1 SU VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XMSU2_2 SU VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XMSU3 VBP SU VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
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
XMGP VKG VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2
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
XMGC VBG VKG G7 VSS sky130_fd_pr__nfet_01v8 w=1 l=1
XRZ_1 OUT1 Z VSS sky130_fd_pr__res_high_po_1p41 l=1
XRZ_2 OUT1 Z VSS sky130_fd_pr__res_high_po_1p41 l=1
.ends opamp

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

.subckt gain_switches N0 B0 B1 B2 B3 B4 VREF G0 G1 G2 G3 G4 VDD VSS
XM_R0_1_1 N0 VSS VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XM_R0_1_2 N0 VSS VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XM_R0_2_1 N0 VSS VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XM_R0_2_2 N0 VSS VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XM_R0_3_1 N0 VSS VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XM_R0_3_2 N0 VSS VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XM_R0_4_1 N0 VSS VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XM_R0_4_2 N0 VSS VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XM_R0_5_1 N0 VSS VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XM_R0_5_2 N0 VSS VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XM_R0_6_1 N0 VSS VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XM_R0_6_2 N0 VSS VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XM_R0_7_1 N0 VSS VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XM_R0_7_2 N0 VSS VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XM_R0_8_1 N0 VSS VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XM_R0_8_2 N0 VSS VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XM_R0_9_1 N0 VSS VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XM_R0_9_2 N0 VSS VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XM_R0_10_1 N0 VSS VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XM_R0_10_2 N0 VSS VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XM_R0_11_1 N0 VSS VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XM_R0_11_2 N0 VSS VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XMP_B0_driver B0_gate G0 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XMN_B0_driver B0_gate G0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XM_B0_1_1 B0 B0_gate VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XM_B0_1_2 B0 B0_gate VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XMP_B1_driver B1_gate G1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XMN_B1_driver B1_gate G1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XM_B1_1_1 B1 B1_gate VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XM_B1_1_2 B1 B1_gate VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XM_B1_2_1 B1 B1_gate VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XM_B1_2_2 B1 B1_gate VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XMP_B2_driver B2_gate G2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XMN_B2_driver B2_gate G2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XM_B2_1_1 B2 B2_gate VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XM_B2_1_2 B2 B2_gate VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XM_B2_2_1 B2 B2_gate VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XM_B2_2_2 B2 B2_gate VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XM_B2_3_1 B2 B2_gate VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XM_B2_3_2 B2 B2_gate VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XM_B2_4_1 B2 B2_gate VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XM_B2_4_2 B2 B2_gate VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XMP_B3_driver B3_gate G3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XMN_B3_driver B3_gate G3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XM_B3_1_1 B3 B3_gate VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XM_B3_1_2 B3 B3_gate VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XM_B3_2_1 B3 B3_gate VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XM_B3_2_2 B3 B3_gate VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XM_B3_3_1 B3 B3_gate VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XM_B3_3_2 B3 B3_gate VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XM_B3_4_1 B3 B3_gate VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XM_B3_4_2 B3 B3_gate VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XM_B3_5_1 B3 B3_gate VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XM_B3_5_2 B3 B3_gate VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XM_B3_6_1 B3 B3_gate VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XM_B3_6_2 B3 B3_gate VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XM_B3_7_1 B3 B3_gate VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XM_B3_7_2 B3 B3_gate VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XM_B3_8_1 B3 B3_gate VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XM_B3_8_2 B3 B3_gate VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XMP_B4_driver B4_gate G4 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XMN_B4_driver B4_gate G4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XM_B4_1_1 B4 B4_gate VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XM_B4_1_2 B4 B4_gate VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XM_B4_2_1 B4 B4_gate VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XM_B4_2_2 B4 B4_gate VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XM_B4_3_1 B4 B4_gate VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XM_B4_3_2 B4 B4_gate VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XM_B4_4_1 B4 B4_gate VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XM_B4_4_2 B4 B4_gate VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XM_B4_5_1 B4 B4_gate VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XM_B4_5_2 B4 B4_gate VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XM_B4_6_1 B4 B4_gate VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XM_B4_6_2 B4 B4_gate VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XM_B4_7_1 B4 B4_gate VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XM_B4_7_2 B4 B4_gate VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XM_B4_8_1 B4 B4_gate VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XM_B4_8_2 B4 B4_gate VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XM_B4_9_1 B4 B4_gate VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XM_B4_9_2 B4 B4_gate VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XM_B4_10_1 B4 B4_gate VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XM_B4_10_2 B4 B4_gate VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XM_B4_11_1 B4 B4_gate VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XM_B4_11_2 B4 B4_gate VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XM_B4_12_1 B4 B4_gate VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XM_B4_12_2 B4 B4_gate VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XM_B4_13_1 B4 B4_gate VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XM_B4_13_2 B4 B4_gate VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XM_B4_14_1 B4 B4_gate VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XM_B4_14_2 B4 B4_gate VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XM_B4_15_1 B4 B4_gate VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XM_B4_15_2 B4 B4_gate VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XM_B4_16_1 B4 B4_gate VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XM_B4_16_2 B4 B4_gate VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
.ends gain_switches

.subckt vga VIN VREF VOUT G0 G1 G2 G3 G4 C0 C1 C2 RESTORE VDD VSS
Xop VIN INN VREF VREF VOUT C0 C1 C2 VDD VSS opamp
Xres INN VOUT N0 B0 B1 B2 B3 B4 VSS resistor_array
Xsw N0 B0 B1 B2 B3 B4 VREF G0 G1 G2 G3 G4 VDD VSS gain_switches
XCf INN VOUT sky130_fd_pr__cap_mim_m3_1 w=16 l=16
.ends vga
