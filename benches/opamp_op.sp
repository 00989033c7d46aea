* opamp_op: drain-source margins of the op-amp signal path at the baseline
* ------------------------------------------------------------------------------
* opamp_op.sp     |VDS| - |VDSAT| of the signal path, schematic run
* ------------------------------------------------------------------------------
* Design bench for signoff sim --schematic only, because the extraction
* renumbers the devices that the probes name. One finger stands for each
* device. The op-amp runs in the VGA connection at gain code 0, first with
* VIN = VREF and then with VIN 0.267 V lower, which takes VOUT to the bottom
* of its 1.0 V swing.

.param vref = 1.2

Vdd   VDD  0 {vdd}
Vss   VSS  0 0
Vref  VREF_SOURCE 0 {vref}
Rref  VREF_SOURCE VREF 1
Vin   VIN  VREF 0

Xop   VIN INN VREF VREF VOUT C0 C1 C2 VDD VSS opamp
Xres  INN VOUT N0 B0 B1 B2 B3 B4 VSS resistor_array
Xsw   N0 B0 B1 B2 B3 B4 VREF G0 G1 G2 G3 G4 VDD VSS gain_switches
CL    VOUT 0 2p

VG0   G0 0 0
VG1   G1 0 0
VG2   G2 0 0
VG3   G3 0 0
VG4   G4 0 0
VC0   C0 0 0
VC1   C1 0 0
VC2   C2 0 0

.control
op
let out1 = v(xop.out1)
echo "out1_v = $&out1"

* bias: core current, cascode gates, start-up node and its pull-up current
let bias_ua = 1e6 * @m.xop.xmb1.msky130_fd_pr__nfet_01v8[id]
let pullup_ua = 1e6 * abs(@m.xop.xmsu1.msky130_fd_pr__pfet_01v8[id])
let vcp = v(xop.vcp)
let vcn = v(xop.vcn)
let su = v(xop.su)
echo "bias_ua = $&bias_ua"
echo "pullup_ua = $&pullup_ua"
echo "vcp_v = $&vcp"
echo "vcn_v = $&vcn"
echo "su_v = $&su"

* slew boosters at rest: gate drive and current of one finger of each
let vsg_msa = v(vdd) - v(xop.fa)
let vsg_msb = v(vdd) - v(xop.fb)
let msa_na = 1e9 * abs(@m.xop.xmsa_1.msky130_fd_pr__pfet_01v8[id])
let msb_na = 1e9 * abs(@m.xop.xmsb_1.msky130_fd_pr__pfet_01v8[id])
echo "vsg_msa_v = $&vsg_msa"
echo "vsg_msb_v = $&vsg_msb"
echo "msa_finger_na = $&msa_na"
echo "msb_finger_na = $&msb_na"

* G7 restorer at rest: G7 against VBG and VBN, the gate drive of MGC and its
* current, and the supply current of the whole cell
let g7 = v(xop.g7)
let vbg = v(xop.vbg)
let g7_vbg_mv = 1000 * (v(xop.g7) - v(xop.vbg))
let vbg_vbn_mv = 1000 * (v(xop.vbg) - v(xop.vbn))
let vgs_mgc = v(xop.vkg) - v(xop.g7)
let mgc_na = 1e9 * @m.xop.xmgc.msky130_fd_pr__nfet_01v8[id]
let idd = -1000 * i(vdd)
echo "g7_v = $&g7"
echo "vbg_v = $&vbg"
echo "g7_vbg_mv = $&g7_vbg_mv"
echo "vbg_vbn_mv = $&vbg_vbn_mv"
echo "vgs_mgc_v = $&vgs_mgc"
echo "mgc_na = $&mgc_na"
echo "idd_ma = $&idd"
let margin_pair_inp = abs(@m.xop.xpair.xm_a_1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xop.xpair.xm_a_1.msky130_fd_pr__nfet_01v8[vdsat])
let margin_pair_inn = abs(@m.xop.xpair.xm_b_1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xop.xpair.xm_b_1.msky130_fd_pr__nfet_01v8[vdsat])
let margin_tail = abs(@m.xop.xmt_1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xop.xmt_1.msky130_fd_pr__nfet_01v8[vdsat])
let margin_source_inn = abs(@m.xop.xmp1_1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xop.xmp1_1.msky130_fd_pr__pfet_01v8[vdsat])
let margin_source_inp = abs(@m.xop.xmp2_1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xop.xmp2_1.msky130_fd_pr__pfet_01v8[vdsat])
let margin_cascode_inn = abs(@m.xop.xmp3_1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xop.xmp3_1.msky130_fd_pr__pfet_01v8[vdsat])
let margin_cascode_inp = abs(@m.xop.xmp4_1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xop.xmp4_1.msky130_fd_pr__pfet_01v8[vdsat])
let margin_mirror_in = abs(@m.xop.xmir.xma_1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xop.xmir.xma_1.msky130_fd_pr__nfet_01v8[vdsat])
let margin_mirror_out = abs(@m.xop.xmir.xmb_1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xop.xmir.xmb_1.msky130_fd_pr__nfet_01v8[vdsat])
let margin_mirror_cascode_in = abs(@m.xop.xmir.xmca_1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xop.xmir.xmca_1.msky130_fd_pr__nfet_01v8[vdsat])
let margin_mirror_cascode_out = abs(@m.xop.xmir.xmcb_1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xop.xmir.xmcb_1.msky130_fd_pr__nfet_01v8[vdsat])
let margin_second = abs(@m.xop.xm6_1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xop.xm6_1.msky130_fd_pr__pfet_01v8[vdsat])
let margin_sink = abs(@m.xop.xm7_1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xop.xm7_1.msky130_fd_pr__nfet_01v8[vdsat])
let least = margin_pair_inp
if margin_pair_inn < least
  let least = margin_pair_inn
end
if margin_tail < least
  let least = margin_tail
end
if margin_source_inn < least
  let least = margin_source_inn
end
if margin_source_inp < least
  let least = margin_source_inp
end
if margin_cascode_inn < least
  let least = margin_cascode_inn
end
if margin_cascode_inp < least
  let least = margin_cascode_inp
end
if margin_mirror_in < least
  let least = margin_mirror_in
end
if margin_mirror_out < least
  let least = margin_mirror_out
end
if margin_mirror_cascode_in < least
  let least = margin_mirror_cascode_in
end
if margin_mirror_cascode_out < least
  let least = margin_mirror_cascode_out
end
if margin_second < least
  let least = margin_second
end
if margin_sink < least
  let least = margin_sink
end
echo "margin_pair_inp_v = $&margin_pair_inp"
echo "margin_pair_inn_v = $&margin_pair_inn"
echo "margin_tail_v = $&margin_tail"
echo "margin_source_inn_v = $&margin_source_inn"
echo "margin_source_inp_v = $&margin_source_inp"
echo "margin_cascode_inn_v = $&margin_cascode_inn"
echo "margin_cascode_inp_v = $&margin_cascode_inp"
echo "margin_mirror_in_v = $&margin_mirror_in"
echo "margin_mirror_out_v = $&margin_mirror_out"
echo "margin_mirror_cascode_in_v = $&margin_mirror_cascode_in"
echo "margin_mirror_cascode_out_v = $&margin_mirror_cascode_out"
echo "margin_second_v = $&margin_second"
echo "margin_sink_v = $&margin_sink"
echo "margin_least_v = $&least"

* bottom of the code-0 swing, VOUT near 0.2 V
alter Vin dc = -0.267
op
let vout_low = v(vout)
echo "vout_low_v = $&vout_low"
let out1_low = v(xop.out1)
echo "out1_low_v = $&out1_low"
let margin_pair_inp_low = abs(@m.xop.xpair.xm_a_1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xop.xpair.xm_a_1.msky130_fd_pr__nfet_01v8[vdsat])
let margin_pair_inn_low = abs(@m.xop.xpair.xm_b_1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xop.xpair.xm_b_1.msky130_fd_pr__nfet_01v8[vdsat])
let margin_tail_low = abs(@m.xop.xmt_1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xop.xmt_1.msky130_fd_pr__nfet_01v8[vdsat])
let margin_source_inn_low = abs(@m.xop.xmp1_1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xop.xmp1_1.msky130_fd_pr__pfet_01v8[vdsat])
let margin_source_inp_low = abs(@m.xop.xmp2_1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xop.xmp2_1.msky130_fd_pr__pfet_01v8[vdsat])
let margin_cascode_inn_low = abs(@m.xop.xmp3_1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xop.xmp3_1.msky130_fd_pr__pfet_01v8[vdsat])
let margin_cascode_inp_low = abs(@m.xop.xmp4_1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xop.xmp4_1.msky130_fd_pr__pfet_01v8[vdsat])
let margin_mirror_in_low = abs(@m.xop.xmir.xma_1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xop.xmir.xma_1.msky130_fd_pr__nfet_01v8[vdsat])
let margin_mirror_out_low = abs(@m.xop.xmir.xmb_1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xop.xmir.xmb_1.msky130_fd_pr__nfet_01v8[vdsat])
let margin_mirror_cascode_in_low = abs(@m.xop.xmir.xmca_1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xop.xmir.xmca_1.msky130_fd_pr__nfet_01v8[vdsat])
let margin_mirror_cascode_out_low = abs(@m.xop.xmir.xmcb_1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xop.xmir.xmcb_1.msky130_fd_pr__nfet_01v8[vdsat])
let margin_second_low = abs(@m.xop.xm6_1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xop.xm6_1.msky130_fd_pr__pfet_01v8[vdsat])
let margin_sink_low = abs(@m.xop.xm7_1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xop.xm7_1.msky130_fd_pr__nfet_01v8[vdsat])
let least_low = margin_pair_inp_low
if margin_pair_inn_low < least_low
  let least_low = margin_pair_inn_low
end
if margin_tail_low < least_low
  let least_low = margin_tail_low
end
if margin_source_inn_low < least_low
  let least_low = margin_source_inn_low
end
if margin_source_inp_low < least_low
  let least_low = margin_source_inp_low
end
if margin_cascode_inn_low < least_low
  let least_low = margin_cascode_inn_low
end
if margin_cascode_inp_low < least_low
  let least_low = margin_cascode_inp_low
end
if margin_mirror_in_low < least_low
  let least_low = margin_mirror_in_low
end
if margin_mirror_out_low < least_low
  let least_low = margin_mirror_out_low
end
if margin_mirror_cascode_in_low < least_low
  let least_low = margin_mirror_cascode_in_low
end
if margin_mirror_cascode_out_low < least_low
  let least_low = margin_mirror_cascode_out_low
end
if margin_second_low < least_low
  let least_low = margin_second_low
end
if margin_sink_low < least_low
  let least_low = margin_sink_low
end
echo "margin_pair_inp_low_v = $&margin_pair_inp_low"
echo "margin_pair_inn_low_v = $&margin_pair_inn_low"
echo "margin_tail_low_v = $&margin_tail_low"
echo "margin_source_inn_low_v = $&margin_source_inn_low"
echo "margin_source_inp_low_v = $&margin_source_inp_low"
echo "margin_cascode_inn_low_v = $&margin_cascode_inn_low"
echo "margin_cascode_inp_low_v = $&margin_cascode_inp_low"
echo "margin_mirror_in_low_v = $&margin_mirror_in_low"
echo "margin_mirror_out_low_v = $&margin_mirror_out_low"
echo "margin_mirror_cascode_in_low_v = $&margin_mirror_cascode_in_low"
echo "margin_mirror_cascode_out_low_v = $&margin_mirror_cascode_out_low"
echo "margin_second_low_v = $&margin_second_low"
echo "margin_sink_low_v = $&margin_sink_low"
echo "margin_least_low_v = $&least_low"
.endc
.end
