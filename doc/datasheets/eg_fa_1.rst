.. eg_fa_1.rst, written by tclsh char/datasheet.tcl through make datasheets; do not edit.
.. From eg_nearvt_carrycells__tt_025C_0v50.lib, eg_nearvt_carrycells__ss_n40C_0v50.lib, kit_comparison.txt, path_errors.txt,
.. cells/library.tcl, cells/eg_fa_1/eg_fa_1.cdl and cells/eg_fa_1/eg_fa_1.lef.

eg_fa_1
=======

eg_fa_1 is a mirror full adder of eg_nearvt_carrycells for a supply of 0.5 V. Its nearest kit cell is sky130_fd_sc_hd__fa_1. Its characterised figures are given at tt_025C_0v50 and ss_n40C_0v50, the corners of the Liberty files.

1. Function
-----------

The Liberty function of each output is given below.

======  ===============================
Output  Function
======  ===============================
COUT    (A & B) | (A & CIN) | (B & CIN)
SUM     A ^ B ^ CIN
======  ===============================

The truth table below covers every input vector, with A as the most significant bit.

=  =  ===  ====  ===
A  B  CIN  COUT  SUM
=  =  ===  ====  ===
0  0  0    0     0
0  0  1    0     1
0  1  0    0     1
0  1  1    1     0
1  0  0    0     1
1  0  1    1     0
1  1  0    1     0
1  1  1    1     1
=  =  ===  ====  ===

2. Pins
-------

The input capacitance of each pin is given below in fF, for a rising and a falling input.

===  =================  =================  =================  =================
Pin  tt_025C_0v50 rise  tt_025C_0v50 fall  ss_n40C_0v50 rise  ss_n40C_0v50 fall
===  =================  =================  =================  =================
A    6.547              6.7                6.22               6.377
B    6.126              6.121              5.809              5.881
CIN  4.576              4.615              4.384              4.444
===  =================  =================  =================  =================

3. Devices and area
-------------------

The schematic cells/eg_fa_1/eg_fa_1.cdl contains the 28 transistors below, with widths and lengths in um.

======  =============  ======  ======  ====
Device  Model          W (um)  L (um)  Gate
======  =============  ======  ======  ====
XMNCA1  nfet_01v8_lvt  0.52    0.15    A
XMNCB1  nfet_01v8_lvt  0.52    0.15    B
XMNCA2  nfet_01v8_lvt  0.52    0.15    A
XMNCB2  nfet_01v8_lvt  0.52    0.15    B
XMNCC   nfet_01v8_lvt  0.52    0.15    CIN
XMPCA1  pfet_01v8      0.65    0.15    A
XMPCB1  pfet_01v8      0.65    0.15    B
XMPCA2  pfet_01v8      0.65    0.15    A
XMPCB2  pfet_01v8      0.65    0.15    B
XMPCC   pfet_01v8      0.65    0.15    CIN
XMNSA1  nfet_01v8_lvt  0.52    0.15    A
XMNSB1  nfet_01v8_lvt  0.52    0.15    B
XMNSC1  nfet_01v8_lvt  0.52    0.15    CIN
XMNSK   nfet_01v8_lvt  0.52    0.15    CN
XMNSA2  nfet_01v8_lvt  0.52    0.15    A
XMNSB2  nfet_01v8_lvt  0.52    0.15    B
XMNSC2  nfet_01v8_lvt  0.52    0.15    CIN
XMPSA1  pfet_01v8      0.65    0.15    A
XMPSB1  pfet_01v8      0.65    0.15    B
XMPSC1  pfet_01v8      0.65    0.15    CIN
XMPSK   pfet_01v8      0.65    0.15    CN
XMPSA2  pfet_01v8      0.65    0.15    A
XMPSB2  pfet_01v8      0.65    0.15    B
XMPSC2  pfet_01v8      0.65    0.15    CIN
XMNCO   nfet_01v8_lvt  0.52    0.15    CN
XMPCO   pfet_01v8      0.65    0.15    CN
XMNSO   nfet_01v8_lvt  0.52    0.15    SN
XMPSO   pfet_01v8      0.65    0.15    SN
======  =============  ======  ======  ====

The size below is that of the LEF abstract cells/eg_fa_1/eg_fa_1.lef, on sites of 0.46 um.

==========  ===========  =====  ==========
Width (um)  Height (um)  Sites  Area (um2)
==========  ===========  =====  ==========
10.58       2.72         23     28.78
==========  ===========  =====  ==========

4. Delay
--------

Each table below gives cell_rise and cell_fall in ns for every timing group at the middle input slew of its corner. The columns are the loads of the table, in fF.

At tt_025C_0v50 the input slew is 60 ns.

=================================  ==============  ====  =====  =====  =====  =====  =====
Arc                                Sense           Edge  1.1    2.2    4.4    8.8    17.6
=================================  ==============  ====  =====  =====  =====  =====  =====
A to COUT                          positive_unate  rise  240.4  252.7  273.6  312.5  388.4
A to COUT                          positive_unate  fall  310.2  322.3  340.4  369.1  417.3
B to COUT                          positive_unate  rise  230.3  243.6  265.4  304.4  380.1
B to COUT                          positive_unate  fall  286.6  298    315.6  343.7  391.6
CIN to COUT                        positive_unate  rise  214.5  229.8  252.8  292.2  367.8
CIN to COUT                        positive_unate  fall  277    290.5  310.2  340.1  389.5
A to SUM when !B & !CIN | B & CIN  positive_unate  rise  260    272.6  293.7  332.4  407.7
A to SUM when !B & !CIN | B & CIN  positive_unate  fall  298.1  311.1  329.8  357.8  404.1
A to SUM when !B & CIN | B & !CIN  negative_unate  rise  415.5  427.9  447.9  484.6  557.8
A to SUM when !B & CIN | B & !CIN  negative_unate  fall  372.2  382.5  397.8  421.5  463.7
B to SUM when !A & !CIN | A & CIN  positive_unate  rise  245.6  258.2  279.4  318.1  393.5
B to SUM when !A & !CIN | A & CIN  positive_unate  fall  287.1  298.7  316.1  342.9  388.1
B to SUM when !A & CIN | A & !CIN  negative_unate  rise  396.7  408.3  428.3  465.8  540.4
B to SUM when !A & CIN | A & !CIN  negative_unate  fall  372.5  380.7  394.3  417    459.5
CIN to SUM when !A & !B | A & B    positive_unate  rise  235.4  248    269.1  307.8  383.2
CIN to SUM when !A & !B | A & B    positive_unate  fall  280.6  291.2  307.5  333.5  378.2
CIN to SUM when !A & B | A & !B    negative_unate  rise  386.2  397.4  416.8  453.9  528.3
CIN to SUM when !A & B | A & !B    negative_unate  fall  357.2  365.4  378.9  401.6  444.1
=================================  ==============  ====  =====  =====  =====  =====  =====

At ss_n40C_0v50 the input slew is 6000 ns.

=================================  ==============  ====  =====  =====  =====  =====  =====
Arc                                Sense           Edge  1.025  2.05   4.1    8.2    16.4
=================================  ==============  ====  =====  =====  =====  =====  =====
A to COUT                          positive_unate  rise  22674  23678  25535  29138  36271
A to COUT                          positive_unate  fall  31989  32888  34254  36393  39965
B to COUT                          positive_unate  rise  22063  23122  25007  28605  35719
B to COUT                          positive_unate  fall  29673  30521  31836  33922  37450
CIN to COUT                        positive_unate  rise  20743  21963  23919  27525  34635
CIN to COUT                        positive_unate  fall  28914  29927  31419  33665  37318
A to SUM when !B & !CIN | B & CIN  positive_unate  rise  24580  25592  27448  31012  38067
A to SUM when !B & !CIN | B & CIN  positive_unate  fall  30267  31203  32558  34584  37893
A to SUM when !B & CIN | B & !CIN  negative_unate  rise  41755  42762  44553  47970  54868
A to SUM when !B & CIN | B & !CIN  negative_unate  fall  36271  37148  38338  40075  43074
B to SUM when !A & !CIN | A & CIN  positive_unate  rise  23248  24259  26109  29673  36723
B to SUM when !A & !CIN | A & CIN  positive_unate  fall  29404  30248  31510  33448  36677
B to SUM when !A & CIN | A & !CIN  negative_unate  rise  39416  40375  42163  45609  52556
B to SUM when !A & CIN | A & !CIN  negative_unate  fall  36190  36789  37774  39403  42386
CIN to SUM when !A & !B | A & B    positive_unate  rise  22250  23261  25109  28673  35724
CIN to SUM when !A & !B | A & B    positive_unate  fall  29155  29918  31096  32950  36096
CIN to SUM when !A & B | A & !B    negative_unate  rise  38669  39540  41227  44561  51395
CIN to SUM when !A & B | A & !B    negative_unate  fall  34772  35364  36338  37954  40940
=================================  ==============  ====  =====  =====  =====  =====  =====

5. Rise and fall ratio
----------------------

The table below gives the ratio of the larger to the smaller of cell_rise and cell_fall at the middle of the tt_025C_0v50 table (60 ns, 4.4 fF), with the delays in ns.

=================================  ==============  =========  =========  =====  ======
Arc                                Sense           cell_rise  cell_fall  Ratio  Slower
=================================  ==============  =========  =========  =====  ======
A to COUT                          positive_unate  273.6      340.4      1.24   fall
B to COUT                          positive_unate  265.4      315.6      1.19   fall
CIN to COUT                        positive_unate  252.8      310.2      1.23   fall
A to SUM when !B & !CIN | B & CIN  positive_unate  293.7      329.8      1.12   fall
A to SUM when !B & CIN | B & !CIN  negative_unate  447.9      397.8      1.13   rise
B to SUM when !A & !CIN | A & CIN  positive_unate  279.4      316.1      1.13   fall
B to SUM when !A & CIN | A & !CIN  negative_unate  428.3      394.3      1.09   rise
CIN to SUM when !A & !B | A & B    positive_unate  269.1      307.5      1.14   fall
CIN to SUM when !A & B | A & !B    negative_unate  416.8      378.9      1.10   rise
=================================  ==============  =========  =========  =====  ======

Every timing group lies within a ratio of 1.5.

6. Leakage
----------

The leakage of each input vector is given below in pW, with the supply current at 0.5 V in fA. The least and greatest vectors of each corner are marked. A current below 0.5 fA lies under the resolution of the supply reading, so it is marked as such and is not ranked.

The vectors at tt_025C_0v50 are given below.

==============  ============  ===================  ========
Vector          Leakage (pW)  Supply current (fA)  Mark
==============  ============  ===================  ========
!A & !B & !CIN  7.783         15566                least
!A & !B & CIN   11.34         22686                greatest
!A & B & !CIN   10.42         20838
!A & B & CIN    11.31         22630
A & !B & !CIN   10.29         20585
A & !B & CIN    10.42         20838
A & B & !CIN    10.23         20454
A & B & CIN     10.86         21723
==============  ============  ===================  ========

The vectors at ss_n40C_0v50 are given below.

==============  ============  ===================  ========
Vector          Leakage (pW)  Supply current (fA)  Mark
==============  ============  ===================  ========
!A & !B & !CIN  0.0006494     1.299                least
!A & !B & CIN   0.0009253     1.851                greatest
!A & B & !CIN   0.0008489     1.698
!A & B & CIN    0.0009246     1.849
A & !B & !CIN   0.0008455     1.691
A & !B & CIN    0.0008441     1.688
A & B & !CIN    0.0008232     1.646
A & B & CIN     0.0008336     1.667
==============  ============  ===================  ========

7. Comparison with sky130_fd_sc_hd__fa_1
----------------------------------------

Both cells are extracted by signoff extract and simulated alike. The delay is that of CIN to COUT in a chain of the same cell at a fanout of four, over both edges, and the energy is drawn per transition by the driving cell. A figure marked unresolved rests on a leakage state below the resolution of the supply reading, or on an operating point of the extracted kit cell that did not converge or moved with gmin (doc/kit_comparison.rst). Their areas are given below.

=====================  =====  ==========
Cell                   Sites  Area (um2)
=====================  =====  ==========
eg_fa_1                23     28.78
sky130_fd_sc_hd__fa_1  16     20.02
=====================  =====  ==========

The figures of both cells at tt_025C_0v50 and their ratio (own over kit) are given below.

=====================  =======  =====================  =======
Figure                 eg_fa_1  sky130_fd_sc_hd__fa_1  Ratio
=====================  =======  =====================  =======
Mean delay (ns)        492.3    7916                   0.06219
Greatest delay (ns)    539.3    8612                   0.06263
Mean energy (fJ)       4.367    3.9                    1.12
Least leakage (pW)     7.783    0.01229                633.2
Mean leakage (pW)      10.33    0.02052                503.6
Greatest leakage (pW)  11.34    0.02742                413.7
=====================  =======  =====================  =======

The figures of both cells at ss_n40C_0v50 and their ratio (own over kit) are given below.

=====================  =========  =====================  ==========
Figure                 eg_fa_1    sky130_fd_sc_hd__fa_1  Ratio
=====================  =========  =====================  ==========
Mean delay (ns)        47439      21402800               0.002216
Greatest delay (ns)    53302      22379800               0.002382
Mean energy (fJ)       4.228      unresolved             unresolved
Least leakage (pW)     0.0006392  unresolved             unresolved
Mean leakage (pW)      0.0008335  unresolved             unresolved
Greatest leakage (pW)  0.0009255  unresolved             unresolved
=====================  =========  =====================  ==========

The mean leakage of the kit's own SPICE netlist is given below for reference.

============  =================  =============================
Corner        Mean leakage (pW)  Note
============  =================  =============================
tt_025C_0v50  0.06869
ss_n40C_0v50  0.04733            junction default of the model
============  =================  =============================

At ss_n40C_0v50 the figure of the kit's SPICE netlist is the junction leakage that the model gives by default, because the netlist gives no junction areas. It is printed for that reason only and is not compared.

8. Whole-path error
-------------------

tests/test_path.sh times whole paths with OpenSTA on the Liberty files and with ngspice on the extracted netlists. The spread of the stage errors of this cell (OpenSTA against ngspice, per stage edge) is given below in %.

============  ===============  ===========
Corner        Stage error (%)  Stage edges
============  ===============  ===========
tt_025C_0v50  -1.2 to +5.0     22
ss_n40C_0v50  -1.5 to +6.2     22
============  ===============  ===========

9. Delay chart
--------------

The chart below plots cell_rise (solid) and cell_fall (dashed) of every timing group against load, at the middle input slew of each corner.

.. image:: eg_fa_1.svg
   :alt: eg_fa_1 delay against load
