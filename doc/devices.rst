Device tables and mismatch fit
==============================

The sizer works from tables of one 1 um finger of each device type, simulated in ngspice 45 at every corner of the kit, and from a Pelgrom law for the matching of a pair, fitted to Monte Carlo pairs at tt. `make tables` writes build/tables/KIT/CORNER.csv for each corner and build/tables/KIT/index.json, which describes the grid. `make mismatch` writes build/tables/KIT/mismatch.json. Both are read through celregen.tables and celregen.mismatch.

Tables
------

Each kit and corner is one ngspice run. The deck loads the model library once and places every device type at every tabulated length as its own instance, 1 um wide. For each VDS value the drain voltage is set with `alter`, and a nested DC sweep steps VGS from 0 to the corner's supply in 25 mV steps at VSB of 0 and 0.3 V. The PMOS are biased at the negated voltages through controlled sources, so their rows hold magnitudes.

The VDS values are 0.05, 0.1, 0.15, 0.2, 0.3 and 0.45 V, dense where the tail mirror works at ss_cold, and then half, three quarters and all of the corner's supply (drain_voltages in celregen.tables).

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - SKY130 supply (V)
     - SG13G2 supply (V)
   * - tt
     - 27
     - 1.8
     - 1.2
   * - ss_hot
     - 125
     - 1.62
     - 1.08
   * - ss_cold
     - -40
     - 1.62
     - 1.08
   * - ff_cold
     - -40
     - 1.98
     - 1.32
   * - ff_hot
     - 125
     - 1.98
     - 1.32

The lengths are those of index.json:

.. list-table::
   :header-rows: 1

   * - Kit
     - Devices
     - L (um)
   * - SKY130
     - nfet_01v8, pfet_01v8, nfet_01v8_lvt
     - 0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2
   * - SKY130
     - pfet_01v8_lvt
     - 0.35, 0.5, 0.75, 1, 1.5, 2
   * - SG13G2
     - sg13_lv_nmos, sg13_lv_pmos
     - 0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2

Every row of a table is one bias point of one device and length:

.. list-table::
   :header-rows: 1

   * - Column
     - Unit
     - Content
   * - device
     -
     - device type, without the kit's prefix (nfet_01v8)
   * - w_um
     - um
     - finger width, always 1
   * - l_um
     - um
     - drawn length
   * - vsb, vds, vgs
     - V
     - bias
   * - id
     - A
     - drain current
   * - gm, gds, gmbs
     - S
     - transconductance, output conductance, body transconductance
   * - cgg, cgd, cdd
     - F
     - gate, gate-drain and drain capacitance
   * - vth
     - V
     - threshold from the model's operating point
   * - gm_id
     - 1/V
     - gm/id
   * - gm_cgg
     - rad/s
     - gm/cgg
   * - id_w
     - A/um
     - id per um of width
   * - ro
     - ohm
     - 1/gds

The capacitances are totals of the model's own operating-point outputs: the intrinsic part plus the overlap, and for cdd also the drain junction. The sums are listed per kit under operating_point in celregen.kits. On SKY130 the BSIM4 cgd output is dQg/dVd, so it enters the gate-drain sum with its sign reversed. Each SKY130 instance is given the drain and source area and perimeter of a lone finger with 0.29 um of diffusion, because the model places no junction without them. The tests compare table points with a simulation of the device alone, each PMOS under a real supply rather than mirrored. The currents, conductances and threshold must agree with its operating point within 1 %, and cgg and cdd with the small-signal currents of an AC analysis at 1 MHz within 2 %. In saturation cgd is a few percent of cgg and is held within 1 % of cgg. Two triode points, where cgd is a third of cgg or more, hold it within 2 %, which fixes its sign. In triode the SKY130 cdd sum reads about 2 % above the AC figure (nfet_01v8 at L = 0.5 um, VGS = 1.2 V, VDS = 0.1 V), so cdd is held in saturation only.

.. figure:: figures/sky130_gm_id.png
   :alt: gm/ID against ID/W of the four SKY130 device types at five corners

   gm/ID against ID/W on SKY130 at L = 0.5 um, VDS of half the corner's supply and VSB = 0, one line per corner, each from the peak of gm/ID up. Made by `python3 -m celregen.plots` after `make tables mismatch`.

.. figure:: figures/sg13g2_gm_id.png
   :alt: gm/ID against ID/W of the two SG13G2 device types at five corners

   gm/ID against ID/W on SG13G2, at the same bias as the SKY130 figure. Made by `python3 -m celregen.plots` after `make tables mismatch`.

.. figure:: figures/sky130_gm_cgg.png
   :alt: transit frequency against gm/ID of the four SKY130 device types at five corners

   fT = gm/(2π·Cgg) against gm/ID on SKY130, at the same bias as the gm/ID figures. Made by `python3 -m celregen.plots` after `make tables mismatch`.

.. figure:: figures/sg13g2_gm_cgg.png
   :alt: transit frequency against gm/ID of the two SG13G2 device types at five corners

   fT = gm/(2π·Cgg) against gm/ID on SG13G2, at the same bias as the gm/ID figures. Made by `python3 -m celregen.plots` after `make tables mismatch`.

Noise densities
---------------

The noise model needs each device's channel noise at the bias it has at each instant of the latch transient, which reaches deep triode. Each kit and corner therefore has a second run, written to build/tables/KIT/noise_CORNER.csv by celregen.densities. Every device type and length is placed once, 1 um wide, with its source through a zero-volt sense source, and the sensed currents are summed through unit current-controlled voltage sources into one output. One `noise` analysis at 1 GHz with a summary at every point keeps each device's own contribution, so one analysis gives every device at one bias. A .control loop steps the grid with `alter`: VGS from 0 to the corner's supply in 50 mV steps, VDS at 0, 25 mV and the device tables' values, and VSB as in the device tables. VDS = 0 is included because the latch input pair starts its integration at a few millivolts.

Each row holds two densities of one finger in A^2/Hz. thermal is the sum of every generator of the device except flicker (the channel, gate, body-resistance and series-resistance generators), and flicker is the 1/f generator at 1 GHz. The deck prints each device's total and flicker vectors, and thermal is the difference of their squares. NoiseTable.at interpolates both on a log scale between the grid's VSB, VDS and VGS values (linearly in a cell with a zero flicker value, as at VDS = 0), and refuses a bias outside the grid with a RangeError rather than clamp it.

tests/test_densities.py holds interpolated densities at biases between grid points to a .noise run of one device at that bias, within 10 %. At VDS = 0 the channel should show 4kT·gds0. For nfet_01v8 at L = 0.15 um and VGS = 0.9 V the table gives 3.34e-24 A^2/Hz against 3.86e-24 from gds extrapolated to VDS = 0 from the device tables, a ratio of 0.865, which is a listed miss of the 10 % check. A .noise run of that device alone at VDS = 1 mV gives 0.87 of 4kT·gds from its own operating point, so the shortfall is the kit's model (tnoimod = 1) and not the interpolation. On SKY130 the flicker noise of nfet_01v8 at L = 0.15 um is not small at 1 GHz: it is 0.40 of the thermal density in saturation (VGS 0.87 V, VDS 1.0 V) and 0.07 in triode at VDS = 0.1 V, and near 0.01 or less for the low-threshold devices. The SKY130 noise runs take about 8 to 10 s a corner at one core, and the SG13G2 ones about 1.8 s.

Lookups
-------

A table is loaded per kit and corner with Table.load. Table.sweep returns every column against VGS for a device, length, VDS and VSB, interpolated linearly between the tabulated VDS and VSB values, with id and id_w interpolated on a log scale. Two lookups return the bias point of one finger:

- by_gm_id finds a gm/ID at a given L. It is used at the design corner, and it searches the branch above the peak of gm/ID, because below the peak leakage bends the curve back.
- by_id_w finds a current density in A/um, interpolated on a log scale. It carries a finger sized at the design corner to the other corners at the same current density.

A length or device that is not tabulated, a VDS or VSB outside the grid, and a gm/ID or ID/W outside the branch are refused with a RangeError, which names the quantity, the value and the range of the table. A target that the branch meets at more than one VGS is refused in the same way, with the biases where it is met.

Note that the gm/ID of SKY130's pfet_01v8 is not monotonic above its peak everywhere. At VDS of half the supply and tt it rises again by up to about 1 /V at L = 0.15 and 0.18 um, and at ss_cold and ff_cold by up to 2 /V at most lengths (the shoulder near 0.1 uA/um in the SKY130 gm/ID figure). At ss_cold a gm/ID of 20.5 /V at L = 0.5 um is met at three biases and refused. The comparator uses no pfet_01v8.

A finger that keeps its current density across corners loses gm at the hot, slow corner. For nfet_01v8 at L = 0.5 um, 5 uA/um, VDS = 0.45 V and VSB = 0.1 V, gm/ID is 12.1 /V at tt and 9.9 /V at ss_hot, so a gm/ID held from tt would overstate gm there by 22 %. These figures come from the tables of `make tables` and are held by the test of ID/W lookups at two corners.

Mismatch fit
------------

The fit runs at tt with the kit's mismatch model section. For every device type, every W of 1, 2 and 4 um and every L of the device's shortest length and 0.25, 0.5, 1 and 2 um, 200 pairs of single instances are simulated at one operating point, with VGS equal to the supply (1.8 V on SKY130, 1.2 V on SG13G2), VDS = 0.1 V and source and bulk grounded. The threshold difference of a pair is taken from each device's operating-point vth. The current-factor difference is ΔI/I + (gm/I)·ΔVth, which removes the part of the current difference that the threshold difference explains. The sigma of each difference over the 200 pairs is fitted by least squares on log sigma to

   σ = A / sqrt(W·L) · (1 + l/L) · (1 + w/W)

with W and L in um. A is AVT in mV·um for the threshold and Abeta in %·um for the current factor, and l and w are the short-length and narrow-width terms in um. Every sigma is that of the difference of the pair, not of one device.

SKY130 keeps its binned model cards inside each device's subcircuit, so each instance costs about 0.8 MB and 6.5 ms to expand. The pairs therefore run as one netlist per device type and width, 12 runs on SKY130 and 6 on SG13G2, and each stays under 2 GB. ngspice's `set rndseed` does not seed the agauss draws of .param lines. Each deck carries `.option seed=N` instead, with a fixed N per run, so the samples repeat from run to run.

SKY130's mismatch models vary the threshold only. For nfet_01v8 the delvto of an instance is 3.356 mV/sqrt(W·L) times the geometry factor (0.064/L + 0.992)(0.245/W + 0.965)(0.056/(W·L) + 0.999). The small current-factor spread measured on SKY130 is this threshold shift acting through the model's mobility terms, not a current-factor mismatch of its own. SG13G2 varies delvto, a mobility factor, W by 4 nm and L by 2 nm. Its L term gives a current-factor spread that does not fall with width (about 2.9 % for sg13_lv_pmos at L = 0.13 um and every width), which the shape of the law cannot follow, so the Abeta fits of SG13G2 have a larger residual than their AVT fits.

The coefficients below come from `make mismatch` run on this machine on 2026-12-25, at the commit that adds this page. The residual is the rms of the relative error of the law over the measured points.

.. list-table::
   :header-rows: 1

   * - Kit
     - Device
     - AVT (mV·um)
     - l (um)
     - w (um)
     - Residual (%)
     - Abeta (%·um)
     - l (um)
     - w (um)
     - Residual (%)
   * - SKY130
     - nfet_01v8
     - 4.01
     - 0.112
     - 0.499
     - 7.6
     - 0.247
     - 0.008
     - 0.183
     - 13.7
   * - SKY130
     - pfet_01v8
     - 8.34
     - 0.001
     - -0.002
     - 4.0
     - 0.234
     - -0.030
     - -0.276
     - 13.4
   * - SKY130
     - nfet_01v8_lvt
     - 7.73
     - 0.002
     - -0.041
     - 3.7
     - 0.537
     - -0.075
     - -0.132
     - 9.0
   * - SKY130
     - pfet_01v8_lvt
     - 15.39
     - 0.015
     - -0.006
     - 4.6
     - 0.606
     - -0.107
     - -0.374
     - 23.2
   * - SG13G2
     - sg13_lv_nmos
     - 5.85
     - -0.003
     - -0.024
     - 5.5
     - 1.029
     - -0.003
     - -0.166
     - 8.7
   * - SG13G2
     - sg13_lv_pmos
     - 2.93
     - 0.015
     - 0.013
     - 3.4
     - 0.769
     - 0.134
     - -0.251
     - 15.3

.. figure:: figures/sky130_mismatch.png
   :alt: sigma of the threshold difference against 1/sqrt(WL) of the four SKY130 device types

   Sigma of the threshold difference of a pair against 1/sqrt(WL) on SKY130 at tt, measured from 200 pairs (markers) and the fitted law (lines), coloured by width. Made by `python3 -m celregen.plots` after `make tables mismatch`.

.. figure:: figures/sg13g2_mismatch.png
   :alt: sigma of the threshold difference against 1/sqrt(WL) of the two SG13G2 device types

   Sigma of the threshold difference of a pair against 1/sqrt(WL) on SG13G2 at tt, as in the SKY130 figure. Made by `python3 -m celregen.plots` after `make tables mismatch`.

Fingers
-------

A design is drawn from 1 um fingers, and each finger is an instance with its own draw. An n-finger device therefore has the sigma of one 1 um finger divided by sqrt(n), which is not the law at W = n um. For nfet_01v8 at 4/0.5 um the kit's own parameters give 3.96 mV for a single 4 um device and 5.05 mV for four 1 um fingers, from sqrt(2)·3.356 mV/sqrt(W·L) times the geometry factor, halved for four fingers. The fitted law gives 3.90 mV at W = 4 um and 10.39/2 = 5.20 mV for four fingers. An extracted netlist that merges the fingers of a device into one instance would show the smaller figure.
