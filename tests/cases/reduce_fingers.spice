* one device drawn as three fingers, each finger's gate on its own piece, hand-written for tests/test_reduce.py
.subckt fingers vdd vss in out
X1 out in__a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 out in__b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X3 out in__c vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X4 vdd vdd out vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
R1 in in__w 2000
R2 in__w in__a 300
R3 in__w in__b 300
R4 in__w in__c 300
C1 in__w vss 2f
C2 in__w out 0.5f
.ends fingers
