Leakage by input vector
=======================

Every cell's leakage is a DC operating point of its extracted netlist for each input vector, read at the VPWR source with VPB on VPWR and VNB on VGND, as the characteriser writes it into each leakage_power group of the Liberty files (README, Section 4). Each state is repeated at gmin = 1e-24 S and refused if it moves by more than 2 %. A state below 0.5 fA is named as unresolved, because the supply reading resolves about 0.1 fA.

1. Half adder
-------------

eg_ha_1 is a NAND2 to CN with an inverter to COUT, and an OAI21 to XN = !((A | B) & CN) with an inverter to SUM. The table below gives each vector's leakage from ``make char`` in .ci/run on 2026-12-20, which equals the committed Liberty files. Every state of both corners lies above 0.5 fA.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 16

   * - Vector
     - tt_025C_0v50 (pW)
     - tt current (pA)
     - ss_n40C_0v50 (pW)
     - ss current (fA)
   * - !A & !B
     - 7.607
     - 15.21
     - 6.349e-4
     - 1.270
   * - !A & B
     - 10.28
     - 20.56
     - 8.344e-4
     - 1.669
   * - A & !B
     - 11.20
     - 22.39
     - 9.177e-4
     - 1.835
   * - A & B
     - 11.18
     - 22.37
     - 9.211e-4
     - 1.842

The least and greatest vectors are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20

   * - Corner
     - Least
     - Greatest
     - Greatest over least
   * - tt_025C_0v50
     - !A & !B, 7.607 pW
     - A & !B, 11.20 pW
     - 1.47
   * - ss_n40C_0v50
     - !A & !B, 6.349e-4 pW
     - A & B, 9.211e-4 pW
     - 1.45

At tt_025C_0v50 an off pfet_01v8 of 0.65 um carries about 7.3 pA and an off nfet_01v8_lvt of 0.52 um about 0.28 pA, so the spread follows the number of off pull-ups. In !A & !B the pull-ups of COUT and SUM are off, with CN and XN high. Each other vector adds a third off pull-up.

2. Full adder
-------------

eg_fa_1 is a mirror adder: a mirror carry stage to CN = !maj(A, B, CIN), a mirror sum stage to SN from A, B, CIN and CN, and an inverter on each output. The table below gives each vector's leakage from ``make char`` in .ci/run on 2026-12-20, which equals the committed Liberty files. Every state of both corners lies above 0.5 fA.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20

   * - Vector
     - tt_025C_0v50 (pW)
     - ss_n40C_0v50 (pW)
   * - !A & !B & !CIN
     - 7.783
     - 6.494e-4
   * - !A & !B & CIN
     - 11.34
     - 9.253e-4
   * - !A & B & !CIN
     - 10.42
     - 8.489e-4
   * - !A & B & CIN
     - 11.32
     - 9.246e-4
   * - A & !B & !CIN
     - 10.29
     - 8.455e-4
   * - A & !B & CIN
     - 10.42
     - 8.441e-4
   * - A & B & !CIN
     - 10.23
     - 8.232e-4
   * - A & B & CIN
     - 10.86
     - 8.336e-4

At both corners the least vector is !A & !B & !CIN and the greatest !A & !B & CIN, with a ratio of 1.46 at tt_025C_0v50 and 1.42 at ss_n40C_0v50. The reference article, Leakage Power Analysis and Reduction for Nanoscale Circuits, Section "Runtime techniques, Exploiting natural transistor stacks", Table 2, gives for its full adder 7.8 nA at the best vector (A B Ci = 111) and 62.3 nA at the worst (001), a ratio of 8, in a 0.18 um process at 1.5 V. Its worst vector is the greatest here too. Its best vector is the third greatest at tt_025C_0v50, and the spread at 0.5 V is far smaller, because the DIBL that makes a single off device leak more than a stack grows with the supply. These figures are context and never pass marks.

3. Off devices alone
--------------------

tests/off_current.tcl compares one vector's Liberty leakage with the sum of the currents of the devices that the vector turns off, each simulated alone at the four terminal voltages that the cell's own operating point gives it. An nFET is off when its gate lies below half the supply and a pFET when its gate lies above it. The current is read where it enters the device, at the higher of drain and source. The sum stands for the cell only where each leakage path crosses exactly one off device, so the vector is chosen that way. Junction currents of the on devices are left out.

In state A & !B & !CIN of eg_fa_1 the same check gives 20.584 pA summed against a supply reading of 20.585 pA, a ratio of 1.000, in tests/test_off_current.sh. The figures below come from tests/off_current.tcl on eg_ha_1 in state A & !B at tt_025C_0v50, run on 2026-12-20 on the extracted netlist and the committed tt Liberty file of commit 024d548. tests/test_off_current.sh repeats that run in .ci/run. The supply reading of the cell was 22.391 pA and the sum of the off devices 22.390 pA, a ratio of 1.000 against the Liberty's 11.20 pW. The test's band is 1.1, and copies of the Liberty with this state's value doubled, halved, replaced by the value of !A & !B, or moved just past either end of the band all fail.

.. list-table::
   :header-rows: 1
   :widths: 14 26 12 12 12 16

   * - Device
     - Model
     - Drain
     - Gate
     - Source
     - Current (A)
   * - X2
     - sky130_fd_pr__pfet_01v8
     - XN
     - A
     - p1
     - 7.275e-12
   * - X3
     - sky130_fd_pr__pfet_01v8
     - VPWR
     - CN
     - XN
     - 7.278e-12
   * - X4
     - sky130_fd_pr__pfet_01v8
     - VPWR
     - CN
     - COUT
     - 7.278e-12
   * - X6
     - sky130_fd_pr__nfet_01v8_lvt
     - CN
     - B
     - n1
     - 2.799e-13
   * - X8
     - sky130_fd_pr__nfet_01v8_lvt
     - XN
     - B
     - s
     - 6.312e-17
   * - X11
     - sky130_fd_pr__pfet_01v8
     - CN
     - A
     - VPWR
     - 2.168e-19
   * - X13
     - sky130_fd_pr__nfet_01v8_lvt
     - SUM
     - XN
     - VGND
     - 2.801e-13

X8 and X11 have both diffusion terminals at nearly one voltage, so they carry almost nothing. The three pull-ups give 98 % of the cell's leakage.
