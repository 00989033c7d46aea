* gain_switches: written by kulver_gain.cells from its parameters, not from the layout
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
