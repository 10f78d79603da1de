* two resistors in series through a bare wire node, with wiring capacitance on it, hand-written for tests/test_reduce.py
.subckt series vdd vss in out
X1 out g__a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 vdd g__b out vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
R1 g__a g__m 1000
R2 g__m g__b 3000
C1 g__m vss 4f
.ends series
