CI budget
=========

CI must finish within 60 minutes on two cores. The benches are budgeted in seconds a run at one core, on the extracted netlist, and every bench that lands is timed against its line.

Measured runs
-------------

The bench figures are wall times of one `signoff sim` run pinned to one core (taskset -c 0 or 1), which includes signoff's own preparation. The SKY130 figures are from the layout of commit e913248 with the contact coverage of the R/C extraction (Extraction), at tt and ss_hot. The reduced R/C netlist is the one that the block is signed off on, and the full one is signoff's own extraction with every resistor. The C-only figures were taken in a scratch copy with `parasitics = "c"`.

=========================  ==========  ==============  =============  ===========
Work                       Budget (s)  Reduced R/C     Full R/C       C only
=========================  ==========  ==============  =============  ===========
decision, one corner       25          18.6 to 19.6    105.8 to 109.2 11.8 to 13.2
current, one corner        10          6.2 to 6.5      26.6 to 28.3   4.1 to 4.4
DRC, LVS and extraction    200         8 in all
=========================  ==========  ==============  =============  ===========

The reduced netlist costs 1.5 to 1.6 times the C-only one, because every net keeps a node for each device's terminal (57 nodes and 130 resistors, against 572 nodes and 1,981 resistors in the full netlist). The decision bench takes about the same number of time points on either netlist (16,445 on the C-only one and 15,731 on a first version of the reduced one, at ss_hot), so the extra cost is in each iteration. The figures of benches that do not exist yet are scaled from the C-only costs by 1.55.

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

`taskset -c 0,1 bash .ci/run` in a fresh clone at commit 31e494e, with an empty HOME, took 1,152 s in all: tables 29 s, mismatch fit 76 s, layout, extraction and benches 4 s, predictions 7 s, tests 166 s (both kits resized by the sizer) and the sign-off 861 s, of which the specification took 417 s and the four faults 443 s. The same stages ran about 1.7 times faster than at commit 496ded2, on the same two cores, so the machine's speed varies between sessions and the budget below keeps the slower figures. At commit 496ded2 the run took 1,950 s in all: tables 49 s, mismatch fit 130 s, layout, extraction and benches 5 s, predictions 13 s, tests 137 s and the sign-off 1,608 s. Of the sign-off, the specification took 751 s (decision, current and kickback at five corners, and the offset bench's 120 samples) and the four faults 857 s, most of it the 100 offset runs of the two half-width faults. The same stages before the sign-off took 279 s at commit 9241579, so they vary by about a fifth from run to run on this machine. Nothing else ran on the two cores.

Budget table
------------

The seconds a run are at one core, on the reduced R/C netlist for SKY130 and on the schematic for SG13G2. Lines marked as estimates are budgets for benches that do not exist yet, and each bench is timed against its line before it lands. A cycle costs about 0.42 s on the reduced R/C netlist (0.27 s C-only, times 1.55) and 0.26 s on the SG13G2 schematic.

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
     - 700
     - at most 668 measured (334 s on two cores at commit 496ded2 less the sign-off), with the sizer's resize of SG13G2 in the tests
   * - DRC, LVS, extraction
     -
     -
     - 200
     - 8 measured
   * - SKY130 decision, 5 corners
     - 5
     - 25
     - 125
     - 18.6 to 19.6 measured
   * - SKY130 current, 5 corners
     - 5
     - 10
     - 50
     - 6.2 to 6.5 measured
   * - SKY130 offset, 40 samples at 3 corners
     - 120
     - 12
     - 1,440
     - 9.4 measured at tt, 25 cycles: two settling cycles, both range ends and 13 bits, then the supply-step search as 7 bits within ±4 mV of the unstepped result after one settling cycle
   * - SKY130 noise, 5 corners
     - 5
     - 275
     - 1,375
     - target, against an estimate of 290 s for 7 levels of 100 decisions and 20 settling cycles at 0.40 s
   * - SKY130 kickback, 5 corners
     - 5
     - 15
     - 75
     - 6.5 measured at tt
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
     - 60
     - 8
     - 480
     - estimate, 25 cycles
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
   * - faults: offset_3sigma 40 runs, supply_step 60, decision 5, LVS, guard ring
     - 105
     - 9.4 and 20
     - 1,060
     - with M5 at half width the trip point moves to 45.6 mV, inside the search range, so every offset run takes its 25 cycles; 5 decision runs and 20 s of layout checks
   * - total
     -
     -
     - 7,185
     - 59.9 minutes on two cores

CI must end within 60 minutes on two cores, which is 7,200 core-seconds, and the budget keeps a reserve of 10 %, so the total must stay under 6,480 core-seconds (54 minutes). The table now passes that by 705 core-seconds, because the half-width faults do not stop at the range ends as the earlier line assumed and the stages before the sign-off grew with the sizer's tests, and the benches still to land must recover it. Scaled by the R/C netlist's 1.55, the plan before this recount came to 62.6 minutes. The offset search was shortened to 25 cycles by searching the supply step only near the unstepped result, and the error-detection loop is budgeted from its cycle count. No row and no sample was dropped. The SKY130 noise runs are the costliest line, and the noise bench must fit 275 s a run at one core when it lands, 15 s under the estimate from the cost of a cycle.

The decision, current and offset benches, the layout checks, the extraction, the four faults, the device tables, the mismatch fit and the sizer exist so far.
