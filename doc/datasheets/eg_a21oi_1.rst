.. eg_a21oi_1.rst, written by tclsh char/datasheet.tcl through make datasheets; do not edit.
.. From eg_nearvt_carrycells__tt_025C_0v50.lib, eg_nearvt_carrycells__ss_n40C_0v50.lib, kit_comparison.txt, path_errors.txt,
.. cells/library.tcl, cells/eg_a21oi_1/eg_a21oi_1.cdl and cells/eg_a21oi_1/eg_a21oi_1.lef.

eg_a21oi_1
==========

eg_a21oi_1 is a two-input AND into two-input NOR of eg_nearvt_carrycells for a supply of 0.5 V. Its nearest kit cell is sky130_fd_sc_hd__a21oi_1. Its characterised figures are given at tt_025C_0v50 and ss_n40C_0v50, the corners of the Liberty files.

1. Function
-----------

The Liberty function of each output is given below.

======  =================
Output  Function
======  =================
Y       !((A1 & A2) | B1)
======  =================

The truth table below covers every input vector, with A1 as the most significant bit.

==  ==  ==  =
A1  A2  B1  Y
==  ==  ==  =
0   0   0   1
0   0   1   0
0   1   0   1
0   1   1   0
1   0   0   1
1   0   1   0
1   1   0   0
1   1   1   0
==  ==  ==  =

2. Pins
-------

The input capacitance of each pin is given below in fF, for a rising and a falling input.

===  =================  =================  =================  =================
Pin  tt_025C_0v50 rise  tt_025C_0v50 fall  ss_n40C_0v50 rise  ss_n40C_0v50 fall
===  =================  =================  =================  =================
A1   1.123              1.174              1.046              1.097
A2   1.123              1.152              1.041              1.076
B1   2.22               2.28               2.055              2.123
===  =================  =================  =================  =================

3. Devices and area
-------------------

The schematic cells/eg_a21oi_1/eg_a21oi_1.cdl contains the 8 transistors below, with widths and lengths in um.

======  =============  ======  ======  ====
Device  Model          W (um)  L (um)  Gate
======  =============  ======  ======  ====
XMNA1   nfet_01v8_lvt  0.52    0.15    A1
XMNA2   nfet_01v8_lvt  0.52    0.15    A2
XMNB1a  nfet_01v8_lvt  0.52    0.15    B1
XMNB1b  nfet_01v8_lvt  0.52    0.15    B1
XMPA1   pfet_01v8      0.65    0.15    A1
XMPA2   pfet_01v8      0.65    0.15    A2
XMPB1a  pfet_01v8      0.65    0.15    B1
XMPB1b  pfet_01v8      0.65    0.15    B1
======  =============  ======  ======  ====

The size below is that of the LEF abstract cells/eg_a21oi_1/eg_a21oi_1.lef, on sites of 0.46 um.

==========  ===========  =====  ==========
Width (um)  Height (um)  Sites  Area (um2)
==========  ===========  =====  ==========
2.76        2.72         6      7.507
==========  ===========  =====  ==========

4. Delay
--------

Each table below gives cell_rise and cell_fall in ns for every timing group at the middle input slew of its corner. The columns are the loads of the table, in fF.

At tt_025C_0v50 the input slew is 60 ns.

=======  ==============  ====  =====  =====  =====  =====  =====
Arc      Sense           Edge  1.1    2.2    4.4    8.8    17.6
=======  ==============  ====  =====  =====  =====  =====  =====
A1 to Y  negative_unate  rise  126    143.5  176.8  241.5  368.7
A1 to Y  negative_unate  fall  118.6  132.2  158.6  210.4  312.4
A2 to Y  negative_unate  rise  118.8  136.2  169.2  233.5  360.3
A2 to Y  negative_unate  fall  104.5  118.1  144.5  196.2  298.2
B1 to Y  negative_unate  rise  88.17  104.4  136.5  200.2  326.8
B1 to Y  negative_unate  fall  58.51  63.4   71.62  84.89  107.3
=======  ==============  ====  =====  =====  =====  =====  =====

At ss_n40C_0v50 the input slew is 6000 ns.

=======  ==============  ====  =====  =====  =====  =====  =====
Arc      Sense           Edge  1.025  2.05   4.1    8.2    16.4
=======  ==============  ====  =====  =====  =====  =====  =====
A1 to Y  negative_unate  rise  12833  14509  17756  24110  36648
A1 to Y  negative_unate  fall  11078  12215  14382  18551  26800
A2 to Y  negative_unate  rise  12275  13930  17148  23464  35958
A2 to Y  negative_unate  fall  9715   10832  13000  17158  25389
B1 to Y  negative_unate  rise  9682   11259  14408  20662  33108
B1 to Y  negative_unate  fall  6151   6505   7099   8076   9758
=======  ==============  ====  =====  =====  =====  =====  =====

5. Rise and fall ratio
----------------------

The table below gives the ratio of the larger to the smaller of cell_rise and cell_fall at the middle of the tt_025C_0v50 table (60 ns, 4.4 fF), with the delays in ns.

=======  ==============  =========  =========  =====  ======
Arc      Sense           cell_rise  cell_fall  Ratio  Slower
=======  ==============  =========  =========  =====  ======
A1 to Y  negative_unate  176.8      158.6      1.11   rise
A2 to Y  negative_unate  169.2      144.5      1.17   rise
B1 to Y  negative_unate  136.5      71.62      1.91   rise
=======  ==============  =========  =========  =====  ======

B1 to Y exceeds 1.5, for the reason given in cells/library.tcl.

   B1 pulls Y down through two 0.52 um nFET fingers, while Y rises through two 0.65 um B1 pFET fingers in series with the parallel A1 and A2 pFETs. The rise passes two pFETs in series, and pfet_01v8 gives a third of the current of nfet_01v8_lvt per um.

6. Leakage
----------

The leakage of each input vector is given below in pW, with the supply current at 0.5 V in fA. The least and greatest vectors of each corner are marked. A current below 0.5 fA lies under the resolution of the supply reading, so it is marked as such and is not ranked.

The vectors at tt_025C_0v50 are given below.

===============  ============  ===================  ========
Vector           Leakage (pW)  Supply current (fA)  Mark
===============  ============  ===================  ========
!A1 & !A2 & !B1  0.3278        655.7                least
!A1 & !A2 & B1   7.275         14550                greatest
!A1 & A2 & !B1   0.4036        807.2
!A1 & A2 & B1    7.272         14544
A1 & !A2 & !B1   0.4195        838.9
A1 & !A2 & B1    7.272         14544
A1 & A2 & !B1    5.477         10953
A1 & A2 & B1     1.894         3788
===============  ============  ===================  ========

The vectors at ss_n40C_0v50 are given below.

===============  ============  ===================  ================
Vector           Leakage (pW)  Supply current (fA)  Mark
===============  ============  ===================  ================
!A1 & !A2 & !B1  9.541e-05     0.1908               below resolution
!A1 & !A2 & B1   0.000569      1.138
!A1 & A2 & !B1   0.0001093     0.2186               below resolution
!A1 & A2 & B1    0.0005673     1.135
A1 & !A2 & !B1   0.0001206     0.2411               below resolution
A1 & !A2 & B1    0.0005716     1.143                greatest
A1 & A2 & !B1    0.0004276     0.8552               least
A1 & A2 & B1     0.0001422     0.2845               below resolution
===============  ============  ===================  ================

7. Comparison with sky130_fd_sc_hd__a21oi_1
-------------------------------------------

Both cells are extracted by signoff extract and simulated alike. The delay is that of B1 to Y in a chain of the same cell at a fanout of four, over both edges, and the energy is drawn per transition by the driving cell. A figure marked unresolved rests on a leakage state below the resolution of the supply reading, or on an operating point of the extracted kit cell that did not converge or moved with gmin (doc/kit_comparison.rst). Their areas are given below.

========================  =====  ==========
Cell                      Sites  Area (um2)
========================  =====  ==========
eg_a21oi_1                6      7.507
sky130_fd_sc_hd__a21oi_1  4      5.005
========================  =====  ==========

The figures of both cells at tt_025C_0v50 and their ratio (own over kit) are given below.

=====================  ==========  ========================  =======
Figure                 eg_a21oi_1  sky130_fd_sc_hd__a21oi_1  Ratio
=====================  ==========  ========================  =======
Mean delay (ns)        144.6       3017                      0.04794
Greatest delay (ns)    158.7       3299                      0.04811
Mean energy (fJ)       1.676       1.237                     1.355
Least leakage (pW)     0.3278      0.0006783                 483.3
Mean leakage (pW)      3.793       0.008512                  445.5
Greatest leakage (pW)  7.275       0.02468                   294.8
=====================  ==========  ========================  =======

The figures of both cells at ss_n40C_0v50 and their ratio (own over kit) are given below.

=====================  ==========  ========================  ==========
Figure                 eg_a21oi_1  sky130_fd_sc_hd__a21oi_1  Ratio
=====================  ==========  ========================  ==========
Mean delay (ns)        14015       7405570                   0.001892
Greatest delay (ns)    15470       8679080                   0.001783
Mean energy (fJ)       1.588       1.212                     1.31
Least leakage (pW)     unresolved  unresolved                unresolved
Mean leakage (pW)      unresolved  unresolved                unresolved
Greatest leakage (pW)  unresolved  unresolved                unresolved
=====================  ==========  ========================  ==========

The mean leakage of the kit's own SPICE netlist is given below for reference.

============  =================  =============================
Corner        Mean leakage (pW)  Note
============  =================  =============================
tt_025C_0v50  0.01847
ss_n40C_0v50  0.009846           junction default of the model
============  =================  =============================

At ss_n40C_0v50 the figure of the kit's SPICE netlist is the junction leakage that the model gives by default, because the netlist gives no junction areas. It is printed for that reason only and is not compared.

8. Whole-path error
-------------------

tests/test_path.sh times whole paths with OpenSTA on the Liberty files and with ngspice on the extracted netlists. The spread of the stage errors of this cell (OpenSTA against ngspice, per stage edge) is given below in %.

============  ===============  ===========
Corner        Stage error (%)  Stage edges
============  ===============  ===========
tt_025C_0v50  -7.2 to +0.7     6
ss_n40C_0v50  -7.3 to +2.0     6
============  ===============  ===========

9. Delay chart
--------------

The chart below plots cell_rise (solid) and cell_fall (dashed) of every timing group against load, at the middle input slew of each corner.

.. image:: eg_a21oi_1.svg
   :alt: eg_a21oi_1 delay against load
