* channel: gain of the 32 codes, supply current and noise of the VGA
* ------------------------------------------------------------------------------
* channel.sp     gain codes, supply current, noise and unit replicas
* ------------------------------------------------------------------------------
* The replica unit switch and unit resistor sit on their own sources at the
* operating point of the network, so that their test signal does not reach
* the amplifier. Their sizes follow GAIN_SWITCHES and GAIN_RESISTORS.

.param vref     = 1.2
.param vref_ohm = 1

* folding nets and compensation-switch gates of the op-amp, replaced by this
* corner's own values after the first operating point
.param ns_fa    = 1.4
.param ns_fb    = 1.4
.param ns_in    = 0.735
.param ns_out1  = 0.66
.param ns_k0p   = 0
.param ns_k0n   = 1.8
.param ns_k1p   = 0
.param ns_k1n   = 1.8
.param ns_k2p   = 0
.param ns_k2n   = 1.8

* replica bias, replaced by the network's operating point
.param rep_reference = 1.2
.param rep_branch    = 1.2
.param rep_common    = 1.2

Vdd   VDD  0 {vdd}
Vss   VSS  0 0
Vref  VREF_SOURCE 0 {vref}
Rref  VREF_SOURCE VREF {vref_ohm}
Vin   VIN  0 dc {vref} ac 1

Xdut  VIN VREF VOUT G0 G1 G2 G3 G4 C0 C1 C2 RESTORE VDD VSS vga
CL    VOUT 0 2p

VG0   G0 0 {vdd}
VG1   G1 0 {vdd}
VG2   G2 0 {vdd}
VG3   G3 0 {vdd}
VG4   G4 0 {vdd}
VC0   C0 0 {vdd}
VC1   C1 0 {vdd}
VC2   C2 0 {vdd}
VRST  RESTORE 0 0

* replica unit switch, two fingers
Vrs   RS 0 dc {rep_reference}
Vrd   RD 0 dc {rep_branch} ac 1
XRS0  RD VSS RS VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XRS1  RD VSS RS VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15

* replica unit resistor
Vua   UA 0 dc {rep_common} ac 1
Vub   UB 0 dc {rep_branch}
XRU   UA UB VSS sky130_fd_pr__res_high_po_1p41 l=87

* Plain Newton does not find the op-amp's operating point at most corners,
* and every analysis finds it again from the start. The first one is
* therefore reused as nodeset, after which each analysis takes about 15
* iterations. A nodeset from another corner does not help. At ff_cold Newton
* also needs the gates of the compensation switches, and the gates of the
* gain switches at a third of the supply, which they leave for either rail as
* the code asks. Gain gates held at the rails of one code made every other
* code fall back to gmin stepping there, and at half supply codes 29 to 31
* fell back at ss_cold.
.nodeset v(xdut.xop.fa)={ns_fa} v(xdut.xop.fb)={ns_fb} v(xdut.xop.in)={ns_in} v(xdut.xop.out1)={ns_out1}
.nodeset v(xdut.xop.xsw.k0_gate_p)={ns_k0p} v(xdut.xop.xsw.k0_gate_n)={ns_k0n}
.nodeset v(xdut.xop.xsw.k1_gate_p)={ns_k1p} v(xdut.xop.xsw.k1_gate_n)={ns_k1n}
.nodeset v(xdut.xop.xsw.k2_gate_p)={ns_k2p} v(xdut.xop.xsw.k2_gate_n)={ns_k2n}
.nodeset v(xdut.xsw.b0_gate)={vdd/3} v(xdut.xsw.b1_gate)={vdd/3} v(xdut.xsw.b2_gate)={vdd/3}
.nodeset v(xdut.xsw.b3_gate)={vdd/3} v(xdut.xsw.b4_gate)={vdd/3}

.control
* KLU solves the op-amp's R and C extraction fast. With source stepping for
* the first operating point (option gminsteps=0) every gain came out 0.4 to
* 0.6 % lower at tt and ss_cold, away from the network bench, so gmin
* stepping is kept.
option klu

* ------------------------------------------------------------------------------
* Operating point, code 31, VIN at VREF
* ------------------------------------------------------------------------------
op
let supply = v(vdd)
set supply_text = "$&supply"
let idd = -1000 * i(vdd)
echo "idd_ma = $&idd"

let fold_a = v(xdut.xop.fa)
let fold_b = v(xdut.xop.fb)
let fold_in = v(xdut.xop.in)
let fold_out1 = v(xdut.xop.out1)
let k0p = v(xdut.xop.xsw.k0_gate_p)
let k0n = v(xdut.xop.xsw.k0_gate_n)
let k1p = v(xdut.xop.xsw.k1_gate_p)
let k1n = v(xdut.xop.xsw.k1_gate_n)
let k2p = v(xdut.xop.xsw.k2_gate_p)
let k2n = v(xdut.xop.xsw.k2_gate_n)
let reference = v(vref)
let branch = v(xdut.b0)
let common = v(xdut.inn)
alterparam ns_fa = $&fold_a
alterparam ns_fb = $&fold_b
alterparam ns_in = $&fold_in
alterparam ns_out1 = $&fold_out1
alterparam ns_k0p = $&k0p
alterparam ns_k0n = $&k0n
alterparam ns_k1p = $&k1p
alterparam ns_k1n = $&k1n
alterparam ns_k2p = $&k2p
alterparam ns_k2n = $&k2n
alterparam rep_reference = $&reference
alterparam rep_branch = $&branch
alterparam rep_common = $&common
reset

* reset drops the solver choice, so KLU is selected again
option klu

* Only the vectors that the figures read are kept. Keeping every node of the
* extraction made each of the 32 AC points half again as long.
save v(vout) v(vin) i(vrd) i(vua)

* ------------------------------------------------------------------------------
* Gain at 100 kHz, codes 0 to 31, cap code 7
* ------------------------------------------------------------------------------
* loop vectors live in the constants plot, apart from the analyses
setplot const
let supply = $supply_text
let gains = vector(32) * 0
let code = 0
while code < 32
  let bit0 = (floor(code / 1) - 2 * floor(code / 2)) * supply
  let bit1 = (floor(code / 2) - 2 * floor(code / 4)) * supply
  let bit2 = (floor(code / 4) - 2 * floor(code / 8)) * supply
  let bit3 = (floor(code / 8) - 2 * floor(code / 16)) * supply
  let bit4 = (floor(code / 16) - 2 * floor(code / 32)) * supply
  alter VG0 dc = bit0
  alter VG1 dc = bit1
  alter VG2 dc = bit2
  alter VG3 dc = bit3
  alter VG4 dc = bit4
  set code_text = "$&code"
  ac lin 1 100k 100k
  let gain = mag(v(vout) / v(vin))
  set gain_text = "$&gain"
  echo "g$code_text = $gain_text"

  * replicas, read in the last analysis
  if $code_text = 31
    let ron = 1 / mag(i(vrd))
    let ru = 1 / mag(i(vua))
    echo "ron_unit_ohm = $&ron"
    echo "ru_unit_ohm = $&ru"
  end

  setplot const
  let gains = gains + $gain_text * (vector(32) eq code)
  let code = code + 1
end

* ------------------------------------------------------------------------------
* Input noise at 1 MHz, code 31
* ------------------------------------------------------------------------------
* ngspice has no noise analysis with KLU, so Sparse takes over here. The
* nodeset keeps its operating point short as well.
option sparse
save all
noise v(vout) Vin lin 1 1meg 1meg
let noise_nv = 1e9 * inoise_spectrum
echo "noise_nv = $&noise_nv"

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
setplot const
let ratio = vecmax(gains) / vecmin(gains)
let steps = 100 * (gains[1,31] / gains[0,30] - 1)
let step_max = vecmax(steps)
let step_min = vecmin(steps)
let lsb = (gains[31] - gains[0]) / 31
let dnl = (gains[1,31] - gains[0,30]) / lsb - 1
let dnl_max = vecmax(abs(dnl))
echo "ratio = $&ratio"
echo "step_max_pct = $&step_max"
echo "step_min_pct = $&step_min"
echo "dnl_lsb = $&dnl_max"
.endc
.end
