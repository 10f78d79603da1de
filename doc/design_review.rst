Design review findings
======================

The plan was reviewed before design work began, for faults in ordinary operation, at limits and mode changes, and against the CI budget. Each finding is listed with the fix that the design carries and the test or run that covers it. "Not built yet" means that the part which would cover it does not exist, and the finding stays open until it does.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - 1
     - At ss_cold (1.62 V, −40 C) the regular devices' thresholds add up to more than the supply, the metastable point carries about 1 uA a side, τ grows tenfold and the reset leaves the outputs 124 mV apart, so the latch repeats its last decision.
     - high
     - M3 to M7 are nfet_01v8_lvt and pfet_01v8_lvt. M7 has six fingers, so that the sources of M5 and M6 start charging together in reset.
     - The decision bench at ss_cold, whose small inputs each follow a cycle decided the other way (sign-off rows tau and td_1mv). The device tables do not cover the low-threshold devices yet.
   * - 2
     - A 0.01 fF imbalance at the outputs moves the trip point by 100 to 300 uV, which flattens a τ fit down to 10 uV or makes the smallest inputs decide the wrong way, and the default tolerances are coarser than the 15 uV start of regeneration.
     - high
     - The trip point is found first to 0.1 uV, the fit runs over both signs at 1 mV, 100 uV and 10 uV around it with a residual bound, the deck runs at reltol 1e-5 and vntol 1 nV, and a second τ is taken from the growth of the output difference.
     - The decision bench, tests/test_decision.py and the planted-offset test in tests/test_benches.py.
   * - 3
     - The error-detection flip-flops flag a cycle at an output difference of about 0.2 V and sample 50 ps late, so the counted over predicted error ratio is 0.11 to 0.22 or above 4 with a perfect τ.
     - high
     - The detector is calibrated in the same deck at a longer delay and the prediction is extrapolated by exp(−ΔT/τ), with a second detector for τ.
     - Not built yet (the ber bench).
   * - 4
     - A device held at one gm/ID over corners falls off the table at 125 C and overstates gm by 23 % at ss_hot.
     - high
     - Mirrored devices keep their ID/W, the latch is solved at its metastable point, and a lookup outside the table refuses the grid point.
     - The tables and their lookups: tests/test_tables.py holds lookups just inside and just outside each edge of a table, refuses a gm/ID met at several biases, and finds at held ID/W that gm at ss_hot is 1/1.22 of gm at tt for nfet_01v8 at L = 0.5 um. The model (celregen/model.py) solves the bias mirror, the preamplifier and the latch's metastable point at every corner, and model_tau (0.955 to 1.009) and model_current (0.979 to 1.048) hold at every corner on the sized block after R/C extraction (Comparator model). tests/test_model.py holds a length off the tables to a refusal, tests/test_sizer.py a gm/ID off the tables to a refused grid point, and tests/test_latch.py a latch transient that leaves the tables to a refused design.
   * - 5
     - One Pelgrom line over 0.15 to 20 um2 predicts 7 mV for a 4/0.5 um nfet pair that the kit puts at 4 mV, so model_offset_sigma fails.
     - high
     - The mismatch law has small-width and short-length terms, fitted over the sizer's grid. The first cut's offset estimate in doc/first_cut.rst applies the kit's own geometry factor finger by finger.
     - The fit and its tests in tests/test_mismatch.py: at nfet_01v8 4/0.5 um the law gives 3.90 mV against 3.70 mV from its own 200 pairs and 3.96 mV from the kit's parameters by hand. model_offset_sigma holds at tt, ss_hot and ff_cold after R/C extraction (1.13 to 1.18, 40 samples each).
   * - 6
     - reset and alterparam reload the kit libraries, and a transistor-level error loop with one fault a core would take CI to 63 to 126 minutes on two cores.
     - high
     - Searches run inside one transient or with alter, and the budget is kept with measured figures in doc/budget.rst.
     - doc/budget.rst, from runs of the decision and current benches at one core and a timed .ci/run on two cores.
   * - 7
     - An offset search that ends at its range edge prints a normal-looking offset and a shift of 0, and with M5 at half width every sample pins, so both half-width faults error instead of failing.
     - high
     - The search decides at both range ends first and prints no value where they agree.
     - The offset bench decides both ends of ±100 mV first and prints neither vos_mv nor vos_shift_mv where they agree, and tests/test_proof.py prints no ratio for such a log. With M5 at half width the nominal trip point is 45.6 mV, inside the range, so the two half-width faults see a wide offset and a stepped search that leaves its ±4 mV window, not a pinned search. signoff's fault check catches both (offset_3sigma and supply_step fail under the patch).
   * - 8
     - A supply step moves the preamplifier output common mode and, through the latch pair's mismatch, the trip point by several mV against a ±1 mV row.
     - medium
     - The model predicts the shift and the sizer holds it as a constraint.
     - The offset bench measures the shift, and supply_step holds at tt, ss_hot and ff_cold on the sized block (largest 0.91 mV in 20 samples, and one of 300 samples at tt reached −1.09 mV). The model runs its latch transient with the supply, the clock's high level and the preamplifier outputs stepped down 0.5 ns before the deciding edge, and the sizer holds the predicted sigma as a constraint. It predicts 0.21, 0.19 and 0.14 mV of sigma against 0.43, 0.36 and 0.42 mV over 20 samples and 0.29 mV over 300 at tt, so it still gives a third to two thirds of the shift (Comparator model). tests/test_benches.py plants ±20 mV at the gates of M5 and runs the offset bench on the schematic at tt: the trip point moves as the decision bench finds, the latch transient's weight of M5 lies within 20 % of it, and the supply step moves it in the sense and within a factor 2 of the transient's prediction.
   * - 9
     - Forty samples put the measured sigma within 0.78 to 1.22 of the true one, and trnoise differs from run to run.
     - medium
     - The offset is aimed at 3.7 mV, checked once with 300 samples, and the noise sources are trrandom.
     - The offset is aimed at 3.7 mV in the sizer, and the sized block measures 3.49 to 3.78 mV over 40 samples in CI. The 300-sample run at tt gives 3.74 mV, and the 40-sample sigma of the CI run at commit 9f74345 is 0.99 of it (Offset over 300 samples). The noise bench draws every source from trrandom, redrawn once a cycle, so the S-curve repeats under signoff's seed (Testbenches, Noise bench).
   * - 10
     - A fault added while its target row is still pending is reported as failing without the fault too, and its item can't be listed.
     - medium
     - The locked pending list holds a row for each fault, kept only while the fault exists and its target does not yet pass.
     - signoff's faults and lock checks. tail_clock_contact_open is the first fault built.
   * - 11
     - A cell with no layout can never pass a binding row, so the SG13G2 comparator stays open until it is laid out.
     - medium
     - The first release waits for an empty pending list, the SG13G2 layout included.
     - signoff/pending.
   * - 12
     - The sizer reruns with extracted wiring that is not among its inputs, so the resize test can't reproduce the committed design.
     - medium
     - designs/KIT/wiring.json is a committed input of the sizer, held within 20 % a node to the fresh extraction.
     - designs/sky130/wiring.json, written by `celregen wiring --kit sky130` from the reduced R/C netlist, and tests/test_model.py, which holds every net, the coupling between the outputs and the loop's gate resistance within 20 % of the fresh extraction. The sizer reads it, and tests/test_sizer.py resizes both kits from the built tables and the committed wiring and holds the result to the committed comparator.json. The SKY130 block is the design that its own extracted wiring leads the sizer back to.
   * - 13
     - Where M1 and M2 stay saturated at the metastable point, the capacitance at the sources of M5 and M6 slows the NMOS pair and τ comes out 1.6 times Cout/gm,eff.
     - medium
     - The model adds that node's pole.
     - The model degenerates M5's transconductance by the admittance of its source node at the regeneration rate, which keeps τ = Cout/gm,eff, and M1 in triode makes that pole weak. model_tau holds at every corner on the sized block after R/C extraction (0.955 to 1.009, with the loop's gate resistance), and tests/test_model.py holds τ between the hand value of Cout/(gm3 + gm5) slowed by the gate resistance and 1.6 times it.

Changes after the first cut
---------------------------

The first cut changed four parts of the plan: the decision fit gained a memory term, the offset search runs in a running clock, the comparator is extracted with R and C, and the bench conditions live in one place. A review of those changes raised findings 14 to 18, and finding 19 was found by measurement at the same time.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - 14
     - A fit td = t1 − τ·ln(abs(ΔV) − m) with m free passes exactly through the three step sizes, so a slow start (both 1 mV points 6 ps late) turns a 62 ps latch into 59.1 ps with 0 % stray.
     - high
     - m is measured from the runs at the trip point after a low and after a high decision, and only t1 and τ are fitted. The trip point's error, which the same two runs give, is measured with it.
     - tests/test_decision.py, with the 6 ps bend and m = 0 at 62 ps (τ within 2.1 %) and at 40 ps, and the sized block's ss_hot log, whose 14 uV trip point error bent the fit by 50 % before the error was measured. The 40 ps case is a known miss, kept as an expected failure: τ comes out 3.3 % low with a stray of 5.4 %, inside the 10 % bound (Testbenches, section Tests and known misses).
   * - 15
     - The budget leaves out the SG13G2 decision, current and noise runs and the cost of R/C extraction, so CI would take 58 to 60 minutes on two cores.
     - high
     - The missing lines are added from timed runs, and the total keeps a 10 % reserve (under 54 minutes), by making the costliest runs cheaper.
     - doc/budget.rst, with the SG13G2 library load, a two-cycle transient and the decision and current benches timed on a stand-in netlist, the SKY130 benches timed on the reduced R/C netlist (1.5 to 1.6 times the C-only cost), and a total of 52.9 minutes.
   * - 16
     - A guard on abs(m) refuses harmless negative memories, so a sizer that buys gain with longer loads loses tau_ps at ss_hot.
     - medium
     - Only a positive memory of half the smallest step or more stops tau_ps.
     - tests/test_decision.py: −3.5 uV keeps τ within 2 %, +4.95 uV prints τ, +5.05 and +6 uV print none. The extracted first cut with 19 um loads at ss_hot has −3.93 uV and prints τ = 56.88 ps with a stray of 0.85 % (tests/cases/decision_ss_hot_19um.txt).
   * - 17
     - Seven noise levels over ±2.5σ with 100 decisions each give the probit sigma a 6.3 % standard error, so a correct bench fails a 10 % check for about one seed in eight.
     - medium
     - Levels within ±1.5σ, the error printed beside vn_uv, and the check against a known source run once outside CI with about 3,000 decisions.
     - The noise bench spreads its seven levels over ±1.5 times the preamplifier's own noise, which is about ±1.0 of the measured sigma, and the post script prints the standard error (about 8 %) beside vn_uv. With the device sources off and 300 uV at the input, 3,010 decisions gave 296.7 ± 9.2 uV on the reduced R/C netlist at tt, run once outside CI, and tests/test_noise_bench.py holds the 700-decision run to three printed errors of 300 uV.
   * - 18
     - At ss_cold an input pair denser than about 2 uA/um leaves the tail mirror out of saturation, so a model that keeps the mirror's ID/W predicts full current there.
     - medium
     - The sizer holds the tail's VDS at its saturation voltage plus 50 mV at ss_cold and takes the mirror's current from its own VDS. The tables reach down to a VDS of 50 mV.
     - The tables' VDS grid starts at 50 mV (tests/test_tables.py). The sizer holds the tail's drain voltage 50 mV above 2·ID/gm at ss_cold, tests/test_sizer.py holds that check just inside and just past its edge, and model_current holds at ss_cold (1.01). The first cut misses the check by 0.13 V at ss_cold, so the sizer's mirror runs at 1.25 uA a finger of 0.35 um instead of 5 uA a finger of 0.5 um. The sized design met model_current at ss_cold (1.03).
   * - 19
     - With R/C extraction the first cut's τ rose from 52.0 to 60.7 ps at ss_hot and from 51.1 to 60.0 ps at ss_cold, and the full R/C netlist ran the decision bench 7.7 times slower.
     - high
     - The loop is wired in metal, and the block is signed off on a reduced R/C netlist held to signoff's full one.
     - The tau row on the reduced R/C netlist (58.1 ps at ss_hot, 56.6 ps at ss_cold), and doc/rc_comparison.csv with tests/test_reduce.py, which hold it within 0.4 % of signoff's full netlist at tt and ss_hot. The loop's contacts were made fuller where that helped, but the aim of 54 ps is missed at ss_hot and ss_cold (Extraction).

Noise model, offset corners and records
---------------------------------------

At the second review the sized block was measured after R/C extraction, and three cases were found by measurement: the noise bench's split by source (finding 20), an offset run at the two corners that CI did not run (finding 21), and a CI run in a clone at a new path (finding 22). The changes of the plan that answer them were then read by one reviewer, who raised findings 23 to 27. The reviewer found the search's resolution, 200 offset runs for five corners, the 0.78 to 1.22 band of a 40-sample sigma, the 3.7 mV aim and the per-source noise sum sound.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - 20
     - The latch input pair integrates in triode, with 0.1 to 0.4 V across it, so its channel noise is large against its transconductance. After R/C extraction the S-curve gives 513, 583, 948, 387 and 517 uV at tt, ss_hot, ss_cold, ff_cold and ff_hot against 400 uV, and a model that takes the pair as saturated predicts 1.6 to 4.9 times less.
     - high
     - The model integrates each device's density at its instantaneous bias against its impulse sensitivity along the latch transient, and adds the reset kT/C of the outputs and of the sources of M5 and M6, which the bench gains too. A second method by charge impulses is held within 20 % of the S-curve.
     - The model (Comparator model, Noise) with tests/test_latch_noise.py, which holds the integral to kT/C on a sampled RC and to a one-pole integrator, and the noise tables with tests/test_densities.py, which hold them to .noise of one device at three biases. The bench injects every source where it arises, the latch devices with densities from twins at the transient's own biases, and tests/test_noise_bench.py holds its densities to .noise of each device alone (Testbenches, Noise bench). On the block of commit acd2f85 model_noise measures 1.05, 1.06, 0.91, 1.15 and 1.17 at tt, ss_hot, ss_cold, ff_cold and ff_hot after R/C extraction (`signoff sim`), and the second method agrees with the S-curve within 5 % at tt on both netlists (Testbenches, Second method: charge impulses). The model's latch share on the schematic against the S-curve with only the latch on is a listed miss (182 against 258 uV). The noise row misses at ss_hot, ss_cold and ff_hot. Three resize attempts found no design that meets every row (Comparator model, Resize for noise), so these runs are of the block as it was, and the noise row stands in signoff/pending with the attempts.
   * - 21
     - The offset rows ran at tt, ss_hot and ff_cold only. At ss_cold 40 samples after extraction give a sigma of 8.47 mV and mean ± 3 sigma from −26.5 to +24.3 mV, one sample's supply-step search printed no value, and the model predicted 13.1 mV.
     - high
     - offset_sigma, supply_step and model_offset_sigma run at all five corners. offset_3sigma stays at tt (finding 23).
     - The locked limits, and the sign-off of the change that moved the rows (Testbenches, Offset bench): 3.72, 3.49, 8.47, 3.78 and 3.88 mV at tt, ss_hot, ss_cold, ff_cold and ff_hot. model_offset_sigma now holds at every corner, and offset_sigma and supply_step miss at ss_cold and stand in signoff/pending with their figures and the three resize attempts (Comparator model, Resize for noise). The design is not changed.
   * - 22
     - Two clean clones of one commit at two paths give two full extractions, because Magic numbers the nodes by the checkout's path, so records keyed to the full netlist fail their tests in every clone but the one where they were written.
     - high
     - Records that follow the layout are keyed to the reduced netlist.
     - doc/rc_comparison.csv and doc/crossings.csv carry the SHA-256 of the reduced netlist (Extraction, Held to the full netlist). tests/test_reduce.py extracts the built GDS again in a folder at another path and holds the reduced netlist and its key equal, and .ci/run passes in a fresh clone at a new path (CI budget, Whole CI run).
   * - 23
     - With the offset rows at five corners the budget no longer closes. A fault simulates its row alone at all of that row's corners, so the supply_step fault runs 100 samples in series, and with the SG13G2 benches and the error loop the total reaches 65 to 69 minutes on two cores.
     - high
     - offset_3sigma and its fault stay at tt. The offset search is made cheaper, and the closing sum is taken from a timed clean-clone run.
     - doc/budget.rst, with the offset search cut from 25 to 22 cycles, the post script's SciPy import moved to the noise bench, and the two-core clean-clone run of this change.
   * - 24
     - model_offset_sigma becomes binding at ss_cold, where the present model gives 0.65, and a sizer acting on 13.1 mV oversizes the dominant latch devices by about 2.4 times in area.
     - high
     - The latch offset weights come from the latch transient at every corner and are held at ss_cold to a 300-sample run before the sizer uses them.
     - The transient now starts from a decision and feeds the clock through the reset switch's gate-drain capacitance, and the tables interpolate the conductances as a share of the current. tests/test_benches.py plants sources at ss_cold and holds the weights of M1 and M5 within 20 % (M3 is a listed miss), and holds the model's preamplifier gain within 3 % of the simulated one. The 300-sample run at ss_cold gives 8.09 mV against 9.02 mV predicted (Offset over 300 samples at ss_cold), and model_offset_sigma holds at every corner in CI (0.94 at ss_cold). The SKY130 resize test stays a listed miss, because the sizer holds the offset and the noise at ss_cold.
   * - 25
     - A second noise method summed with the bench's densities shares the quantity in question, and a clause that lets a recorded run explain the difference can never fail.
     - high
     - The second method takes each device's density from its own .noise run at the bias of the noiseless transient, and a disagreement beyond 20 % is a listed miss.
     - celregen/impulses.py and tests/test_impulses.py, run outside CI at tt on both netlists (Testbenches, Second method: charge impulses). It gives 353 uV on the reduced R/C netlist and 360 uV on the schematic, against 336 and 376 uV from the S-curve with twins (1.05 and 0.96) and 321 uV from the model. Against the bench before the twins (620 and 549 uV) it stood at 0.57 and 0.66, and most of that difference lay in the latch devices.
   * - 26
     - A dozen instants over 1 to 1.5 ns are 2 to 3 τ apart, so the sampled sensitivity integral lands anywhere from 0.3 to 3 times the true one, and one fixed charge leaves under one search step of shift a few instants later.
     - medium
     - Instants no more than τ/4 apart through regeneration, and each charge scaled for a 0.5 to 2 mV shift and checked for linearity with −q and 2q.
     - The second method's runs use instants 7.5 ps apart through regeneration (τ/4 at 30 ps), each charge scaled for a shift of 0.5 to 2 mV up to 2 fC, and the linearity check with −q and 2q. The instants that fail it are kept in the sum and listed, 2.5 % of the variance on the reduced R/C netlist and 6.2 % on the schematic. tests/test_impulses.py holds the check just inside and just past its edge.
   * - 27
     - The supply-step search looks only ±4 mV around the unstepped result, and about one corner in four has a sample outside it, so the row has no figure to record.
     - medium
     - Where the stepped trip lies outside the window, the bench prints the window's edge as vos_shift_mv with a line that says it is a bound, which always fails the ±1 mV row.
     - The offset bench prints vos_shift_bound beside vos_shift_mv, and the post script refuses a bound that lies within the row. tests/test_proof.py holds bounds at ±0.99 mV (refused) and ±1.01 mV (printed), and a shift without its bound line or with a garbled one. At ss_cold 11 of the 20 supply-step samples print the ±1.5 mV bound, and the sample that printed no value before lies at +5.84 mV (Testbenches, Offset bench).

Second reading
--------------

A second reading of the plan raised four cases. Each was tried with the shortest simulation that could show it, on the first-cut comparator.

.. list-table::
   :header-rows: 1
   :widths: 4 34 30 32

   * - No.
     - Case
     - Result
     - Where the rule now stands
   * - 1
     - The noise bench takes its densities at the clk-high metastable point, where M7 is off, so the kT/C that M7 leaves between the outputs when it opens is missed by the bench and by the model.
     - Held, though smaller than feared. The capacitance a side during reset is 37 to 41 fF, so sqrt(2kT/C) is 417 to 518 uV between the outputs. A charge planted at the clock edge and cancelled by bisection of the input gives a sensitivity of 0.105 (tt), 0.286 (ss_cold) and 0.111 (ss_hot), and the sources of M5 and M6 add a smaller term. The reset noise at the input is 59 to 64 uV at tt, 142 uV at ss_cold and 68 to 74 uV at ss_hot, up to 13 % of the variance that the 400 uV limit allows. The .noise density of M7 at the clk-high point is zero, as the case says. These were transient and AC runs of the schematic with typical passives, outside the benches, and no S-curve was run.
     - The noise bench injects one Gaussian charge of sqrt(kT·C) across the outputs 10 ps after each rising edge, C taken from an AC analysis across the outputs at the reset point, and alone on the schematic at tt it gives 132 ± 15 uV. The kT/C of the sources of M5 and M6 is in neither the bench nor the model, and the model's reset term stands in the reasons of the noise and model_noise rows of signoff/pending.
   * - 2
     - On SG13G2 every performance row is stretch, so a sizer that only holds binding rows picks the cheapest useless design, and one that holds stretch rows finds none where τ misses at ss_cold.
     - Not tried by simulation. On SG13G2 the sizer's least stretch miss is τ at ss_cold, 156.5 ps against 60 ps.
     - The sizer ranks designs by their binding misses, then by their largest stretch miss, then by supply current (celregen/sizer.py), and tests/test_sizer.py holds that order with two designs given in either order. It does not yet hold the other stretch rows while it minimises the largest one.
   * - 3
     - No check reads the sizer's A and t0 or its predicted supply-step shift, so a gain ten times too high passes model_tau, error_rate and td_1mv.
     - Held for the supply step with the model of that time: the predicted sigma at tt was 0.066 mV against 0.30 mV measured. The latch transient now predicts 0.21 mV against 0.43 mV over 20 samples and 0.29 mV over 300 (Comparator model, Offset over 300 samples).
     - tests/test_benches.py holds the input that A, t0 and τ predict for the measured 1 mV decision time on the schematic at tt within a factor of 2 of 1 mV, and holds the transient's move of M5's weight under the supply step to the offset bench with ±20 mV planted at M5, in sense and within a factor of 2. The predicted sigma of the shift is not held by a test, and it stands at a third to two thirds of the measured one in the reason of celregen:doc:design_review.
   * - 4
     - The crossings are run with the shortest bench, the current bench, which cannot see a latch that no longer decides.
     - Held. With M3 to M7 as regular devices at ss_cold, the current bench printed 113.5 uA, a pass, while the decision bench printed neither tau_ps nor td_1mv_ns (signoff sim, schematic, in a copy of the project).
     - Every crossing runs the decision bench on the reduced R/C netlist (`python3 -m celregen.crossings`), which requires correct decisions of both signs as well as the tau and td_1mv limits. All twelve crossings met both rows on the sized block, the slowest at 47.5 ps (Testbenches, Crossings), and tests/test_crossings.py holds the record to the present layout.
