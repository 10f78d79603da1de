Offset over 300 samples
=======================

The sign-off judges the offset rows on 40 mismatch samples a corner, and a sigma from 40 samples lies within 0.78 and 1.22 times the true sigma (95 %). The block's offset bench was therefore run once outside CI with 300 samples at tt, on the reduced R/C netlist, with `taskset -c 2-7 signoff sim signoff/comparator_sky130.toml offset --corner tt --samples 300` on the working tree of the change that made the sized design the block. The 300 runs took about 14 minutes on six cores, with other runs on the machine.

========================  ===============  ================
Figure                    300 samples      40 samples (CI at eb75ba9)
========================  ===============  ================
mean of vos_mv            0.28 mV          −0.48 mV
sigma of vos_mv           3.74 mV          4.15 mV
mean − 3 sigma            −10.95 mV        −12.93 mV
mean + 3 sigma            +11.51 mV        +11.96 mV
sigma of vos_shift_mv     0.29 mV          0.33 mV (20)
largest abs(vos_shift_mv) 1.09 mV          0.84 mV (20)
predicted sigma           3.31 mV          3.31 mV
measured over predicted   1.13             1.25
========================  ===============  ================

The 40-sample sigma is 1.11 of the 300-sample one, inside the 95 % interval. From commit 9f74345 the reduced netlist merges parallel fingers into instances of m=N and mult=N (Extraction), which draws other mismatch samples with the same spread, and the CI run at that commit gives 3.72 mV over 40 samples at tt, 0.99 of the 300-sample figure, and a largest shift of 0.91 mV over its 20. The model's offset sigma is 1.13 times short of the 300-sample figure, and the sizer's aim of 3.7 mV of predicted sigma therefore gives about 4.2 mV against the 5 mV limit. One of the 300 supply-step shifts, −1.09 mV in sample 153, lies outside ±1 mV. The supply_step row takes 20 samples, so with one sample in 300 past the limit it would fail about one run in 15 under other seeds. The predicted sigma of the shift is 0.21 mV, 0.71 of the measured one.

The first cut gave 4.52 mV over 300 samples (4.31 mV over 40), against 3.70 mV predicted by the metastable-point weights of that time, with every shift inside ±1 mV (the run at commit ce31590).
