* comp_caps: group capacitance and plate strays of the extracted MiM bank
* ------------------------------------------------------------------------------
* comp_caps.sp     capacitance of each group and stray of each plate net
* ------------------------------------------------------------------------------
* Design bench, not a specification row. Every plate net is reached through
* its own ammeter. The first point drives VOUT alone, so each group's ammeter
* carries the group's capacitance to VOUT. The second point drives every plate
* net together, so each ammeter carries the net's stray to VSS and substrate.
* A lone kit unit of the same size (12.5 um square) gives the unit without wiring.

Vout   VOUT_DRIVE  0 dc 0 ac 1
Vtops  TOP_DRIVE   0 dc 0 ac 0
Vss    VSS         0 0

Vamo   VOUT_DRIVE VOUT 0
Vamf   TOP_DRIVE  CAPF 0
Vam0   TOP_DRIVE  CAP0 0
Vam1   TOP_DRIVE  CAP1 0
Vam2   TOP_DRIVE  CAP2 0

Xbank  VOUT CAPF CAP0 CAP1 CAP2 VSS comp_caps
Xunit  UNIT_TOP 0 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
Vamu   VOUT_DRIVE UNIT_TOP 0

.control
let omega = 2 * pi * 1e6

ac lin 1 1e6 1e6
let cf = 1e15 * mag(i(vamf)) / omega
let c0 = 1e15 * mag(i(vam0)) / omega
let c1 = 1e15 * mag(i(vam1)) / omega
let c2 = 1e15 * mag(i(vam2)) / omega
let unit = 1e15 * mag(i(vamu)) / omega
let span = (cf + c0 + c1 + c2) / cf
let ratio_10 = c1 / c0
let ratio_21 = c2 / c1
echo "cf_ff = $&cf"
echo "c0_ff = $&c0"
echo "c1_ff = $&c1"
echo "c2_ff = $&c2"
echo "unit_ff = $&unit"
echo "span = $&span"
echo "ratio_10 = $&ratio_10"
echo "ratio_21 = $&ratio_21"

alter vtops ac = 1
ac lin 1 1e6 1e6
let stray_out = 1e15 * mag(i(vamo)) / omega
let stray_f = 1e15 * mag(i(vamf)) / omega
let stray_0 = 1e15 * mag(i(vam0)) / omega
let stray_1 = 1e15 * mag(i(vam1)) / omega
let stray_2 = 1e15 * mag(i(vam2)) / omega
echo "stray_vout_ff = $&stray_out"
echo "stray_capf_ff = $&stray_f"
echo "stray_cap0_ff = $&stray_0"
echo "stray_cap1_ff = $&stray_1"
echo "stray_cap2_ff = $&stray_2"
.endc
.end
