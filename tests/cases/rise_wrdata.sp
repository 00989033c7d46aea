* rise_wrdata: 5 mV step into 1 kohm and 7.2 pF, written by wrdata
V1 in 0 pulse(0 5m 5n 1n 1n 1 2)
R1 in out 1k
C1 out 0 7.2p
.control
set wr_singlescale
set wr_vecnames
tran 1n 30n 0 5n
wrdata rise_wrdata.txt v(in) v(out)
.endc
.end
