* startup: bias start-up of the VGA from a 1 us supply ramp
* ------------------------------------------------------------------------------
* startup.sp     time for the supply current to reach its conducting value
* ------------------------------------------------------------------------------
* The extracted vga runs at gain code 0. VREF and VIN ramp with the supply.
* The reference is the supply current of the conducting operating point at
* full supply, which must be at least a minimum current, so that a bias cell
* stuck at zero can not set its own reference (0.2 mA). The run lasts twice
* the limit of the startup row, and a current that never settles into the
* 10 % band prints the run length.

.param vref    = 1.2
.param ramp    = 1u

Vdd   VDD  0 dc {vdd} pwl(0 0 {ramp} {vdd})
Vss   VSS  0 0
Vref  VREF_SOURCE 0 dc {vref} pwl(0 0 {ramp} {vref})
Rref  VREF_SOURCE VREF 1
Vin   VIN  VREF 0

Xdut  VIN VREF VOUT G0 G1 G2 G3 G4 C0 C1 C2 RESTORE VDD VSS vga
CL    VOUT 0 2p

VG0   G0 0 0
VG1   G1 0 0
VG2   G2 0 0
VG3   G3 0 0
VG4   G4 0 0
VC0   C0 0 0
VC1   C1 0 0
VC2   C2 0 0
VR    RESTORE 0 0

.control
* KLU solves the op-amp's R and C extraction (about 37,000 wire resistors,
* most of them on the supply rings) in seconds, where Sparse was still in gmin
* stepping at the first operating point after four minutes. It is set here
* and not for every bench, because the 32 AC points of the network bench took
* four minutes with KLU against six seconds with Sparse.
option klu

* only the supply current is read
save i(vdd)

* ------------------------------------------------------------------------------
* Conducting current at full supply
* ------------------------------------------------------------------------------
let imin = 0.2e-3
set imin_text = "$&imin"
op
let iop = -i(vdd)
set iop_text = "$&iop"
let iop_ma = 1000 * iop
echo "iop_ma = $&iop_ma"

* ------------------------------------------------------------------------------
* Supply ramp
* ------------------------------------------------------------------------------
* The time step may grow to 50 ns, a twentieth of the shortest start-up
* seen, so that the 20 us of a dead bias cost few points.
tran 10n 20u 0 50n
let isup = -i(vdd)

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let tstop = time[length(time) - 1]
let outside = abs(isup - $iop_text) gt 0.1 * $iop_text
let tlast = vecmax(time * outside)
let dead = $iop_text lt $imin_text
let settle = 1e6 * (dead * tstop + (1 - dead) * tlast)
let ifinal = 1000 * isup[length(isup) - 1]
echo "ifinal_ma = $&ifinal"
echo "settle_us = $&settle"
.endc
.end
