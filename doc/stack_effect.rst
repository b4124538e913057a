Natural stack of eg_nand3_1
===========================

The pull-down of eg_nand3_1 is a stack of three sky130_fd_pr__nfet_01v8_lvt devices, each W = 0.52 um and L = 0.15 um. Device A sits at the output Y, B in the middle and C at VGND, with the internal node n1 between A and B and n2 between B and C. An input at 0 V turns its device off, so an input vector with one, two or three inputs low leaves one, two or three devices off and the output high.

1. Bench
--------

The bench stack_nand3 (benches/stack_nand3.sp) holds one copy of the extracted eg_nand3_1 for each of the seven vectors, each on its own VPWR, VGND and VNB sources at 0.5 V and 0 V, with VPB on VPWR. Every figure is a DC operating point, because the internal nodes of an off stack settle in far longer than a transient would run. The operating points use gmin = 1e-21 S and abstol = 1e-24 A, and each is repeated at gmin = 1e-24 S. benches/stack_nand3.tcl reads the log and refuses the run if a state's leakage moves by more than 2 % between the two, if any output is not within 10 % of VDD, or if a reading is missing or not a number.

The pull-down leakage is the current into the VGND source, which carries the channel current of the stack alone. The VPWR source is not used for it. In both runs below, VPWR read 21 to 35 aA more than VGND and VNB took together. In a one-off copy of each run's deck that also printed the input sources, they carried no current, so the supply reading holds an error of that size. A state below 0.5 fA is named as unresolved, and a ratio that would use one is not given.

2. Results
----------

The table below gives each vector's leakage and node voltages. The figures come from ``signoff sim signoff/eg_nearvt_carrycells.toml stack_nand3`` at each corner on 2026-12-20, on the extracted netlist of the layout of commit 185e5b2. The ratio at tt is also the stack_factor figure of ``signoff run`` in .ci/run. Every ss_n40C_0v50 state lies below 0.5 fA and is unresolved, so its values are given as read and are not ranked. A node voltage below 0.001 mV is given as 0.

.. list-table::
   :header-rows: 1
   :widths: 10 10 12 10 10 12 10 10

   * - Off devices
     - Vector A B C
     - Leakage at tt (fA)
     - n1 at tt (mV)
     - n2 at tt (mV)
     - Leakage at ss (fA), unresolved
     - n1 at ss (mV)
     - n2 at ss (mV)
   * - A
     - 0 1 1
     - 279.26
     - 0
     - 0
     - 0.0658
     - 0
     - 0
   * - B
     - 1 0 1
     - 246.97
     - 405.09
     - 0
     - 0.0562
     - 400.31
     - 0
   * - C
     - 1 1 0
     - 239.78
     - 405.92
     - 382.97
     - 0.0546
     - 400.75
     - 381.64
   * - A, B
     - 0 0 1
     - 95.68
     - 32.88
     - 0
     - 0.0194
     - 28.21
     - 0
   * - A, C
     - 0 1 0
     - 95.56
     - 32.81
     - 32.81
     - 0.0194
     - 28.21
     - 28.21
   * - B, C
     - 1 0 0
     - 92.64
     - 433.85
     - 31.19
     - 0.0186
     - 425.61
     - 26.37
   * - A, B, C
     - 0 0 0
     - 57.12
     - 48.52
     - 16.08
     - 0.0112
     - 40.86
     - 12.97

The specification's stack factor, leakage_ratio_1off_2off, is the least leakage with one device off over the greatest with two off, so that it holds whichever devices are off. At tt_025C_0v50 it is 2.506 (C off, 239.78 fA, over A and B off, 95.68 fA), against the specification's minimum of 2. The bench also gives leakage_ratio_2off_3off, the least with two off over the leakage with three off, as 1.622. Over the means of each group the first ratio would be 2.70, and between the vectors that differ only in B it is 2.92 (A off against A and B off). At ss_n40C_0v50 neither ratio is given, because every state is unresolved. The values as read would give 2.82 and 1.67, which are context only.

The position of the off devices matters less than their number. With one device off, the leakage falls from 279 fA with A off to 240 fA with C off, because the on devices above an off C hold its drain at 0.38 V, not 0.5 V. With two off, the node between the two off devices settles at 31 to 33 mV whichever pair it is. With B and C off, n1 sits at 434 mV, because A is on and the stack below it draws almost nothing.

3. Second estimate
------------------

tests/stack_estimate.tcl checks the vector with A and B off against a two-device subthreshold estimate. A single middle pull-down device of the extracted netlist is swept about Vgs = 0, Vds = VDD and Vsb = 0 at tt_025C_0v50, which gives the slope of ln I in gate voltage, body bias and drain voltage (DIBL). With equal currents in the two off devices, the top one at Vgs = -Vx, Vsb = Vx and Vds = VDD - Vx, and the bottom one at Vgs = 0 and Vds = Vx, the node voltage Vx is the root of the equation below, where g, b and d are the three slopes.

::

    -(g + b + d) Vx = d (Vx - VDD) + ln(1 - exp(-Vx / vT))
 The table below gives its run of 2026-12-20 in tests/test_stack.sh. Each comparison must lie within a factor of 1.3, which fails a bench figure off by a factor of 2. The test also fails copies of the figures doubled and halved, and a ratio inverted.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 15

   * - Figure
     - Estimate
     - Bench
     - Bench over estimate
   * - n1 with A and B off
     - 30.26 mV
     - 32.88 mV
     - 1.086
   * - Leakage with A and B off
     - 105.3 fA
     - 95.68 fA
     - 0.909
   * - One off over two off
     - 2.655
     - 2.506
     - 0.944

The sweep gave slopes of 25.05 per V in gate voltage, 5.93 per V in body bias and 1.30 per V in drain voltage. At the 30 mV node, the top device's current falls by exp(-0.97), of which the gate voltage gives 0.76, the body bias 0.18 and the drain voltage 0.04. The bottom device loses a factor of 0.69 from its small drain voltage and 0.54 from DIBL, because its drain sits 0.47 V below that of a lone off device.

4. Reference article
--------------------

The reference article, Leakage Power Analysis and Reduction for Nanoscale Circuits, Section "Exploiting natural transistor stacks", Figure 7, shows a four-input NAND pull-down at 1.5 V in a 0.18 um process. With all four devices off, its internal nodes settle at 89 mV, 84 mV and 14 mV from the top, and its leakage falls steeply from one device off to two, with a smaller step to three. The project's copy of the article holds no values of Figure 7b. These are context for this library and never pass marks.

The nand3 at 0.5 V follows the same pattern. With all three devices off, n1 and n2 settle at 48.5 mV and 16.1 mV at tt. The step from one off to two is a factor of 2.5 and from two to three a factor of 1.6, so the return diminishes as in Figure 7. Note that the DIBL share of a stack's gain grows with the supply, because the lower device's drain falls by nearly the whole supply. At 0.5 V it is the 0.54 of Section 3, and the gate voltage of the top device gives most of the gain.
