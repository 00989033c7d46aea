* vga, flat extraction in Magic's form, network and part of the op-amp
.subckt vga VIN VREF VOUT G0 G1 G2 G3 G4 C0 C1 C2 RESTORE VDD VSS
X0 VOUT__xres_label0xt0 INN__xres_label0xt1 VSS__xres_label0xt2 sky130_fd_pr__res_high_po_1p41 l=87
X1 VOUT__xres_label1xt0 INN__xres_label1xt1 VSS__xres_label1xt2 sky130_fd_pr__res_high_po_1p41 l=87
X2 VOUT__xres_label2xt0 INN__xres_label2xt1 VSS__xres_label2xt2 sky130_fd_pr__res_high_po_1p41 l=87
X3 VOUT__xres_label3xt0 INN__xres_label3xt1 VSS__xres_label3xt2 sky130_fd_pr__res_high_po_1p41 l=87
X4 N0__xres_label4xt0 INN__xres_label4xt1 VSS__xres_label4xt2 sky130_fd_pr__res_high_po_1p41 l=87
X5 N0__xres_label5xt0 INN__xres_label5xt1 VSS__xres_label5xt2 sky130_fd_pr__res_high_po_1p41 l=87
X6 N0__xres_label6xt0 INN__xres_label6xt1 VSS__xres_label6xt2 sky130_fd_pr__res_high_po_1p41 l=87
X7 N0__xres_label7xt0 INN__xres_label7xt1 VSS__xres_label7xt2 sky130_fd_pr__res_high_po_1p41 l=87
X8 N0__xres_label8xt0 INN__xres_label8xt1 VSS__xres_label8xt2 sky130_fd_pr__res_high_po_1p41 l=87
X9 N0__xres_label9xt0 INN__xres_label9xt1 VSS__xres_label9xt2 sky130_fd_pr__res_high_po_1p41 l=87
X10 N0__xres_label10xt0 INN__xres_label10xt1 VSS__xres_label10xt2 sky130_fd_pr__res_high_po_1p41 l=87
X11 N0__xres_label11xt0 INN__xres_label11xt1 VSS__xres_label11xt2 sky130_fd_pr__res_high_po_1p41 l=87
X12 N0__xres_label12xt0 INN__xres_label12xt1 VSS__xres_label12xt2 sky130_fd_pr__res_high_po_1p41 l=87
X13 N0__xres_label13xt0 INN__xres_label13xt1 VSS__xres_label13xt2 sky130_fd_pr__res_high_po_1p41 l=87
X14 N0__xres_label14xt0 INN__xres_label14xt1 VSS__xres_label14xt2 sky130_fd_pr__res_high_po_1p41 l=87
X15 B0__xres_label15xt0 INN__xres_label15xt1 VSS__xres_label15xt2 sky130_fd_pr__res_high_po_1p41 l=87
X16 B1__xres_label16xt0 INN__xres_label16xt1 VSS__xres_label16xt2 sky130_fd_pr__res_high_po_1p41 l=87
X17 B1__xres_label17xt0 INN__xres_label17xt1 VSS__xres_label17xt2 sky130_fd_pr__res_high_po_1p41 l=87
X18 B2__xres_label18xt0 INN__xres_label18xt1 VSS__xres_label18xt2 sky130_fd_pr__res_high_po_1p41 l=87
X19 B2__xres_label19xt0 INN__xres_label19xt1 VSS__xres_label19xt2 sky130_fd_pr__res_high_po_1p41 l=87
X20 B2__xres_label20xt0 INN__xres_label20xt1 VSS__xres_label20xt2 sky130_fd_pr__res_high_po_1p41 l=87
X21 B2__xres_label21xt0 INN__xres_label21xt1 VSS__xres_label21xt2 sky130_fd_pr__res_high_po_1p41 l=87
X22 B3__xres_label22xt0 INN__xres_label22xt1 VSS__xres_label22xt2 sky130_fd_pr__res_high_po_1p41 l=87
X23 B3__xres_label23xt0 INN__xres_label23xt1 VSS__xres_label23xt2 sky130_fd_pr__res_high_po_1p41 l=87
X24 B3__xres_label24xt0 INN__xres_label24xt1 VSS__xres_label24xt2 sky130_fd_pr__res_high_po_1p41 l=87
X25 B3__xres_label25xt0 INN__xres_label25xt1 VSS__xres_label25xt2 sky130_fd_pr__res_high_po_1p41 l=87
X26 B3__xres_label26xt0 INN__xres_label26xt1 VSS__xres_label26xt2 sky130_fd_pr__res_high_po_1p41 l=87
X27 B3__xres_label27xt0 INN__xres_label27xt1 VSS__xres_label27xt2 sky130_fd_pr__res_high_po_1p41 l=87
X28 B3__xres_label28xt0 INN__xres_label28xt1 VSS__xres_label28xt2 sky130_fd_pr__res_high_po_1p41 l=87
X29 B3__xres_label29xt0 INN__xres_label29xt1 VSS__xres_label29xt2 sky130_fd_pr__res_high_po_1p41 l=87
X30 B4__xres_label30xt0 INN__xres_label30xt1 VSS__xres_label30xt2 sky130_fd_pr__res_high_po_1p41 l=87
X31 B4__xres_label31xt0 INN__xres_label31xt1 VSS__xres_label31xt2 sky130_fd_pr__res_high_po_1p41 l=87
X32 B4__xres_label32xt0 INN__xres_label32xt1 VSS__xres_label32xt2 sky130_fd_pr__res_high_po_1p41 l=87
X33 B4__xres_label33xt0 INN__xres_label33xt1 VSS__xres_label33xt2 sky130_fd_pr__res_high_po_1p41 l=87
X34 B4__xres_label34xt0 INN__xres_label34xt1 VSS__xres_label34xt2 sky130_fd_pr__res_high_po_1p41 l=87
X35 B4__xres_label35xt0 INN__xres_label35xt1 VSS__xres_label35xt2 sky130_fd_pr__res_high_po_1p41 l=87
X36 B4__xres_label36xt0 INN__xres_label36xt1 VSS__xres_label36xt2 sky130_fd_pr__res_high_po_1p41 l=87
X37 B4__xres_label37xt0 INN__xres_label37xt1 VSS__xres_label37xt2 sky130_fd_pr__res_high_po_1p41 l=87
X38 B4__xres_label38xt0 INN__xres_label38xt1 VSS__xres_label38xt2 sky130_fd_pr__res_high_po_1p41 l=87
X39 B4__xres_label39xt0 INN__xres_label39xt1 VSS__xres_label39xt2 sky130_fd_pr__res_high_po_1p41 l=87
X40 B4__xres_label40xt0 INN__xres_label40xt1 VSS__xres_label40xt2 sky130_fd_pr__res_high_po_1p41 l=87
X41 B4__xres_label41xt0 INN__xres_label41xt1 VSS__xres_label41xt2 sky130_fd_pr__res_high_po_1p41 l=87
X42 B4__xres_label42xt0 INN__xres_label42xt1 VSS__xres_label42xt2 sky130_fd_pr__res_high_po_1p41 l=87
X43 B4__xres_label43xt0 INN__xres_label43xt1 VSS__xres_label43xt2 sky130_fd_pr__res_high_po_1p41 l=87
X44 B4__xres_label44xt0 INN__xres_label44xt1 VSS__xres_label44xt2 sky130_fd_pr__res_high_po_1p41 l=87
X45 B4__xres_label45xt0 INN__xres_label45xt1 VSS__xres_label45xt2 sky130_fd_pr__res_high_po_1p41 l=87
X46 VSS VSS VSS sky130_fd_pr__res_high_po_1p41 l=87
X47 VSS VSS VSS sky130_fd_pr__res_high_po_1p41 l=87
X48 VSS VSS VSS sky130_fd_pr__res_high_po_1p41 l=87
X49 VSS VSS VSS sky130_fd_pr__res_high_po_1p41 l=87
X50 N0__xsw_label0xt0 VSS VREF__xsw_label0xt0 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X51 N0__xsw_label0xt1 VSS VREF__xsw_label0xt1 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X52 N0__xsw_label1xt0 VSS VREF__xsw_label1xt0 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X53 N0__xsw_label1xt1 VSS VREF__xsw_label1xt1 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X54 N0__xsw_label2xt0 VSS VREF__xsw_label2xt0 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X55 N0__xsw_label2xt1 VSS VREF__xsw_label2xt1 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X56 N0__xsw_label3xt0 VSS VREF__xsw_label3xt0 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X57 N0__xsw_label3xt1 VSS VREF__xsw_label3xt1 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X58 N0__xsw_label4xt0 VSS VREF__xsw_label4xt0 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X59 N0__xsw_label4xt1 VSS VREF__xsw_label4xt1 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X60 N0__xsw_label5xt0 VSS VREF__xsw_label5xt0 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X61 N0__xsw_label5xt1 VSS VREF__xsw_label5xt1 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X62 N0__xsw_label6xt0 VSS VREF__xsw_label6xt0 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X63 N0__xsw_label6xt1 VSS VREF__xsw_label6xt1 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X64 N0__xsw_label7xt0 VSS VREF__xsw_label7xt0 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X65 N0__xsw_label7xt1 VSS VREF__xsw_label7xt1 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X66 N0__xsw_label8xt0 VSS VREF__xsw_label8xt0 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X67 N0__xsw_label8xt1 VSS VREF__xsw_label8xt1 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X68 N0__xsw_label9xt0 VSS VREF__xsw_label9xt0 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X69 N0__xsw_label9xt1 VSS VREF__xsw_label9xt1 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X70 N0__xsw_label10xt0 VSS VREF__xsw_label10xt0 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X71 N0__xsw_label10xt1 VSS VREF__xsw_label10xt1 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X72 B0__xsw_label11xt0 xsw_b0_gate VREF__xsw_label11xt0 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X73 B0__xsw_label11xt1 xsw_b0_gate VREF__xsw_label11xt1 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X74 B1__xsw_label12xt0 xsw_b1_gate VREF__xsw_label12xt0 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X75 B1__xsw_label12xt1 xsw_b1_gate VREF__xsw_label12xt1 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X76 B1__xsw_label13xt0 xsw_b1_gate VREF__xsw_label13xt0 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X77 B1__xsw_label13xt1 xsw_b1_gate VREF__xsw_label13xt1 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X78 B2__xsw_label14xt0 xsw_b2_gate VREF__xsw_label14xt0 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X79 B2__xsw_label14xt1 xsw_b2_gate VREF__xsw_label14xt1 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X80 B2__xsw_label15xt0 xsw_b2_gate VREF__xsw_label15xt0 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X81 B2__xsw_label15xt1 xsw_b2_gate VREF__xsw_label15xt1 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X82 B2__xsw_label16xt0 xsw_b2_gate VREF__xsw_label16xt0 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X83 B2__xsw_label16xt1 xsw_b2_gate VREF__xsw_label16xt1 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X84 B2__xsw_label17xt0 xsw_b2_gate VREF__xsw_label17xt0 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X85 B2__xsw_label17xt1 xsw_b2_gate VREF__xsw_label17xt1 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X86 B3__xsw_label18xt0 xsw_b3_gate VREF__xsw_label18xt0 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X87 B3__xsw_label18xt1 xsw_b3_gate VREF__xsw_label18xt1 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X88 B3__xsw_label19xt0 xsw_b3_gate VREF__xsw_label19xt0 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X89 B3__xsw_label19xt1 xsw_b3_gate VREF__xsw_label19xt1 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X90 B3__xsw_label20xt0 xsw_b3_gate VREF__xsw_label20xt0 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X91 B3__xsw_label20xt1 xsw_b3_gate VREF__xsw_label20xt1 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X92 B3__xsw_label21xt0 xsw_b3_gate VREF__xsw_label21xt0 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X93 B3__xsw_label21xt1 xsw_b3_gate VREF__xsw_label21xt1 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X94 B3__xsw_label22xt0 xsw_b3_gate VREF__xsw_label22xt0 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X95 B3__xsw_label22xt1 xsw_b3_gate VREF__xsw_label22xt1 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X96 B3__xsw_label23xt0 xsw_b3_gate VREF__xsw_label23xt0 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X97 B3__xsw_label23xt1 xsw_b3_gate VREF__xsw_label23xt1 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X98 B3__xsw_label24xt0 xsw_b3_gate VREF__xsw_label24xt0 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X99 B3__xsw_label24xt1 xsw_b3_gate VREF__xsw_label24xt1 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X100 B3__xsw_label25xt0 xsw_b3_gate VREF__xsw_label25xt0 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X101 B3__xsw_label25xt1 xsw_b3_gate VREF__xsw_label25xt1 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X102 B4__xsw_label26xt0 xsw_b4_gate VREF__xsw_label26xt0 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X103 B4__xsw_label26xt1 xsw_b4_gate VREF__xsw_label26xt1 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X104 B4__xsw_label27xt0 xsw_b4_gate VREF__xsw_label27xt0 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X105 B4__xsw_label27xt1 xsw_b4_gate VREF__xsw_label27xt1 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X106 B4__xsw_label28xt0 xsw_b4_gate VREF__xsw_label28xt0 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X107 B4__xsw_label28xt1 xsw_b4_gate VREF__xsw_label28xt1 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X108 B4__xsw_label29xt0 xsw_b4_gate VREF__xsw_label29xt0 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X109 B4__xsw_label29xt1 xsw_b4_gate VREF__xsw_label29xt1 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X110 B4__xsw_label30xt0 xsw_b4_gate VREF__xsw_label30xt0 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X111 B4__xsw_label30xt1 xsw_b4_gate VREF__xsw_label30xt1 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X112 B4__xsw_label31xt0 xsw_b4_gate VREF__xsw_label31xt0 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X113 B4__xsw_label31xt1 xsw_b4_gate VREF__xsw_label31xt1 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X114 B4__xsw_label32xt0 xsw_b4_gate VREF__xsw_label32xt0 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X115 B4__xsw_label32xt1 xsw_b4_gate VREF__xsw_label32xt1 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X116 B4__xsw_label33xt0 xsw_b4_gate VREF__xsw_label33xt0 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X117 B4__xsw_label33xt1 xsw_b4_gate VREF__xsw_label33xt1 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X118 B4__xsw_label34xt0 xsw_b4_gate VREF__xsw_label34xt0 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X119 B4__xsw_label34xt1 xsw_b4_gate VREF__xsw_label34xt1 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X120 B4__xsw_label35xt0 xsw_b4_gate VREF__xsw_label35xt0 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X121 B4__xsw_label35xt1 xsw_b4_gate VREF__xsw_label35xt1 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X122 B4__xsw_label36xt0 xsw_b4_gate VREF__xsw_label36xt0 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X123 B4__xsw_label36xt1 xsw_b4_gate VREF__xsw_label36xt1 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X124 B4__xsw_label37xt0 xsw_b4_gate VREF__xsw_label37xt0 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X125 B4__xsw_label37xt1 xsw_b4_gate VREF__xsw_label37xt1 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X126 B4__xsw_label38xt0 xsw_b4_gate VREF__xsw_label38xt0 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X127 B4__xsw_label38xt1 xsw_b4_gate VREF__xsw_label38xt1 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X128 B4__xsw_label39xt0 xsw_b4_gate VREF__xsw_label39xt0 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X129 B4__xsw_label39xt1 xsw_b4_gate VREF__xsw_label39xt1 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X130 B4__xsw_label40xt0 xsw_b4_gate VREF__xsw_label40xt0 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X131 B4__xsw_label40xt1 xsw_b4_gate VREF__xsw_label40xt1 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X132 B4__xsw_label41xt0 xsw_b4_gate VREF__xsw_label41xt0 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X133 B4__xsw_label41xt1 xsw_b4_gate VREF__xsw_label41xt1 VDD sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X134 xsw_b0_gate G0 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X135 xsw_b0_gate G0 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X136 xsw_b1_gate G1 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X137 xsw_b1_gate G1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X138 xsw_b2_gate G2 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X139 xsw_b2_gate G2 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X140 xsw_b3_gate G3 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X141 xsw_b3_gate G3 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X142 xsw_b4_gate G4 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X143 xsw_b4_gate G4 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X144 xop_tail__a_1599_9849t45 INN__xop_label3xt30 xop_fa__a_1857_11345t37 VSS sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=1
X145 xop_tail__a_1599_9849t64 VIN__xop_label6xt4 xop_fb__a_1857_9849t73 VSS sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=1
X146 xop_in__a_11704_21866t0 xop_vcp__a_6809_2736t34 xop_fa__a_1857_11345t20 VDD sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.5
X147 VSS__xop_label4xt169 xop_rbs VSS__xop_label4xt168 sky130_fd_pr__res_high_po_1p41 l=30
X148 xop_z__a_16666_1194t31 xop_out1__a_11704_19590t21 VSS__xop_label4xt249 sky130_fd_pr__res_high_po_1p41 l=1
X149 VSS__xop_label4xt177 VSS__xop_label4xt178 VSS__xop_label4xt176 sky130_fd_pr__res_high_po_1p41 l=1
X150 xop_cap1__a_20351_1915t10 VOUT__xop_label7xt52 sky130_fd_pr__cap_mim_m3_1 l=13 w=13
X151 INN VOUT sky130_fd_pr__cap_mim_m3_1 l=16 w=16
Rw0 VOUT VOUT__xres_label0xt0 12.5
Rw1 INN INN__xres_label0xt1 12.5
Rw2 VSS VSS__xres_label0xt2 12.5
Rw3 VOUT VOUT__xres_label1xt0 12.5
Rw4 INN INN__xres_label1xt1 12.5
Rw5 VSS VSS__xres_label1xt2 12.5
Rw6 VOUT VOUT__xres_label2xt0 12.5
Rw7 INN INN__xres_label2xt1 12.5
Rw8 VSS VSS__xres_label2xt2 12.5
Rw9 VOUT VOUT__xres_label3xt0 12.5
Rw10 INN INN__xres_label3xt1 12.5
Rw11 VSS VSS__xres_label3xt2 12.5
Rw12 N0 N0__xres_label4xt0 12.5
Rw13 INN INN__xres_label4xt1 12.5
Rw14 VSS VSS__xres_label4xt2 12.5
Rw15 N0 N0__xres_label5xt0 12.5
Rw16 INN INN__xres_label5xt1 12.5
Rw17 VSS VSS__xres_label5xt2 12.5
Rw18 N0 N0__xres_label6xt0 12.5
Rw19 INN INN__xres_label6xt1 12.5
Rw20 VSS VSS__xres_label6xt2 12.5
Rw21 N0 N0__xres_label7xt0 12.5
Rw22 INN INN__xres_label7xt1 12.5
Rw23 VSS VSS__xres_label7xt2 12.5
Rw24 N0 N0__xres_label8xt0 12.5
Rw25 INN INN__xres_label8xt1 12.5
Rw26 VSS VSS__xres_label8xt2 12.5
Rw27 N0 N0__xres_label9xt0 12.5
Rw28 INN INN__xres_label9xt1 12.5
Rw29 VSS VSS__xres_label9xt2 12.5
Rw30 N0 N0__xres_label10xt0 12.5
Rw31 INN INN__xres_label10xt1 12.5
Rw32 VSS VSS__xres_label10xt2 12.5
Rw33 N0 N0__xres_label11xt0 12.5
Rw34 INN INN__xres_label11xt1 12.5
Rw35 VSS VSS__xres_label11xt2 12.5
Rw36 N0 N0__xres_label12xt0 12.5
Rw37 INN INN__xres_label12xt1 12.5
Rw38 VSS VSS__xres_label12xt2 12.5
Rw39 N0 N0__xres_label13xt0 12.5
Rw40 INN INN__xres_label13xt1 12.5
Rw41 VSS VSS__xres_label13xt2 12.5
Rw42 N0 N0__xres_label14xt0 12.5
Rw43 INN INN__xres_label14xt1 12.5
Rw44 VSS VSS__xres_label14xt2 12.5
Rw45 B0 B0__xres_label15xt0 12.5
Rw46 INN INN__xres_label15xt1 12.5
Rw47 VSS VSS__xres_label15xt2 12.5
Rw48 B1 B1__xres_label16xt0 12.5
Rw49 INN INN__xres_label16xt1 12.5
Rw50 VSS VSS__xres_label16xt2 12.5
Rw51 B1 B1__xres_label17xt0 12.5
Rw52 INN INN__xres_label17xt1 12.5
Rw53 VSS VSS__xres_label17xt2 12.5
Rw54 B2 B2__xres_label18xt0 12.5
Rw55 INN INN__xres_label18xt1 12.5
Rw56 VSS VSS__xres_label18xt2 12.5
Rw57 B2 B2__xres_label19xt0 12.5
Rw58 INN INN__xres_label19xt1 12.5
Rw59 VSS VSS__xres_label19xt2 12.5
Rw60 B2 B2__xres_label20xt0 12.5
Rw61 INN INN__xres_label20xt1 12.5
Rw62 VSS VSS__xres_label20xt2 12.5
Rw63 B2 B2__xres_label21xt0 12.5
Rw64 INN INN__xres_label21xt1 12.5
Rw65 VSS VSS__xres_label21xt2 12.5
Rw66 B3 B3__xres_label22xt0 12.5
Rw67 INN INN__xres_label22xt1 12.5
Rw68 VSS VSS__xres_label22xt2 12.5
Rw69 B3 B3__xres_label23xt0 12.5
Rw70 INN INN__xres_label23xt1 12.5
Rw71 VSS VSS__xres_label23xt2 12.5
Rw72 B3 B3__xres_label24xt0 12.5
Rw73 INN INN__xres_label24xt1 12.5
Rw74 VSS VSS__xres_label24xt2 12.5
Rw75 B3 B3__xres_label25xt0 12.5
Rw76 INN INN__xres_label25xt1 12.5
Rw77 VSS VSS__xres_label25xt2 12.5
Rw78 B3 B3__xres_label26xt0 12.5
Rw79 INN INN__xres_label26xt1 12.5
Rw80 VSS VSS__xres_label26xt2 12.5
Rw81 B3 B3__xres_label27xt0 12.5
Rw82 INN INN__xres_label27xt1 12.5
Rw83 VSS VSS__xres_label27xt2 12.5
Rw84 B3 B3__xres_label28xt0 12.5
Rw85 INN INN__xres_label28xt1 12.5
Rw86 VSS VSS__xres_label28xt2 12.5
Rw87 B3 B3__xres_label29xt0 12.5
Rw88 INN INN__xres_label29xt1 12.5
Rw89 VSS VSS__xres_label29xt2 12.5
Rw90 B4 B4__xres_label30xt0 12.5
Rw91 INN INN__xres_label30xt1 12.5
Rw92 VSS VSS__xres_label30xt2 12.5
Rw93 B4 B4__xres_label31xt0 12.5
Rw94 INN INN__xres_label31xt1 12.5
Rw95 VSS VSS__xres_label31xt2 12.5
Rw96 B4 B4__xres_label32xt0 12.5
Rw97 INN INN__xres_label32xt1 12.5
Rw98 VSS VSS__xres_label32xt2 12.5
Rw99 B4 B4__xres_label33xt0 12.5
Rw100 INN INN__xres_label33xt1 12.5
Rw101 VSS VSS__xres_label33xt2 12.5
Rw102 B4 B4__xres_label34xt0 12.5
Rw103 INN INN__xres_label34xt1 12.5
Rw104 VSS VSS__xres_label34xt2 12.5
Rw105 B4 B4__xres_label35xt0 12.5
Rw106 INN INN__xres_label35xt1 12.5
Rw107 VSS VSS__xres_label35xt2 12.5
Rw108 B4 B4__xres_label36xt0 12.5
Rw109 INN INN__xres_label36xt1 12.5
Rw110 VSS VSS__xres_label36xt2 12.5
Rw111 B4 B4__xres_label37xt0 12.5
Rw112 INN INN__xres_label37xt1 12.5
Rw113 VSS VSS__xres_label37xt2 12.5
Rw114 B4 B4__xres_label38xt0 12.5
Rw115 INN INN__xres_label38xt1 12.5
Rw116 VSS VSS__xres_label38xt2 12.5
Rw117 B4 B4__xres_label39xt0 12.5
Rw118 INN INN__xres_label39xt1 12.5
Rw119 VSS VSS__xres_label39xt2 12.5
Rw120 B4 B4__xres_label40xt0 12.5
Rw121 INN INN__xres_label40xt1 12.5
Rw122 VSS VSS__xres_label40xt2 12.5
Rw123 B4 B4__xres_label41xt0 12.5
Rw124 INN INN__xres_label41xt1 12.5
Rw125 VSS VSS__xres_label41xt2 12.5
Rw126 B4 B4__xres_label42xt0 12.5
Rw127 INN INN__xres_label42xt1 12.5
Rw128 VSS VSS__xres_label42xt2 12.5
Rw129 B4 B4__xres_label43xt0 12.5
Rw130 INN INN__xres_label43xt1 12.5
Rw131 VSS VSS__xres_label43xt2 12.5
Rw132 B4 B4__xres_label44xt0 12.5
Rw133 INN INN__xres_label44xt1 12.5
Rw134 VSS VSS__xres_label44xt2 12.5
Rw135 B4 B4__xres_label45xt0 12.5
Rw136 INN INN__xres_label45xt1 12.5
Rw137 VSS VSS__xres_label45xt2 12.5
Rw138 N0 N0__xsw_label0xt0 12.5
Rw139 VREF VREF__xsw_label0xt0 12.5
Rw140 N0 N0__xsw_label0xt1 12.5
Rw141 VREF VREF__xsw_label0xt1 12.5
Rw142 N0 N0__xsw_label1xt0 12.5
Rw143 VREF VREF__xsw_label1xt0 12.5
Rw144 N0 N0__xsw_label1xt1 12.5
Rw145 VREF VREF__xsw_label1xt1 12.5
Rw146 N0 N0__xsw_label2xt0 12.5
Rw147 VREF VREF__xsw_label2xt0 12.5
Rw148 N0 N0__xsw_label2xt1 12.5
Rw149 VREF VREF__xsw_label2xt1 12.5
Rw150 N0 N0__xsw_label3xt0 12.5
Rw151 VREF VREF__xsw_label3xt0 12.5
Rw152 N0 N0__xsw_label3xt1 12.5
Rw153 VREF VREF__xsw_label3xt1 12.5
Rw154 N0 N0__xsw_label4xt0 12.5
Rw155 VREF VREF__xsw_label4xt0 12.5
Rw156 N0 N0__xsw_label4xt1 12.5
Rw157 VREF VREF__xsw_label4xt1 12.5
Rw158 N0 N0__xsw_label5xt0 12.5
Rw159 VREF VREF__xsw_label5xt0 12.5
Rw160 N0 N0__xsw_label5xt1 12.5
Rw161 VREF VREF__xsw_label5xt1 12.5
Rw162 N0 N0__xsw_label6xt0 12.5
Rw163 VREF VREF__xsw_label6xt0 12.5
Rw164 N0 N0__xsw_label6xt1 12.5
Rw165 VREF VREF__xsw_label6xt1 12.5
Rw166 N0 N0__xsw_label7xt0 12.5
Rw167 VREF VREF__xsw_label7xt0 12.5
Rw168 N0 N0__xsw_label7xt1 12.5
Rw169 VREF VREF__xsw_label7xt1 12.5
Rw170 N0 N0__xsw_label8xt0 12.5
Rw171 VREF VREF__xsw_label8xt0 12.5
Rw172 N0 N0__xsw_label8xt1 12.5
Rw173 VREF VREF__xsw_label8xt1 12.5
Rw174 N0 N0__xsw_label9xt0 12.5
Rw175 VREF VREF__xsw_label9xt0 12.5
Rw176 N0 N0__xsw_label9xt1 12.5
Rw177 VREF VREF__xsw_label9xt1 12.5
Rw178 N0 N0__xsw_label10xt0 12.5
Rw179 VREF VREF__xsw_label10xt0 12.5
Rw180 N0 N0__xsw_label10xt1 12.5
Rw181 VREF VREF__xsw_label10xt1 12.5
Rw182 B0 B0__xsw_label11xt0 12.5
Rw183 VREF VREF__xsw_label11xt0 12.5
Rw184 B0 B0__xsw_label11xt1 12.5
Rw185 VREF VREF__xsw_label11xt1 12.5
Rw186 B1 B1__xsw_label12xt0 12.5
Rw187 VREF VREF__xsw_label12xt0 12.5
Rw188 B1 B1__xsw_label12xt1 12.5
Rw189 VREF VREF__xsw_label12xt1 12.5
Rw190 B1 B1__xsw_label13xt0 12.5
Rw191 VREF VREF__xsw_label13xt0 12.5
Rw192 B1 B1__xsw_label13xt1 12.5
Rw193 VREF VREF__xsw_label13xt1 12.5
Rw194 B2 B2__xsw_label14xt0 12.5
Rw195 VREF VREF__xsw_label14xt0 12.5
Rw196 B2 B2__xsw_label14xt1 12.5
Rw197 VREF VREF__xsw_label14xt1 12.5
Rw198 B2 B2__xsw_label15xt0 12.5
Rw199 VREF VREF__xsw_label15xt0 12.5
Rw200 B2 B2__xsw_label15xt1 12.5
Rw201 VREF VREF__xsw_label15xt1 12.5
Rw202 B2 B2__xsw_label16xt0 12.5
Rw203 VREF VREF__xsw_label16xt0 12.5
Rw204 B2 B2__xsw_label16xt1 12.5
Rw205 VREF VREF__xsw_label16xt1 12.5
Rw206 B2 B2__xsw_label17xt0 12.5
Rw207 VREF VREF__xsw_label17xt0 12.5
Rw208 B2 B2__xsw_label17xt1 12.5
Rw209 VREF VREF__xsw_label17xt1 12.5
Rw210 B3 B3__xsw_label18xt0 12.5
Rw211 VREF VREF__xsw_label18xt0 12.5
Rw212 B3 B3__xsw_label18xt1 12.5
Rw213 VREF VREF__xsw_label18xt1 12.5
Rw214 B3 B3__xsw_label19xt0 12.5
Rw215 VREF VREF__xsw_label19xt0 12.5
Rw216 B3 B3__xsw_label19xt1 12.5
Rw217 VREF VREF__xsw_label19xt1 12.5
Rw218 B3 B3__xsw_label20xt0 12.5
Rw219 VREF VREF__xsw_label20xt0 12.5
Rw220 B3 B3__xsw_label20xt1 12.5
Rw221 VREF VREF__xsw_label20xt1 12.5
Rw222 B3 B3__xsw_label21xt0 12.5
Rw223 VREF VREF__xsw_label21xt0 12.5
Rw224 B3 B3__xsw_label21xt1 12.5
Rw225 VREF VREF__xsw_label21xt1 12.5
Rw226 B3 B3__xsw_label22xt0 12.5
Rw227 VREF VREF__xsw_label22xt0 12.5
Rw228 B3 B3__xsw_label22xt1 12.5
Rw229 VREF VREF__xsw_label22xt1 12.5
Rw230 B3 B3__xsw_label23xt0 12.5
Rw231 VREF VREF__xsw_label23xt0 12.5
Rw232 B3 B3__xsw_label23xt1 12.5
Rw233 VREF VREF__xsw_label23xt1 12.5
Rw234 B3 B3__xsw_label24xt0 12.5
Rw235 VREF VREF__xsw_label24xt0 12.5
Rw236 B3 B3__xsw_label24xt1 12.5
Rw237 VREF VREF__xsw_label24xt1 12.5
Rw238 B3 B3__xsw_label25xt0 12.5
Rw239 VREF VREF__xsw_label25xt0 12.5
Rw240 B3 B3__xsw_label25xt1 12.5
Rw241 VREF VREF__xsw_label25xt1 12.5
Rw242 B4 B4__xsw_label26xt0 12.5
Rw243 VREF VREF__xsw_label26xt0 12.5
Rw244 B4 B4__xsw_label26xt1 12.5
Rw245 VREF VREF__xsw_label26xt1 12.5
Rw246 B4 B4__xsw_label27xt0 12.5
Rw247 VREF VREF__xsw_label27xt0 12.5
Rw248 B4 B4__xsw_label27xt1 12.5
Rw249 VREF VREF__xsw_label27xt1 12.5
Rw250 B4 B4__xsw_label28xt0 12.5
Rw251 VREF VREF__xsw_label28xt0 12.5
Rw252 B4 B4__xsw_label28xt1 12.5
Rw253 VREF VREF__xsw_label28xt1 12.5
Rw254 B4 B4__xsw_label29xt0 12.5
Rw255 VREF VREF__xsw_label29xt0 12.5
Rw256 B4 B4__xsw_label29xt1 12.5
Rw257 VREF VREF__xsw_label29xt1 12.5
Rw258 B4 B4__xsw_label30xt0 12.5
Rw259 VREF VREF__xsw_label30xt0 12.5
Rw260 B4 B4__xsw_label30xt1 12.5
Rw261 VREF VREF__xsw_label30xt1 12.5
Rw262 B4 B4__xsw_label31xt0 12.5
Rw263 VREF VREF__xsw_label31xt0 12.5
Rw264 B4 B4__xsw_label31xt1 12.5
Rw265 VREF VREF__xsw_label31xt1 12.5
Rw266 B4 B4__xsw_label32xt0 12.5
Rw267 VREF VREF__xsw_label32xt0 12.5
Rw268 B4 B4__xsw_label32xt1 12.5
Rw269 VREF VREF__xsw_label32xt1 12.5
Rw270 B4 B4__xsw_label33xt0 12.5
Rw271 VREF VREF__xsw_label33xt0 12.5
Rw272 B4 B4__xsw_label33xt1 12.5
Rw273 VREF VREF__xsw_label33xt1 12.5
Rw274 B4 B4__xsw_label34xt0 12.5
Rw275 VREF VREF__xsw_label34xt0 12.5
Rw276 B4 B4__xsw_label34xt1 12.5
Rw277 VREF VREF__xsw_label34xt1 12.5
Rw278 B4 B4__xsw_label35xt0 12.5
Rw279 VREF VREF__xsw_label35xt0 12.5
Rw280 B4 B4__xsw_label35xt1 12.5
Rw281 VREF VREF__xsw_label35xt1 12.5
Rw282 B4 B4__xsw_label36xt0 12.5
Rw283 VREF VREF__xsw_label36xt0 12.5
Rw284 B4 B4__xsw_label36xt1 12.5
Rw285 VREF VREF__xsw_label36xt1 12.5
Rw286 B4 B4__xsw_label37xt0 12.5
Rw287 VREF VREF__xsw_label37xt0 12.5
Rw288 B4 B4__xsw_label37xt1 12.5
Rw289 VREF VREF__xsw_label37xt1 12.5
Rw290 B4 B4__xsw_label38xt0 12.5
Rw291 VREF VREF__xsw_label38xt0 12.5
Rw292 B4 B4__xsw_label38xt1 12.5
Rw293 VREF VREF__xsw_label38xt1 12.5
Rw294 B4 B4__xsw_label39xt0 12.5
Rw295 VREF VREF__xsw_label39xt0 12.5
Rw296 B4 B4__xsw_label39xt1 12.5
Rw297 VREF VREF__xsw_label39xt1 12.5
Rw298 B4 B4__xsw_label40xt0 12.5
Rw299 VREF VREF__xsw_label40xt0 12.5
Rw300 B4 B4__xsw_label40xt1 12.5
Rw301 VREF VREF__xsw_label40xt1 12.5
Rw302 B4 B4__xsw_label41xt0 12.5
Rw303 VREF VREF__xsw_label41xt0 12.5
Rw304 B4 B4__xsw_label41xt1 12.5
Rw305 VREF VREF__xsw_label41xt1 12.5
Rw306 xop_tail xop_tail__a_1599_9849t45 12.5
Rw307 INN INN__xop_label3xt30 12.5
Rw308 xop_fa xop_fa__a_1857_11345t37 12.5
Rw309 xop_tail xop_tail__a_1599_9849t64 12.5
Rw310 VIN VIN__xop_label6xt4 12.5
Rw311 xop_fb xop_fb__a_1857_9849t73 12.5
Rw312 xop_in xop_in__a_11704_21866t0 12.5
Rw313 xop_vcp xop_vcp__a_6809_2736t34 12.5
Rw314 xop_fa xop_fa__a_1857_11345t20 12.5
Rw315 VSS VSS__xop_label4xt169 12.5
Rw316 VSS VSS__xop_label4xt168 12.5
Rw317 xop_z xop_z__a_16666_1194t31 12.5
Rw318 xop_out1 xop_out1__a_11704_19590t21 12.5
Rw319 VSS VSS__xop_label4xt249 12.5
Rw320 VSS VSS__xop_label4xt177 12.5
Rw321 VSS VSS__xop_label4xt178 12.5
Rw322 VSS VSS__xop_label4xt176 12.5
Rw323 xop_cap1 xop_cap1__a_20351_1915t10 12.5
Rw324 VOUT VOUT__xop_label7xt52 12.5
Rw325 sky130_fd_pr sky130_fd_pr__cap_mim_m3_1 12.5
Cw0 INN VOUT 1.2e-15
Cw1 B0 B1 5.92768e-15
.ends vga
