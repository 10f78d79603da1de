Offset over 300 samples
=======================

The sign-off judges the offset rows on 40 mismatch samples a corner, and a sigma from 40 samples lies within 0.78 and 1.22 times the true sigma (95 %). The block's offset bench was therefore run once outside CI with 300 samples at tt, on the reduced R/C netlist, with `taskset -c 2-7 signoff sim signoff/comparator_sky130.toml offset --corner tt --samples 300` on the working tree of the change that made the sized design the block. The 300 runs took about 14 minutes on six cores, with other runs on the machine.

==========================  ===============  ==========================
Figure                      300 samples      40 samples (CI at eb75ba9)
==========================  ===============  ==========================
mean of vos_mv              0.28 mV          −0.48 mV
sigma of vos_mv             3.74 mV          4.15 mV
mean − 3 sigma              −10.95 mV        −12.93 mV
mean + 3 sigma              +11.51 mV        +11.96 mV
sigma of vos_shift_mv       0.29 mV          0.33 mV (20)
largest abs(vos_shift_mv)   1.09 mV          0.84 mV (20)
predicted sigma             3.31 mV          3.31 mV
measured over predicted     1.13             1.25
==========================  ===============  ==========================

The 40-sample sigma is 1.11 of the 300-sample one, inside the 95 % interval. From commit 9f74345 the reduced netlist merges parallel fingers into instances of m=N and mult=N (Extraction), which draws other mismatch samples with the same spread, and the CI run at that commit gives 3.72 mV over 40 samples at tt, 0.99 of the 300-sample figure, and a largest shift of 0.91 mV over its 20. The model's offset sigma is 1.13 times short of the 300-sample figure, and the sizer's aim of 3.7 mV of predicted sigma therefore gives about 4.2 mV against the 5 mV limit. One of the 300 supply-step shifts, −1.09 mV in sample 153, lies outside ±1 mV. The supply_step row takes 20 samples, so with one sample in 300 past the limit it would fail about one run in 15 under other seeds. The predicted sigma of the shift is 0.21 mV, 0.71 of the measured one.

The first cut gave 4.52 mV over 300 samples (4.31 mV over 40), against 3.70 mV predicted by the metastable-point weights of that time, with every shift inside ±1 mV (the run at commit ce31590).

Offset over 300 samples at ss_cold
==================================

At ss_cold the 40-sample CI run measured 8.47 mV of offset sigma after extraction, where the model predicted 13.1 mV, which put model_offset_sigma at 0.65. The offset bench was therefore run once outside CI with 300 samples at ss_cold on the reduced R/C netlist, with `taskset -c 0,1 signoff sim signoff/comparator_sky130.toml offset --corner ss_cold --samples 300` on the working tree of the offset model's mend at ss_cold, on top of commit e52087e. The runs took 21 minutes on two cores. The trip points do not depend on the model, and the first 40 samples carry the seeds of the CI run, so they give its 8.47 mV again.

================================  ===============  ============================
Figure                            300 samples      first 40 samples (20 shifts)
================================  ===============  ============================
mean of vos_mv                    0.08 mV          −1.10 mV
sigma of vos_mv                   8.09 mV          8.47 mV
mean − 3 sigma                    −24.18 mV        −26.52 mV
mean + 3 sigma                    +24.34 mV        +24.33 mV
sigma of vos_shift_mv             1.12 mV          1.32 mV
largest abs(vos_shift_mv)         1.50 mV          1.50 mV
shifts outside ±1 mV              155              13
shifts printed as a bound         121              11
predicted sigma, before mend      13.11 mV         13.11 mV
predicted sigma, after mend       9.02 mV          9.02 mV
measured over predicted, before   0.62             0.65
measured over predicted, after    0.90             0.94
================================  ===============  ============================

The error was in the latch weights, not in the spreads. Sources planted in series with the gates of one device on the schematic at ss_cold move the offset bench's trip point by 1.211 V per volt at M5, 0.278 at M1 and 0.024 at M3 (±5 mV planted), and the decision bench gives 1.000 at MP1, 0.283 at M1, 1.198 at M5 and 0.024 at M3 (1 mV planted). On the reduced R/C netlist the offset bench gives 1.240 at M5, 0.283 at M1 and 0.068 at M3. The latch transient weighed M5 at 1.81 on the schematic and 2.23 with the wiring, and M3 at 0.27 and 0.42. The spreads agree with the kit. Two hundred pairs of one finger each, under the ss_mm section at ss_cold and at each device's own bias, give a sigma of the current difference over gm of 9.9 mV for MP1, 28.8 mV for M1, 19.5 mV for M5 and 21.8 mV for M3, against 10.4, 27.3, 19.4 and 27.0 mV from the fitted laws. At the metastable point M5 works at a gm/ID of 18.7, so its current-factor term is 0.09 mV beside 5.6 mV of threshold. The planted figures of the offset bench on the schematic are those that the ss_cold case of the testbench tests measures again. The decision-bench, R/C and pair figures come from one-off runs on the same working tree, whose decks were not kept.

The transient started the reset from both outputs at half the supply with the sources of M5 and M6 and the latch tail at ground. After a decision the high output holds a cross-coupled NMOS on, and the reset switch needs about 0.6 ns to pull the outputs together against the pull-up that is still on. Meanwhile the sources and the tail rise to about 0.45 V. At ss_cold M5 and M6 only creep in weak inversion for the rest of the reset, so that start is not forgotten, and the transient left the sources 85 mV low and the outputs 55 mV low at the clock edge. M5 then turned on early in the evaluation, while the input had moved little. The transient also fed the clock into each output through half of the reset switch's gate capacitance. Once the switch is off, most of that capacitance is to the well, and a lone switch at ss_cold takes 3.2 fC into each side over the clock edge, where half its gate capacitance gives 6.4 fC and its gate-drain capacitance 2.5 fC. The transient now runs both sides from a decision until the outputs are within 10 mV, and then the common mode from there, with the gate-drain capacitance as the switch's feed. With the tables' change below, it weighs M5 at 1.43 on the schematic and 1.52 with the wiring, M1 at 0.30 and 0.29, and M3 at 0.18 and 0.20. M5 lies 18 % above the planted figure on the schematic. M3 stays seven times heavier than the planted figure on the schematic and three times on the R/C netlist, but at the planted weight the prediction would fall by about 0.1 mV.

The supply step runs against the offset at ss_cold. In 256 of the 300 samples the shift has the opposite sign of vos_mv, and over the samples whose shift is not a bound it is about −0.14 of vos_mv. The predicted sigma of the shift is 1.58 mV after the mend and was 2.19 mV before. The 300 measured shifts are clipped at ±1.5 mV in 121 samples, so their 1.12 mV understates the spread. The supply_step row therefore misses at ss_cold whichever sigma is used.

The model's preamplifier gain at ss_cold was 4.04, where an operating point of the schematic gives 3.55, and 3.35 against 3.08 at tt. The device tables interpolated gm linearly between the tabulated source-bulk voltages while they interpolated the current on a log scale, so the input pair's gm at 0.14 V of source-bulk voltage came out 14 % high, and every latch weight low by the same factor. The tables now interpolate gm, gds and gmbs as a share of the current (Device tables and mismatch fit, Lookups), which gives 3.56 and 3.08, and tests/test_benches.py holds the model's gain at tt within 3 % of the simulated one. The predicted offset sigma after both changes is 3.63, 3.42, 9.02, 3.58 and 3.61 mV at tt, ss_hot, ss_cold, ff_cold and ff_hot (`make predictions` on the working tree of this change), 0.94 to 1.08 of the 40-sample figures and 0.90 of the 300-sample one at ss_cold. The mended transient alone, before the tables' change, predicted 7.76 mV at ss_cold (1.04 of the 300 samples).
