.. eg_nand3_1.rst, written by tclsh char/datasheet.tcl through make datasheets; do not edit.
.. From eg_nearvt_carrycells__tt_025C_0v50.lib, eg_nearvt_carrycells__ss_n40C_0v50.lib, kit_comparison.txt, path_errors.txt,
.. cells/library.tcl, cells/eg_nand3_1/eg_nand3_1.cdl and cells/eg_nand3_1/eg_nand3_1.lef.

eg_nand3_1
==========

eg_nand3_1 is a three-input NAND of eg_nearvt_carrycells for a supply of 0.5 V. Its nearest kit cell is sky130_fd_sc_hd__nand3_1. Its characterised figures are given at tt_025C_0v50 and ss_n40C_0v50, the corners of the Liberty files.

1. Function
-----------

The Liberty function of each output is given below.

======  ============
Output  Function
======  ============
Y       !(A & B & C)
======  ============

The truth table below covers every input vector, with A as the most significant bit.

=  =  =  =
A  B  C  Y
=  =  =  =
0  0  0  1
0  0  1  1
0  1  0  1
0  1  1  1
1  0  0  1
1  0  1  1
1  1  0  1
1  1  1  0
=  =  =  =

2. Pins
-------

The input capacitance of each pin is given below in fF, for a rising and a falling input.

===  =================  =================  =================  =================
Pin  tt_025C_0v50 rise  tt_025C_0v50 fall  ss_n40C_0v50 rise  ss_n40C_0v50 fall
===  =================  =================  =================  =================
A    1.133              1.162              1.052              1.085
B    1.12               1.171              1.043              1.094
C    1.093              1.144              1.015              1.066
===  =================  =================  =================  =================

3. Devices and area
-------------------

The schematic cells/eg_nand3_1/eg_nand3_1.cdl contains the 6 transistors below, with widths and lengths in um.

======  =============  ======  ======  ====
Device  Model          W (um)  L (um)  Gate
======  =============  ======  ======  ====
XMNA    nfet_01v8_lvt  0.52    0.15    A
XMNB    nfet_01v8_lvt  0.52    0.15    B
XMNC    nfet_01v8_lvt  0.52    0.15    C
XMPA    pfet_01v8      0.65    0.15    A
XMPB    pfet_01v8      0.65    0.15    B
XMPC    pfet_01v8      0.65    0.15    C
======  =============  ======  ======  ====

The size below is that of the LEF abstract cells/eg_nand3_1/eg_nand3_1.lef, on sites of 0.46 um.

==========  ===========  =====  ==========
Width (um)  Height (um)  Sites  Area (um2)
==========  ===========  =====  ==========
2.3         2.72         5      6.256
==========  ===========  =====  ==========

4. Delay
--------

Each table below gives cell_rise and cell_fall in ns for every timing group at the middle input slew of its corner. The columns are the loads of the table, in fF.

At tt_025C_0v50 the input slew is 60 ns.

======  ==============  ====  =====  =====  =====  =====  =====
Arc     Sense           Edge  1.1    2.2    4.4    8.8    17.6
======  ==============  ====  =====  =====  =====  =====  =====
A to Y  negative_unate  rise  70.69  81.01  100.6  138.1  211.6
A to Y  negative_unate  fall  102.7  123.2  163.5  243.9  404.2
B to Y  negative_unate  rise  74.32  84.55  104.2  141.8  215.6
B to Y  negative_unate  fall  121.7  141.9  182.1  262.3  422.5
C to Y  negative_unate  rise  76.57  86.84  106.7  144.5  218.6
C to Y  negative_unate  fall  131.7  151.9  192.1  272.3  432.4
======  ==============  ====  =====  =====  =====  =====  =====

At ss_n40C_0v50 the input slew is 6000 ns.

======  ==============  ====  =====  =====  =====  =====  =====
Arc     Sense           Edge  1.025  2.05   4.1    8.2    16.4
======  ==============  ====  =====  =====  =====  =====  =====
A to Y  negative_unate  rise  7774   8723   10501  13979  20929
A to Y  negative_unate  fall  10166  11908  15318  22084  35612
B to Y  negative_unate  rise  8022   8962   10742  14241  21218
B to Y  negative_unate  fall  11890  13629  17026  23793  37320
C to Y  negative_unate  rise  8189   9129   10918  14437  21442
C to Y  negative_unate  fall  12793  14510  17900  24668  38194
======  ==============  ====  =====  =====  =====  =====  =====

5. Rise and fall ratio
----------------------

The table below gives the ratio of the larger to the smaller of cell_rise and cell_fall at the middle of the tt_025C_0v50 table (60 ns, 4.4 fF), with the delays in ns.

======  ==============  =========  =========  =====  ======
Arc     Sense           cell_rise  cell_fall  Ratio  Slower
======  ==============  =========  =========  =====  ======
A to Y  negative_unate  100.6      163.5      1.63   fall
B to Y  negative_unate  104.2      182.1      1.75   fall
C to Y  negative_unate  106.7      192.1      1.80   fall
======  ==============  =========  =========  =====  ======

A to Y, B to Y and C to Y exceed 1.5, for the reason given in cells/library.tcl.

   Y falls through three 0.52 um nFETs in series and rises through one 0.65 um pFET. Although pfet_01v8 gives a third of the current of nfet_01v8_lvt per um, the stack of three conducts less than the single pull-up.

6. Leakage
----------

The leakage of each input vector is given below in pW, with the supply current at 0.5 V in fA. The least and greatest vectors of each corner are marked. A current below 0.5 fA lies under the resolution of the supply reading, so it is marked as such and is not ranked.

The vectors at tt_025C_0v50 are given below.

============  ============  ===================  ========
Vector        Leakage (pW)  Supply current (fA)  Mark
============  ============  ===================  ========
!A & !B & !C  0.02917       58.34                least
!A & !B & C   0.04831       96.62
!A & B & !C   0.04841       96.82
!A & B & C    0.1399        279.9
A & !B & !C   0.04704       94.09
A & !B & C    0.1241        248.1
A & B & !C    0.1207        241.4
A & B & C     10.92         21832                greatest
============  ============  ===================  ========

The vectors at ss_n40C_0v50 are given below.

============  ============  ===================  ==================
Vector        Leakage (pW)  Supply current (fA)  Mark
============  ============  ===================  ==================
!A & !B & !C  1.821e-05     0.03643              below resolution
!A & !B & C   2.472e-05     0.04944              below resolution
!A & B & !C   2.472e-05     0.04944              below resolution
!A & B & C    4.976e-05     0.09953              below resolution
A & !B & !C   2.331e-05     0.04662              below resolution
A & !B & C    4.413e-05     0.08825              below resolution
A & B & !C    4.413e-05     0.08825              below resolution
A & B & C     0.0008402     1.68                 least and greatest
============  ============  ===================  ==================

7. Comparison with sky130_fd_sc_hd__nand3_1
-------------------------------------------

Both cells are extracted by signoff extract and simulated alike. The delay is that of C to Y in a chain of the same cell at a fanout of four, over both edges, and the energy is drawn per transition by the driving cell. A figure marked unresolved rests on a leakage state below the resolution of the supply reading, or on an operating point of the extracted kit cell that did not converge or moved with gmin (doc/kit_comparison.rst). Their areas are given below.

========================  =====  ==========
Cell                      Sites  Area (um2)
========================  =====  ==========
eg_nand3_1                5      6.256
sky130_fd_sc_hd__nand3_1  4      5.005
========================  =====  ==========

The figures of both cells at tt_025C_0v50 and their ratio (own over kit) are given below.

=====================  ==========  ========================  =======
Figure                 eg_nand3_1  sky130_fd_sc_hd__nand3_1  Ratio
=====================  ==========  ========================  =======
Mean delay (ns)        191.5       3028                      0.06324
Greatest delay (ns)    212.7       3253                      0.06538
Mean energy (fJ)       1.008       1.437                     0.7012
Least leakage (pW)     0.02917     0.002154                  13.54
Mean leakage (pW)      1.434       0.006101                  235.1
Greatest leakage (pW)  10.92       0.01254                   870.3
=====================  ==========  ========================  =======

The figures of both cells at ss_n40C_0v50 and their ratio (own over kit) are given below.

=====================  ==========  ========================  ==========
Figure                 eg_nand3_1  sky130_fd_sc_hd__nand3_1  Ratio
=====================  ==========  ========================  ==========
Mean delay (ns)        17570       5237700                   0.003355
Greatest delay (ns)    19248       5817470                   0.003309
Mean energy (fJ)       0.9375      1.406                     0.6667
Least leakage (pW)     unresolved  unresolved                unresolved
Mean leakage (pW)      unresolved  unresolved                unresolved
Greatest leakage (pW)  unresolved  unresolved                unresolved
=====================  ==========  ========================  ==========

The mean leakage of the kit's own SPICE netlist is given below for reference.

============  =================  =============================
Corner        Mean leakage (pW)  Note
============  =================  =============================
tt_025C_0v50  0.01848
ss_n40C_0v50  0.01125            junction default of the model
============  =================  =============================

At ss_n40C_0v50 the figure of the kit's SPICE netlist is the junction leakage that the model gives by default, because the netlist gives no junction areas. It is printed for that reason only and is not compared.

8. Whole-path error
-------------------

tests/test_path.sh times whole paths with OpenSTA on the Liberty files and with ngspice on the extracted netlists. The spread of the stage errors of this cell (OpenSTA against ngspice, per stage edge) is given below in %.

============  ===============  ===========
Corner        Stage error (%)  Stage edges
============  ===============  ===========
tt_025C_0v50  -6.2 to +4.2     10
ss_n40C_0v50  -6.3 to +5.9     10
============  ===============  ===========

9. Delay chart
--------------

The chart below plots cell_rise (solid) and cell_fall (dashed) of every timing group against load, at the middle input slew of each corner.

.. image:: eg_nand3_1.svg
   :alt: eg_nand3_1 delay against load
