* a netlist with a line that is no element, hand-written for tests/test_reduce.py
.subckt garbled vdd vss in out
X1 out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
R1 in in__a 100 200
.ends garbled
