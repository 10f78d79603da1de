* two devices whose gates are joined by one resistor, hand-written for tests/test_reduce.py
.subckt pair vdd vss in out
X1 out g__a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 vdd g__b out vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
R1 g__a g__b 100
.ends pair
