Extraction
==========

The comparator is signed off after R/C extraction. signoff extracts the layout with every resistor (`parasitics = "rc"`), and the block is simulated on the project's own reduced netlist, which the cell names with `extracted`. signoff checks that this netlist matches the schematic and holds at least half of its own capacitance. `make extract` writes both netlists:

=========================================  =======================================================================  =========  =====
File                                       Written by                                                               Resistors  Nodes
=========================================  =======================================================================  =========  =====
build/extracted/comparator.spice           `signoff extract signoff/comparator_sky130.toml comparator -D reduced=`  6,140      1,620
build/layout/sky130/comparator_rc.spice    `python3 -m celregen.reduce sky130 FULL REDUCED`                         142        59
=========================================  =======================================================================  =========  =====

The configuration's variable `reduced` names the project's netlist, and `-D reduced=` empties it, so that signoff extracts and simulates its own full netlist instead. Both netlists carry 150.78 fF of wiring capacitance on the sized block.

Reduction
---------

The reduction works net by net, in three steps, and then merges fingers.

1. The fingers of one device are drawn alike and carry the same current, so they share each terminal. A device is recognised by its model, W, L and the nets at its terminals.
2. Every other node of the net's resistor network is eliminated by Kron reduction onto the device terminals, the net's label and its port. This keeps the resistance between the kept nodes exactly. The capacitance of an eliminated node is shared among the kept nodes in proportion to its voltage transfer from each of them, so the total is unchanged.
3. A resistor is shorted where its resistance times the capacitance at its two nodes is below 0.1 ps. The capacitance at a node is its wiring plus the gate capacitance of every device terminal at it (8.0 fF/um² times W·L on SKY130, 12.9 fF/um² on SG13G2, the highest cgg/WL of the kit's devices at L = 2 um in strong inversion in the device tables). The smallest time constant is shorted first, and a port keeps its name.
4. Fingers that share every node and parameter after the third step are written as one instance with m=N and mult=N. ngspice evaluates the model once for each instance, and the sized block has 314 fingers, which become 49 instances. The kit scales each instance's mismatch by 1/sqrt(l·w·mult), so an instance of mult=N has the spread of the sum of N independent fingers. Fingers whose drain and source are swapped stay apart. On the sized block at tt the decision, current and kickback benches print the same figures to every digit with and without the merge, and take a fifth to a third of the time. Over 40 mismatch samples at tt the merged netlist gives an offset sigma of 3.72 mV, where 300 samples of the unmerged one gave 3.74 mV (Offset over 300 samples).

The first two steps hold the resistance that the latch current meets at a source or drain, which a rule on time constants alone cannot see, since that resistance acts through the device's transconductance and not through a capacitance. With only the third step, 950 resistors on 442 nodes remained, because every finger kept its own four terminals, and the decision bench took 43 s at ss_hot with τ 0.95 % below the full netlist's. With the bound raised to 1 ps it took 24 s, with τ 2.8 % low.

Held to the full netlist
------------------------

`python3 -m celregen.rc_compare` runs the decision and current benches at tt and ss_hot on both netlists, one core a run, and writes doc/rc_comparison.csv with the key of the reduced netlist it ran on. tests/test_reduce.py fails when that key differs from the freshly built reduced netlist's, so the comparison is rerun whenever the layout or the reduction changes, and it fails when a figure is off by more than 2 % (τ and td_1mv) or 1 % (current). It is not run in CI, because the full netlist costs about 1,700 core-seconds for these four runs on the sized block.

The key is the first 16 hex digits of the SHA-256 of the reduced netlist, and not of the full one, because Magic numbers the full extraction's nodes by where the checkout lies. The same GDS extracted in folders at three paths gave three full netlists (6b09f27ff661c361, 4e61305242709df0 and dba743b07318a414, SHA-256 in 16 hex digits) and one reduced netlist (c20355a516a439e7), byte for byte. tests/test_reduce.py extracts the built GDS again in a folder at another path, reduces it, and holds the reduced netlist and its key equal to the ones in the checkout. The crossings record (Testbenches, Crossings) carries the same key.

The record of the present layout, from `python3 -m celregen.rc_compare` on the working tree of the change that keyed the records to the reduced netlist, with other runs on the machine:

==========  ======  ===========  ===========  ============  ===========  ==========
Figure      Corner  Reduced      Full         Difference    Reduced (s)  Full (s)
==========  ======  ===========  ===========  ============  ===========  ==========
tau_ps      tt      30.37        30.37        −0.01 %       16.0         633.1
td_1mv_ns   tt      0.2242       0.2254       −0.51 %       16.0         633.1
tau_ps      ss_hot  48.20        48.26        −0.12 %       13.1         402.5
td_1mv_ns   ss_hot  0.3354       0.3362       −0.25 %       13.1         402.5
idd_ua      tt      195.06       194.52       +0.28 %       5.0          147.3
idd_ua      ss_hot  190.78       190.55       +0.12 %       5.0          148.7
==========  ======  ===========  ===========  ============  ===========  ==========

Where the resistance costs τ
----------------------------

A short deck of a 1 mV step after a −10 mV decision, which measures τ as the growth of ln abs(outp − outn) from 20 to 200 mV, was run on signoff's full netlist at ss_hot with the resistors of some nets set to 1 mOhm. The deck was run with `signoff sim` in scratch copies of the project and is not kept. On the first cut's layout it gave:

=======================================  ===========
Resistors kept                           τ (ps)
=======================================  ===========
all                                      63.8
all but outp and outn                    62.2
all but xn and xp                        59.9
all but lt                               61.5
all but vdd and vss                      61.7
all but the preamplifier outputs         63.8
none                                     54.0
=======================================  ===========

So the cost sat mostly in the latch's own stack, where the current of M1, M2 and M8 passes diffusion contacts of 185 Ω each (585 Ω on PMOS), and in the well network under the latch. The outputs and the gates of the cross-coupled pairs carried less than a fifth of it. Shorting only the vdd and vss resistors above 1 kOhm, which are the well network, lowered τ by 1.5 ps.

Contact coverage
~~~~~~~~~~~~~~~~

The first cut drew one diffusion contact and one via on each strip (20 % coverage). Full coverage lowers the resistance but adds capacitance, and the balance differs by device. The same deck on the full netlist at ss_hot and ss_cold, for coverage changed on some devices only:

=======================================================  =============  ==============
Full contacts on                                         ss_hot τ (ps)  ss_cold τ (ps)
=======================================================  =============  ==============
none (first cut)                                         63.9           61.3
M3 and M4                                                64.4           61.8
M5 and M6                                                63.2           60.7
M1, M2 and M8                                            61.1           59.0
M1, M2, M5, M6 and M8                                    60.3           58.2
M1, M2 and M8, and M5 and M6 with one via a strip        60.0           57.9
the same, and M3 and M4 with one via a strip             60.1           57.9
=======================================================  =============  ==============

The layout now uses the sixth line. Full contacts on every device but M7 gave 60.5 ps at ss_hot, and adding gate contacts on both sides of M3 to M6 gave 61.7 ps, because the extra contact rows put about 1 fF more on each output. Widening the li gate bars of M3 to M6 by 0.2 um gave 60.6 ps. The M8 gate tap sits above a full source strip, so its metal1 pad is flat to keep 0.14 um from the strip.

Figures after extraction
------------------------

On the reduced netlist, from the sign-off of `bash .ci/run` in a fresh clone at commit 247e86d, and on signoff's full netlist, from `signoff run signoff/comparator_sky130.toml --only spec -D reduced=` on the same layout:

========  ===============  ===============  =================  ================  ==============  ==============
Corner    tau_ps reduced   tau_ps full      td_1mv_ns reduced  td_1mv_ns full    idd_ua reduced  idd_ua full
========  ===============  ===============  =================  ================  ==============  ==============
tt        37.04            37.18            0.2559             0.2566            142.35          142.30
ss_hot    58.13            58.29            0.3832             0.3841            136.32          136.30
ss_cold   56.61            56.77            0.3940             0.3953            120.65          120.65
ff_cold   25.91            26.01            0.1849             0.1855            149.40          149.35
ff_hot    34.60            34.75            0.2551             0.2559            171.56          171.49
========  ===============  ===============  =================  ================  ==============  ==============

Every corner meets the 60 ps of the tau row, but ss_hot and ss_cold miss the aim of 54 ps, which would leave 10 % of margin. The C-only netlist of the same layout gives 53.1 ps at ss_hot. What remains is the contact resistance of 1 um fingers and the well network under the latch. The guard rings of the matched layout put taps beside every device group, which shortens the well paths, and the sizer's model must carry the terminal resistance of its fingers. The memory that the decision bench measures moves with the netlist: at ff_cold it is +2.6 uV on the reduced netlist and +4.7 uV on the full one, near the 5 uV at which the bench stops printing τ.
