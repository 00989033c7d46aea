* network: gain law of the extracted resistor array and gain switches
* ------------------------------------------------------------------------------
* network.sp     gain of the switched network around an ideal amplifier
* ------------------------------------------------------------------------------
* Design bench, not a specification row. Eamp is the only ideal element and
* stands in for the op-amp, which is not drawn yet. VREF is fed through the
* largest source resistance that the datasheet allows.

.param vref     = 1.2
.param vref_ohm = 1

Vdd   VDD  0 {vdd}
Vss   VSS  0 0
Vref  VREF_SOURCE 0 {vref}
Rref  VREF_SOURCE VREF {vref_ohm}
Vin   VIN  0 dc {vref} ac 1
Eamp  VOUT 0 VIN INN 1e7

Xres  INN VOUT N0r B0r B1r B2r B3r B4r VSS resistor_array
Xsw   N0s B0s B1s B2s B3s B4s VREF G0 G1 G2 G3 G4 VDD VSS gain_switches

* ammeters between the cells
Vam0  N0r N0s 0
Vab0  B0r B0s 0
Vab1  B1r B1s 0
Vab2  B2r B2s 0
Vab3  B3r B3s 0
Vab4  B4r B4s 0

VG0   G0 0 0
VG1   G1 0 0
VG2   G2 0 0
VG3   G3 0 0
VG4   G4 0 0

.control
op
let supply = v(vdd)
set supply_text = "$&supply"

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
  ac lin 1 1k 1k
  let gain = mag(v(vout)) / mag(v(vin))
  set gain_text = "$&gain"
  echo "g$code_text = $gain_text"

  * unit switch and unit resistor of bit 0, with every bit on
  if $code_text = 31
    let ron = mag(v(b0s) - v(vref)) / mag(i(vab0))
    let ru = mag(v(inn) - v(b0r)) / mag(i(vab0))
    let x = ron / ru
    echo "ron_unit_ohm = $&ron"
    echo "ru_unit_ohm = $&ru"
    echo "x_unit = $&x"
  end

  setplot const
  let gains = gains + $gain_text * (vector(32) eq code)
  let code = code + 1
end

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
