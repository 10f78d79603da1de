CI budget
=========

CI must finish within 60 minutes on two cores. The benches are budgeted in seconds a run at one core, on the extracted netlist, and every bench that lands is timed against its line.

Measured runs
-------------

The bench figures are wall times of one `signoff sim` run pinned to one core (taskset -c 0 or 1), which includes signoff's own preparation. The SKY130 extracted figures are from the layout at commit f70b7d2, at tt and ss_hot, and its schematic figures from the five corners of an earlier first cut.

=========================  ==========  ======================  ======================
Work                       Budget (s)  Extracted netlist (s)   Schematic (s)
=========================  ==========  ======================  ======================
decision, one corner       20          16.0 to 17.6            8.1 to 9.2
current, one corner        10          5.2 to 7.5              3.5 to 4.1
DRC, LVS and extraction    200         6 in all
=========================  ==========  ======================  ======================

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

`taskset -c 0,1 bash .ci/run` in a fresh clone at commit 2596ddd, with an empty HOME, took 185 s in all: tables 17 s, mismatch fit 88 s, layout and benches 2 s, tests 34 s and the sign-off 39 s (decision and current at five corners, DRC, LVS, extraction and the tail-clock fault). Nothing else ran on the two cores.

Budget table
------------

The seconds a run are at one core, on the extracted netlist for SKY130 and on the schematic for SG13G2. Lines marked as estimates are budgets for benches that do not exist yet, and each bench is timed against its line before it lands.

.. list-table::
   :header-rows: 1

   * - Work
     - Runs
     - Seconds a run
     - Core-seconds
     - Basis
   * - install, tables, mismatch fit, layout, benches, tests
     -
     -
     - 500
     - at most 276 measured (138 s on two cores at commit f752145), with room for the sizer and its resize test
   * - DRC, LVS, extraction
     -
     -
     - 200
     - 6 measured, C only
   * - SKY130 decision, 5 corners
     - 5
     - 20
     - 100
     - 16.0 to 17.6 measured
   * - SKY130 current, 5 corners
     - 5
     - 10
     - 50
     - 5.2 to 7.5 measured
   * - SKY130 offset, 40 samples at 3 corners
     - 120
     - 10
     - 1,200
     - estimate, about 34 cycles with the supply-step search, which needs 32 or fewer to fit
   * - SKY130 noise, 5 corners
     - 5
     - 190
     - 950
     - estimate, 7 levels of 100 decisions and 20 settling cycles
   * - SKY130 kickback, 5 corners
     - 5
     - 10
     - 50
     - estimate
   * - error-detection loop at tt
     - 1
     - 400
     - 400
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
     - 60
     - 10
     - 600
     - estimate
   * - SG13G2 noise, 5 corners
     - 5
     - 190
     - 950
     - estimate, as on SKY130
   * - SG13G2 kickback, 5 corners
     - 5
     - 10
     - 50
     - estimate
   * - faults: offset_3sigma 40 runs, supply_step 60, decision 5, LVS, guard ring
     - 105
     - 10 and 20
     - 1,120
     - estimate, 100 offset runs, 5 decision runs and 20 s of layout checks
   * - total
     -
     -
     - 6,300
     - 52.5 minutes on two cores

CI must end within 60 minutes on two cores, which is 7,200 core-seconds, and the budget keeps a reserve of 10 %, so the total must stay under 6,480 core-seconds (54 minutes). The table leaves 180 core-seconds of that. The earlier table left out the SG13G2 decision, current, noise and kickback runs and budgeted the error-detection loop at 600 s and the offset run at 12 s. The offset search is now to be shortened to 32 cycles or fewer, and the loop is budgeted from its cycle count.

R/C extraction is not counted yet. The SKY130 runs on the extracted netlist add up to 3,870 core-seconds, so a reduced R/C netlist may cost about 4.5 % more a run than the C-only one before the reserve is spent. signoff's full R/C netlist of the first cut ran the decision bench 7.7 times slower, and the reduced netlist must close that gap.

Only the decision and current benches, the layout checks, the tail-clock fault, the device tables and the mismatch fit exist so far.
