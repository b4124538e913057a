Routed block eg_arith8
======================

eg_arith8 holds an 8-bit incrementer, an 8-bit ripple-carry adder and an 8-input priority encoder, each with its own ports, built from the library's cells alone and placed and routed on the sky130hd platform. It is purely combinational and runs at 0.5 V. The RTL is block/eg_arith8.v.

1. Ports
--------

The table below gives the ports of each sub-block.

.. list-table::
   :header-rows: 1
   :widths: 16 14 10 60

   * - Sub-block
     - Port
     - Direction
     - Function
   * - incrementer
     - inc_a[7:0]
     - in
     - operand
   * - incrementer
     - inc_y[7:0], inc_co
     - out
     - {inc_co, inc_y} = inc_a + 1
   * - adder
     - add_a[7:0], add_b[7:0], add_ci
     - in
     - operands and carry in
   * - adder
     - add_s[7:0], add_co
     - out
     - {add_co, add_s} = add_a + add_b + add_ci
   * - encoder
     - enc_req[7:0]
     - in
     - requests, enc_req[7] highest
   * - encoder
     - enc_idx[2:0], enc_valid
     - out
     - index of the highest request, and whether any is set (enc_idx is 0 when none is)

2. Synthesis
------------

block/synth.ys reads the tt Liberty file and maps the RTL in three steps. The library has no buffer and no tie cell, and until eg_and2b_1 is drawn no cell gives abc a two-input AND or NAND in both phases, so abc cannot map onto the Liberty file (design review DR-1 and DR-22). Each bit slice is therefore mapped by construction:

* The slices of the incrementer and the adder are modules of the RTL (eg_arith8_half and eg_arith8_full), and the techmap rules of block/construction.v replace each by its cells. A half-adder slice is one eg_ha_1 and a full-adder slice one eg_fa_1. The adder's top slice takes the rule eg_arith8_full_maj3, set by ``chtype`` in the script, which gives the sum by eg_fa_1 and the carry out by eg_maj3_1, so that the port's load is off the full adder. That eg_fa_1 leaves its COUT open. Bit 0 of the incrementer is an eg_inv_1.
* The encoder and the incrementer's bit 0 go to abc as generic gates (``abc -g NAND,NOR,AOI3`` with the script ``+strash;dch,-f;map,-M,1;topo``), and the rules of block/gates.v put each gate on a cell. A two-input NAND is eg_nand3_1 with A and B joined, and a two-input NOR is eg_a21oi_1 with A1 and A2 joined. abc chose no AOI3 for this encoder.
* block/check_cells.py reads ``stat -json`` and fails, naming the cells, if the netlist holds any cell that is not in the Liberty file. block/equiv.sh proves the netlist equal to the RTL for every input with Yosys's SAT solver, and it runs again on the routed netlist.

When the release 3 cells are drawn, new slice rules take them (for example an adder slice of eg_maj3_1 and eg_xnor2_1), and ``abc -liberty`` with the same script replaces the generic gates and block/gates.v.

The cells of each sub-block are given below, from ``make block`` in .ci/run on 2026-12-20.

.. list-table::
   :header-rows: 1
   :widths: 16 44 10 14

   * - Sub-block
     - Cells
     - Count
     - Area (um2)
   * - incrementer
     - 7 eg_ha_1, 1 eg_inv_1
     - 8
     - 100.096
   * - adder
     - 8 eg_fa_1, 1 eg_maj3_1
     - 9
     - 241.482
   * - encoder
     - 12 eg_nand3_1 (A and B joined), 3 eg_a21oi_1 (A1 and A2 joined), 9 eg_inv_1
     - 24
     - 131.376
   * - eg_arith8
     - 8 eg_fa_1, 7 eg_ha_1, 1 eg_maj3_1, 12 eg_nand3_1, 3 eg_a21oi_1, 10 eg_inv_1
     - 41
     - 472.954

3. Placement and routing
------------------------

block/place_route.tcl runs OpenROAD over the technology LEF, tracks and RC settings of $FLOW_HOME/platforms/sky130hd. The floorplan aims at 35 % utilisation on the unithd site. The kit's sky130_fd_sc_hd__tapvpwrvgnd_1 is placed every 14 um, and the kit's fill_1, fill_2, fill_4 and fill_8 fill the rows after routing. The kit's LEF is read only for those five cells. There is no buffering, resizing or repair_design, because the library has no buffer. The power grid is met1 followpins with one met4 strap of each of VPWR and VGND, which carry the block's supply pins, because the platform's strap pitch of 27.14 um would leave one net without a strap in a core this small. Detailed routing starts at met1 and stops after 20 iterations. The script fails if routing leaves a violation or if any instance is neither a library cell nor the tap or a fill cell. block/stream_gds.py streams the GDS with KLayout from the routed DEF and the cells' GDS, with the port labels on the metal text layers.

The floorplan and routing figures below come from the same run.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Item
     - Value
   * - Die
     - 47.80 x 47.64 um
   * - Core
     - 36.34 x 35.36 um, 1285.0 um2
   * - Utilisation
     - 36.8 % by the library's cells, 38.3 % with the taps
   * - Kit cells
     - 15 tapvpwrvgnd_1, and 16 fill_1, 21 fill_2, 20 fill_4 and 62 fill_8
   * - Wire
     - 1115 um and 284 vias, with no violation left after detailed routing's iteration 3 (its fourth pass)

``signoff`` routed passes on this block: it uses every drawn row cell as drawn, its GDS is clean in Magic's and KLayout's DRC, and LVS matches 450 devices.

4. Timing
---------

``make block-timing`` runs OpenSTA (block/sta.tcl) on the routed netlist with the parasitics that OpenROAD's extract_parasitics gave with the platform's rules. Every input has the middle slew of the corner's tables and every output the middle load (60 ns and 4.4 fF at tt, 6 us and 4.1 fF at ss). No clock is defined, so every path is unconstrained and OpenSTA ranks the paths by arrival. The run fails if any driver of a signal net has no parasitics. tests/test_block_timing.sh checks at both corners that each worst path ends at the latest arrival that report_checks gives at the outputs of its sub-block. The clock rate below is the reciprocal of the delay, with the sub-block between ideal registers. The figures come from ``make block-timing`` on 2026-12-21 with the Liberty of the per-slew edge rows (doc/input_edge.rst).

.. list-table::
   :header-rows: 1
   :widths: 14 14 30 14 14 14

   * - Sub-block
     - Corner
     - Worst path
     - Cells
     - Delay
     - Clock rate
   * - incrementer
     - tt_025C_0v50
     - inc_a[1] to inc_y[7]
     - 7
     - 1427.8 ns
     - 700 kHz
   * - incrementer
     - ss_n40C_0v50
     - inc_a[1] to inc_y[7]
     - 7
     - 133.6 us
     - 7.5 kHz
   * - adder
     - tt_025C_0v50
     - add_a[0] to add_s[7]
     - 8
     - 2757.9 ns
     - 363 kHz
   * - adder
     - ss_n40C_0v50
     - add_a[0] to add_s[7]
     - 8
     - 271.1 us
     - 3.7 kHz
   * - encoder
     - tt_025C_0v50
     - enc_req[2] to enc_idx[0]
     - 7
     - 1054.2 ns
     - 949 kHz
   * - encoder
     - ss_n40C_0v50
     - enc_req[2] to enc_idx[0]
     - 7
     - 101.0 us
     - 9.9 kHz

5. Second simulation
--------------------

tests/block_path.tcl builds each path below in ngspice from the cells' extracted netlists, loads every net with its routed capacitance from the SPEF and with the real cells off the path, drives the input with the corner's edge at the middle slew, and compares the delay with OpenSTA on the same netlist and SPEF. The carry path runs from add_ci to add_co with add_a all 1 and add_b all 0, so that every slice passes the carry on. The joined path runs from enc_req[1] to enc_idx[0] with the other requests at 0, through six eg_nand3_1 whose A and B are joined on the path. The bound is 25 % on the whole path. The figures come from tests/test_block_path.sh on 2026-12-21 with the same Liberty.

.. list-table::
   :header-rows: 1
   :widths: 12 16 10 16 16 12

   * - Path
     - Corner
     - Input edge
     - OpenSTA
     - ngspice
     - Difference
   * - carry
     - tt_025C_0v50
     - rise
     - 2239.6 ns
     - 2166.0 ns
     - +3.4 %
   * - carry
     - tt_025C_0v50
     - fall
     - 2488.0 ns
     - 2473.0 ns
     - +0.6 %
   * - carry
     - ss_n40C_0v50
     - rise
     - 211.3 us
     - 204.3 us
     - +3.5 %
   * - carry
     - ss_n40C_0v50
     - fall
     - 245.4 us
     - 243.8 us
     - +0.7 %
   * - joined
     - tt_025C_0v50
     - rise
     - 928.9 ns
     - 733.5 ns
     - +26.7 %
   * - joined
     - tt_025C_0v50
     - fall
     - 880.7 ns
     - 656.1 ns
     - +34.2 %
   * - joined
     - ss_n40C_0v50
     - rise
     - 88.7 us
     - 69.5 us
     - +27.6 %
   * - joined
     - ss_n40C_0v50
     - fall
     - 84.8 us
     - 61.8 us
     - +37.2 %

The carry path is within the bound at both corners. Its rising stages read 3.5 to 3.8 % slow in OpenSTA at tt, and 3.4 to 3.7 % at ss, against -0.7 to +1.0 % on the falling ones. With the edge rows of one eg_inv_1 chain (commit ec1fa33) the rising stages read 5.0 to 5.4 % slow at tt and the eg_maj3_1 stage 6.1 %. The joined path is beyond it on every edge and stands in signoff/pending as miss:block_joined_path. OpenSTA times a joined pin by its single-pin arc, with the other input held on, while in silicon both inputs switch together, so both pull-up pFETs turn on at once. The first stage, which falls through its series pull-down from the input's edge, agrees within 0.2 %. Every later stage is 26 to 45 % slow in OpenSTA, because a rising output is quicker with both pull-ups on, and its sharper edge then speeds up the falling stage after it. In a one-off run outside the repository on an earlier route of the block, with each stage driven on A alone and B moved to the held side net, OpenSTA was within 6.1 % at tt and 8.0 % at ss on the same path. The error is pessimistic, and it goes once abc maps the encoder onto two-input cells.
