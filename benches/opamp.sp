* opamp: open-loop gain, rise, settling and current of the op-amp in the VGA
* ------------------------------------------------------------------------------
* opamp.sp     op-amp closed round the extracted gain network
* ------------------------------------------------------------------------------
* The extracted opamp, resistor_array and gain_switches are joined as in the
* VGA. The feed-forward capacitor across RF is a kit MiM device of the size
* that the vga cell will draw. VREF is fed through the largest source
* resistance that the datasheet allows, and the auxiliary inputs sit at their
* balance point on VREF.

.param vref     = 1.2
.param vref_ohm = 1
.param step     = 5m
.param cf_side  = 16

Vdd   VDD  0 {vdd}
Vss   VSS  0 0
Vref  VREF_SOURCE 0 {vref}
Rref  VREF_SOURCE VREF {vref_ohm}
Vin   VIN  0 dc {vref} ac 1 pulse({vref} {vref + step} 20n 0.2n 0.2n 1u 2u)

Xop   VIN INN VREF VREF VOUT C0 C1 C2 VDD VSS opamp
Xres  INN VOUT N0 B0 B1 B2 B3 B4 VSS resistor_array
Xsw   N0 B0 B1 B2 B3 B4 VREF G0 G1 G2 G3 G4 VDD VSS gain_switches
XCf   VOUT INN sky130_fd_pr__cap_mim_m3_1 w={cf_side} l={cf_side}
CL    VOUT 0 2p

VG0   G0 0 0
VG1   G1 0 0
VG2   G2 0 0
VG3   G3 0 0
VG4   G4 0 0
VC0   C0 0 0
VC1   C1 0 0
VC2   C2 0 0

* folding nets of the op-amp, replaced by this corner's own values after the
* first operating point, as in the channel bench
.param ns_fa    = 1.4
.param ns_fb    = 1.4
.param ns_in    = 0.735
.param ns_out1  = 0.66
.nodeset v(xop.fa)={ns_fa} v(xop.fb)={ns_fb} v(xop.in)={ns_in} v(xop.out1)={ns_out1}

.control
* KLU solves the op-amp's R and C extraction (about 37,000 wire resistors,
* most of them on the supply rings) in seconds, where Sparse was still in gmin
* stepping at the first operating point after four minutes. It is set here
* and not for every bench, because the 32 AC points of the network bench took
* four minutes with KLU against six seconds with Sparse.
option klu
* ------------------------------------------------------------------------------
* Supply current at the baseline, gain code 0, cap code 0
* ------------------------------------------------------------------------------
op
let supply = v(vdd)
set supply_text = "$&supply"
let idd = -1000 * i(vdd)
echo "idd_ma = $&idd"

* Each later analysis starts from the first operating point. Without it the
* operating points of this bench took about 7,500 Newton iterations at tt;
* with it the four after the first took 50, and the figures were the same.
let fold_a = v(xop.fa)
let fold_b = v(xop.fb)
let fold_in = v(xop.in)
let fold_out1 = v(xop.out1)
alterparam ns_fa = $&fold_a
alterparam ns_fb = $&fold_b
alterparam ns_in = $&fold_in
alterparam ns_out1 = $&fold_out1
reset

* reset drops the solver choice
option klu

* only the vectors that the figures read are kept from here on
save v(vout) v(vin) v(inn)

* ------------------------------------------------------------------------------
* Open-loop gain with the network load, codes 0 and 31
* ------------------------------------------------------------------------------
ac lin 1 100 100
let a0_code0 = db(v(vout) / (v(vin) - v(inn)))
set a0_code0_text = "$&a0_code0"

alter VG0 dc = $supply_text
alter VG1 dc = $supply_text
alter VG2 dc = $supply_text
alter VG3 dc = $supply_text
alter VG4 dc = $supply_text
ac lin 1 100 100
let a0_code31 = db(v(vout) / (v(vin) - v(inn)))
set a0_code31_text = "$&a0_code31"

* ------------------------------------------------------------------------------
* Code 31 at cap code 0, the slowest reach
* ------------------------------------------------------------------------------
* The truncation tolerance of the rise bench, and steps of at most 2 ns, so
* that the settling, read at the last sample outside the band, is late by at
* most one step.
option trtol=1
tran 1n 200n 0 2n
let vo = v(vout)
meas tran base_31 avg vo from=10n to=19n
meas tran final_31 avg vo from=180n to=200n
let swing = final_31 - base_31
let low = base_31 + 0.1 * swing
let high = base_31 + 0.9 * swing
meas tran t10_31 when vo=low rise=1
meas tran t90_31 when vo=high rise=1
let tr_31 = 1e9 * (t90_31 - t10_31)
let outside = abs(vo - final_31) gt 0.01 * abs(swing)
let settle_31 = 1e9 * (vecmax(time * outside) - 20n)
set tr_31_text = "$&tr_31"
set settle_31_text = "$&settle_31"

* ------------------------------------------------------------------------------
* Code 0 at cap code 7, the fastest reach
* ------------------------------------------------------------------------------
alter VG0 dc = 0
alter VG1 dc = 0
alter VG2 dc = 0
alter VG3 dc = 0
alter VG4 dc = 0
alter VC0 dc = $supply_text
alter VC1 dc = $supply_text
alter VC2 dc = $supply_text
tran 1n 200n 0 2n
let vo = v(vout)
meas tran base_0 avg vo from=10n to=19n
meas tran final_0 avg vo from=180n to=200n
let swing = final_0 - base_0
let low = base_0 + 0.1 * swing
let high = base_0 + 0.9 * swing
meas tran t10_0 when vo=low rise=1
meas tran t90_0 when vo=high rise=1
let tr_0 = 1e9 * (t90_0 - t10_0)
let outside = abs(vo - final_0) gt 0.01 * abs(swing)
let settle_0 = 1e9 * (vecmax(time * outside) - 20n)

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let a0_least = ($a0_code0_text le $a0_code31_text) * $a0_code0_text + ($a0_code0_text gt $a0_code31_text) * $a0_code31_text
let settle_most = (settle_0 ge $settle_31_text) * settle_0 + (settle_0 lt $settle_31_text) * $settle_31_text
echo "a0_code0_db = $a0_code0_text"
echo "a0_code31_db = $a0_code31_text"
echo "a0_db = $&a0_least"
echo "tr_reach_min_ns = $&tr_0"
echo "tr_reach_max_ns = $tr_31_text"
echo "settle_code0_ns = $&settle_0"
echo "settle_code31_ns = $settle_31_text"
echo "settle_ns = $&settle_most"
.endc
.end
