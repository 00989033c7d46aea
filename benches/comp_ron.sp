* comp_ron: on-resistance of the compensation switch groups
* ------------------------------------------------------------------------------
* comp_ron.sp     on-resistance of each comp_switches group
* ------------------------------------------------------------------------------
* Design bench, not a specification row. Every group is on, OUT1 and the group
* nodes sit at one node voltage, and a 1 V AC source on each group node reads
* that group's small-signal on-resistance. units x resistance is one unit
* transmission gate seen through each group, so its spread is the spread of
* the RC products of the branches.

.param vnode = 0.6

Vdd   VDD  0 {vdd}
Vss   VSS  0 0
Vout  OUT1 0 dc {vnode}
Vcf   CAPF 0 dc {vnode} ac 1
Vk0   CAP0 0 dc {vnode} ac 1
Vk1   CAP1 0 dc {vnode} ac 1
Vk2   CAP2 0 dc {vnode} ac 1
VC0   C0   0 {vdd}
VC1   C1   0 {vdd}
VC2   C2   0 {vdd}

Xdut  CAPF CAP0 CAP1 CAP2 OUT1 C0 C1 C2 VDD VSS comp_switches

.control
* node voltages from 0.55 to 0.9 V, which bracket the first-stage output (0.57
* to 0.75 V at the baseline and up to 0.83 V at the bottom of the code-0 swing
* over the corners, from the opamp_op bench)
compose nodes values 0.6 0.55 0.77 0.9
set figures = ( ron_unit_ohm ron_unit_550mv_ohm ron_unit_770mv_ohm ron_unit_900mv_ohm )
let index = 0
while index < length(nodes)
  let node = nodes[index]
  let place = index + 1
  set first = "$&index"
  set place = "$&place"
  alter vout dc = $&node
  alter vcf dc = $&node
  alter vk0 dc = $&node
  alter vk1 dc = $&node
  alter vk2 dc = $&node
  ac lin 1 1k 1k
  let cf = 1 / mag(i(vcf))
  let k0 = 1 / mag(i(vk0))
  let k1 = 1 / mag(i(vk1))
  let k2 = 1 / mag(i(vk2))
  let units = vector(4)
  let units[0] = 3 * cf
  let units[1] = 2 * k0
  let units[2] = 4 * k1
  let units[3] = 8 * k2
  let unit = mean(units)
  let spread = 100 * (vecmax(units) - vecmin(units)) / vecmin(units)
  if $first = 0
    echo "ron_cf_ohm = $&cf"
    echo "ron_k0_ohm = $&k0"
    echo "ron_k1_ohm = $&k1"
    echo "ron_k2_ohm = $&k2"
    echo "unit_spread_pct = $&spread"
  end
  echo "$figures[$place] = $&unit"
  setplot const
  let index = index + 1
end
.endc
.end
