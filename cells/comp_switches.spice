* comp_switches: written by kulver_gain.cells from its parameters, not from the layout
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
