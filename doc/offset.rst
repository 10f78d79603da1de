Offset over 300 samples
=======================

The sign-off judges the offset rows on 40 mismatch samples a corner, and a sigma from 40 samples lies within 0.78 and 1.22 times the true sigma (95 %). The first cut's offset bench was therefore run once outside CI with 300 samples at tt, on the reduced R/C netlist, with `taskset -c 2-7 signoff sim signoff/comparator_sky130.toml offset --corner tt --samples 300` in a copy of the project at commit ce31590. The 300 runs took 8.5 minutes on six cores.

========================  ===============  ================
Figure                    300 samples      40 samples (CI)
========================  ===============  ================
mean of vos_mv            0.07 mV          0.80 mV
sigma of vos_mv           4.52 mV          4.31 mV
mean − 3 sigma            −13.50 mV        −12.13 mV
mean + 3 sigma            +13.63 mV        +13.73 mV
sigma of vos_shift_mv     0.29 mV          0.30 mV
largest abs(vos_shift_mv) 0.84 mV          0.84 mV
predicted sigma           3.70 mV          3.70 mV
measured over predicted   1.22             1.17
========================  ===============  ================

The 40-sample sigma is 0.95 of the 300-sample one, inside the 95 % interval. Every one of the 300 supply-step shifts lies within ±1 mV. The model's offset sigma is 1.22 times short of the 300-sample figure, which is inside the band of model_offset_sigma but near its upper edge of 1.3333, so a sizer that aims at 3.7 mV of predicted sigma would give about 4.5 mV. The offset_sigma row's limit is 5 mV.
