* opamp_noise: input noise of the op-amp in the VGA at code 31
* ------------------------------------------------------------------------------
* opamp_noise.sp     input-referred noise density at 1 MHz, gain code 31
* ------------------------------------------------------------------------------
* Design bench, no row, run with signoff sim. ngspice has no noise analysis
* with KLU, which the other op-amp benches use, so this bench stays on Sparse
* and takes about two minutes on the op-amp's R and C extraction.

.param vref     = 1.2
.param vref_ohm = 1
.param cf_side  = 16

Vdd   VDD  0 {vdd}
Vss   VSS  0 0
Vref  VREF_SOURCE 0 {vref}
Rref  VREF_SOURCE VREF {vref_ohm}
Vin   VIN  0 dc {vref} ac 1

Xop   VIN INN VREF VREF VOUT C0 C1 C2 VDD VSS opamp
Xres  INN VOUT N0 B0 B1 B2 B3 B4 VSS resistor_array
Xsw   N0 B0 B1 B2 B3 B4 VREF G0 G1 G2 G3 G4 VDD VSS gain_switches
XCf   VOUT INN sky130_fd_pr__cap_mim_m3_1 w={cf_side} l={cf_side}
CL    VOUT 0 2p

VG0   G0 0 {vdd}
VG1   G1 0 {vdd}
VG2   G2 0 {vdd}
VG3   G3 0 {vdd}
VG4   G4 0 {vdd}
VC0   C0 0 0
VC1   C1 0 0
VC2   C2 0 0

.control
noise v(vout) Vin lin 1 1meg 1meg
let noise_nv = 1e9 * inoise_spectrum
echo "noise_nv = $&noise_nv"
.endc
.end
