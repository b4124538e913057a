.. eg_inv_1.rst, written by tclsh char/datasheet.tcl through make datasheets; do not edit.
.. From eg_nearvt_carrycells__tt_025C_0v50.lib, eg_nearvt_carrycells__ss_n40C_0v50.lib, kit_comparison.txt, path_errors.txt,
.. cells/library.tcl, cells/eg_inv_1/eg_inv_1.cdl and cells/eg_inv_1/eg_inv_1.lef.

eg_inv_1
========

eg_inv_1 is an inverter of eg_nearvt_carrycells for a supply of 0.5 V. Its nearest kit cell is sky130_fd_sc_hd__inv_1. Its characterised figures are given at tt_025C_0v50 and ss_n40C_0v50, the corners of the Liberty files.

1. Function
-----------

The Liberty function of each output is given below.

======  ========
Output  Function
======  ========
Y       !A
======  ========

The truth table below covers every input vector, with A as the most significant bit.

=  =
A  Y
=  =
0  1
1  0
=  =

2. Pins
-------

The input capacitance of each pin is given below in fF, for a rising and a falling input.

===  =================  =================  =================  =================
Pin  tt_025C_0v50 rise  tt_025C_0v50 fall  ss_n40C_0v50 rise  ss_n40C_0v50 fall
===  =================  =================  =================  =================
A    1.096              1.113              1.016              1.044
===  =================  =================  =================  =================

3. Devices and area
-------------------

The schematic cells/eg_inv_1/eg_inv_1.cdl contains the 2 transistors below, with widths and lengths in um.

======  =============  ======  ======  ====
Device  Model          W (um)  L (um)  Gate
======  =============  ======  ======  ====
XMN     nfet_01v8_lvt  0.42    0.15    A
XMP     pfet_01v8      0.65    0.15    A
======  =============  ======  ======  ====

The size below is that of the LEF abstract cells/eg_inv_1/eg_inv_1.lef, on sites of 0.46 um.

==========  ===========  =====  ==========
Width (um)  Height (um)  Sites  Area (um2)
==========  ===========  =====  ==========
1.38        2.72         3      3.754
==========  ===========  =====  ==========

4. Delay
--------

Each table below gives cell_rise and cell_fall in ns for every timing group at the middle input slew of its corner. The columns are the loads of the table, in fF.

At tt_025C_0v50 the input slew is 60 ns.

======  ==============  ====  =====  =====  =====  =====  =====
Arc     Sense           Edge  1.1    2.2    4.4    8.8    17.6
======  ==============  ====  =====  =====  =====  =====  =====
A to Y  negative_unate  rise  61.29  72.41  92.38  130.3  203.8
A to Y  negative_unate  fall  67.71  77.43  93.59  122.1  176.3
======  ==============  ====  =====  =====  =====  =====  =====

At ss_n40C_0v50 the input slew is 6000 ns.

======  ==============  ====  =====  ====  ====  =====  =====
Arc     Sense           Edge  1.025  2.05  4.1   8.2    16.4
======  ==============  ====  =====  ====  ====  =====  =====
A to Y  negative_unate  rise  6828   7861  9695  13174  20121
A to Y  negative_unate  fall  7216   8010  9396  11997  16727
======  ==============  ====  =====  ====  ====  =====  =====

5. Rise and fall ratio
----------------------

The table below gives the ratio of the larger to the smaller of cell_rise and cell_fall at the middle of the tt_025C_0v50 table (60 ns, 4.4 fF), with the delays in ns.

======  ==============  =========  =========  =====  ======
Arc     Sense           cell_rise  cell_fall  Ratio  Slower
======  ==============  =========  =========  =====  ======
A to Y  negative_unate  92.38      93.59      1.01   fall
======  ==============  =========  =========  =====  ======

Every timing group lies within a ratio of 1.5.

6. Leakage
----------

The leakage of each input vector is given below in pW, with the supply current at 0.5 V in fA. The least and greatest vectors of each corner are marked. A current below 0.5 fA lies under the resolution of the supply reading, so it is marked as such and is not ranked.

The vectors at tt_025C_0v50 are given below.

======  ============  ===================  ========
Vector  Leakage (pW)  Supply current (fA)  Mark
======  ============  ===================  ========
!A      0.1139        227.8                least
A       3.639         7278                 greatest
======  ============  ===================  ========

The vectors at ss_n40C_0v50 are given below.

======  ============  ===================  ==================
Vector  Leakage (pW)  Supply current (fA)  Mark
======  ============  ===================  ==================
!A      2.32e-05      0.0464               below resolution
A       0.0002797     0.5594               least and greatest
======  ============  ===================  ==================

7. Comparison with sky130_fd_sc_hd__inv_1
-----------------------------------------

Both cells are extracted by signoff extract and simulated alike. The delay is that of A to Y in a chain of the same cell at a fanout of four, over both edges, and the energy is drawn per transition by the driving cell. A figure marked unresolved rests on a leakage state below the resolution of the supply reading, or on an operating point of the extracted kit cell that did not converge or moved with gmin (doc/kit_comparison.rst). Their areas are given below.

======================  =====  ==========
Cell                    Sites  Area (um2)
======================  =====  ==========
eg_inv_1                3      3.754
sky130_fd_sc_hd__inv_1  3      3.754
======================  =====  ==========

The figures of both cells at tt_025C_0v50 and their ratio (own over kit) are given below.

=====================  ========  ======================  =======
Figure                 eg_inv_1  sky130_fd_sc_hd__inv_1  Ratio
=====================  ========  ======================  =======
Mean delay (ns)        100.2     1839                    0.05446
Greatest delay (ns)    108.2     2110                    0.0513
Mean energy (fJ)       0.7938    1.112                   0.7136
Least leakage (pW)     0.1139    0.0009015               126.3
Mean leakage (pW)      1.877     0.00672                 279.3
Greatest leakage (pW)  3.639     0.01254                 290.3
=====================  ========  ======================  =======

The figures of both cells at ss_n40C_0v50 and their ratio (own over kit) are given below.

=====================  ==========  ======================  ==========
Figure                 eg_inv_1    sky130_fd_sc_hd__inv_1  Ratio
=====================  ==========  ======================  ==========
Mean delay (ns)        9935        3872670                 0.002565
Greatest delay (ns)    10536       4180050                 0.002521
Mean energy (fJ)       0.7522      1.087                   0.6923
Least leakage (pW)     unresolved  unresolved              unresolved
Mean leakage (pW)      unresolved  unresolved              unresolved
Greatest leakage (pW)  unresolved  unresolved              unresolved
=====================  ==========  ======================  ==========

The mean leakage of the kit's own SPICE netlist is given below for reference.

============  =================  =============================
Corner        Mean leakage (pW)  Note
============  =================  =============================
tt_025C_0v50  0.0114
ss_n40C_0v50  0.005005           junction default of the model
============  =================  =============================

At ss_n40C_0v50 the figure of the kit's SPICE netlist is the junction leakage that the model gives by default, because the netlist gives no junction areas. It is printed for that reason only and is not compared.

8. Whole-path error
-------------------

tests/test_path.sh times whole paths with OpenSTA on the Liberty files and with ngspice on the extracted netlists. The spread of the stage errors of this cell (OpenSTA against ngspice, per stage edge) is given below in %.

============  ===============  ===========
Corner        Stage error (%)  Stage edges
============  ===============  ===========
tt_025C_0v50  -5.6 to +11.6    20
ss_n40C_0v50  -6.7 to +11.2    20
============  ===============  ===========

9. Delay chart
--------------

The chart below plots cell_rise (solid) and cell_fall (dashed) of every timing group against load, at the middle input slew of each corner.

.. image:: eg_inv_1.svg
   :alt: eg_inv_1 delay against load
