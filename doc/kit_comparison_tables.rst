.. kit_comparison_tables.rst, written by tclsh char/compare.tcl through make compare;
   do not edit

Area of each cell and of its nearest kit cell, from the LEF files:

.. list-table::
   :header-rows: 1

   * - Cell
     - Kit cell
     - Area, um2 (sites)
     - Kit area, um2 (sites)
     - Ratio
   * - eg_inv_1
     - sky130_fd_sc_hd__inv_1
     - 3.7536 (3)
     - 3.7536 (3)
     - 1
   * - eg_nand3_1
     - sky130_fd_sc_hd__nand3_1
     - 6.256 (5)
     - 5.0048 (4)
     - 1.25
   * - eg_a21oi_1
     - sky130_fd_sc_hd__a21oi_1
     - 7.5072 (6)
     - 5.0048 (4)
     - 1.5
   * - eg_maj3_1
     - sky130_fd_sc_hd__maj3_1
     - 11.2608 (9)
     - 10.0096 (8)
     - 1.12
   * - eg_ha_1
     - sky130_fd_sc_hd__ha_1
     - 13.7632 (11)
     - 12.512 (10)
     - 1.1
   * - eg_fa_1
     - sky130_fd_sc_hd__fa_1
     - 28.7776 (23)
     - 20.0192 (16)
     - 1.44

Delay at a fanout of four and energy per transition at tt_025C_0v50, over both edges of the arc from the last input to the first output:

.. list-table::
   :header-rows: 1

   * - Cell
     - Mean delay
     - Kit
     - Ratio
     - Greatest delay
     - Kit
     - Ratio
     - Energy (fJ)
     - Kit
     - Ratio
   * - eg_inv_1
     - 100 ns
     - 1.84 us
     - 0.0545
     - 108 ns
     - 2.11 us
     - 0.0513
     - 0.794
     - 1.11
     - 0.714
   * - eg_nand3_1
     - 191 ns
     - 3.03 us
     - 0.0632
     - 213 ns
     - 3.25 us
     - 0.0654
     - 1.01
     - 1.44
     - 0.701
   * - eg_a21oi_1
     - 145 ns
     - 3.02 us
     - 0.0479
     - 159 ns
     - 3.3 us
     - 0.0481
     - 1.68
     - 1.24
     - 1.36
   * - eg_maj3_1
     - 200 ns
     - 6.24 us
     - 0.0321
     - 201 ns
     - 6.5 us
     - 0.0309
     - 1.38
     - 2.37
     - 0.585
   * - eg_ha_1
     - 255 ns
     - 4.48 us
     - 0.057
     - 305 ns
     - 5.76 us
     - 0.053
     - 2.75
     - 2.8
     - 0.983
   * - eg_fa_1
     - 492 ns
     - 7.92 us
     - 0.0622
     - 539 ns
     - 8.61 us
     - 0.0626
     - 4.37
     - 3.9
     - 1.12

Leakage current over the input vectors at tt_025C_0v50 in fA, (u) below the 0.5 fA that the supply reading resolves:

.. list-table::
   :header-rows: 1

   * - Cell
     - Least
     - Kit
     - Ratio
     - Mean
     - Kit
     - Ratio
     - Greatest
     - Kit
     - Ratio
     - Kit SPICE, mean
   * - eg_inv_1
     - 228
     - 1.8
     - 126
     - 3.75e+03
     - 13.4
     - 279
     - 7.28e+03
     - 25.1
     - 290
     - 22.8
   * - eg_nand3_1
     - 58.3
     - 4.31
     - 13.5
     - 2.87e+03
     - 12.2
     - 235
     - 2.18e+04
     - 25.1
     - 870
     - 37
   * - eg_a21oi_1
     - 656
     - 1.36
     - 483
     - 7.59e+03
     - 17
     - 446
     - 1.46e+04
     - 49.4
     - 295
     - 36.9
   * - eg_maj3_1
     - 5.15e+03
     - 7.81
     - 659
     - 9.58e+03
     - 20.9
     - 459
     - 1.48e+04
     - 28.3
     - 524
     - 76.6
   * - eg_ha_1
     - 1.52e+04
     - 16.6
     - 916
     - 2.01e+04
     - 30.7
     - 656
     - 2.24e+04
     - 35.9
     - 624
     - 93.7
   * - eg_fa_1
     - 1.56e+04
     - 24.6
     - 633
     - 2.07e+04
     - 41
     - 504
     - 2.27e+04
     - 54.8
     - 414
     - 137

Delay at a fanout of four and energy per transition at ss_n40C_0v50, over both edges of the arc from the last input to the first output:

.. list-table::
   :header-rows: 1

   * - Cell
     - Mean delay
     - Kit
     - Ratio
     - Greatest delay
     - Kit
     - Ratio
     - Energy (fJ)
     - Kit
     - Ratio
   * - eg_inv_1
     - 9.94 us
     - 3.87 ms
     - 0.00257
     - 10.5 us
     - 4.18 ms
     - 0.00252
     - 0.752
     - 1.09
     - 0.692
   * - eg_nand3_1
     - 17.6 us
     - 5.24 ms
     - 0.00335
     - 19.2 us
     - 5.82 ms
     - 0.00331
     - 0.937
     - 1.41
     - 0.667
   * - eg_a21oi_1
     - 14 us
     - 7.41 ms
     - 0.00189
     - 15.5 us
     - 8.68 ms
     - 0.00178
     - 1.59
     - 1.21
     - 1.31
   * - eg_maj3_1
     - 19.1 us
     - 16.9 ms
     - 0.00113
     - 19.2 us
     - 17.7 ms
     - 0.00108
     - 1.32
     - unresolved
     - unresolved
   * - eg_ha_1
     - 23.8 us
     - 11.1 ms
     - 0.00215
     - 29.3 us
     - 14.7 ms
     - 0.00198
     - 2.64
     - unresolved
     - unresolved
   * - eg_fa_1
     - 47.4 us
     - 21.4 ms
     - 0.00222
     - 53.3 us
     - 22.4 ms
     - 0.00238
     - 4.23
     - unresolved
     - unresolved

Leakage current over the input vectors at ss_n40C_0v50 in fA, (u) below the 0.5 fA that the supply reading resolves:

.. list-table::
   :header-rows: 1

   * - Cell
     - Least
     - Kit
     - Ratio
     - Mean
     - Kit
     - Ratio
     - Greatest
     - Kit
     - Ratio
     - Kit SPICE, mean
   * - eg_inv_1
     - unresolved
     - unresolved
     - unresolved
     - unresolved
     - unresolved
     - unresolved
     - unresolved
     - unresolved
     - unresolved
     - 10
   * - eg_nand3_1
     - unresolved
     - unresolved
     - unresolved
     - unresolved
     - unresolved
     - unresolved
     - unresolved
     - unresolved
     - unresolved
     - 22.5
   * - eg_a21oi_1
     - unresolved
     - unresolved
     - unresolved
     - unresolved
     - unresolved
     - unresolved
     - unresolved
     - unresolved
     - unresolved
     - 19.7
   * - eg_maj3_1
     - unresolved
     - unresolved
     - unresolved
     - unresolved
     - unresolved
     - unresolved
     - unresolved
     - unresolved
     - unresolved
     - 54.2
   * - eg_ha_1
     - 1.28
     - unresolved
     - unresolved
     - 1.65
     - unresolved
     - unresolved
     - 1.82
     - unresolved
     - unresolved
     - 64.4
   * - eg_fa_1
     - 1.28
     - unresolved
     - unresolved
     - 1.67
     - unresolved
     - unresolved
     - 1.85
     - unresolved
     - unresolved
     - 94.7
