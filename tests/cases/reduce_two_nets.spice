* a resistor that joins two nets, hand-written for tests/test_reduce.py
.subckt two vdd vss in out
X1 out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
R1 in__a out__a 100
.ends two
