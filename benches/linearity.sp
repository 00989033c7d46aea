* linearity: transfer and small-signal gain of the VGA over 1.0 V of output
* ------------------------------------------------------------------------------
* linearity.sp     slow input ramps at gain codes 0 and 31
* ------------------------------------------------------------------------------
* The transfer is read from slow ramps of VIN rather than from operating
* points. At code 0 and tt, operating points 0.75 V or more below VREF at the
* output took 800 to 1,800 iterations of gmin stepping, and at every corner
* but tt even the operating point at VREF falls back to gmin stepping (800
* iterations at ss_cold, from the nodesets of the channel bench, from none or
* from the values of tt). The deck therefore powers the cell up from 0 V, as
* the start-up bench does, and ramps both codes in one transient, so there is
* no operating point to find and no nodeset. A 1 ms ramp at reltol 1e-6
* matched operating points at tt to within 5 uV once its constant lag was
* removed, where a 50 us ramp read the bow 0.04 mV larger. The post script
* (benches/linearity_figures.py) takes the small-signal gain at each level as
* the slope of the transfer.

.param vref     = 1.2
.param vref_ohm = 1

* Nominal gains of codes 0 and 31, the middle of the gains of the channel
* bench over the seven corners. The ramps run from 0.1 V above VREF to 1.12 V
* below it at these gains, which leaves at least 0.02 V beyond the fit
* windows of the post script for a gain 1.5 % off.
.param gain0    = 3.64
.param gain31   = 11.06
.param above    = 0.1
.param below    = 1.12
.param in0_top  = {vref + above / gain0}
.param in0_low  = {vref - below / gain0}
.param in31_top = {vref + above / gain31}
.param in31_low = {vref - below / gain31}

* The supplies, VREF and the inputs rise from 0 over 1 us, and the first ramp
* starts 20 us later. Each ramp lasts 1 ms. Between them VIN returns to VREF,
* where both codes put VOUT at VREF, the code steps there, and VIN rises to
* the start of the second ramp. A code step with VOUT at the bottom of the
* range took 300 time steps.
.param rise     = 1u
.param settle   = 20u
.param ramp     = 1m
.param back     = 50u
.param edge     = 1u
.param first    = {settle}
.param second   = {settle + ramp + 2 * back}
.param step     = {settle + ramp + back}

Vdd   VDD  0 dc 0 pwl(0 0 {rise} {vdd})
Vss   VSS  0 0
Vref  VREF_SOURCE 0 dc 0 pwl(0 0 {rise} {vref})
Rref  VREF_SOURCE VREF {vref_ohm}
Vin   VIN  0 dc 0 pwl(0 0 {rise} {in0_top} {first} {in0_top} {first + ramp} {in0_low}
+                     {step} {vref} {step + edge} {vref} {second} {in31_top}
+                     {second + ramp} {in31_low})

Xdut  VIN VREF VOUT G0 G1 G2 G3 G4 C0 C1 C2 RESTORE VDD VSS vga
CL    VOUT 0 2p

* gain code 0, then 31; cap code 7, as in the channel bench
VG0   G0 0 dc 0 pwl(0 0 {step} 0 {step + edge} {vdd})
VG1   G1 0 dc 0 pwl(0 0 {step} 0 {step + edge} {vdd})
VG2   G2 0 dc 0 pwl(0 0 {step} 0 {step + edge} {vdd})
VG3   G3 0 dc 0 pwl(0 0 {step} 0 {step + edge} {vdd})
VG4   G4 0 dc 0 pwl(0 0 {step} 0 {step + edge} {vdd})
VC0   C0 0 dc 0 pwl(0 0 {rise} {vdd})
VC1   C1 0 dc 0 pwl(0 0 {rise} {vdd})
VC2   C2 0 dc 0 pwl(0 0 {rise} {vdd})
VRST  RESTORE 0 0

.control
set num_threads=1
option klu

* The default reltol is kept. At tt, reltol 1e-5 and 1e-6 moved the INL by
* at most 0.0003 % and the gain change by at most 0.003 %, and took twice the
* CPU time in 70 to 130 more time steps, most of them at the code step.

* no listing of the initial solution, which has every node of the extraction
option noinit

save v(vin) v(vout) v(g4)
tran 20u 2.12m 0 20u

set wr_singlescale
set wr_vecnames
wrdata linearity.txt vin vout g4
.endc
.end
