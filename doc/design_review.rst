Design review table
===================

This table follows each finding of the design review of the library plan, and each case raised later, from its failing case to the test or run that covers it. A finding is *covered* where a named check of the current CI run exercises the fix, and *open* where the part that will cover it is not built yet. An open item keeps its rows in signoff/pending.

1. Findings of the plan review
------------------------------

The first table gives the twelve findings of the plan review, as the review states them.

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 24 24 18

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - DR-1
     - Yosys abc crashed ("ABC failed with status B") on a Liberty file with no buffer.
     - high
     - Explicit abc script ``+strash;dch,-f;map,-M,1;topo``, and synthesis fails on any cell that is not the library's.
     - ``make block`` in CI: block/synth.ys gives abc the explicit script, and block/check_cells.py fails on a cell outside the Liberty file. tests/test_block_synth.sh holds its cases, among them a copy with no rule for the two-input NAND, whose netlist keeps Yosys's own gates.
     - Covered for the release 2 block, where abc maps onto generic gates (DR-22, Section 9). No abc run onto the Liberty file exists yet.
   * - DR-2
     - Magic grows lvtn 0.055 um above the VGND rail, so flipped rows put two lvtn shapes 0.11 um apart (lvtn.2, 0.38 um).
     - high
     - The row frame draws lvtn with MASKHINTS_LVTN across the full cell width. It starts 0.19 um above the VGND centre line rather than on it, and every nFET gate starts 0.37 um above it, so Magic's own lvtn around a gate never reaches below the hint. Section 3 gives the reason for the 0.19 um.
     - ``signoff`` abutment (rows_2.72um, every pair and flip of the drawn cells with the kit's cells) and drc of each cell.
     - Covered for every drawn cell, and for the routed block eg_arith8, whose flipped rows pass ``signoff`` routed drc.
   * - DR-3
     - extract_fa absorbed every XOR and majority, so four cells were never placed.
     - high
     - Each bit slice's cell is chosen by construction, with no dummy instance.
     - ``signoff`` routed, items uses/CELL.
     - Covered for the six drawn cells, which eg_arith8 places by slice rules and gate rules (doc/block.rst, Section 2). The cells not drawn yet keep their rows ``routed:uses/CELL``.
   * - DR-4
     - The lock held no limits file, so ``signoff validate`` failed on the include.
     - high
     - The lock holds the limits file and the pending list, and the project keeps equal copies.
     - ``signoff`` lock in every CI run (LOCK PASS, 3 of 3 items).
     - Covered.
   * - DR-5
     - hvtp over the whole pFET region turned the carry stage of the dual-Vth variant high-threshold, 1.56 ms against 2.8 us at ss.
     - high
     - hvtp only over the sum-stage pFETs, 0.18 um from every pfet_01v8 gate, in a configuration of its own.
     - lvs of eg_fa_hvt_1 and the dual-Vth study.
     - Open (row ``release3:dual_vth_variant``). Note that every cell now carries an hvtp band with no device under it (Section 3), which the variant's hvtp box must merge with.
   * - DR-6
     - Leakage at ss read gmin and the junction default, not the cells.
     - high
     - gmin = 1e-21 S in every simulation, a repeat at 1e-24 S refused beyond 2 %, and states under 0.5 fA named as unresolved.
     - Characteriser test on eg_inv_1 at both gmin values, and the arcs leakage items at ss.
     - Covered for eg_inv_1, eg_nand3_1, eg_a21oi_1 and eg_maj3_1. Every characteriser run and ``[spice]`` use gmin = 1e-21 S, each leakage state is repeated at 1e-24 S, and tests/test_char.sh plants gmin 1e-15 S in a copy, which the runner refuses for eg_inv_1 at ss. The arcs leakage items of eg_inv_1, eg_nand3_1, eg_a21oi_1 and eg_maj3_1 pass at ss. The stack bench stack_nand3 repeats each of its states at 1e-24 S and names those under 0.5 fA as unresolved, and tests/test_stack.sh fails a log whose state moves by 2.1 %. Open for the other seven cells (rows ``arcs:CELL``).
   * - DR-7
     - The supply search read gmin and the most favourable temperature, and divided by zero at 0 V.
     - high
     - gmin as DR-6, rows at -40 C, 25 C and 100 C, a 50 mV floor, and a non-converging point as an error.
     - The search's own tests and the vmin rows.
     - Open (rows ``spec:vmin_CELL``). eg_nand3_1, eg_a21oi_1 and eg_fa_1 miss the 300 mV goal at ss and 100 C (row ``miss:vmin_goal_100C``); the supply search is not written yet.
   * - DR-8
     - The kit comparison called kit inv_1 dead at ss, where it crossed 50 % after 2.9 ms.
     - medium
     - Stop times from 20 x C_load x VDD / I_on, and "not switching" only from a DC operating point.
     - Comparison test of kit inv_1 at ss, measured to completion in milliseconds.
     - Covered. char/compare.tcl takes each chain's window from the rule, with the kit's weakest device (pfet_01v8_hvt). tests/test_compare.sh finds kit inv_1's two edges at ss in milliseconds (4.18 ms rising and 3.56 ms falling in ``make compare`` of the .ci/run of this landing), and hand_compare.tcl puts the rising edge at 1.16 times C x VDD/2 / I of its pull-up. A chain whose measure does not trigger is called not switching only where the cell's DC point in a final state misses the 10 % band, and a copy of eg_inv_1 held low by an always-on nFET is reported so.
   * - DR-9
     - The kit's SPICE leakage at ss is the model's junction default, which reverses the comparison.
     - medium
     - Leakage ratios from extracted netlists on both sides, with the SPICE figure printed with its reason.
     - Comparison test on kit inv_1 at ss expecting the two kit figures to differ by more than 100 times.
     - Covered. The ratios are taken between netlists of ``signoff extract`` on both sides, and the kit's SPICE netlist is simulated for leakage, printed with its reason. tests/test_compare.sh finds kit inv_1's SPICE figure at ss more than 100 times the extracted one in both input states. The extracted kit cells at ss lie below the 0.5 fA that the supply reading resolves, and some of their operating points do not converge at gmin = 1e-21 S, so no leakage ratio is given at ss (row ``miss:kit_comparison_ss``, and DR-20 in the leakage tables).
   * - DR-10
     - A biased VPB track would be shorted to VPWR through merged N-wells and the kit's tap.
     - medium
     - Forward bias on the pFET well only, in islands of biased cells 1.27 um from other N-wells, with a project tap.
     - The later release's routed row.
     - Open (row ``later:forward_body_bias``).
   * - DR-11
     - The leakage-condition fault re-ran the whole characterisation, taking CI past 60 minutes.
     - high
     - A runner that keeps tables and a Liberty writer with its own Make target.
     - .ci/run step times on two cores.
     - Covered for the split. char/run.tcl keeps tables and ``make liberty`` runs char/liberty.tcl alone, which reads only the tables. .ci/run logs the char and liberty steps apart. The fault itself is open (row ``fault:leakage_when_swap``).
   * - DR-12
     - The 3 to 1 sizing rule gave two to three times the kit's area.
     - medium
     - A budget of 1.5 times the kit's sites, bound as a locked goal on CELL.area_um2.
     - ``signoff`` goals.
     - Covered for eg_inv_1 (3.754 of 5.006 um2), eg_nand3_1 (6.256 of 7.508 um2), eg_a21oi_1 (7.507 of 7.508 um2) and eg_maj3_1 (11.261 of 15.015 um2), run of .ci/run on this landing. Open for the other seven cells.

2. Cases of the second review
-----------------------------

The second review raised the two cases below by reading the plan. Each was checked against this landing.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Case
     - Failing case
     - Rule now in the plan
     - Status
   * - 2.1
     - At ss_n40C_0v50 an eg_inv_1 state leaks 0.10 fA to 0.30 fA, about one step of the supply reading (0.11 fA), yet Liberty must hold a figure for every state and the block leakage row is not limited to tt. Every instance in one state carries the same error, so the block sum does not average it out.
     - At ss_n40C_0v50 each leakage state is read from a bench that places many parallel copies of the cell (of the order of 1000) and divides, so that every state lies well above the reading's step. One state is compared with the sum of its off devices' own currents.
     - Not built yet. The case holds by the figures of the plan (Section 2). The characteriser is not built, and its rows (``arcs:CELL``, ``liberty:CELL``, ``spec:block_leakage_prediction``) stay on signoff/pending.
   * - 2.2
     - Diagonal neighbours across a shared rail make threshold implants meet at one point. The plan's lvtn from y = 0 does it across VGND, and the kit's hvtp (y = 1.25 um to 2.72 um, full width) does it across VPWR wherever a library cell, which had no hvtp, sits beside a kit cell.
     - The row frame makes the cell's outline look alike to every neighbour. lvtn starts 0.19 um above VGND, so flipped rows keep 0.38 um between their lvtn and no two cells' lvtn meet at a corner. A full-width hvtp band from y = 2.34 um to 2.72 um (0.38 um tall, the hvtp.1 width) has no device under it and continues the kit's hvtp along VPWR.
     - Fixed for eg_inv_1, eg_nand3_1, eg_a21oi_1 and eg_maj3_1. Before the band, ``signoff`` abutment failed with hvtp.1 and hvtp.2 at (4.6, 8.16), a corner on a VPWR line. Its placements are a sample, and once the kit's fill, tap and decap cells were named in ``abuts`` the same layout passed, so the case is kept by ``make diagonal`` (tests/diagonal_abutment.py). That check places every ordered pair of library cells diagonally across VGND and across VPWR, in both diagonals, beside sky130_fd_sc_hd__fill_1 and sky130_fd_sc_hd__tapvpwrvgnd_1, and runs the kit's KLayout deck (sky130A_mr.drc) on the array. Three planted faults in signoff/eg_nearvt_carrycells.toml show that it fails on lvtn from the VGND centre line (lvtn.1a), on lvtn 5 nm low (lvtn.2) and on a missing hvtp band (hvtp.1). The row ``release1:diagonal_abutment`` keeps the gap in ``signoff`` abutment open.

3. Findings of this landing
---------------------------

Drawing the first two cells raised the points below.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - Item
     - Finding
     - Handling
   * - 3.1
     - The plan's lvtn reaches 1.065 um at the side edges, 0.185 um below the kit's hvtp of a neighbour (from y = 1.25 um). The kit's full rule set asks 0.38 um between lvtn and hvtp (lvtn.9). The rule deck that ``signoff`` runs checks only lvtn width and spacing, so it passes either way.
     - Within 0.38 um of a side edge the lvtn hint stops at y = 0.87 um. Between those shoulders it reaches 1.07 um, which encloses a 0.52 um nFET by 0.18 um. These rules were first run once by hand over the ``signoff`` abutment array. Since DR-14 (Section 5) they are part of ``make implants`` and ``make diagonal``, and eg::fet keeps every gate 0.56 um (gate_edge_min) from the side edges, so the lvtn that Magic grows around a gate stays out of the lowered edges.
   * - 3.2
     - The hvtp band of 2.2 must stay 0.18 um from every pfet_01v8 gate (hvtp.4), so a pull-up finger ends at y = 2.16 um (pfet_top_max) and is at most 0.675 um wide.
     - eg_inv_1, eg_nand3_1, eg_a21oi_1 and eg_maj3_1 use 0.65 um pull-up fingers. A wider pull-up takes more fingers, as B1 of eg_a21oi_1 does. Inside a row frame eg::fet refuses a pull-up past the cap (DR-14).
   * - 3.3
     - lvtn must enclose each nFET gate by 0.18 um and the row's nsdm ends at y = 1.015 um, so a pull-down finger that starts at y = 0.37 um (nfet_bottom) is at most 0.52 um wide and ends at 0.89 um (nfet_top_max).
     - eg_inv_1 uses 0.42 um, and eg_nand3_1, eg_a21oi_1 and eg_maj3_1 0.52 um. Inside a row frame eg::fet refuses a pull-down outside these limits (DR-14).

4. Findings of the PCell sweep
------------------------------

The PCell sweep draws each PCell outside any cell, as a test structure that Magic's latch-up and well-tap rules accept on its own. Its 27 instances are listed in tests/cases/pcell_sweep/instances.txt. Each of nfet_01v8_lvt, pfet_01v8 and pfet_01v8_hvt is drawn at W = 0.42 um and 0.77 um, with one, two, three and four fingers, every contact-row choice, and L = 0.15 um and 0.50 um. Each device sits inside a guard ring or between two tap strips of its body's kind, and its drains reach their pin through li1 to met1, met1 to met2 or li1 to met2 stacks. `make sweep` (tests/sweep_build.tcl) draws every instance with Magic and writes its schematic from the instance's line alone.

On 2026-12-19, after .ci/run had built the sweep on a clean clone, ``signoff run signoff/eg_pcells.toml`` under taskset -c 0,1 passed drc (Magic's full rules and the kit's KLayout deck) and lvs on all 27 instances, in 23 s for the whole run. The fault finger_contact_dropped (tests/faults/finger_contact_dropped.patch) was caught by lvs of nlvt_w042_l015_f2_both. The run's verdict is SIGNOFF OPEN, because of item 4.4.

Drawing the sweep raised the points below.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - Item
     - Finding
     - Handling
   * - 4.1
     - eg::fet placed a pFET's poly contact 0.19 um from the diffusion, as for an nFET. Magic asks 0.235 um from P diffusion (licon.9 with psdm.5a), and flagged the first pFET instances drawn for the sweep.
     - The rule file holds polycont_pdiff_space = 0.235 um, and eg::fet refuses a pFET head nearer than that to the pFET's own diffusion. It does not see another device's diffusion, so a cell script keeps the spacing from a neighbouring pFET itself. tests/test_pcells.tcl refuses a head 5 nm too close and accepts one at the limit, for pfet_01v8 and pfet_01v8_hvt. eg_inv_1's head, which belongs to its nFET, lies exactly 0.235 um below the pFET, and its LEF is unchanged.
   * - 4.2
     - A guard ring with contacts in its corners broke licon.7, because a 0.29 um ring encloses a contact by only 0.06 um across its width, and a corner contact has that on both axes.
     - eg::guard_ring puts no contact in a corner. tests/test_pcells.tcl checks each corner of a ring of both kinds.
   * - 4.3
     - An nFET gate head at the least poly-contact spacing puts its li1 0.155 um from the li1 of a 0.42 um device's column strips (li.3, 0.17 um). eg::fet checks the poly contact against the diffusion, not the head's li1 against the strips, so a cell script must keep this spacing itself.
     - The sweep centres its lower row of heads 0.335 um above the diffusion's top edge, and the second row 0.54 um higher. Magic's and the deck's li.3 catch a closer head in drc of any cell.
   * - 4.4
     - ``signoff`` of kind analog asks every configuration for a [[spec]] row. The sweep is a set of DRC and LVS test structures and has no specified figure.
     - The item stays open as the row ``eg_pcells:spec``, whose reason starts with 'tool:'. drc and lvs of the sweep and tests/test_sweep.sh are its checks.

5. Findings of the review of the template change
------------------------------------------------

A later review of the Release 1 row template (lvtn from 0.19 um with lowered edges, the hvtp band, and finger caps of 0.52 um and 0.675 um) raised the five findings below, DR-13 to DR-17. Every single-height kit cell carries hvtp from y = 1.25 um to 2.72 um and no lvtn, which is the neighbour that most of them meet. The table follows each one as in Section 1.

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 24 24 18

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - DR-13
     - A pfet_01v8_hvt pull-up at the template's y = 1.485 um grows hvtp down to 1.305 um, 0.235 um from the lvtn top at 1.07 um (lvtn.9, 0.38 um). Magic's own lvtn.9 (0.74 um from nfetlvt to scpfethvt) fails above any nFET, and the grown box ends 0.025 um under the band, which the kit's deck reports as hvtp.2.
     - high
     - In the dual-Vth variant the high-threshold pull-ups start at y = 1.63 um or higher and may reach 2.485 um under the band, the nFETs below them end at 0.89 um or lower, and hvtp is a mask hint from 1.45 um to 2.72 um that joins the band.
     - drc and lvs of eg_fa_hvt_1, and the threshold-implant check of DR-14 on it.
     - Open (row ``release3:dual_vth_variant``). Inside a row frame eg::fet holds pfet_01v8_hvt to the pull-up band of pfet_01v8 (1.485 um to 2.16 um), so the variant must give it a band of its own.
   * - DR-14
     - A 3-site cell whose 0.52 um nFET gate lies 0.42 um from the side edge passes Magic and the kit's KLayout deck, yet the lvtn that Magic grows around the gate comes 0.30 um from a kit neighbour's hvtp (lvtn.9, 0.38 um). The deck that ``signoff`` runs checks lvtn and hvtp width and spacing only.
     - high
     - eg::row_frame records the frame of its cell, and pcells/build_cell.tcl refuses a cell script that draws a fet before its frame or no frame at all. eg::fet refuses, before painting, a gate nearer either side edge than gate_edge_min (0.56 um), a pull-down above nfet_top_max (0.89 um) or below nfet_bottom (0.37 um), and a pull-up above pfet_top_max (2.16 um) or below pfet_bottom (1.485 um). tests/implant_check.py checks lvtn.3a, lvtn.3b, lvtn.4b, lvtn.9, lvtn.13, hvtp.3, hvtp.4 and hvtp.5 with the values of the FEOL section of the kit's sky130A.lydrc.
     - tests/test_pcells.tcl puts every limit at the margin and 5 nm past it, on both side edges and for each device. The fault inv_gate_near_edge is refused by eg::fet in ``make cells``. tests/test_gate_near_edge.sh draws the same layout with the margin check replaced, and the implant check finds lvtn.9 on its diagonal arrays where the kit's deck finds nothing. ``make implants`` and ``make diagonal`` run the check on every cell and array.
     - Covered for eg_inv_1, eg_nand3_1, the diagonal arrays and the routed block eg_arith8, whose GDS ``make block`` checks.
   * - DR-15
     - scpfethvt and scpfet gates on one diffusion at the contacted pitch are 0.28 um apart, so the grown hvtp lies 0.10 um from the pfet_01v8 gate. Magic's hvtp.4 names pfethvt and not scpfethvt, and the deck that ``signoff`` runs has no hvtp.4.
     - medium
     - The variant keeps hvtp 0.18 um from every pfet_01v8 gate by layout.
     - hvtp.4 of tests/implant_check.py on eg_fa_hvt_1.
     - Open (row ``release3:dual_vth_variant``). The check's hvtp.4 is in place and passes its limit cases.
   * - DR-16
     - At two sites the raised lvtn between the lowered edges is 0.16 um wide (lvtn.1a). At one site its box inverts and is dropped, and the band (0.175 um2) is under the least hvtp area (hvtp.5, 0.265 um2). A tap or filler of one or two sites would fail.
     - medium
     - The raised lvtn only in cells of three sites or more, no lvtn in a cell without nFETs, and the kit's hvtp from 1.25 um to 2.72 um in a cell without pfet_01v8.
     - drc of the project's tap cell.
     - Open (row ``later:forward_body_bias``). Until then eg::row_frame refuses fewer than three sites, which tests/test_pcells.tcl checks.
   * - DR-17
     - A forward-bias island needs 1.65 um without N-well around it, which the fill step fills with fill_4, whose N-well merges the island into VPWR's well. The tapcell step puts sky130_fd_sc_hd__tapvpwrvgnd_1 every 14 um, inside islands too, which is the short of DR-10 again. Flipped rows share their N-well, so a biased row is a pair of rows.
     - high for that option
     - Islands are whole row pairs, kept free of kit taps and fill by placement blockages or regions in the OpenROAD script, with the project's own tap and a filler without N-well.
     - The forward-bias routed block, with a kit tap and a kit fill inside an island as planted cases that must fail.
     - Open (row ``later:forward_body_bias``).

6. Findings of the characteriser
--------------------------------

Building the characteriser raised the four cases below. None is a finding of a review, so each has a row number of its own. The table follows each one as in Section 1.

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 24 24 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - CH-1
     - With abstol = 1e-24 A in a transient deck, ngspice held the time step near 1e-19 s, and one table of eg_inv_1 ran for more than ten minutes.
     - high
     - abstol = 1e-24 A is set in the leakage decks only, which are operating points. The transients keep ngspice's default.
     - ``make char`` in the .ci/run of this landing (37 s for both cells at both corners on 2 cores).
     - Covered.
   * - CH-2
     - A step bound of a tenth of the input ramp gave 340,000 steps in one transient of eg_nand3_1, because the window is 20 times the slowest edge.
     - medium
     - The step bound is a thousandth of the window, and the input ramp's corners are breakpoints of its PWL source. The delays moved by under 0.1 % against the finer bound at one point.
     - ``signoff`` arcs in the .ci/run of this landing, whose delays agree within 0.5 % and slews within 0.9 % for both cells at both corners.
     - Covered.
   * - CH-3
     - With trapezoidal integration and that step bound, the charge drawn from VPWR over a window of eg_nand3_1 differed by 5 % from a run with a 2.5 ps bound, and the supply current at the window's end read 45 nA instead of 22 pA.
     - medium
     - The transients use Gear integration, and the leakage that the energy subtracts comes from the leakage deck's operating point of the final state.
     - ``signoff`` arcs energy items of both cells in the same run, within 1.3 % at both corners.
     - Covered.
   * - CH-4
     - ``option gmin`` followed by ``reset`` in the control block left the operating point at the deck's gmin, so the repeat at 1e-24 S would have been a second run at 1e-21 S.
     - high
     - The leakage deck sets ``option gmin`` and runs ``op`` with no ``reset`` between.
     - tests/test_char.sh plants gmin 1e-15 S as the repeat's value in a copy, and the runner refuses eg_inv_1 at ss.
     - Covered.

7. Findings of the input-edge repair
------------------------------------

The repair of DR-18 raised the two cases below. CH-5 is DR-18 of the design review, and CH-6 was found by the whole-path test that the repair added. The table follows each one as in Section 1.

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 24 24 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - CH-5
     - Tables taken with a straight input ramp were 15 to 18 % fast on a fanout-of-four chain of eg_inv_1. OpenSTA put the third stage's fall at 91.3 ns against 108.0 ns in ngspice at tt, and at 8.75 us against 10.63 us at ss (tests/path_check.tcl on tests/cases/path/fo4.v with the Liberty of commit 5958c9b, 2026-12-20). Near threshold the last fifth of a real edge is slow, and a gate short of the rail conducts several times less.
     - high
     - char/edge.tcl reads the rising and falling input edge of the third stage of that chain at each corner, and every table is driven by the edge of its corner and direction, scaled to the slew. The four edges differ by 0.187 of their 20 to 80 % time in char/edge_shapes.txt of the .ci/run of this landing, beyond the tolerance of 0.03, so each keeps its own shape. Each Liberty file carries its corner's two edges as driver waveforms, which ``signoff`` arcs uses. The configuration declares no ``[models] waveform``, because that key would put one shape on both directions and both corners.
     - tests/test_edge.sh: the bench's missing netlist, models and corner, and tests/edge_reading.tcl, which reads the tail of each edge from the chain's waveform and from a characteriser deck, and fails a copy with the falling edge drawn from the rising shape (tests/faults/fall_takes_rise_shape.patch). tests/test_char.tcl puts two shapes 0.0299 and 0.0301 apart. tests/test_path.sh and ``signoff`` arcs in .ci/run.
     - Replaced by CH-7 (Section 10), whose rows come from the library's own paths at every table slew. Covered for eg_inv_1 and eg_nand3_1 as first built. In tests/test_path.sh of the .ci/run of this landing, the fanout-of-four path is within 1.9 % at both corners. Four stage edges of the mixed path at tt and five at ss are beyond 5 % and stand in signoff/pending as rows ``miss:path_mixed``. Their inputs come from drivers at a fanout of one or two, whose edges reach 90 % about 0.65 slews after 50 %, close to a straight ramp, against 0.77 to 0.84 for the chain's edges.
   * - CH-6
     - With the measured edge and the charge over the swing as pin capacitance, OpenSTA put the stages of the same chain 5 to 17 % slow, with output slews up to 17 % long (tests/path_check.tcl with the Liberty of commit 48ae7d1, 2026-12-20). In a one-off ngspice run at tt, an eg_inv_1 driving four of its kind fell in 99.1 ns, but in 104.4 ns into 5.19 fF, four times that capacitance. Near threshold a gate takes less charge before its driver's 50 % point than its average over the swing.
     - high
     - Pin capacitance is the capacitor that gives an eg_inv_1 driver, at the corner's middle slew, the same delay as four copies of the pin, read between nine reference capacitors and given by edge. In ``make char`` of the .ci/run of this landing it is 0.79 to 0.96 of the charge over the swing. The least share is B of eg_maj3_1, whose gates sit on the switching node XN, and ``signoff`` arcs compares its 2.497 fF at ss_n40C_0v50 with up to 3.121 fF, a factor of 1.250 against the 1.35 allowed. Before the redraw of DR-23 (Section 8), which moved the wiring of B and XN, the same pin gave up to 3.338 fF, a factor of 1.337. Which wire made the difference was not isolated. The table loads moved so that the middle point stays a fanout of four (4.4 fF at tt, 4.1 fF at ss). This departs from the plan's charge over the swing, which ``signoff`` arcs still re-simulates within a factor of 1.35.
     - tests/test_char.tcl: a pin between rungs, on the first and last rung, just outside the ladder at either end, and falling, short and garbled ladders. tests/test_char.sh: a copy whose ladder starts above the pin, which fails the cell. tests/test_path.sh on the fanout-of-four path.
     - Covered for eg_inv_1, eg_nand3_1, eg_a21oi_1 and eg_maj3_1. No check separates rise_capacitance from fall_capacitance, which differ by 1.5 to 5.1 %.

8. Finding of the pin-access probe
----------------------------------

A probe placed every drawn cell in a block with OpenROAD and the sky130hd platform, and found three input pins that the router cannot reach. The table follows DR-23 as in Section 1.

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 24 24 18

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - DR-23
     - With met1 as the lowest signal layer, A of eg_nand3_1, B1 of eg_a21oi_1 and A of eg_maj3_1 had no access point in any of 12 placements (both row orientations at six site offsets), because in-cell met1 of another net lay over the pin or within a met1 spacing of its landing pad: the Y straps of eg_nand3_1 and eg_a21oi_1 and the B bar of eg_maj3_1. lef, drc and lvs of ``signoff`` passed, because none of them asks for router access.
     - high
     - The three cells are redrawn with the same devices and sites. eg_nand3_1 takes Y up on li1 to the right of the A head. eg_a21oi_1 carries Y on li1 through the head row between its B1 gates, which a poly bar joins under one head. eg_maj3_1 joins its A gates with a poly bar under one head and runs B over the pull-ups and XN below the head row. The README's row template (Section 2) gives the rule, and eg::access_tracks and eg::access_keepout give each pin's tracks and keep-out boxes.
     - ``make access`` (tests/pin_access.tcl) runs OpenROAD's ``pin_access`` on every cell of the catalogue in both orientations at six offsets and fails on a pin without an access point. tests/test_pin_access.sh holds its cases. The fault nand3_y_strap puts the first Y strap of eg_nand3_1 back, and ``make access`` fails on it.
     - Covered for eg_inv_1, eg_nand3_1, eg_a21oi_1 and eg_maj3_1.

The least number of access points of each pin over the 12 placements is given below, before the redraw (tests/pin_access.tcl on the LEF files of commit 3dcea46) and after it (``make access`` on the layouts of this landing, 2026-12-20).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Pin
     - Before
     - After
   * - eg_inv_1 A, Y
     - 5, 4
     - 5, 4
   * - eg_nand3_1 A, B, C, Y
     - 0, 5, 6, 7
     - 6, 5, 6, 5
   * - eg_a21oi_1 A1, A2, B1, Y
     - 6, 6, 0, 7
     - 6, 6, 5, 3
   * - eg_maj3_1 A, B, C, X
     - 0, 5, 5, 4
     - 2, 3, 5, 3

Keeping other nets' met1 out of a pin's keep-out is necessary but not enough. OpenROAD accepts an access point only where a via up to met2 or a met1 stub of about 0.42 um along the track fits as well, and in the first redraw of eg_maj3_1 the pads of the B risers, 0.29 um wide, left A with none although they kept out of its keep-out. The risers were narrowed to 0.23 um. ``make access`` is the check, and the keep-out boxes only guide a cell script.

9. Findings of the routed block
-------------------------------

The placement, routing and timing of eg_arith8 met the cases below. The table follows DR-24 as in Section 1, with DR-22 of the design review, which the block's synthesis answers.

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 24 24 18

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - DR-22
     - abc stopped with "Could not match both phases of AIG node" on the release 2 cells, because no cell gives a two-input AND or NAND without a constant.
     - high
     - The release 2 block is mapped by construction. Slice rules put the adders on eg_fa_1, eg_ha_1 and eg_maj3_1, and abc maps the encoder onto generic NAND, NOR and AOI3 gates, which rules put on eg_nand3_1 and eg_a21oi_1 with two inputs joined and on eg_inv_1.
     - ``make block`` in CI, with block/equiv.sh proving the synthesised and the routed netlists equal to the RTL. tests/test_block_path.sh simulates a path through six joined eg_nand3_1.
     - Covered. The joined path is 27 to 37 % slow in OpenSTA on the Liberty of the per-slew edge rows and is listed as miss:block_joined_path (doc/block.rst, Section 5).
   * - DR-24
     - Detailed routing of eg_arith8 kept 11 to 17 met1 shorts at every eg_ha_1 and at eg_maj3_1 through 56 iterations (37 minutes), on the layouts of commit a629b90. Pin B of eg_ha_1 and pin A of eg_maj3_1 sat in a met1 pocket 0.535 um high, between the A strap (eg_ha_1) or XN strap (eg_maj3_1) below and the CN or B bar above. An mcon pad fitted on the pin, so ``make access`` found access points, but a via1 pad (0.26 um across) with 0.14 um of spacing each side needs 0.54 um, and no met1 could leave the pocket.
     - high
     - eg::access_keepout reserves the larger of the mcon pad and the via1 pad, so its box around a head-row track reaches 0.27 um each side instead of 0.255 um. The CN bar of eg_ha_1 and the B bar of eg_maj3_1 start at its top, 1.46 um, and the B bar stops 0.14 um below the VPWR riser of eg_maj3_1. The devices and sites are unchanged.
     - tests/pin_escape.py, run by ``make access``, fails on a signal pin from whose mcon pad no met1 reaches a via1 pad or a side of the cell. tests/test_pin_escape.sh holds the two layouts of commit a629b90 and a CN bar 5 nm short. tests/test_block_flow.sh routes the block with the old eg_ha_1, its routing cut to one pass in a copy, and fails on the violations.
     - Covered for every drawn cell. Detailed routing of eg_arith8 leaves no violation after its iteration 3 (the fourth pass).
   * - BT-1
     - At tt, ``make block-timing`` of 6d5a07c gave 2301.2 ns (adder) and 1376.8 ns (incrementer), not the latest arrivals 2757.9 and 1427.8 ns.
     - high
     - OpenSTA ranks unconstrained paths by arrival.
     - tests/test_block_timing.sh against report_checks at each output.
     - Covered.

10. Findings of the per-slew edge repair
----------------------------------------

The edge rows of CH-5 came from one driver. DR-19 of the design review showed that they cannot fit the other drivers, and DR-21 asked for a probe before any pin names its own groups. This repair answers both as CH-7. The table follows it as in Section 1.

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 24 24 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - CH-7
     - With the rows of the eg_inv_1 fanout-of-four chain, 39 of 140 stage edges of five paths lay beyond 5 % of ngspice in OpenSTA, up to +25.1 % (eg_inv_1 fed by eg_nand3_1 at a fanout of two, ss) and +22.7 % (tt), on the Liberty of commit ec1fa33. Near threshold a lightly loaded stage ends its edge nearly as a ramp, while eg_ha_1 SUM at a fanout of three ends its edge later than the chain at the same slew (DR-19). Whether ``signoff`` arcs follows a pin that names other groups was unknown (DR-21).
     - high
     - char/edge.tcl reads every stage-input edge of char/paths/mixed.v, cells.v and carry.v (the routed carry path of eg_arith8) at both corners, assigns each to the nearest table slew, simulates each stage with its own edge and with each candidate of its row, and keeps for each corner, direction and slew the candidate of least mean error among those within 0.5 points of the least worst error. Every table point takes the row of its slew, and each Liberty group holds one row per slew. A probe with straight-ramp groups on pin A of eg_inv_1 showed that arcs follows a pin's own groups, but no pin names its own, because none is always fed by one kind of driver. doc/input_edge.rst gives the population, the choice, the probe and the spread.
     - tests/test_path.sh on the three paths of the population, the held-out path tests/cases/path/holdout.v and tests/cases/path/fo4.v, at both corners, each stage edge beyond 5 % listed in signoff/pending. tests/edge_reading.tcl compares the middle-slew row of each Liberty file and the characteriser's input with a hand reading of the edges that chose it, and fails a Liberty copy with the row of another slew, one with the other edge's row, and a characteriser copy that draws the falling edge with the rising row (tests/faults/fall_takes_rise_shape.patch). tests/test_char.tcl holds the row reader, the nearest row, the pick of the least worst error and the tail order with cases in both orders. tests/test_edge.sh fails the bench on a missing netlist, model file, path or corner. The ``rebuilt`` check compares char/edge_shapes.txt with the one that ``make edges`` writes in CI.
     - Covered, with misses listed. On 2026-12-21, 25 of the 140 stage edges lie beyond 5 %, up to +11.6 % (doc/input_edge.rst, Section 5). Six lie in the four rows whose edges no single shape holds within 5 % (-8.4 to +10.8 % at the rising middle row at tt), five lie within 3.4 % of their row's shape in the bench and are not isolated, and ten are the fanout-of-four path and four the held-out path, whose edges the population does not hold. The fanout-of-four path passed with the old rows by construction.
