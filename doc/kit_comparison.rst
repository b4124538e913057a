Comparison with the kit's nearest cells
=======================================

Each cell of the library is compared with its nearest cell of sky130_fd_sc_hd (cells/library.tcl) at tt_025C_0v50 and ss_n40C_0v50, for area, delay at a fanout of four, energy per transition and leakage. The bench is char/compare.tcl, which ``make compare`` runs on the characteriser's job pool. The figures below come from ``make compare`` in .ci/run on 2026-12-21, and the tables of Section 3 are the committed copy of the bench's own output, which a ``rebuilt`` entry compares with the run of each CI.

1. Netlists
-----------

Both sides are simulated from the netlists that ``signoff extract`` writes, build/extracted/CELL.spice for the library's cell and build/extracted/sky130_fd_sc_hd__CELL.spice for the kit's, so that both carry their wiring capacitance and the junction areas of their devices. Every ratio is taken between these two. The kit cell is also simulated from the kit's own SPICE netlist (libs.ref/sky130_fd_sc_hd/spice), as the specification asks, for leakage only. That netlist gives each device its width and length and no junction areas, so the model takes its default junction current of about 1e-14 A, which at ss_n40C_0v50 is far above the channel leakage of the cell. Its figure is printed with that reason and never compared.

2. Method
---------

The compared arc runs from the cell's last input to its first output, which is CIN to COUT of eg_fa_1, B to COUT of eg_ha_1, C of eg_nand3_1 and eg_maj3_1, and B1 of eg_a21oi_1. Its side inputs are tied in the first sensitising state in vector order, the same on both sides. The bench builds a chain of the cell itself, in which a driver copy feeds the measured stage and three more copies, and the measured stage drives four copies, so that both its input edge and its load are those of a fanout of four of its own kind. The source is the characteriser's input edge at the corner's middle slew (char/edge_shapes.txt). The delay is read between the 50 % points of the measured stage's input and output on both edges, and the tables give their mean and the greater of the two.

Each chain's window follows the characteriser's rule, 20 x (four pins + the output net) x VDD / I_on, with the weakest on-current of the cell's devices (char/corners.tcl, which gives nfet_01v8 and pfet_01v8_hvt for the kit). A pin's capacitance in this rule is its gate area times the thin oxide's 8.32 fF/um2 plus the wiring on its net, because the kit has no Liberty file at 0.5 V. The window is long enough for the kit's pfet_01v8_hvt, which conducts 0.55 pA per um at ss_n40C_0v50, so the kit's edges there are measured to completion in milliseconds. The step is bounded at a two-thousandth of the run, as in the characteriser. A measure that does not trigger fails the run, unless the cell's DC operating point in the final input state, as the driver or as the measured stage, misses the band of 10 % of the supply, in which case the chain is reported as not switching.

At ss_n40C_0v50 the operating point of the kit's chains of eg_nand3_1, eg_maj3_1, eg_ha_1 and eg_fa_1 does not converge at gmin = 1e-21 S, and leaves nodes between the rails. Where the first operating point leaves either node of a chain more than 10 % of the supply from its logic level, the transient starts from zero and the edges wait one more window while the chain settles. The bench's report names each chain that did so.

The energy per transition is the charge that the measured stage draws from its own supply over each edge's window, times VDD, less its leakage in the final state over the window, as the mean of both edges. It includes the charge of the four pins that it drives. Leakage is an operating point of every input vector at gmin = 1e-21 S and abstol = 1e-24 A, read at the supply with the wells tied as the tap cell ties them, and repeated at gmin = 1e-24 S. A state is *resolved* when its supply current is at least 0.5 fA and moves by no more than 2 % between the two gmin values, *unresolved* below 0.5 fA, which the supply reading does not resolve (DR-20), *unconverged* where every homotopy of its operating point failed, and *refused* where it lies above 0.5 fA but moves with gmin or runs into the supply. The least, mean and greatest leakage of a side are given only where all its states are resolved, and the energy only where the leakage of its final states is resolved or below 0.5 fA. An unresolved figure and its ratio are written as such.

3. Results
----------

.. include:: kit_comparison_tables.rst

At tt_025C_0v50 every cell of the library is 16 to 31 times faster than its kit cell at a fanout of four, and draws 0.59 to 1.4 times its energy per transition. It leaks 13 to 920 times more, because its pull-downs are nfet_01v8_lvt and its pull-ups pfet_01v8, where the kit uses nfet_01v8 and pfet_01v8_hvt. The least ratio, 13.5, is that of eg_nand3_1's least states, its three-high off stack with every input low (58.3 fA) against the kit's three pfet_01v8_hvt off with every input high (4.31 fA). At ss_n40C_0v50 the library is 300 to 890 times faster. Its delays lie at 1.1 to 3.3 thousandths of the kit's there, because the kit's pfet_01v8_hvt conducts 0.55 pA per um against 0.41 nA per um of pfet_01v8.

At ss_n40C_0v50 no leakage ratio is given. Every state of the extracted kit cells is unresolved or unconverged (all eight of kit maj3_1 and fa_1, all four of ha_1, two of nand3_1), and the library's cells other than eg_fa_1 have states below 0.5 fA. The energy of the kit's eg_maj3_1, eg_ha_1 and eg_fa_1 chains is unresolved for the same reason. These stand as the row ``miss:kit_comparison_ss`` of signoff/pending until the leakage tables read such states by the device currents of DR-20. The kit's SPICE netlist leaks about 10 fA per input state of kit inv_1 at ss_n40C_0v50, which is its junction default.

4. Checks of the bench
----------------------

tests/test_compare.sh runs the cases below, with tests/compare_units.tcl for the bench's procedures and tests/hand_compare.tcl for the hand calculations.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Case
     - Expected
   * - Kit inv_1 at ss_n40C_0v50 (DR-8)
     - both edges measured, in milliseconds (4.18 ms rising, 3.56 ms falling)
   * - Kit inv_1's SPICE and extracted leakage at ss_n40C_0v50 (DR-9)
     - more than 100 times apart in both input states
   * - Every leakage state at tt_025C_0v50
     - resolved on both sides
   * - An unresolved ratio at ss_n40C_0v50
     - listed as ``miss:kit_comparison_ss``, and the row gone once none is
   * - A missing kit netlist, a kit cell that is not catalogued, a cell with no kit cell, a corner nokit
     - the run fails and writes no figures
   * - A window of a hundredth of the rule
     - the run fails, because the measure does not trigger while the DC points reach their rails
   * - An inverter held low by an always-on nFET
     - reported as not switching, with a not switching ratio, while its kit chain is measured
   * - A copy at a fanout of one (tests/faults/compare_fanout_one.patch)
     - outside the hand calculation's band
   * - A copy that triggers on the input's other edge (tests/faults/compare_trig_swapped.patch)
     - the run fails
   * - Least and greatest of delays and leakage, in both orders, and ties
     - the least and greatest, the first of a tie
   * - Logs with a failed measure, an error line, a garbled value, a key twice, no log
     - read as failed, or refused
   * - Leakage with an unconverged point, a state moving 4.8 % with gmin, a negative reading
     - unconverged, refused, refused

5. Hand calculations
--------------------

tests/hand_compare.tcl compares three figures of the bench with estimates that it builds from single-device simulations and Liberty values, each within a band that catches a factor of 2. The figures below are those of the run named above.

.. list-table::
   :header-rows: 1
   :widths: 24 36 14 14 12

   * - Figure
     - Estimate
     - Bench
     - Estimate
     - Ratio
   * - Kit inv_1 rising delay at ss_n40C_0v50
     - C x VDD/2 / I, with C four pins of 1.893 fF (the kit's Liberty at ss_n40C_1v28, its lowest supply at -40 C) and 0.39 fF of wiring on Y, and I of its pfet_01v8_hvt (W = 1 um) alone at 0.5 V, 0.550 pA
     - 4.18 ms
     - 3.62 ms
     - 1.155 (band 1.5)
   * - eg_inv_1 energy per transition at tt_025C_0v50
     - the mean of the Liberty's internal energy of both edges at the middle of the table, a fanout of four of eg_inv_1, plus half of four pins' C x VDD^2, with C = 1.105 fF
     - 0.794 fJ
     - 0.696 fJ
     - 1.141 (band 1.3)
   * - Kit inv_1 leakage with A low at tt_025C_0v50
     - its nfet_01v8 pull-down alone, off, with the netlist's junction areas
     - 0.01254 pW
     - 0.01253 pW
     - 1.000 (band 1.25)

The rising edge of kit inv_1 at ss_n40C_0v50 is the one that fits C x dV / I, because its input falls through the driver's nfet_01v8, 800 times stronger than the pull-up, and reaches the pull-up nearly as a step. The falling edge's delay (3.56 ms) is set by its slow rising input, not by its own pull-down, so no hand estimate of it is given. A fanout of one brings the rising delay to 0.51 of the estimate, which the band of 1.5 refuses, and the test cases place each figure just inside and just past each band.

6. Run time
-----------

The bench runs one leakage deck for each side and corner, with a deck of its own for each extracted kit cell, and one deck for each chain, the costliest first. On two workers it takes about 4 minutes for the six cells at both corners, most of it in the kit's chains at ss_n40C_0v50.
