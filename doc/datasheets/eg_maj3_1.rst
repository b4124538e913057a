.. eg_maj3_1.rst, written by tclsh char/datasheet.tcl through make datasheets; do not edit.
.. From eg_nearvt_carrycells__tt_025C_0v50.lib, eg_nearvt_carrycells__ss_n40C_0v50.lib, kit_comparison.txt, path_errors.txt,
.. cells/library.tcl, cells/eg_maj3_1/eg_maj3_1.cdl and cells/eg_maj3_1/eg_maj3_1.lef.

eg_maj3_1
=========

eg_maj3_1 is a three-input majority of eg_nearvt_carrycells for a supply of 0.5 V. Its nearest kit cell is sky130_fd_sc_hd__maj3_1. Its characterised figures are given at tt_025C_0v50 and ss_n40C_0v50, the corners of the Liberty files.

1. Function
-----------

The Liberty function of each output is given below.

======  ===========================
Output  Function
======  ===========================
X       (A & B) | (A & C) | (B & C)
======  ===========================

The truth table below covers every input vector, with A as the most significant bit.

=  =  =  =
A  B  C  X
=  =  =  =
0  0  0  0
0  0  1  0
0  1  0  0
0  1  1  1
1  0  0  0
1  0  1  1
1  1  0  1
1  1  1  1
=  =  =  =

2. Pins
-------

The input capacitance of each pin is given below in fF, for a rising and a falling input.

===  =================  =================  =================  =================
Pin  tt_025C_0v50 rise  tt_025C_0v50 fall  ss_n40C_0v50 rise  ss_n40C_0v50 fall
===  =================  =================  =================  =================
A    2.182              2.253              2.023              2.099
B    2.622              2.673              2.465              2.525
C    1.171              1.202              1.09               1.125
===  =================  =================  =================  =================

3. Devices and area
-------------------

The schematic cells/eg_maj3_1/eg_maj3_1.cdl contains the 12 transistors below, with widths and lengths in um.

======  =============  ======  ======  ====
Device  Model          W (um)  L (um)  Gate
======  =============  ======  ======  ====
XMNA1   nfet_01v8_lvt  0.52    0.15    A
XMNB1   nfet_01v8_lvt  0.52    0.15    B
XMNA2   nfet_01v8_lvt  0.52    0.15    A
XMNB2   nfet_01v8_lvt  0.52    0.15    B
XMNC    nfet_01v8_lvt  0.52    0.15    C
XMPA1   pfet_01v8      0.65    0.15    A
XMPB1   pfet_01v8      0.65    0.15    B
XMPA2   pfet_01v8      0.65    0.15    A
XMPB2   pfet_01v8      0.65    0.15    B
XMPC    pfet_01v8      0.65    0.15    C
XMNX    nfet_01v8_lvt  0.52    0.15    XN
XMPX    pfet_01v8      0.65    0.15    XN
======  =============  ======  ======  ====

The size below is that of the LEF abstract cells/eg_maj3_1/eg_maj3_1.lef, on sites of 0.46 um.

==========  ===========  =====  ==========
Width (um)  Height (um)  Sites  Area (um2)
==========  ===========  =====  ==========
4.14        2.72         9      11.26
==========  ===========  =====  ==========

4. Delay
--------

Each table below gives cell_rise and cell_fall in ns for every timing group at the middle input slew of its corner. The columns are the loads of the table, in fF.

At tt_025C_0v50 the input slew is 60 ns.

======  ==============  ====  =====  =====  =====  =====  =====
Arc     Sense           Edge  1.1    2.2    4.4    8.8    17.6
======  ==============  ====  =====  =====  =====  =====  =====
A to X  positive_unate  rise  174.1  184.4  203.8  241.5  316.2
A to X  positive_unate  fall  208.4  217.9  232.5  256.4  299.5
B to X  positive_unate  rise  174.2  184.9  204.1  241.2  314.9
B to X  positive_unate  fall  207    217.9  234    259.3  303
C to X  positive_unate  rise  152.7  164.5  184.2  221.3  294.9
C to X  positive_unate  fall  182.9  193.1  208.4  232.8  275.6
======  ==============  ====  =====  =====  =====  =====  =====

At ss_n40C_0v50 the input slew is 6000 ns.

======  ==============  ====  =====  =====  =====  =====  =====
Arc     Sense           Edge  1.025  2.05   4.1    8.2    16.4
======  ==============  ====  =====  =====  =====  =====  =====
A to X  positive_unate  rise  16554  17469  19255  22784  29799
A to X  positive_unate  fall  21163  21853  22911  24636  27712
B to X  positive_unate  rise  16814  17737  19506  22995  29959
B to X  positive_unate  fall  21200  21957  23087  24865  27955
C to X  positive_unate  rise  14963  15947  17724  21206  28155
C to X  positive_unate  fall  18886  19623  20736  22492  25559
======  ==============  ====  =====  =====  =====  =====  =====

5. Rise and fall ratio
----------------------

The table below gives the ratio of the larger to the smaller of cell_rise and cell_fall at the middle of the tt_025C_0v50 table (60 ns, 4.4 fF), with the delays in ns.

======  ==============  =========  =========  =====  ======
Arc     Sense           cell_rise  cell_fall  Ratio  Slower
======  ==============  =========  =========  =====  ======
A to X  positive_unate  203.8      232.5      1.14   fall
B to X  positive_unate  204.1      234        1.15   fall
C to X  positive_unate  184.2      208.4      1.13   fall
======  ==============  =========  =========  =====  ======

Every timing group lies within a ratio of 1.5.

6. Leakage
----------

The leakage of each input vector is given below in pW, with the supply current at 0.5 V in fA. The least and greatest vectors of each corner are marked. A current below 0.5 fA lies under the resolution of the supply reading, so it is marked as such and is not ranked.

The vectors at tt_025C_0v50 are given below.

============  ============  ===================  ========
Vector        Leakage (pW)  Supply current (fA)  Mark
============  ============  ===================  ========
!A & !B & !C  3.758         7517
!A & !B & C   3.929         7857
!A & B & !C   3.903         7806
!A & B & C    7.415         14830                greatest
A & !B & !C   3.919         7838
A & !B & C    6.516         13031
A & B & !C    6.308         12615
A & B & C     2.576         5152                 least
============  ============  ===================  ========

The vectors at ss_n40C_0v50 are given below.

============  ============  ===================  ================
Vector        Leakage (pW)  Supply current (fA)  Mark
============  ============  ===================  ================
!A & !B & !C  0.0003189     0.6377               least
!A & !B & C   0.0003666     0.7331
!A & B & !C   0.000357      0.7141
!A & B & C    0.0006115     1.223                greatest
A & !B & !C   0.0003709     0.7418
A & !B & C    0.0005396     1.079
A & B & !C    0.0005178     1.036
A & B & C     0.0002194     0.4389               below resolution
============  ============  ===================  ================

7. Comparison with sky130_fd_sc_hd__maj3_1
------------------------------------------

Both cells are extracted by signoff extract and simulated alike. The delay is that of C to X in a chain of the same cell at a fanout of four, over both edges, and the energy is drawn per transition by the driving cell. A figure marked unresolved rests on a leakage state below the resolution of the supply reading, or on an operating point of the extracted kit cell that did not converge or moved with gmin (doc/kit_comparison.rst). Their areas are given below.

=======================  =====  ==========
Cell                     Sites  Area (um2)
=======================  =====  ==========
eg_maj3_1                9      11.26
sky130_fd_sc_hd__maj3_1  8      10.01
=======================  =====  ==========

The figures of both cells at tt_025C_0v50 and their ratio (own over kit) are given below.

=====================  =========  =======================  =======
Figure                 eg_maj3_1  sky130_fd_sc_hd__maj3_1  Ratio
=====================  =========  =======================  =======
Mean delay (ns)        200.3      6236                     0.03212
Greatest delay (ns)    201        6499                     0.03092
Mean energy (fJ)       1.384      2.367                    0.5845
Least leakage (pW)     2.576      0.003907                 659.3
Mean leakage (pW)      4.79       0.01044                  458.8
Greatest leakage (pW)  7.415      0.01416                  523.6
=====================  =========  =======================  =======

The figures of both cells at ss_n40C_0v50 and their ratio (own over kit) are given below.

=====================  ==========  =======================  ==========
Figure                 eg_maj3_1   sky130_fd_sc_hd__maj3_1  Ratio
=====================  ==========  =======================  ==========
Mean delay (ns)        19102       16887000                 0.001131
Greatest delay (ns)    19151       17731100                 0.00108
Mean energy (fJ)       1.316       unresolved               unresolved
Least leakage (pW)     unresolved  unresolved               unresolved
Mean leakage (pW)      unresolved  unresolved               unresolved
Greatest leakage (pW)  unresolved  unresolved               unresolved
=====================  ==========  =======================  ==========

The mean leakage of the kit's own SPICE netlist is given below for reference.

============  =================  =============================
Corner        Mean leakage (pW)  Note
============  =================  =============================
tt_025C_0v50  0.03829
ss_n40C_0v50  0.02712            junction default of the model
============  =================  =============================

At ss_n40C_0v50 the figure of the kit's SPICE netlist is the junction leakage that the model gives by default, because the netlist gives no junction areas. It is printed for that reason only and is not compared.

8. Whole-path error
-------------------

tests/test_path.sh times whole paths with OpenSTA on the Liberty files and with ngspice on the extracted netlists. The spread of the stage errors of this cell (OpenSTA against ngspice, per stage edge) is given below in %.

============  ===============  ===========
Corner        Stage error (%)  Stage edges
============  ===============  ===========
tt_025C_0v50  -0.4 to +3.5     6
ss_n40C_0v50  -1.6 to +5.4     6
============  ===============  ===========

9. Delay chart
--------------

The chart below plots cell_rise (solid) and cell_fall (dashed) of every timing group against load, at the middle input slew of each corner.

.. image:: eg_maj3_1.svg
   :alt: eg_maj3_1 delay against load
