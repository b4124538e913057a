Input edge
==========

The characteriser drives every timing table with an input edge taken from the library's own paths. Near threshold the shape of an edge, and not its 20 to 80 % time alone, sets a gate's delay: the last fifth of an edge is slow, and how slow depends on the cell that made it and on its load. Each Liberty file therefore carries one row per table slew in each of its two normalized_driver_waveform groups, eg_edge_rise and eg_edge_fall, and every table point was simulated with the row of its own slew. char/edge_shapes.txt holds the rows, and ``make edges`` (char/edge.tcl) writes it.

Unless stated otherwise, every figure below comes from ``make edges``, ``make char`` and tests/test_path.sh run on 2026-12-21 on the extracted cells of commit ec1fa33's layouts, whose rows are the committed char/edge_shapes.txt. ``make edges`` writes each edge of the population, each candidate's error on each edge and the members of each mean to build/char/edge/population.txt.

1. Population
-------------

The population is every stage-input edge of three paths, each simulated at both corners on the extracted cells with ideal wires except where a wire file gives routed capacitance.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Path
     - Stages
   * - char/paths/mixed.v
     - six stages of eg_inv_1 and eg_nand3_1 through A, B and C at fanouts of one to four
   * - char/paths/cells.v
     - eight stages through eg_a21oi_1 (A1, B1), eg_maj3_1 (A), eg_fa_1 (A to SUM, CIN to COUT) and eg_ha_1 (A to COUT, A to SUM) at fanouts of one to four
   * - char/paths/carry.v
     - the adder carry path of the routed eg_arith8, seven eg_fa_1 from CIN to COUT and eg_maj3_1 from C to X, with the routed capacitance of every net in char/paths/carry.caps, both written by ``make carry-path`` from the routed block of commit ec1fa33

Each path is driven by a straight ramp at the corner's middle slew through two eg_inv_1 at a fanout of four, so that the rows never feed back into their own choice and the first stage still takes an edge that a cell made. The input of the first stage is not part of the population. Each edge is read at 21 shares of the swing, from 0.1 % to 99.9 %, normalised to its own 20 to 80 % time, and assigned to the table slew nearest its slew on a log scale. The population holds 76 edges, 19 for each corner and direction.

2. Choice
---------

For each edge, its receiving stage is simulated again with the cells on its outputs and the same wires, once driven by the edge itself and once by each candidate of the edge's row, scaled to the edge's own slew. A candidate's error on the edge is the difference of the two delays. The candidates of a row are its edges at the quartiles of their order by tail (the time from 60 % to 99 % of the swing after 50 %), the mean of all its edges (``mean``), and the mean of the edges with the shortest and the longest tail (``middle``). The row takes, of the candidates whose worst error over the row's edges lies within 0.5 points of the least worst, the one with the least mean error. A row with no edge near it takes the nearest row's choice.

The table below gives each row with its edges' slews and their time from 50 % to 90 % of the swing (in slews), the choice, and the least and greatest error and mean error of the choice over the row's edges.

.. list-table::
   :header-rows: 1
   :widths: 14 8 18 14 16 16 14

   * - Row
     - Edges
     - Slews (ns)
     - 50 to 90 % (slews)
     - Choice
     - Error range (%)
     - Mean error (%)
   * - tt rise 15
     - 0
     - 
     - 
     - as_30
     - 
     - 
   * - tt rise 30
     - 2
     - 35.82 to 36
     - 0.66 to 0.69
     - mixed/stage2
     - -0.1 to +0.0
     - 0.0
   * - tt rise 60
     - 8
     - 49.93 to 83.19
     - 0.66 to 0.86
     - middle
     - -8.4 to +10.8
     - 3.3
   * - tt rise 120
     - 9
     - 85.76 to 124.9
     - 0.77 to 0.89
     - middle
     - -2.0 to +2.1
     - 1.5
   * - tt rise 240
     - 0
     - 
     - 
     - as_120
     - 
     - 
   * - tt fall 15
     - 0
     - 
     - 
     - as_30
     - 
     - 
   * - tt fall 30
     - 4
     - 35.29 to 41.9
     - 0.62 to 0.81
     - mixed/stage2
     - -3.5 to +0.7
     - 1.9
   * - tt fall 60
     - 11
     - 53.41 to 84.1
     - 0.63 to 0.83
     - middle
     - -5.6 to +3.3
     - 1.7
   * - tt fall 120
     - 4
     - 95.6 to 126.9
     - 0.74 to 0.82
     - mixed/stage5
     - +0.0 to +1.1
     - 0.6
   * - tt fall 240
     - 0
     - 
     - 
     - as_120
     - 
     - 
   * - ss rise 1500
     - 0
     - 
     - 
     - as_3000
     - 
     - 
   * - ss rise 3000
     - 2
     - 3444 to 3450
     - 0.68 to 0.69
     - cells/stage2
     - -0.0 to -0.0
     - 0.0
   * - ss rise 6000
     - 10
     - 4985 to 8450
     - 0.69 to 0.83
     - mean
     - -7.6 to +9.4
     - 2.1
   * - ss rise 12000
     - 7
     - 8573 to 1.192e+04
     - 0.74 to 0.85
     - mean
     - -3.4 to +3.2
     - 1.4
   * - ss rise 24000
     - 0
     - 
     - 
     - as_12000
     - 
     - 
   * - ss fall 1500
     - 0
     - 
     - 
     - as_3000
     - 
     - 
   * - ss fall 3000
     - 4
     - 3200 to 3320
     - 0.64 to 0.80
     - mixed/stage2
     - -3.2 to +1.0
     - 1.8
   * - ss fall 6000
     - 14
     - 4858 to 8468
     - 0.60 to 0.83
     - mixed/stage6
     - -5.9 to +5.7
     - 1.9
   * - ss fall 12000
     - 1
     - 1.075e+04 to 1.075e+04
     - 0.78 to 0.78
     - mixed/stage5
     - +0.0 to +0.0
     - 0.0
   * - ss fall 24000
     - 0
     - 
     - 
     - as_12000
     - 
     - 

The bench's stage, driven by its own edge, agrees with the stage's delay in the path within 2 % for 71 of the 76 edges. The others are falling inputs of cells.v: eg_a21oi_1 A1 at -4.9 % (tt) and -8.7 % (ss), eg_ha_1 A at -3.1 % and -3.6 %, and eg_fa_1 CIN at -2.7 % (ss). The bench keeps the outputs of a stage's loads open, which these stages' loads (eg_maj3_1, eg_a21oi_1 and eg_ha_1) feel through their input gates. The error of a candidate is taken within one bench, so this offset is common to every candidate of that stage.

3. Spread that no row covers
----------------------------

Near the middle slew the edges of one row differ too much for any single shape. At tt the rising edges of the 60 ns row run from a 50 to 90 % time of 0.66 slews (eg_nand3_1 at a fanout of two, through C, feeding eg_inv_1) to 0.86 (eg_ha_1 SUM at a fanout of three, feeding eg_a21oi_1 B1), and the best shape still leaves -8.4 % on the second and +10.8 % on the first. The rising row at 6000 ns leaves -7.6 % to +9.4 % at ss, and the falling rows at 60 ns and 6000 ns leave up to 5.6 % and 5.9 %. Every other row holds its edges within 3.5 %. These are the stages that the whole-path test lists beyond 5 % where the population explains them (Section 5).

4. Pin probe
------------

A pin that is always fed by one kind of driver may name its own groups through driver_waveform_rise and driver_waveform_fall. To see whether ``signoff`` arcs follows such a pin, a copy of the tt Liberty file was given two extra groups, eg_probe_rise and eg_probe_fall, whose rows are straight ramps, and pin A of eg_inv_1 alone named them. ``signoff run --only arcs`` on that copy, on 2026-12-21 with the Liberty of commit ec1fa33, drove every edge of eg_inv_1 pin A at tt with the ramp, to within 1e-13 ns at all 21 points (the 30 ns rising edge reached 50 % at 25 ns, where eg_edge_rise reaches it at 29.06 ns), while eg_nand3_1 at tt and eg_inv_1 at ss kept the library's shapes. Three of the four delay and slew items of eg_inv_1 at tt then failed, by 22 to 32 %, and all passed with the library's groups. No check complained about the extra groups. The wording of the arcs items names "the library's driver waveform" in both runs, so only the decks show which group was used.

So arcs follows a pin's own groups. No pin names its own groups, because none is always fed by one kind of driver: CIN of eg_fa_1 is fed by COUT in the carry path and by SUM in cells.v and in the held-out path.

5. Whole paths
--------------

tests/test_path.sh compares every stage delay of five paths in ngspice and in OpenSTA at both corners, against the bound of 5 % per stage and edge. Besides the three paths of the population it holds tests/cases/path/holdout.v, eight stages through pins and drivers that the population never sees (eg_nand3_1 B and C, eg_a21oi_1 A2, eg_maj3_1 C, eg_ha_1 B to SUM, eg_fa_1 B to SUM and CIN to SUM) at fanouts of one to four, and tests/cases/path/fo4.v, five eg_inv_1 at a fanout of four. The table gives the count of stage edges beyond 5 % and the error range of each path, before the repair (the Liberty and shapes of commit ec1fa33) and after it.

.. list-table::
   :header-rows: 1
   :widths: 20 10 12 18 12 18

   * - Path
     - Corner
     - Beyond 5 %, before
     - Range before (%)
     - Beyond 5 %, after
     - Range after (%)
   * - mixed (population)
     - tt
     - 4 of 12
     - -4.7 to +22.7
     - 2 of 12
     - -6.2 to +11.6
   * - mixed (population)
     - ss
     - 5 of 12
     - -1.7 to +25.1
     - 2 of 12
     - -6.3 to +11.2
   * - cells (population)
     - tt
     - 2 of 16
     - -3.7 to +8.2
     - 3 of 16
     - -7.2 to +5.7
   * - cells (population)
     - ss
     - 4 of 16
     - -3.7 to +11.2
     - 4 of 16
     - -7.3 to +5.3
   * - carry (population)
     - tt
     - 6 of 16
     - -0.6 to +6.1
     - 0 of 16
     - -0.6 to +3.8
   * - carry (population)
     - ss
     - 5 of 16
     - -0.7 to +6.7
     - 0 of 16
     - -0.7 to +3.7
   * - holdout
     - tt
     - 6 of 16
     - -4.2 to +9.6
     - 1 of 16
     - -3.9 to +5.0
   * - holdout
     - ss
     - 6 of 16
     - -1.5 to +11.9
     - 3 of 16
     - -3.2 to +6.2
   * - fo4
     - tt
     - 0 of 10
     - -1.9 to +0.7
     - 5 of 10
     - -5.6 to +0.4
   * - fo4
     - ss
     - 0 of 10
     - -0.1 to +1.9
     - 5 of 10
     - -6.7 to +0.5

In all, 39 of 140 stage edges were beyond 5 % before and 25 are after. The old shapes were taken from the fanout-of-four chain of eg_inv_1, so fo4.v passed by construction. Its input edges are not in the population, and they now miss by 5.2 to 6.7 % at both corners, because the chain's tail is longer than that of the rows at the middle slew. Each stage edge beyond 5 % stands in signoff/pending as a row miss:path_NAME/CORNER/INSTANCE/EDGE with both figures. Of the eleven in the population's paths, six lie in the rows that Section 3 names, where the bench puts the row's shape 5.6 to 10.8 % off, and five lie within 3.4 % of their row's shape in the bench, so their error is not from the shape and is not isolated.

The spread of each cell's stage errors over the five paths after the repair is given below.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Cell
     - tt_025C_0v50 (%)
     - ss_n40C_0v50 (%)
   * - eg_inv_1
     - -5.6 to +11.6 (20 stage edges)
     - -6.7 to +11.2 (20)
   * - eg_nand3_1
     - -6.2 to +4.2 (10)
     - -6.3 to +5.9 (10)
   * - eg_a21oi_1
     - -7.2 to +0.7 (6)
     - -7.3 to +2.0 (6)
   * - eg_maj3_1
     - -0.4 to +3.5 (6)
     - -1.6 to +5.4 (6)
   * - eg_ha_1
     - -5.2 to +5.7 (6)
     - -6.0 to +5.3 (6)
   * - eg_fa_1
     - -1.2 to +5.0 (22)
     - -1.5 to +6.2 (22)

6. Second figure
----------------

tests/edge_reading.tcl checks the rows against a reading of the edges that chose them, at the middle slew of each corner and in both directions. It reads each chosen edge's net from the waveforms of the edge bench (build/char/edge/CORNER/PATH/waves.txt), or each member's net for a mean, finds the crossings of 20, 50, 80, 90 and 99 % by its own interpolation between samples, and takes the tail (t99 - t80) / (t80 - t20) and the knee (t90 - t50) / (t80 - t20), averaged over the members of a mean. The row of the Liberty file and the input of a characteriser deck at that slew must give both figures within 0.5 %, and the neighbouring rows and the other edge must differ by more than that in one figure at least. The nearest other row below is the one whose larger difference is least, so that a row of another slew or of the other edge is caught. The figures below come from tests/test_edge.sh on 2026-12-21 with the committed rows.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Row
     - Hand reading, tail and knee
     - Liberty row, tail and knee
     - Nearest other row, tail and knee
   * - tt rise 60 ns (middle of mixed/stage6 and cells/stage8)
     - 1.0117, 0.7591
     - 1.0118, 0.7591
     - rise 120 ns: 1.0261, 0.8288
   * - tt fall 60 ns (middle of cells/stage6 and mixed/stage4)
     - 0.8586, 0.7285
     - 0.8586, 0.7286
     - fall 120 ns: 0.7437, 0.8192
   * - ss rise 6000 ns (mean of 10 edges)
     - 0.8860, 0.7848
     - 0.8860, 0.7849
     - rise 12000 ns: 0.8851, 0.8003
   * - ss fall 6000 ns (mixed/stage6)
     - 0.8176, 0.7632
     - 0.8176, 0.7632
     - rise 6000 ns: 0.8860, 0.7849

The rising rows at 6000 and 12000 ns at ss have tails within 0.1 % of each other, so the knee is what tells them apart there (1.97 %). tests/test_edge.sh also fails Liberty copies with the row of another slew and with the other edge's row at each corner, and a characteriser copy that draws its falling edge with the rising row (tests/faults/fall_takes_rise_shape.patch).
