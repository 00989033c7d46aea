* linearity: transfer and small-signal gain of the VGA over 1.0 V of output
* ------------------------------------------------------------------------------
* linearity.sp     slow input ramp at gain codes 0 and 31
* ------------------------------------------------------------------------------
* The transfer is read from a 1 ms ramp of VIN rather than from operating
* points. At code 0 and tt, operating points 0.75 V or more below VREF at the
* output took 800 to 1,800 iterations of gmin stepping, whether they started
* from the nodesets below or from an operating point at VREF, and a DC sweep
* took 140 iterations a point. The ramp matched operating points at tt to
* within 5 uV once its constant lag was removed, where a 50 us ramp read the
* bow 0.04 mV larger. The post script (benches/linearity_figures.py) takes
* the small-signal gain at each level as the slope of the transfer, and
* checks it at VREF against the AC gain at 100 kHz that sets the ramp.

.param vref     = 1.2
.param vref_ohm = 1

Vdd   VDD  0 {vdd}
Vss   VSS  0 0
Vref  VREF_SOURCE 0 {vref}
Rref  VREF_SOURCE VREF {vref_ohm}
Vin   VIN  0 dc {vref} ac 1 pwl(0 {vref} 1m {vref})

Xdut  VIN VREF VOUT G0 G1 G2 G3 G4 C0 C1 C2 RESTORE VDD VSS vga
CL    VOUT 0 2p

* cap code 7, as in the channel bench
VG0   G0 0 {vdd}
VG1   G1 0 {vdd}
VG2   G2 0 {vdd}
VG3   G3 0 {vdd}
VG4   G4 0 {vdd}
VC0   C0 0 {vdd}
VC1   C1 0 {vdd}
VC2   C2 0 {vdd}
VRST  RESTORE 0 0

* Starting values of the channel bench. Every analysis here starts within
* 0.1 V of VREF at the output, so they are not replaced by the corner's own.
.nodeset v(xdut.xop.fa)=1.4 v(xdut.xop.fb)=1.4 v(xdut.xop.in)=0.735 v(xdut.xop.out1)=0.66
.nodeset v(xdut.xop.xsw.k0_gate_p)=0 v(xdut.xop.xsw.k0_gate_n)={vdd}
.nodeset v(xdut.xop.xsw.k1_gate_p)=0 v(xdut.xop.xsw.k1_gate_n)={vdd}
.nodeset v(xdut.xop.xsw.k2_gate_p)=0 v(xdut.xop.xsw.k2_gate_n)={vdd}
.nodeset v(xdut.xsw.b0_gate)={vdd/3} v(xdut.xsw.b1_gate)={vdd/3} v(xdut.xsw.b2_gate)={vdd/3}
.nodeset v(xdut.xsw.b3_gate)={vdd/3} v(xdut.xsw.b4_gate)={vdd/3}

.control
set num_threads=1
option klu

* With the default reltol of 1e-3 an operating point at code 31 and
* VOUT = 0.32 V came out 0.2 mV off, more than the whole bow of the
* transfer. At 1e-6 it took the same 16 iterations.
option reltol=1e-6

* the AC analysis keeps its operating point as a plot of its own
option keepopinfo
save v(vout) v(vin)

setplot const
let top = @vref[dc]
let above = 0.1
let below = 1.1
set wr_singlescale
set wr_vecnames

* ------------------------------------------------------------------------------
* Codes 0 and 31
* ------------------------------------------------------------------------------
foreach code_text 0 31
  * gt, because > would redirect the output of let
  setplot const
  let gate = @vdd[dc] * ($code_text gt 0)
  alter VG0 dc = gate
  alter VG1 dc = gate
  alter VG2 dc = gate
  alter VG3 dc = gate
  alter VG4 dc = gate

  * gain at 100 kHz, and the output from the operating point just before it
  alter Vin dc = top
  ac lin 1 100k 100k
  set ac_plot = $curplot
  setplot previous
  set op_plot = $curplot
  setplot const
  let gain_ac = mag({$ac_plot}.vout / {$ac_plot}.vin)
  let vout_ac = {$op_plot}.vout
  echo "ac_gain_code$code_text = $&gain_ac"

  * ramp from VREF + 0.1 V to VREF - 1.1 V at the output
  let vin_start = top + (top + above - vout_ac) / gain_ac
  let vin_stop = top - (below - (top - vout_ac)) / gain_ac
  alter @Vin[pwl] = [ 0 $&vin_start 1m $&vin_stop ]
  tran 20u 1m 0 20u
  wrdata linearity_code{$code_text}.txt vin vout
end
.endc
.end
