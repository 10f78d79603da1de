CI budget
=========

CI must finish within 60 minutes on two cores. The benches are budgeted in seconds a run at one core, on the extracted netlist, and every bench that lands is timed against its line.

Measured runs
-------------

The sized block has 314 fingers. Its reduced R/C netlist merges the fingers that share every node into 49 instances of m=N (Extraction), because ngspice evaluates a model once for each instance. The SKY130 figures below are wall times of one run of the netlisted bench by celregen.benches.run, pinned to one core with taskset while other work ran on the remaining cores, on the working tree of commit 9f74345. The runs of the unmerged netlist are from the reduced-against-full comparison at the same layout (Extraction), with other runs on the machine.

=========================  ==========  ==============  ===============  =============
Work                       Budget (s)  Merged R/C      Unmerged R/C     Full R/C
=========================  ==========  ==============  ===============  =============
decision, one corner       25          11.6 to 13.6    34.4 to 45.3     389.7 to 962.5
current, one corner        10          6.1             9.5 to 12.2      192.3 to 199.9
offset, one sample         6           4.7             17 to 25
kickback, one corner       15          5.6             8.4
DRC, LVS and extraction    200         8 in all
=========================  ==========  ==============  ===============  =============

The offset figure is of the 22-cycle search at tt under `signoff sim` at one core, with signoff's own work and the post script, at the commit that moved the offset rows to five corners. ngspice alone takes 4.1 s, 0.17 s a clock cycle, and the 25-cycle search took 7.3 to 8.3 s a run under celregen.benches.run, which loads the combined library in 3.5 s.

The first cut's figures, before the sizer, were 18.6 to 19.6 s for the decision bench and 6.2 to 6.5 s for the current bench on its reduced netlist of 120 fingers, at the layout of commit e913248. The reduced netlist costs 1.5 to 1.6 times the C-only one, because every net keeps a node for each device's terminal (57 nodes and 130 resistors, against 572 nodes and 1,981 resistors in the full netlist). The decision bench takes about the same number of time points on either netlist (16,445 on the C-only one and 15,731 on a first version of the reduced one, at ss_hot), so the extra cost is in each iteration. The figures of benches that do not exist yet are scaled from the C-only costs by 1.55.

SG13G2 has no comparator of its own until the sizer writes one. Its figures were taken on a stand-in, the first-cut netlist with every device mapped to sg13_lv_nmos or sg13_lv_pmos and rhigh loads, written in a scratch copy and not committed, under a configuration of the same benches with the kit's conditions. The SKY130 figures beside them were taken the same way, on the schematic at tt, at the same commit. The library figure is a deck of the comparator and an operating point only, and the short transient is two clock cycles at a 2 ps step, less the library figure.

=================================  ============  ============
Work, one core                     SKY130 (s)    SG13G2 (s)
=================================  ============  ============
library load and operating point   0.91          0.87
two cycles at a 2 ps step          1.87          4.09
current bench, tt                  3.25          6.06
current bench, three corners                     5.8 to 6.2
decision bench, five corners                     13.9 to 16.2
=================================  ============  ============

The SG13G2 models are PSP, loaded through OSDI, and a transient step costs about twice as much as on SKY130. At the 20 ps step of the current bench, a clock cycle costs 0.26 s on the SG13G2 schematic, and 0.21 to 0.33 s on the SKY130 extracted netlist. The benches that do not exist yet are budgeted from these costs a cycle. signoff loads the SKY130 models from the split files of the kit's continuous library in under a second, while a deck that loads the combined library's section takes 3.5 s (below).

Device tables and mismatch fit
------------------------------

`make tables` and `make mismatch` were timed on this machine at commit 03d08a1 by `python3 -m celregen tables --kit KIT` and `python3 -m celregen mismatch --kit KIT` under taskset. They belong to the first line of the budget table.

=================  ===========  ===========
Work               One core     Eight cores
=================  ===========  ===========
SKY130 tables      24.1 s       7.7 s
SG13G2 tables      3.6 s        2.1 s
SKY130 mismatch    138.5 s      26.8 s
SG13G2 mismatch    29.1 s       7.4 s
all four           195 s        44 s
=================  ===========  ===========

A SKY130 table run takes about 5 s at one core, of which the model library takes 3.5 s. The SKY130 mismatch fit is dominated by the expansion of 22,800 instances at about 6.5 ms each, because the kit keeps its binned model cards inside every device's subcircuit. It runs as 12 netlists, one a device type and width, so each stays under 2 GB even with eight running at once.

`taskset -c 0,1 bash .ci/run` in a fresh clone at commit 03d08a1, with an empty HOME, took 186 s in all: tables 18 s, mismatch 89 s, layout and benches 1 s, tests 33 s and the sign-off 40 s.

The decision bench spends almost all of its time in transients. Every search step changes its sources with `alter`, so the library is loaded once a run. A deck of the SKY130 library and one resistor takes 3.5 s at one core on this machine (ngspice -b under taskset, at commit 03d08a1), so the load is a large part of the short runs. The current bench runs at a 20 ps step, because at 2 ps it stopped with "Timestep too small" at tt on the source node of the tail transistor. Steps from 1 to 20 ps that completed gave the same mean current within 0.1 uA.

Whole CI run
------------

`taskset -c 0,1 bash .ci/run` in a fresh clone at commit 906af9d, made at a path where no clone lay before, with an empty HOME, took 2,157 s in all: tables with the noise tables 53 s, mismatch fit 89 s, layout, extraction and benches 4 s, predictions 52 s (the latch transient and its noise at every corner of both kits), tests 662 s (400 passed and 7 listed misses) and the sign-off 1,291 s, of which the specification took 742 s and the four faults 549 s. The noise tables add about 50 core-seconds (41 s for SKY130's five corners and 9 s for SG13G2's at one core), and the tests of the noise model, the noise tables, the bench's density holds and the planted sources at ss_cold about 280.

`taskset -c 0,1 bash .ci/run` in a fresh clone at commit ff723ca, made at a path where no clone lay before, with an empty HOME, took 1,994 s in all: tables 29 s, mismatch fit 88 s, layout, extraction and benches 4 s, predictions 43 s, tests 537 s (318 passed and 4 listed misses) and the sign-off 1,286 s, of which the specification took 716 s with the offset rows at five corners and the four faults 569 s. Little other work ran on the machine's other cores during the run. At commit 3f90fc2, with the offset rows at three corners and the 25-cycle search, the same run took 1,775 s: specification 636 s, faults 518 s, tests 476 s.

The run at commit 9f74345 took 1,114 s in all: tables 27 s, mismatch fit 83 s, layout, extraction and benches 3 s, predictions 35 s (the latch transient at the offset corners of both kits), tests 346 s (both kits resized by the sizer, 75 and 105 s) and the sign-off 612 s, of which the specification took 280 s and the four faults 331 s. At commit eb75ba9, the same block with its fingers apart in the reduced netlist, the run took 3,131 s: specification 1,292 s, faults 1,375 s, tests 313 s. Other work ran on the machine's other cores during both runs, and none on the two cores. Earlier runs of the first cut took 1,102 to 1,950 s on the same two cores, so the machine's speed varies by about a half between sessions.


Budget table
------------

The seconds a run are at one core, on the reduced R/C netlist for SKY130 and on the schematic for SG13G2. Lines marked as estimates are budgets for benches that do not exist yet, and each bench is timed against its line before it lands. A clock cycle of the offset bench costs about 0.17 s on the merged R/C netlist of the sized block, and 0.26 s on the SG13G2 schematic.

.. list-table::
   :header-rows: 1

   * - Work
     - Runs
     - Seconds a run
     - Core-seconds
     - Basis
   * - install, tables, mismatch fit, layout, extraction, predictions, benches, tests
     -
     -
     - 1,760
     - 1,732 measured (866 s on two cores at commit 906af9d before the sign-off), with the noise tables, the sizer's resize of both kits and the ss_cold planted sources in the tests
   * - DRC, LVS, extraction
     -
     -
     - 20
     - 7 measured
   * - SKY130 decision, 5 corners
     - 5
     - 16
     - 80
     - 11.6 to 13.6 measured
   * - SKY130 current, 5 corners
     - 5
     - 10
     - 50
     - 6.1 measured
   * - SKY130 offset, 40 samples at 5 corners
     - 200
     - 5
     - 1,000
     - 4.7 measured, 22 cycles: both range ends, 12 bits, then the supply-step search as 7 bits within ±1.5 mV of the unstepped result after one stepped cycle
   * - SKY130 noise, 5 corners
     - 5
     - 92
     - 460
     - 91.9 measured at one core at tt under `signoff sim` with the latch devices' twins (84.7 for the bench before them), while other work ran on the machine's other cores
   * - SKY130 kickback, 5 corners
     - 5
     - 8
     - 40
     - 5.6 measured at tt
   * - faults: offset_3sigma 40 runs at tt, supply_step 100 at five corners, decision 5, LVS, guard ring
     - 145
     - 5 and 16
     - 1,200
     - 1,138 measured at commit ff723ca (569 s on two cores) without the guard ring; the supply_step fault runs its 100 samples in series on one core
   * - error-detection loop at tt
     - 1
     - 550
     - 550
     - estimate, 1,000 counted cycles and a calibration of about 300
   * - SG13G2 decision, 5 corners
     - 5
     - 18
     - 90
     - 13.9 to 16.2 measured on the stand-in
   * - SG13G2 current, 5 corners
     - 5
     - 8
     - 40
     - 5.8 to 6.2 measured on the stand-in
   * - SG13G2 offset, 40 samples at tt with 20 supply-step samples
     - 40
     - 7
     - 280
     - estimate, 22 cycles at 0.26 s
   * - SG13G2 noise, 5 corners
     - 5
     - 190
     - 950
     - estimate, 720 cycles
   * - SG13G2 kickback, 5 corners
     - 5
     - 10
     - 50
     - estimate
   * - total
     -
     -
     - 6,570
     - 54.8 minutes on two cores

CI must end within 60 minutes on two cores, which is 7,200 core-seconds, and the budget keeps a reserve of 10 %, so the total must stay under 6,480 core-seconds (54 minutes). The work that exists cost 4,314 core-seconds (2,157 s on two cores at commit 906af9d), against 4,575 in its lines. The error-detection loop and the SG13G2 benches are estimates, 1,960 core-seconds together, so the closing sum is 6,274 core-seconds from the measured run and these estimates (52.3 minutes on two cores), inside the reserve, and 6,535 from the lines, 55 over it. The noise bench with the latch devices' twins takes 7 s more a corner than the run at commit 906af9d measured, which brings the closing sum to 6,309 core-seconds (52.6 minutes) and the lines to 6,570. The lines are budgets with room in them, and the closing sum is the figure that is held. No row, corner or sample was dropped.

With the offset rows at five corners and the 25-cycle search, the recount from measured figures was about 3,350 s on two cores with the SG13G2 benches and the error loop, over the reserve. Two changes and a recount brought it back. The search was cut from 25 to 22 cycles, and the post script loads SciPy only for the noise bench, which saves 0.8 s a run of every other bench. The SG13G2 offset line now counts 40 runs rather than 60, because the supply-step row reads the first 20 samples of the same runs, as it does on SKY130.

The decision, current, offset, noise and kickback benches, the layout checks, the extraction, the four faults, the device tables, the mismatch fit and the sizer exist so far.
