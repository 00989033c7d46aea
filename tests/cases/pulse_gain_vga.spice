* pulse_gain_vga.spice: a gain of 2 at gain code 0 rising in steps to 5 at
* code 31, then the single RC stage of fake_vga.spice (tau = 7.2 ns with the
* 2 pF of the benches), under the ports and net names of the extracted vga.
.subckt vga VIN VREF VOUT G0 G1 G2 G3 G4 C0 C1 C2 RESTORE VDD VSS
Bamp AMP VSS V = v(VREF) + (2 + 3 * (v(G0) + 2 * v(G1) + 4 * v(G2) + 8 * v(G3)
+ + 16 * v(G4)) / (31 * v(VDD))) * (v(VIN) - v(VREF))
R1 AMP VOUT 1k
C1 VOUT VSS 5.2p
RG0 G0 VSS 100k
RG1 G1 VSS 100k
RG2 G2 VSS 100k
RG3 G3 VSS 100k
RG4 G4 VSS 100k
RC0 C0 VSS 100k
RC1 C1 VSS 100k
RC2 C2 VSS 100k
RR RESTORE VSS 100k
RREF VREF VSS 1meg
RDD VDD VSS 1meg
Rfa xop_fa VSS 1meg
Rfb xop_fb VSS 1meg
Rin xop_in VSS 1meg
Rout1 xop_out1 VSS 1meg
Rk0p xop_xsw_k0_gate_p VSS 1meg
Rk0n xop_xsw_k0_gate_n VSS 1meg
Rk1p xop_xsw_k1_gate_p VSS 1meg
Rk1n xop_xsw_k1_gate_n VSS 1meg
Rk2p xop_xsw_k2_gate_p VSS 1meg
Rk2n xop_xsw_k2_gate_n VSS 1meg
Rb0 xsw_b0_gate VSS 1meg
Rb1 xsw_b1_gate VSS 1meg
Rb2 xsw_b2_gate VSS 1meg
Rb3 xsw_b3_gate VSS 1meg
Rb4 xsw_b4_gate VSS 1meg
.ends
