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

The gain network is drawn: the unit-resistor array, the gain switch array and
the guard ring, each clean alone in DRC, LVS and extraction. Of the op-amp, the
common-centroid input pair (`doc/input_pair.rst`), the cascoded mirror of the
first stage (`doc/fold_mirror.rst`), the MiM compensation bank
(`doc/comp_caps.rst`) and its transmission-gate switches
(`doc/comp_switches.rst`) are drawn and clean in the same checks, and so are
the six block cells that hold the rest of the op-amp's devices and its bias
(`doc/opamp_blocks.rst`). The op-amp cell places all of them, is routed, and
is clean in the same checks (`doc/opamp_layout.rst`). The restore loop, the
control logic and the VGA itself are not built yet. Every specification row,
cell, fault and view that is not met or not built stands in `signoff/pending`,
which CI prints at the end of each run.

## 2 Commands

A fresh machine needs two commands.

| Command | What it does |
|---|---|
| `make` | builds every layout and schematic from source into `build/` and runs the sign-off |
| `make test` | runs the tests |

`make checks` runs the project's own layout check
(`python3 -m kulver_gain.layout_check`) on the built cells. It finds the
dummies at both ends of the resistor array and the closed p+ ring around every
gate of the input pair. The resistor-ratio calculation of the gain law is
`python3 -m kulver_gain.law`, described in
`doc/gain_network.rst`. `make network` runs the gain-law design bench of the network at the five
corners, `make comp_ron` runs the on-resistance bench of the compensation
switches at the seven corners, and `make views` copies freshly written
schematics over the committed ones in `cells/`. `make lock` copies the locked specification (outside CI).

## 3 Tools

The project needs the following tools on the PATH.

| Tool | Used for |
|---|---|
| `signoff` | the sign-off: `signoff run signoff/vga.toml` runs the kit's DRC, LVS, extraction, the benches on the extracted netlists at every corner, and the planted faults |
| Magic 8.3 | device generators, layout, extraction inside signoff |
| netgen | LVS inside signoff |
| ngspice 45 | benches |
| KLayout (Python module `klayout`) | the project's own layout check |
| Python 3.11 with pytest | the library and its tests |

Only a last line of `SIGNOFF PASS` from `signoff run signoff/vga.toml` is
signed off. `SIGNOFF OPEN` means that every failure is on the pending list,
which is the normal state while the VGA is being built.

## 4 Layout

| Folder | Contents |
|---|---|
| `kulver_gain/` | the library: kit data, Magic Tcl and SPICE writers, primitives, the channel router, cells, measurements and checks |
| `cells/` | schematics of the signed-off cells, written by `python3 -m kulver_gain build` and committed |
| `benches/` | ngspice benches |
| `signoff/` | `vga.toml`, the locked `vga.limits.toml` and `pending` |
| `doc/` | datasheet sections and the design review table |
| `tests/` | pytest, `cases/` (own inputs), `fixtures/` (taken from elsewhere), `faults/` (planted-fault patches) |
