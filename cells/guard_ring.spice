* guard_ring: written by kulver_gain.cells from its parameters, not from the layout
.subckt guard_ring D G S VSS
XM1 D G S VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends guard_ring
