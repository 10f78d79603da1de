CI budget
=========

CI must finish within 60 minutes on two cores. The benches are budgeted in seconds a run at one core, on the extracted netlist, and every bench that lands is timed against its line.

Measured runs
-------------

The bench figures are wall times of one `signoff sim` run pinned to one core (taskset -c 0), which includes signoff's own preparation. The extracted figures are from the layout at commit f70b7d2, at tt and ss_hot, and the schematic figures from the five corners of an earlier first cut.

=========================  ==========  ======================  ======================
Work                       Budget (s)  Extracted netlist (s)   Schematic (s)
=========================  ==========  ======================  ======================
decision, one corner       20          16.0 to 17.6            8.1 to 9.2
current, one corner        10          5.2 to 7.5              3.5 to 4.1
DRC, LVS and extraction    300         6 in all                
=========================  ==========  ======================  ======================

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

`taskset -c 0,1 bash .ci/run` in a fresh clone at commit f70b7d2, with an empty HOME, took 92 s in all. The tests took 22 s, the sign-off's spec check 57 s (decision and current at five corners), and DRC, LVS, extraction and the tail-clock fault about 8 s. Nothing else ran on the two cores.

Budget table
------------

.. list-table::
   :header-rows: 1

   * - Work
     - Runs
     - Seconds a run
     - Core-seconds
   * - install, tables, mismatch fit, layout, benches, tests
     - 
     - 
     - 600
   * - DRC, LVS, extraction
     - 
     - 
     - 300
   * - decision, 5 corners
     - 5
     - 20
     - 100
   * - current, 5 corners
     - 5
     - 10
     - 50
   * - offset, 40 samples at 3 corners
     - 120
     - 12
     - 1,440
   * - noise, 5 corners
     - 5
     - 150
     - 750
   * - kickback, 5 corners
     - 5
     - 10
     - 50
   * - error-detection loop at tt
     - 1
     - 600
     - 600
   * - SG13G2 before layout, offset 40 samples at tt
     - 60
     - 10
     - 600
   * - faults: offset_3sigma 40 runs, supply_step 60, decision 5, LVS, guard ring
     - 105
     - 12
     - 1,370
   * - total
     - 
     - 
     - 5,860

Only the decision and current benches, the layout checks, the tail-clock fault, the device tables and the mismatch fit exist so far. The other lines are budgets, not measurements. The SG13G2 decision, current and noise runs that its proof rows need are not in the table yet.
