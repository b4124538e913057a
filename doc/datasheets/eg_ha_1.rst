.. eg_ha_1.rst, written by tclsh char/datasheet.tcl through make datasheets; do not edit.
.. From eg_nearvt_carrycells__tt_025C_0v50.lib, eg_nearvt_carrycells__ss_n40C_0v50.lib, kit_comparison.txt, path_errors.txt,
.. cells/library.tcl, cells/eg_ha_1/eg_ha_1.cdl and cells/eg_ha_1/eg_ha_1.lef.

eg_ha_1
=======

eg_ha_1 is a half adder of eg_nearvt_carrycells for a supply of 0.5 V. Its nearest kit cell is sky130_fd_sc_hd__ha_1. Its characterised figures are given at tt_025C_0v50 and ss_n40C_0v50, the corners of the Liberty files.

1. Function
-----------

The Liberty function of each output is given below.

======  ========
Output  Function
======  ========
COUT    A & B
SUM     A ^ B
======  ========

The truth table below covers every input vector, with A as the most significant bit.

=  =  ====  ===
A  B  COUT  SUM
=  =  ====  ===
0  0  0     0
0  1  0     1
1  0  0     1
1  1  1     0
=  =  ====  ===

2. Pins
-------

The input capacitance of each pin is given below in fF, for a rising and a falling input.

===  =================  =================  =================  =================
Pin  tt_025C_0v50 rise  tt_025C_0v50 fall  ss_n40C_0v50 rise  ss_n40C_0v50 fall
===  =================  =================  =================  =================
A    2.742              2.719              2.638              2.626
B    2.337              2.26               2.168              2.174
===  =================  =================  =================  =================

3. Devices and area
-------------------

The schematic cells/eg_ha_1/eg_ha_1.cdl contains the 14 transistors below, with widths and lengths in um.

======  =============  ======  ======  ====
Device  Model          W (um)  L (um)  Gate
======  =============  ======  ======  ====
XMNA1   nfet_01v8_lvt  0.52    0.15    A
XMNB1   nfet_01v8_lvt  0.52    0.15    B
XMPA1   pfet_01v8      0.65    0.15    A
XMPB1   pfet_01v8      0.65    0.15    B
XMNA2   nfet_01v8_lvt  0.52    0.15    A
XMNB2   nfet_01v8_lvt  0.52    0.15    B
XMNK    nfet_01v8_lvt  0.52    0.15    CN
XMPB2   pfet_01v8      0.65    0.15    B
XMPA2   pfet_01v8      0.65    0.15    A
XMPK    pfet_01v8      0.65    0.15    CN
XMNCO   nfet_01v8_lvt  0.52    0.15    CN
XMPCO   pfet_01v8      0.65    0.15    CN
XMNSO   nfet_01v8_lvt  0.52    0.15    XN
XMPSO   pfet_01v8      0.65    0.15    XN
======  =============  ======  ======  ====

The size below is that of the LEF abstract cells/eg_ha_1/eg_ha_1.lef, on sites of 0.46 um.

==========  ===========  =====  ==========
Width (um)  Height (um)  Sites  Area (um2)
==========  ===========  =====  ==========
5.06        2.72         11     13.76
==========  ===========  =====  ==========

4. Delay
--------

Each table below gives cell_rise and cell_fall in ns for every timing group at the middle input slew of its corner. The columns are the loads of the table, in fF.

At tt_025C_0v50 the input slew is 60 ns.

================  ==============  ====  =====  =====  =====  =====  =====
Arc               Sense           Edge  1.1    2.2    4.4    8.8    17.6
================  ==============  ====  =====  =====  =====  =====  =====
A to COUT         positive_unate  rise  190.7  201.9  222.4  261.4  335.7
A to COUT         positive_unate  fall  153.4  160.4  172.5  195.1  239.2
B to COUT         positive_unate  rise  170.6  181.8  202.2  241.2  315.5
B to COUT         positive_unate  fall  143.9  150.8  162.9  185.5  229.2
A to SUM when !B  positive_unate  rise  148.6  158.6  177.5  214.5  288.1
A to SUM when !B  positive_unate  fall  172.1  179.7  192.4  214.4  256
A to SUM when B   negative_unate  rise  261.9  272.6  292.2  329.7  403.9
A to SUM when B   negative_unate  fall  268.5  274.2  284.3  304.5  345.6
B to SUM when !A  positive_unate  rise  156.1  166.3  185.3  222.6  296.6
B to SUM when !A  positive_unate  fall  187.8  196    209.1  231.6  273.4
B to SUM when A   negative_unate  rise  246.8  257.4  276.6  313.5  387.2
B to SUM when A   negative_unate  fall  247.9  253.6  263.7  283.9  324.9
================  ==============  ====  =====  =====  =====  =====  =====

At ss_n40C_0v50 the input slew is 6000 ns.

================  ==============  ====  =====  =====  =====  =====  =====
Arc               Sense           Edge  1.025  2.05   4.1    8.2    16.4
================  ==============  ====  =====  =====  =====  =====  =====
A to COUT         positive_unate  rise  18345  19321  21194  24838  31840
A to COUT         positive_unate  fall  15628  16128  17002  18622  21772
B to COUT         positive_unate  rise  16440  17414  19283  22921  29908
B to COUT         positive_unate  fall  14790  15287  16160  17778  20914
A to SUM when !B  positive_unate  rise  14611  15511  17268  20754  27710
A to SUM when !B  positive_unate  fall  18158  18708  19616  21185  24110
A to SUM when B   negative_unate  rise  25423  26353  28148  31633  38576
A to SUM when B   negative_unate  fall  25566  25977  26675  28076  30944
B to SUM when !A  positive_unate  rise  15047  15954  17724  21227  28208
B to SUM when !A  positive_unate  fall  19508  20099  21051  22666  25633
B to SUM when A   negative_unate  rise  24344  25270  27052  30518  37442
B to SUM when A   negative_unate  fall  23633  24042  24738  26138  28988
================  ==============  ====  =====  =====  =====  =====  =====

5. Rise and fall ratio
----------------------

The table below gives the ratio of the larger to the smaller of cell_rise and cell_fall at the middle of the tt_025C_0v50 table (60 ns, 4.4 fF), with the delays in ns.

================  ==============  =========  =========  =====  ======
Arc               Sense           cell_rise  cell_fall  Ratio  Slower
================  ==============  =========  =========  =====  ======
A to COUT         positive_unate  222.4      172.5      1.29   rise
B to COUT         positive_unate  202.2      162.9      1.24   rise
A to SUM when !B  positive_unate  177.5      192.4      1.08   fall
A to SUM when B   negative_unate  292.2      284.3      1.03   rise
B to SUM when !A  positive_unate  185.3      209.1      1.13   fall
B to SUM when A   negative_unate  276.6      263.7      1.05   rise
================  ==============  =========  =========  =====  ======

Every timing group lies within a ratio of 1.5.

6. Leakage
----------

The leakage of each input vector is given below in pW, with the supply current at 0.5 V in fA. The least and greatest vectors of each corner are marked. A current below 0.5 fA lies under the resolution of the supply reading, so it is marked as such and is not ranked.

The vectors at tt_025C_0v50 are given below.

=======  ============  ===================  ========
Vector   Leakage (pW)  Supply current (fA)  Mark
=======  ============  ===================  ========
!A & !B  7.607         15213                least
!A & B   10.28         20561
A & !B   11.2          22391                greatest
A & B    11.18         22370
=======  ============  ===================  ========

The vectors at ss_n40C_0v50 are given below.

=======  ============  ===================  ========
Vector   Leakage (pW)  Supply current (fA)  Mark
=======  ============  ===================  ========
!A & !B  0.0006349     1.27                 least
!A & B   0.0008344     1.669
A & !B   0.0009177     1.835
A & B    0.0009211     1.842                greatest
=======  ============  ===================  ========

7. Comparison with sky130_fd_sc_hd__ha_1
----------------------------------------

Both cells are extracted by signoff extract and simulated alike. The delay is that of B to COUT in a chain of the same cell at a fanout of four, over both edges, and the energy is drawn per transition by the driving cell. A figure marked unresolved rests on a leakage state below the resolution of the supply reading, or on an operating point of the extracted kit cell that did not converge or moved with gmin (doc/kit_comparison.rst). Their areas are given below.

=====================  =====  ==========
Cell                   Sites  Area (um2)
=====================  =====  ==========
eg_ha_1                11     13.76
sky130_fd_sc_hd__ha_1  10     12.51
=====================  =====  ==========

The figures of both cells at tt_025C_0v50 and their ratio (own over kit) are given below.

=====================  =======  =====================  =======
Figure                 eg_ha_1  sky130_fd_sc_hd__ha_1  Ratio
=====================  =======  =====================  =======
Mean delay (ns)        255.5    4480                   0.05702
Greatest delay (ns)    305.3    5765                   0.05295
Mean energy (fJ)       2.749    2.796                  0.9831
Least leakage (pW)     7.607    0.008301               916.3
Mean leakage (pW)      10.07    0.01535                655.9
Greatest leakage (pW)  11.2     0.01795                623.7
=====================  =======  =====================  =======

The figures of both cells at ss_n40C_0v50 and their ratio (own over kit) are given below.

=====================  =========  =====================  ==========
Figure                 eg_ha_1    sky130_fd_sc_hd__ha_1  Ratio
=====================  =========  =====================  ==========
Mean delay (ns)        23849      11090200               0.00215
Greatest delay (ns)    29263      14749700               0.001984
Mean energy (fJ)       2.642      unresolved             unresolved
Least leakage (pW)     0.000641   unresolved             unresolved
Mean leakage (pW)      0.0008236  unresolved             unresolved
Greatest leakage (pW)  0.0009099  unresolved             unresolved
=====================  =========  =====================  ==========

The mean leakage of the kit's own SPICE netlist is given below for reference.

============  =================  =============================
Corner        Mean leakage (pW)  Note
============  =================  =============================
tt_025C_0v50  0.04685
ss_n40C_0v50  0.03222            junction default of the model
============  =================  =============================

At ss_n40C_0v50 the figure of the kit's SPICE netlist is the junction leakage that the model gives by default, because the netlist gives no junction areas. It is printed for that reason only and is not compared.

8. Whole-path error
-------------------

tests/test_path.sh times whole paths with OpenSTA on the Liberty files and with ngspice on the extracted netlists. The spread of the stage errors of this cell (OpenSTA against ngspice, per stage edge) is given below in %.

============  ===============  ===========
Corner        Stage error (%)  Stage edges
============  ===============  ===========
tt_025C_0v50  -5.2 to +5.7     6
ss_n40C_0v50  -6.0 to +5.3     6
============  ===============  ===========

9. Delay chart
--------------

The chart below plots cell_rise (solid) and cell_fall (dashed) of every timing group against load, at the middle input slew of each corner.

.. image:: eg_ha_1.svg
   :alt: eg_ha_1 delay against load
