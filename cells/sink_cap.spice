* sink_cap: written by kulver_gain.cells from its parameters, not from the layout
.subckt sink_cap OUT1 G7
XC_CB_1 G7 OUT1 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
.ends sink_cap
