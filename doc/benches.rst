Testbenches
===========

The testbenches are xschem schematics in benches/sky130/. `celregen benches --kit KIT` netlists each of them into build/benches/KIT/ for one kit, next to two files that the decks include: conditions.spice, which holds the kit's bench conditions, and comparator.spice, a link to designs/KIT/comparator.spice. The same schematics serve both kits, and only the conditions differ. Under signoff the comparator include is replaced by the cell's schematic or extracted netlist, and the models, temperature and corner supply are supplied by signoff.

Conditions
----------

The conditions are kept in celregen/kits.py and written into conditions.spice as parameters. The supply is the nominal corner's supply in the kit's limits file. signoff sets `vdd` of each corner after the deck, which overrides the nominal value. The clock period and edge are also passed to the control blocks with `.csparam`, so that the analysis times follow the clock.

=========  ======  ======  ==============================================
Parameter  SKY130  SG13G2  Use
=========  ======  ======  ==============================================
vdd        1.8 V   1.2 V   supply, and the clock's high level
vcm        0.9 V   0.6 V   input common mode
ibias      20 uA   20 uA   bias current, drawn from the supply
cload      10 fF   10 fF   load on each output
tclk       4 ns    4 ns    clock period (250 MHz, 50 % duty)
tedge      50 ps   50 ps   clock rise and fall time
=========  ======  ======  ==============================================

The clock's first rising edge starts at 75 ps, so it crosses half the supply at 100 ps and then every 4 ns.

Current bench
-------------

The inputs alternate between +10 mV and −10 mV each cycle. After four cycles to settle, the mean supply current over the next 16 cycles is printed as idd_ua. The bias current is drawn from the supply, so it is included. The bench runs at a 20 ps step, because at 2 ps it stopped with "Timestep too small" at tt on the source node of the tail transistor. Steps from 1 to 20 ps that completed gave the same mean current within 0.1 uA.

Decision bench
--------------

The decision bench measures the regeneration time constant τ from the decision time td against the input ΔV, td = t1 − τ·ln(abs(ΔV) − m), where m is the memory that the previous decision leaves. The decision time runs from the clock's rising edge at half the supply to the moment when abs(outp − outn) reaches half the supply.

Trip point
~~~~~~~~~~

The input difference is applied through a source `vpoint` for the trip point and an amplifier `eprep` that adds a preparing input before 1.6 ns (0.4 of a clock period), so that each measured decision at 4.1 ns follows a first decision the other way by 10 mV. The input steps 1.5 ns after the first edge rather than at the falling edge, so that the preamplifier settles for 2.5 ns before the measured edge.

The bench first decides at −10 mV and +10 mV. If either end decides the wrong way it prints `bracket = 0` and nothing else, and the post script prints no figure. Otherwise the trip point is bisected 15 times from the operating point, to 0.6 uV, and printed as trip_fresh_uv.

A trial from the operating point starts with other charges on the latch than a decision in a running clock, and this moves the trip point of an unbalanced latch by a part of its offset, often by more than the 10 uV step. Therefore a 10 uV probe pair runs first. If both probes decide alike, the bisection is repeated with every trial after a low decision, in a running clock. The trip point is then moved in steps until a probe pair decides equally fast. The first step is 10 uV·tanh(Δtd/2τ), where Δtd is the pair's delay difference and τ comes from the probes and the 1 mV pair, and the later steps are secants. The 1 mV pair runs before the first step, since it needs only a thousandth of its input to be right. The third probe pair runs only after a repeated search. The final trip point is printed as trip_uv. With no mismatch it is the layout's systematic offset.

Steps and memory
~~~~~~~~~~~~~~~~

Around the trip point the bench runs ±1 mV, ±100 uV and ±10 uV, each after a decision the other way, and then the trip point itself after a low decision (after_low) and after a high decision (after_high). The deck runs at reltol of 1e-5 and vntol of 1 nV, because the default tolerances leave about 1.7 mV on the outputs against a regeneration that starts at tens of microvolts.

The reset leaves a small memory of the previous decision at the sources of M5 and M6. A memory m, counted positive where the latch repeats its last decision, lowers the effective input of every step to abs(ΔV) − m, because every step follows a decision the other way. The trip point that the bench found may also lie off the middle of the trip points after a low and after a high decision, by an error e, which lowers the effective input of the positive steps and raises that of the negative ones. Both are measured, not fitted. From the fitted line, each run at the trip point gives the signed input that it saw, m is half the difference between the run after a high decision and the run after a low one, and e is minus their mean. The line depends on m and e, and they depend on the line, so the post script solves for the pair at which the two agree, by nested bisection. Only t1 and τ are fitted. A fit with m free would pass exactly through the three step sizes and hide any bend in m, so the stray bound would see nothing. The error e can only tilt the two signs apart, so it cannot hide a bend that both signs share.

The error matters where the latch's trip point depends on its history. The block as sized now, after R/C extraction at ss_hot, has a memory of −21.7 uV, and the running-clock search, whose steps assume no memory, left its trip point 14.2 uV off the middle. The ±10 uV pair then decided 46 ps apart, and a fit that took the trip point as exact strayed by 49.5 % and printed no tau_ps. With e measured the stray is 0.9 % and τ is 48.2 ps, against 49.6 ps from the growth rate (the sign-off run of this change, kept as tests/cases/decision_ss_hot_trip_error.txt).

The post script, `python3 -m celregen.decision`, prints:

==============  ==============================================================================
Figure          Meaning
==============  ==============================================================================
td_1mv_ns       the slower decision time of the ±1 mV pair
tau_growth_ps   the growth time of ln abs(outp − outn) from 20 to 200 mV in the 1 mV runs, a second τ
memory_uv       the memory read off the final line
memory_fit_uv   the memory used in the fit
tau_stray_pct   the largest distance of a step from the line, in % of τ
tau_ps          the fitted τ, printed only when the stray is at most 10 % of τ
trip_error_uv   the trip-point error e used in the fit
==============  ==============================================================================

A negative memory only enlarges the effective inputs. A positive memory of half the smallest step (5 uV) or more prints memory_uv but no memory_fit_uv and no tau_ps, because the 10 uV steps would then be decided by less than their own size. When a run at the trip point is missing or undecided, nothing is printed that needs the memory, so only td_1mv_ns and tau_growth_ps remain. A step that decides the wrong way or does not decide also prints no tau_ps. A log that ends early, prints a value twice or prints a garbled value makes the post script exit with status 2.

Memory at 19 um loads
~~~~~~~~~~~~~~~~~~~~~

The first cut shortened its loads from 19 to 12 um, at the cost of preamplifier gain (5.7 to 3.9), because a memory of −3.5 uV at ss_hot bent the older fit on lnabs(ΔV) past its stray bound. The decision bench was run once more with 19 um loads on the extracted netlist (C only) at ss_hot (`signoff sim signoff/comparator_sky130.toml decision --corner ss_hot` in a copy of the project with both loads at 19 um, at commit f752145). The memory was −3.93 uV. The fit on lnabs(ΔV) alone strays by 10.2 % and prints no tau_ps, while the fit with the measured memory strays by 0.85 % and prints tau_ps = 56.88 ps and td_1mv_ns = 0.357. The log is kept as tests/cases/decision_ss_hot_19um.txt. The load length is therefore left to the sizer.

Tests and known misses
~~~~~~~~~~~~~~~~~~~~~~

tests/test_decision.py runs the post script on synthetic logs, written by tests/cases/make_decision_cases.py, and on real logs. The synthetic latch has τ = 40 ps and its decision times are rounded to 1 fs as ngspice prints them. With memories of +3.5, 0 and −3.5 uV, τ is recovered within 2 %, while the same runs fitted without the memory move τ by more than 5 %. Memories of +4.95, +5.05 and +6 uV check the bound, unequal inputs after a low and after a high decision are checked in both orders, and a log without the runs at the trip point prints no tau_ps and no memory.

A bend that is not memory, both 1 mV points 6 ps late with the memory at zero, is a known miss at τ = 40 ps. The fit gives 38.70 ps, 3.3 % low, with a stray of 5.4 %, which is inside the 10 % bound. For three groups of steps a decade apart, a least-squares line moves τ by 0.22 times the bend and leaves a third of the bend at the middle group, so bends between 5.5 and 12 ps at τ = 40 ps shift τ by 3 to 6.5 % unnoticed. The same bend on the 62 ps latch of the design review's finding 14 moves τ by 2.1 %. The test of the 40 ps case is kept and marked as an expected failure.

Offset bench
------------

The offset bench finds one mismatch sample's trip point by successive approximation inside one transient, with one clock cycle a bit. ngspice stops the transient 1.5 ns after every rising edge, where the decision has been made, the control block reads the sign of outp − outn, sets the input for the next cycle with `alter`, and resumes. The new input settles through the preamplifier during the 2.5 ns before the next edge. No bit starts from an operating point, because at 250 MHz the reset does not settle the sources of M5 and M6 and a trial from a DC state trips up to about 2 mV away from the running comparator's trip point.

============  =========================================================================
Cycles        Input
============  =========================================================================
0, 1          −100 mV and +100 mV, the ends of the range
2 to 13       12 bits over ±100 mV (49 uV)
14            the offset found, with the supply stepped from here on
15 to 21      7 bits within ±1.5 mV of that offset (23 uV)
============  =========================================================================

The two ends of the range also serve as the settling cycles. The first end is decided from the operating point, where the 2 mV that a DC state can move the trip point cannot change a decision at 100 mV, and the first bit follows two cycles of running clock. Where the two ends decide alike, the bench prints `bracket = 0` and stops, with no vos_mv and no vos_shift_mv, so that a stuck or wildly offset comparator is a missed row and not a number near the range end. vos_mv is the middle of the interval that the 12 bits leave.

From cycle 14 on, the supply steps down by 100 mV 0.5 ns before each rising edge and comes back 0.3 ns after the falling edge, during reset. The clock's high level follows the supply (`Bclk` multiplies the supply by a unit pulse). The decision of cycle 14 is not used, because it follows an unstepped cycle. vos_shift_mv is the stepped trip point less vos_mv, and vos_shift_bound is 0. A stepped search whose seven decisions all went the same way ended in the outer step of its window, so the stepped trip point lies there or beyond. The bench then prints the window's edge, ±1.5 mV, as vos_shift_mv with vos_shift_bound = 1, and the supply_step row fails with that figure. The post script exits with an error where a bound lies within the supply_step row, which would only happen if the window were narrowed to ±1 mV, and also where vos_shift_mv and vos_shift_bound are not printed together.

The bench ran 25 cycles until the offset rows moved to five corners: two settling cycles at zero, both ends, 13 bits (24 uV), and 7 bits within ±4 mV. A search that ended within 1 % of that window's edge printed no shift. At ss_cold, sample 12 (vos_mv −20.76 mV) printed no vos_shift_mv for that reason, as its log shows with the search's interval printed at every cycle: all seven stepped decisions went low, because the stepped trip point lay above the window, at +5.84 mV (found with the window widened to ±20 mV).

Each vos_mv lies within half a step of the trip point that the search converges to, and each vos_shift_mv within half a step of each search, about 36 uV in all. A shorter search of 11 bits and 6 stepped bits (20 cycles) read the shift of sample 12 at tt as 1.008 mV, where the finer search below gives 0.970 mV, so its 72 uV error was too coarse for the ±1 mV row. The 22-cycle search was held to a finer one of the same samples, 13 bits and 9 stepped bits within ±1.5 mV (25 cycles), at tt and ff_cold over 20 samples each, run outside CI with that deck in place of the offset bench. vos_mv agreed within 12.2 uV, half its last step, and vos_shift_mv within 26 uV (15 uV rms).

A run takes 4.1 s at one core under signoff's models at tt, 0.17 s a clock cycle, and 4.7 s a sample with signoff's own work and the post script. The post script imports SciPy only for the noise bench, which saves 0.8 s a run.

`python3 -m celregen.proof sky130 offset` prints vos_ratio, the sample's offset over the predicted sigma, so that signoff's sigma of the ratios is the measured sigma over the predicted one.

The sized block on the reduced R/C netlist, from `signoff sim signoff/comparator_sky130.toml offset --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 40` on the working tree of commit ff723ca, whose CI run gave the same figures. The supply-step figures are of the first 20 samples, which the row takes.

========  ===============  ===================  ===============  ==========================  ==============
Corner    sigma of vos_mv  mean ± 3 sigma       vos_ratio sigma  largest abs(vos_shift_mv)   shift sigma
========  ===============  ===================  ===============  ==========================  ==============
tt        3.72 mV          −12.07, +10.26 mV    1.13             0.97 mV                     0.44 mV
ss_hot    3.49 mV          −11.41, +9.54 mV     1.08             0.69 mV                     0.35 mV
ss_cold   8.47 mV          −26.52, +24.33 mV    0.646            1.5 mV bound, 11 samples    1.32 mV
ff_cold   3.78 mV          −12.20, +10.47 mV    1.20             0.88 mV                     0.42 mV
ff_hot    3.88 mV          −12.51, +10.75 mV    1.11             0.34 mV                     0.17 mV
========  ===============  ===================  ===============  ==========================  ==============

At ss_cold the offset misses its 5 mV row, and 13 of the 20 shifts lie past ±1 mV (the shift sigma of 1.32 mV counts each bound at 1.5 mV). The same 20 samples with the stepped window widened to ±20 mV, run outside CI, shift by −4.16 to +5.84 mV with a sigma of 2.62 mV. Each shift is close to −0.26 times the sample's offset, so under the step a sample's offset shrinks by about a quarter. The cause has not been traced, and the model predicts a shift sigma of 2.2 mV there. offset_3sigma is held at tt only, and the other corners are printed here for comparison.

The first cut with the 25-cycle search, on its reduced R/C netlist, from `signoff run signoff/comparator_sky130.toml --only spec,faults` on the working tree of the change that added the bench (40 samples for the offset, the first 20 of them for the supply step):

========  ===============  ===================  ====================  ==================================
Corner    sigma of vos_mv  mean ± 3 sigma       vos_ratio sigma       largest abs(vos_shift_mv)
========  ===============  ===================  ====================  ==================================
tt        4.31 mV          −12.13, +13.73 mV    1.17                  0.84 mV
ss_hot    4.26 mV                               1.13                  0.84 mV
ff_cold   4.40 mV                               1.18                  0.66 mV
========  ===============  ===================  ====================  ==================================

At tt the mean of vos_mv is 0.80 mV and the sigma of vos_shift_mv over 40 samples is 0.30 mV.

A sigma from 40 samples lies within 0.78 and 1.22 times the true one (95 %).

The search was held to a second simulation of the same samples. benches/sky130/offset_bisection.sch bisects the trip point 18 times, each trial a transient of three clock cycles from the operating point at a constant input, read at the third decision, and then bisects again with the supply step on every cycle. Run outside CI with its deck in place of the offset bench (`signoff sim ... offset --corner tt --samples 2` in a copy of the project at commit 8b0383a), it gave:

========  ===============  ==============  ====================  ===================
Sample    vos_mv (bench)   bisection       vos_shift_mv (bench)  bisection
========  ===============  ==============  ====================  ===================
1         1.624            1.648           −0.469                −0.500
2         −1.355           −1.347          +0.281                +0.279
========  ===============  ==============  ====================  ===================

Both agree within 0.1 mV, and the shifts have the same sign. The same bisection on the sized block, samples 1 to 4 at tt (`signoff sim ... offset --corner tt --samples 4` on the working tree of the change that cut the search to 22 cycles), gave vos_mv of 4.290, −3.692, 0.972 and 0.753 mV against 4.272, −3.687, 0.952 and 0.757 mV from the 22-cycle search, and shifts of −0.464, +0.307, +0.137 and −0.217 mV against −0.434, +0.293, +0.152 and −0.223 mV, within 20 uV and 30 uV.

Noise bench
-----------

The noise bench measures the input-referred noise from an S-curve. Each noise source of the comparator is injected where it arises, as a current, with the density that .noise gives it at its own bias. Before the transient the bench takes three things from small-signal analyses at the reset point. The capacitance across the outputs comes from an AC analysis with a current across the outputs, and the capacitance at each source of M5 and M6 (x1.xn and x1.xp) from an AC analysis at 1 GHz with a current into that node. The preamplifier's output noise at 316 MHz, above the flicker corner and below its pole, comes from .noise, and divided by the impedance that a current across pn and pp sees at the same frequency it gives the current density of the preamplifier's channel and load noise (preamp_pa). The input-referred density at the same point (density_nv) sets the spread of the levels.

The transient first finds the trip point without noise by a successive approximation of its own, 13 bits over ±100 mV after two settling cycles, with both ends of the range decided first, as the offset bench's 25-cycle search did. Where both ends decide alike it prints ``bracket = 0`` and nothing more. The run then stops. Its last cycle, within a bit of the trip point, gives the node voltages of the latch at 20 taps 10 ps apart from tick 301, 10 ps after the edge, where the reset switch has opened. At each tap a twin of M1, M3, M5 and M7, one finger of the device as the design gives it (build/benches/sky130/twins.spice, written by ``celregen benches`` from designs/sky130/comparator.json), is held at the outn side's terminal voltages, and .noise gives its drain current noise at 1 GHz through a 1 Ω current-controlled source. Times the device's fingers this is its density at that tap. signoff notes the four twins as kit devices that are in no layout. They are joined to nothing of the comparator and only give densities. The levels of the device sources are parameters, set with alterparam, and a reset of the circuit applies them. A second transient then starts afresh at the trip point and applies seven levels around it with the noise on, 100 decisions each, spread over ±1.5 times the preamplifier's own noise (guess_uv).

The noise sources are trrandom sources, redrawn once a clock cycle 1 ns after each deciding edge, each weighting a raised-cosine pulse at its tap. Forty-one of them, 20 ps apart from 0.7 ns before the edge to 0.1 ns after it, drive a current across pn and pp with the preamplifier's density. Twenty for each latch pair (M1 and M2, M3 and M4, M5 and M6) drive a current from drain to source with the pair's density at each tap, into the outn side's device and reversed into the outp side's, and twenty more drive M7 between the outputs. A pair's two sides are independent, so only their difference reaches the decision, and that difference is injected with half the power of one side. The common part of the pairs and M8's noise, which is common to both sides, are left out. One more source puts a Gaussian charge of sqrt(kT·C) across the outputs at tick 301, and two more put independent Gaussian charges of sqrt(kT·C) from ground into x1.xn and x1.xp at the same instant, each with the capacitance of its own node. The device sources start at that instant too, so the charges stand for the noise before it. A single trrandom source of 20 ps sample time would set a breakpoint every 20 ps, after each of which ngspice cuts the step to a tenth, and it took six times as many steps. Two pilot capacitors that the error control sees hold the step near 17 ps while the preamplifier's samples are on, because without them the step grows to 100 ps and undersamples the noise. The decisions are read after the run, 1.5 ns after each edge, from the outputs interpolated on a 20 ps grid. The parameter known switches the device sources off and adds one source of that sigma at the input, held for each clock period.

The charges at the sources of M5 and M6 go into the node that the drains of M1 and M2 use. On the schematic the sources of M5 and M6 share that node. In the reduced R/C netlist each node is split in two, with xn on the drains of M1 and xn__1 on the sources of M5, joined by 23 Ω, and likewise for xp. The charge therefore reaches the sources of M5 and M6 through a time constant well below 1 ps. tests/test_noise_bench.py checks both netlists for this. A netlist without either node must not run on without the charges, and in ngspice a missing node would float and stall the transient operating point. The deck therefore holds each node to ground through a noiseless 1 pS, and it stops with an error when either capacitance comes out below 1 fF.

``python3 -m celregen.proof sky130 noise`` fits a probit to the seven counts (celregen/noise.py) and prints vn_uv, its standard error vn_error_uv, the fitted centre and vn_ratio, which is vn_uv over the predicted noise_uv. A run that brackets its trip point must also print cxn_ff and cxp_ff, the two capacitances, or the post script fails. The bench also prints each twin's density at the opening tap and its rms over the taps (m1_open_pa, m1_rms_pa and so on, for a whole device) and the node voltages at the opening tap (open_xn and so on).

The figures below come from ``signoff sim signoff/comparator_sky130.toml noise --corner tt,ss_hot,ss_cold,ff_cold,ff_hot`` on the reduced R/C netlist of the block at commit acd2f85, on the working tree of the change that brought the twins. The bench before it is in the last column.

=======  =============  ========  =========  ==========  =================
Corner   vn_uv          vn_ratio  preamp_pa  m1_rms_pa   Before the change
=======  =============  ========  =========  ==========  =================
tt       336 ± 22 uV    1.05      4.13       13.4        620 ± 58 uV
ss_hot   403 ± 26 uV    1.06      4.50       11.2        663 ± 58 uV
ss_cold  597 ± 67 uV    0.91      3.61       11.5        1053 ± 198 uV
ff_cold  293 ± 19 uV    1.15      3.76       14.9        454 ± 36 uV
ff_hot   439 ± 28 uV    1.17      4.66       15.3        530 ± 36 uV
=======  =============  ========  =========  ==========  =================

The bench before the change made two approximations that each raised vn_uv. It injected the latch's noise as one current across the outputs whose density followed the outputs' common level between .noise points of the whole latch with the clock held high, at the metastable point and with both outputs pinned at 0.75 and 0.9 of the supply. Early in the evaluation, where the sensitivity is greatest, the outputs sit high but the latch carries far less current than with its outputs pinned there, so that density was up to 4.4 times the metastable one in power. It also injected the preamplifier's input-referred density at the input, white up to the 25 GHz of its 20 ps samples. Above 1 GHz the input reaches the preamplifier outputs through the gate-drain capacitance of MP1 and MP2 as well as through their transconductance, and the input-referred density of the real sources falls (8.86 nV/√Hz at 316 MHz, 7.39 at 3.16 GHz and 6.25 at 10 GHz at tt on the reduced R/C netlist), so a white source at the input carries more noise to the decision than the channel and load noise do at the outputs. Each source alone at tt on the reduced R/C netlist, with the alter lines of the others removed and run as ``celregen.benches.run`` runs it with ``.option seed=1``:

================================================  ==============  ================  ============
Sources on                                        tt              ff_hot            Second method, tt
================================================  ==============  ================  ============
preamplifier, a current across pn and pp          244 ± 15 uV     338 ± 21 uV       254 uV
preamplifier, its input density at the input      305 ± 19 uV     419 ± 26 uV
latch devices (twins)                             215 ± 14 uV                       203 uV
latch devices and the three reset charges         234 ± 14 uV                       245 uV
================================================  ==============  ================  ============

The model's terms at tt are 249 uV for the preamplifier and 156 uV for M1, M5 and M3 (Comparator model, Noise). The model leaves out M7, to which the second method gives 44 uV, and its M1 term is 97 uV against 147 uV from the second method.

The bench carries flicker noise only as far as the .noise densities hold it at 316 MHz and 1 GHz, where it is injected as if it were white. In the bench's own .noise analyses at tt on the reduced R/C netlist, run once with each generator printed on the working tree of the change that added the charges at the sources of M5 and M6 (decks not kept), the 1overf generators carry 2.0 % of the power of the preamplifier's input density at 316 MHz. The raised-cosine samples pass 96 % of the preamplifier's noise power through its pole and about 90 % of a latch current's through a one-pole latch of 31 to 48 ps.

tests/test_noise_bench.py holds the bench's densities to .noise of each device alone at tt on the schematic. The bench's own control block runs up to the transient, the deck reads every node voltage at the reset point, and each device's fingers are simulated alone at its own VGS, VDS and VSB. The preamplifier's input density is the drain current noise of MP1 and MP2 and the loads' 4kT/R, times the differential output impedance zdm (half the output difference for a unit current across pn and pp), divided by the gain at 316 MHz, within 10 %, and the current density across pn and pp is half the root sum of the same four, within 10 %. The channel noise of MP1 and MP2 reaches the output as a differential current of its full size, whatever the tail's impedance, and so does each load's. For the twins, the deck holds the clock at 0.7 of the supply and the outputs 0.2 V apart, so that every latch device conducts and the two sides differ, and runs the bench's own twin block at that point. Each twin times the square root of its device's fingers must give the device alone with all its fingers at the schematic's own nodes, within 2 %. With the gate of M5's twin taken from outn instead of outp, the twin gave 3.77 pA/√Hz against 10.19 for M5 alone.

The deck is written by benches/sky130/make_noise_sch.py from its control block, benches/sky130/noise_control.spice, because its banks of noise sources are regular.

Second method: charge impulses
------------------------------

The input-referred noise is computed a second time, outside CI and at tt only, without the S-curve and without the densities of the noise bench or of the device tables. A charge impulse is injected at one point of the comparator in every cycle of a running clock, and the shift that it gives the trip point is found by the offset bench's successive approximation. The variance at the input is the sum over sources and instants of the squared shift per unit charge times the charge variance of the source's white noise over the instant's spacing. A one-sided density S over a spacing Δt carries a charge of variance S/2·Δt. ``python3 -m celregen.impulses NETLIST WORK`` (celregen/impulses.py) runs the whole calculation on one netlist, writes every source and instant to WORK/impulses.csv (charge, shifts for q, −q and 2q, biases, density, contribution) and prints the table below, which it also keeps in WORK/impulses.txt.

Searches
~~~~~~~~

Each run is the offset bench's circuit with the supply step moved out of the run. It decides both ends of the ±100 mV range, then runs one search without impulses and up to 24 searches with impulses, one after the other in the same transient. Every search is the offset bench's: 12 bits of one clock cycle each, whose result is the middle of the last interval, 48.8 uV wide. The impulse of a search recurs in each of its 12 cycles at the same instant from the clock edge, so every decision sees it. Its shift is its trip point less that of the run's search without impulses.

An impulse is a raised cosine of 3 ps in six flat pieces, driven through a 10 aF coupling capacitor by a staircase voltage. A current source is not used, because the charge it delivers depends on where the solver places its time points. A 3 ps pulse from a B source, a PULSE or a PWL source delivered between 0.75 and 1.25 times its charge from cycle to cycle, since ngspice restarts with backward Euler after each breakpoint, and the same search then gave −1.51, −1.07 and −1.12 mV in turn. A step across a capacitor moves exactly its charge whatever the time points. Every run carries the coupling capacitors of all injection points of both sides, about 40 aF on each output, so that they load the two sides alike. In a first trial a 10 aF imbalance between the outputs moved the trip point by one step.

========  =============================  ================================
Source    Injection                      Instants
========  =============================  ================================
M1 to M8  drain to source                from the edge, M7 also before it
pn, pp    drain of MP1 or MP2 to ground  before and after the edge
outputs   outn to outp                   before the edge and at it
xn, xp    source of M5 or M6 to ground   before the edge and at it
========  =============================  ================================

The instants lie on a grid of 7.5 ps, τ/4 at τ = 30 ps, counted from the clock edge at 100 ps. A first pass every 30 ps is widened until the sensitivity at both ends has fallen below 1 % of its peak, and every grid instant between the ends is then searched. The option --coarsen skips every second instant where the first pass puts the sensitivity below a tenth of its peak, and neither run below used it. Before 60 ps ahead of the edge the 30 ps grid is kept, because the preamplifier outputs change there with their own time constant of about 280 ps. The first charge is 0.4 fC (0.1 fC at pn and pp, 2 fC at M8), and it is rescaled toward a shift of 1.25 mV up to four times, to at most 2 fC. Larger charges are not linear, since 20 fC at pn 60 ps after the edge moved the trip point by 1.17 mV where 3 fC moved it by one step. Where 2 fC moves the trip point by less than 0.5 mV, in the tails below about a tenth of the peak, the charge stays at 2 fC. The sensitivity is the odd part, (shift(q) − shift(−q))/2q. Linearity holds where shift(−q) + shift(q) and shift(2q) − 2·shift(q) each lie within two steps (97.7 uV), the most that the rounding of three searches allows. A source that fails it stays in the sum and is listed below.

The mirror side (M2, M4, M6, pp and xp) is searched at its partner's peak and near 30 % of the peak on each side, with the partner's charges. Where every shift has the size of its partner's within two steps, the mirror side takes its partner's sensitivities and its own densities. Otherwise it is searched at every instant.

Densities and reset
~~~~~~~~~~~~~~~~~~~

A noiseless run of the same bench finds the trip point by the same search and runs two more cycles there. The first of them gives the terminal voltages of every latch device at each instant. Each device's density comes from .noise in a deck of its own that holds the device's instance lines as the netlist writes them (fingers, model, W and L, with m= in the reduced netlist). Each terminal is held at its voltage at the instant, and the drain current into a 0 V source is read at 1 GHz through a 1 Ω current-controlled source. The density is the total less the flicker generators (1overf), and the flicker is summed apart. The density at pn is that of MP1 and RL1 together into a short at the drain of MP1 and the lower end of RL1, at the operating point of the reset with the clock low.

The reset's charges are placed at the clock edge, each with a variance of kT·C, where C comes from an AC analysis at 1 GHz at the reset point, across the outputs and to ground at the sources of M5 and M6. The latch leaves equilibrium at the edge. M8's gate passes 0.5 V at 89 ps, and M7's density falls by four decades between 7.5 and 22.5 ps after the edge. The charges therefore stand for all the noise before the edge, and every device's own noise counts from the edge on, M7's included. As a check, M7's own noise before the edge, from its density and its impulses, is set beside the charge across the outputs.

Results
~~~~~~~

Both netlists were run with ``taskset -c 2,3 python3 -m celregen.impulses NETLIST WORK``, on build/layout/sky130/comparator_rc.spice into build/impulses/rc and on designs/sky130/comparator.spice into build/impulses/schematic, on the working tree at commit e52087e with this change. Commit 906af9d leaves both netlists and the offset bench as they were. Every mirror check was symmetric within two steps on both netlists, so the mirror sides are counted by symmetry with their own densities. The runs are the folders under WORK/build/runs. Each row's density run is named for its source, impulses.csv names the search runs of every instant, and the table counts the search runs of each source.

=============  ===========  =========  ===========  ==========  ======================================  ===============================
Source         R/C share    R/C sigma  Sch. share   Sch. sigma  Method                                  Runs (R/C, schematic)
=============  ===========  =========  ===========  ==========  ======================================  ===============================
M1, M2         8.6 % each   104 uV     8.0 % each   102 uV      impulses on M1, own density             density-M1, M2; 27, 25 searches
M3, M4         0.6 % each   28 uV      0.5 % each   26 uV       impulses on M3, own density             density-M3, M4; 28, 25 searches
M5, M6         6.5 % each   90 uV      5.3 % each   83 uV       impulses on M5, own density             density-M5, M6; 28, 25 searches
M7             1.6 %        44 uV      1.0 %        35 uV       impulses from the edge, own density     density-M7; 28, 25 searches
M8             0.0 %        0 uV       0.0 %        1.7 uV      impulses, own density                   density-M8; 20, 18 searches
pn, pp         25.9 % each  180 uV     29.9 % each  197 uV      impulses on pn, density of MP1 and RL1  density-pn, pp; 59, 51 searches
reset outputs  12.2 %       123 uV     9.7 %        112 uV      kT·C at the edge (31.18, 28.16 fF)      noiseless; 4, 4 searches
reset xn, xp   1.5 % each   43 uV      0.9 % each   34 uV       kT·C at the edge (19.86, 17.57 fF)      noiseless; 3, 3 searches
total                       353 uV                  360 uV
=============  ===========  =========  ===========  ==========  ======================================  ===============================

Grouped, the reduced R/C netlist gives 254 uV from the preamplifier, 203 uV from the latch devices and 137 uV from the reset charges, and the schematic gives 279, 193 and 122 uV. M7's own noise before the edge gives 108 uV against the 123 uV of the charge across the outputs on the reduced R/C netlist, and 106 against 112 uV on the schematic. The flicker generators' 1 GHz density over the same instants, which the total leaves out, would add 75 uV (reduced R/C) and 80 uV (schematic) in quadrature. M8 moved the trip point by at most one step at 2 fC at every instant, because its noise is common to both sides, and a full step at every instant would bound its part at 5.2 uV.

The S-curve comes from the noise bench with twins (Noise bench). The reduced R/C figure is from ``signoff sim signoff/comparator_sky130.toml noise --corner tt`` on the working tree of the change that brought the twins. The schematic figure is from the same deck run as ``celregen.benches.run`` runs it, with ``.option seed=1`` added. Both are of the block at commit acd2f85, on which the impulse sums were run.

===========  ========  =============  ================  ======  ====================
Netlist      Impulses  S-curve vn_uv  Impulses/S-curve  Result  Before the twins
===========  ========  =============  ================  ======  ====================
reduced R/C  353 uV    336 ± 22 uV    1.05              met     620 ± 58 uV, 0.57
schematic    360 uV    376 ± 25 uV    0.96              met     549 ± 46 uV, 0.66
===========  ========  =============  ================  ======  ====================

Both netlists hold the 20 % agreement. Neither method was changed toward the other. The bench before the twins missed it, with its latch source alone at 469 ± 35 uV on the schematic where the impulse sum gives 193 uV for the latch devices. With the twins, the latch devices and the three reset charges give 258 ± 16 uV on the schematic and 234 ± 14 uV on the reduced R/C netlist, where the impulse sums give 228 and 245 uV.

Linearity fails at 9 distinct instants on the reduced R/C netlist and at 15 on the schematic, which carry 2.5 % and 6.2 % of the variance. M5 fails on both netlists from the edge to 15 ps, where it is near cut-off and its charge of 0.7 to 1.7 fC moves its source by 40 to 85 mV, and again between 45 and 105 ps. pn fails at 30 ps after the edge on both netlists, at 37.5 and 52.5 ps on the reduced R/C netlist and at 630 ps before the edge on the schematic, each at 2 fC. The schematic also fails at M1 at 0, 30 and 82.5 ps, at the charge at xn, and at M8, which moves by one step alike for +q and −q. The charge at xp fails on both netlists, by less than 0.01 uV and by one step past the bound. The instants held at 2 fC below 0.5 mV carry 0.4 % (reduced R/C) and 0.3 % (schematic) of the variance.

The reduced R/C netlist took 683 searches in 91 runs, 2457 s at one core in all, or 27 s a run and 3.6 s a search, and 24 min on the two cores, of which 11.5 min were a first pass that was stopped and resumed from its kept searches when the grid before the edge was set to 30 ps. The schematic took 602 searches in 80 runs, 5550 s at one core, or 69 s a run and 9.2 s a search, and 52 min on the two cores. A search costs 12 clock cycles, about 0.25 s a cycle on the reduced R/C netlist and 0.63 s on the schematic. Each run adds 4.4 s to load the models, its two range ends and its own search without impulses, which is why the small runs that widen the first pass cost most per search. The noiseless and density runs add under 80 s a netlist.

Tests
~~~~~

tests/test_impulses.py needs no long simulation. It checks that two sources given in either order give the same sum and that a constant sensitivity gives h²·S/2·T, that linearity holds within two steps and fails just past them on either side, that a failure is reported with its figures, that the window around 1 % of the peak is the same in either order, and that search, density and noiseless logs that are garbled, cut short or missing a figure are refused. One small ngspice case injects impulses through the same staircase into 41 copies of a 10 kΩ by 100 fF network, 1/8 of RC apart, reads each at one instant, and takes the resistor's density from the same .noise deck. The impulse sum gives sqrt(kT/C) within 3 %.

Kickback bench
--------------

Each input is driven from its source through 1 kOhm, and the input difference steps from 0 to +5 mV and to −5 mV, four cycles each. kick_mv is the largest peak-to-peak swing of v(inp) − v(inn) over the last cycle of each input, where the preamplifier has settled. Each window runs from a rising clock edge to 50 ps before the next input step. The windows first ran to the next rising edge, 100 ps past the start of the step, so the step itself was read as a kick. That gave 7.6 mV on the first cut and 4.7 mV on the sized block at tt, where the disturbance is 1.4 mV.

On the reduced R/C netlist the bench gives 1.37, 1.20, 0.82, 1.70 and 2.07 mV at tt, ss_hot, ss_cold, ff_cold and ff_hot (celregen.benches.run on the working tree of the change that moved the windows), against the stretch row's 5 mV. A run takes 15 to 17 s at one core.

The kick is held to a hand calculation at tt in tests/test_kickback.py. When the clock rises, lt and both x nodes fall by about 0.88 V together. This pushes the preamplifier outputs down by about 220 mV and the inputs by 33 mV, equally on both sides, so none of it reaches v(inp) − v(inn). The differential part comes from the decision. The losing output discharges through its cross-coupled NMOS into its x node and on through the latch input device, which sits in triode once lt is at ground. Taken where the outputs have parted by the metastable level, the discharge is C_out·V_m/(2τ) = 74.1 fF × 0.854 V / (2 × 19.6 ps) = 1.61 mA, and across the 52.3 ohm channel of M1 it parts the x nodes by 84 mV. The 11.7 fF gate-drain capacitance of M1 against the 55.6 fF of its gate node (24.1 fF of M1 and 31.5 fF of the drain of MP2) passes 17.6 mV of that to pp − pn, and the 11.7 fF gate-drain capacitance of MP2 against its 140 fF gate passes 1.48 mV on to v(inp) − v(inn). The schematic's transient at tt agrees along the way, with 88 to 93 mV between the x nodes and 18.5 mV peak to peak on pp − pn, and the bench gives 1.52 mV on the schematic, 1.03 times the hand figure (`python3 -m pytest -q tests/test_kickback.py`).

Crossings
---------

The corners of the limits file are the ones that CI runs. The crossings beyond them are run once outside CI with the decision bench, on the reduced R/C netlist, by `python3 -m celregen.crossings`. It runs the bench at each crossing with that crossing's models, passives, temperature and supply (the clock's high level follows the supply, and the input common mode stays at 0.9 V), judges tau and td_1mv against the locked limits, and writes doc/crossings.csv with the key of the reduced netlist it ran on (Extraction, Held to the full netlist). A crossing where either 1 mV step decides the wrong way prints no td_1mv_ns and no tau_ps, and is a miss. The same run builds the device tables of the crossings in build/tables/sky130, predicts the preamplifier's gain at each, and runs the noise bench with seed 1 at the two of lowest gain, judged against the noise row's 400 uV. tests/test_crossings.py holds the record to the present layout and tau and td_1mv met at every crossing, so a layout change needs a new run. The noise at the two crossings is a listed miss while it exceeds its row.

=========================  =======  ======  =======  ========  =========  ==========  ========  ============
Crossing                   Process  Supply  Temp.    Passives  τ (ps)     td_1mv      trip_uv   vn_uv
=========================  =======  ======  =======  ========  =========  ==========  ========  ============
slow, cold, high supply    ss       1.98 V  −40 C    high      27.9       0.224 ns    229
fast, hot, low supply      ff       1.62 V  125 C    low       35.6       0.262 ns    −127      439 ± 28
slow, cold, low passives   ss       1.62 V  −40 C    low       47.2       0.370 ns    672
slow, hot, low passives    ss       1.62 V  125 C    low       47.5       0.349 ns    −7        520 ± 35
fast, cold, high passives  ff       1.98 V  −40 C    high      21.4       0.156 ns    −21
fast, hot, high passives   ff       1.98 V  125 C    high      28.5       0.212 ns    3
sf                         sf       1.8 V   27 C     typical   31.0       0.238 ns    111
fs                         fs       1.8 V   27 C     typical   30.9       0.229 ns    −57
sf, cold, low supply       sf       1.62 V  −40 C    typical   37.7       0.294 ns    394
fs, cold, low supply       fs       1.62 V  −40 C    typical   34.9       0.245 ns    −28
sf, hot, high supply       sf       1.98 V  125 C    typical   30.6       0.232 ns    15
fs, hot, high supply       fs       1.98 V  125 C    typical   32.1       0.248 ns    −22
=========================  =======  ======  =======  ========  =========  ==========  ========  ============

The model puts the preamplifier's gain at 2.33 at slow, hot, low passives and 2.53 at fast, hot, low supply, against 3.08 at tt, and the next lowest is 2.69 at slow, cold, low passives. The noise bench gives 439 ± 28 uV and 520 ± 35 uV at those two (`python3 -m celregen.crossings` on the working tree of the change that added them, on the block of commit acd2f85), over the 400 uV of the noise row, as at ss_hot and ff_hot.

Every crossing decides both signs and meets both rows (`python3 -m celregen.crossings` on the working tree of the change that keyed the records to the reduced netlist, key c20355a516a439e7, which gave the same figures to every digit as the run on the unmerged netlist of the change that made the sized design the block, and again with the noise bench added). The slowest is ss at 1.62 V and 125 C with low passives, at 47.5 ps against 60 ps. The trip point without mismatch leaves the ±500 uV that the project holds at one crossing, 672 uV at ss, 1.62 V, −40 C with low passives. At the sign-off corners the same layout gives −8 uV at tt and 382 uV at ss_cold. The systematic offset belongs to the matched layout, which is not built yet. The first cut's layout gave 2,158 uV at the worst crossing and 57.0 ps at the slowest.
