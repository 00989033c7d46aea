* sink_cap: capacitance and plate strays of the extracted sink capacitor
* ------------------------------------------------------------------------------
* sink_cap.sp     capacitance from OUT1 to G7 and stray of each plate net
* ------------------------------------------------------------------------------
* Design bench, not a specification row. Each plate net is reached through
* its own ammeter. The first point drives OUT1 alone, so the G7 ammeter carries
* the capacitance between the plates. The second point drives both plates
* together, so each ammeter carries its net's stray to the substrate. A lone
* kit unit of the same size (16 um square) gives the unit without wiring.

Vbottom BOTTOM_DRIVE 0 dc 0 ac 1
Vtop    TOP_DRIVE    0 dc 0 ac 0

Vamo    BOTTOM_DRIVE OUT1 0
Vamg    TOP_DRIVE    G7   0

Xsink   OUT1 G7 sink_cap
Xunit   UNIT_TOP 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
Vamu    BOTTOM_DRIVE UNIT_TOP 0

.control
set num_threads=1
let omega = 2 * pi * 1e6

ac lin 1 1e6 1e6
let cb = 1e15 * mag(i(vamg)) / omega
let unit = 1e15 * mag(i(vamu)) / omega
echo "cb_ff = $&cb"
echo "unit_ff = $&unit"

alter vtop ac = 1
ac lin 1 1e6 1e6
let stray_out1 = 1e15 * mag(i(vamo)) / omega
let stray_g7 = 1e15 * mag(i(vamg)) / omega
echo "stray_out1_ff = $&stray_out1"
echo "stray_g7_ff = $&stray_g7"
.endc
.end
