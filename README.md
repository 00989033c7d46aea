# kulver-gain

kulver-gain is a Python library of SKY130 layout primitives and a digitally
trimmed variable-gain amplifier (VGA) built from them, for a calorimeter
readout whose photomultiplier gains spread 3:1. The gain is set by a 5-bit
code over a 3:1 range, a 3-bit code keeps the rise time in its window, and a
gated loop restores the output baseline.

The library writes Magic Tcl that calls the kit's device generators, and writes
every cell's schematic from the same parameters by a separate code path. Only
sky130_fd_pr 1.8 V devices are used (nfet_01v8, pfet_01v8, res_high_po and
cap_mim_m3_1).

## 1 Status

The VGA cell (`doc/vga.rst`) is drawn whole: the gain network on the left,
the op-amp on the right and a feed-forward MiM capacitor over the resistor
array. The network is the unit-resistor array and the gain switch array
(`doc/gain_network.rst`). The op-amp (`doc/opamp.rst`) is a folded-cascode
two-stage amplifier with its own constant-gm bias, start-up, switched
compensation, a class-AB sink and slew boosters, assembled from the input pair,
the auxiliary pair, the cascoded mirror, the MiM bank, its switches, the sink
capacitor and six block cells, and routed by the project's channel router
(`doc/opamp_layout.rst`). Every cell is clean alone in DRC, LVS and
extraction with R and C. The channel bench and the start-up bench
run on the extracted vga cell at the seven corners, and the channel bench also
over 40 mismatch samples. The linearity bench (`doc/linearity.rst`) measures
the INL and the gain change over the output range at gain codes 0 and 31, and
the pulse bench (`doc/pulse_bench.rst`) the rise, settling and overshoot of a
1.0 V output step and its return. Both run in CI on the extracted vga at the
seven corners. The control logic (`doc/control.rst`) is written in
Verilog, tested alone under Icarus and compiled by Verilator into the model
that ngspice co-simulates. The rise bench (`doc/rise.rst`) runs that model on
the extracted vga: it loads the compensation table of the corner's part
through the register port and steps through the 32 gain codes. The three
tables in `data/` are written by the calibration sweep. The restore loop and
the views are not built yet. Every specification row, cell, fault and view
that is not met or not built stands in `signoff/pending`, which CI prints at
the end of each run.

## 2 Commands

A fresh machine needs the first two commands below. Both run `make deps`
first, which installs what is missing (section 3).

| Command | What it does |
|---|---|
| `make` | builds every layout and schematic and the co-simulation model from source into `build/` and runs the sign-off |
| `make test` | runs the tests, among them the Icarus testbenches and a short co-simulation of the control logic |
| `make deps` | installs the missing Debian and PyPI packages, and stops on any other missing tool |
| `make build` | builds the layouts and schematics of every cell into `build/` |
| `make cosim` | builds the co-simulation model of the control logic, `build/cosim/vga_control.so`, with ngspice's `vlnggen` script |

Most of the time of `make` goes to the sign-off, so `make build`,
`make checks` and `make cosim` are the quick way in. Both targets start one
Magic or ngspice process at a time. On this machine, which has 8 cores shared
with other jobs, `make build` took 33 s from an empty `build/`, and
`make test` took 90 s from an empty `build/` and 81 s after `make build`
(`time make build` and `time make test` at commit 7a4aa07). The whole `make`
was not timed as one command. `signoff run signoff/vga.toml` took about
41 minutes on the 8 shared cores at commit 406fddb. `.ci/run`, which holds the
tests, the build and the sign-off, took 1 h 13 min 53 s on a clean clone of
commit aeca277 pinned to two cores (`taskset -c 0,1`, user 8448 s), which is
over the 60 minutes that CI must keep.

`make checks` runs the project's own layout check
(`python3 -m kulver_gain.layout_check`) on the built cells. It finds the
dummies at both ends of the resistor array and the closed p+ ring around every
gate of the input pair. The resistor-ratio calculation of the gain law is
`python3 -m kulver_gain.law`, described in `doc/gain_network.rst`.

The targets below are outside CI. Their benches run at the seven corners.

| Command | What it runs |
|---|---|
| `make network` | gain-law bench of the network |
| `make comp_ron` | on-resistance of the compensation switches |
| `make opamp` | op-amp benches on the extraction, and its drain-source margins on the schematic |
| `make vga` | channel and start-up benches of the vga cell, and the channel bench over 40 mismatch samples at tt |
| `make linearity` | linearity bench of the vga cell: INL and gain change over 1.0 V of output at gain codes 0 and 31 |
| `make calibrate` | sweeps the eight cap codes at every gain code at 27 C on the extracted vga of each part, and writes `data/cap_lut_tt.mem`, `data/cap_lut_ss.mem` and `data/cap_lut_ff.mem` |
| `make rise` | rise bench with the committed tables, and one gain code of the calibration runner at tt_cold for comparison |
| `make pulse` | full-size pulse bench (`doc/pulse_bench.rst`) with the committed tables |
| `make overload` | the output held clipped for 2 us, then a 1.0 V pulse one bunch crossing (106 ns) after its return (`doc/vga.rst`, section 8) |
| `make pulse_check` | the pulse bench at tt, with the fall of gain code 0 run again at a 0.05 ns maximum step and compared (about 25 minutes of one core) |
| `make study` | every cap code at every corner's own temperature, and the window of one table for every part (`build/rise_study.rst`, the tables of `doc/rise.rst`, section 5) |
| `make views` | copies freshly written schematics over the committed ones in `cells/` |
| `make lock` | copies the locked specification |

## 3 Tools

The process kit is sky130A, found under `PDK_ROOT` (`/opt/pdk` on this
machine, and the default when `PDK_ROOT` is not set). The project needs the
following tools on the PATH.

| Tool | Used for |
|---|---|
| `signoff` | the sign-off: `signoff run signoff/vga.toml` runs the kit's DRC, LVS, extraction, the benches on the extracted netlists at every corner, and the planted faults |
| Magic 8.3 | device generators, layout, extraction inside signoff |
| netgen | LVS inside signoff |
| ngspice 45 | benches (the op-amp, channel and start-up benches select its KLU solver), and the co-simulation of the control logic through d_cosim |
| Verilator 5 and g++ | `make cosim` builds the co-simulation model with them |
| Icarus Verilog (iverilog, vvp) | the stand-alone testbenches of the control logic |
| KLayout (Python module `klayout`) | the project's own layout check |
| Python 3.11 with numpy and pytest | the library and its tests |

`make deps` installs make, g++, Verilator and Icarus Verilog from Debian's
packages and the Python packages `klayout`, `numpy` and `pytest` from PyPI,
each only when it is missing, and takes about a second when nothing is. It
stops with a one-line message naming the tool when Magic, netgen, ngspice,
signoff or the sky130A kit is missing. These come with the machine, because
Debian's packages hold no Magic, signoff or kit, and only older releases of
ngspice (44.2) and netgen (1.5.133 against 1.5.321 here).

Only a last line of `SIGNOFF PASS` from `signoff run signoff/vga.toml` is
signed off. `SIGNOFF OPEN` means that every failure is on the pending list,
which is the normal state while the VGA is being built.

## 4 Layout

| Folder | Contents |
|---|---|
| `kulver_gain/` | the library: kit data, Magic Tcl and SPICE writers, primitives, the channel router, cells, measurements and checks |
| `cells/` | schematics of the signed-off cells, written by `python3 -m kulver_gain build` and committed |
| `rtl/` | control logic |
| `data/` | compensation tables of the three parts, written by `make calibrate` |
| `benches/` | ngspice benches |
| `signoff/` | `vga.toml`, the locked `vga.limits.toml` and `pending` |
| `doc/` | datasheet sections and the design review table |
| `tests/` | pytest, `rtl/` (Icarus testbenches), `cases/` (own inputs), `fixtures/` (taken from elsewhere), `faults/` (planted-fault patches) |
| `scripts/` | `deps.sh`, the tool set-up behind `make deps` |

Everything that is built goes to `build/`, which is not committed. The
folders below were read after `make build`, `make test` and `make cosim`,
and `build/signoff/vga/` is where `signoff run` writes its report.

| Folder | Contents |
|---|---|
| `build/gds/` | GDS of every cell |
| `build/mag/` | Magic views of every cell and of the devices generated for it |
| `build/cells/` | schematics written from the parameters, which `make views` copies to `cells/` |
| `build/tcl/` | Magic script and log of every cell |
| `build/probe/` | terminal shapes of the kit's generated devices, kept between builds |
| `build/cosim/` | `vga_control.so`, Verilator's object folder and `vlnggen.log` |
| `build/extracted/` | netlists extracted by signoff |
| `build/signoff/` | `vga/` for `signoff run` (`report.json` and each tool's script and log), `vga.sim.*/` for `signoff sim` and `vga.extract.*/` for `signoff extract` |

A cell's files are written to `build/partial/CELL/` and moved into place
together once Magic has finished, so an interrupted build leaves the cell's
previous files as they were. When a cell fails, its Magic script and log stay
in that folder.
