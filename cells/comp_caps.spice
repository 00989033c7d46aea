* comp_caps: written by kulver_gain.cells from its parameters, not from the layout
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
