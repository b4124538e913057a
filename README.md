# eg_nearvt_carrycells

eg_nearvt_carrycells is a SKY130 standard-cell library for arithmetic at a 0.5 V supply. Its carry, increment and priority cells switch near threshold, and their leakage is given for every input state. The cells share the row of sky130_fd_sc_hd (2.72 um high, unithd site), so they abut the kit's cells and are tied by the kit's tap cell sky130_fd_sc_hd__tapvpwrvgnd_1.

Every layout is drawn by a Magic Tcl script from the project's own parameterised cells. Pull-downs are sky130_fd_pr__nfet_01v8_lvt and pull-ups sky130_fd_pr__pfet_01v8, both at L = 0.15 um and W of at least 0.42 um.

## 1. Cells

The cells drawn so far are listed below. Area is the `CELL.area_um2` figure of `signoff run signoff/eg_nearvt_carrycells.toml` in .ci/run on 2026-12-20, and the budget is 1.5 times the sites of the nearest kit cell.

| Cell | Function | Sites | Area (um2) | Budget (um2) | Nearest kit cell |
|---|---|---|---|---|---|
| eg_inv_1 | Y = !A | 3 | 3.754 | 5.006 | sky130_fd_sc_hd__inv_1 (3 sites, 3.754 um2) |
| eg_nand3_1 | Y = !(A & B & C) | 5 | 6.256 | 7.508 | sky130_fd_sc_hd__nand3_1 (4 sites, 5.005 um2) |
| eg_a21oi_1 | Y = !((A1 & A2) \| B1) | 6 | 7.507 | 7.508 | sky130_fd_sc_hd__a21oi_1 (4 sites, 5.005 um2) |
| eg_maj3_1 | X = maj(A, B, C) | 9 | 11.261 | 15.015 | sky130_fd_sc_hd__maj3_1 (8 sites, 10.010 um2) |
| eg_ha_1 | COUT = A & B, SUM = A ^ B | 11 | 13.763 | 18.769 | sky130_fd_sc_hd__ha_1 (10 sites, 12.512 um2) |
| eg_fa_1 | COUT = maj(A, B, CIN), SUM = A ^ B ^ CIN | 23 | 28.778 | 30.030 | sky130_fd_sc_hd__fa_1 (16 sites, 20.019 um2) |

The device sizes are given in each cell's schematic, cells/CELL/CELL.cdl. Every pull-down finger is 0.52 um wide in eg_nand3_1, eg_a21oi_1, eg_maj3_1 eg_ha_1 and eg_fa_1, and every pull-up finger 0.65 um. eg_a21oi_1 draws B1 with two fingers in each network, because its pull-up passes through B1 in series with one of A1 and A2. eg_maj3_1 is a mirror stage to !maj(A, B, C) followed by an output inverter. eg_ha_1 holds 14 devices in two diffusion strips. A NAND2 gives CN = !(A & B) and an inverter COUT, so the carry passes two stages. An OAI21 gives XN = !((A | B) & CN) and an inverter SUM. eg_fa_1 is a 28-device mirror adder, a mirror carry stage to CN = !maj(A, B, CIN) and a mirror sum stage from A, B, CIN and CN, each with an output inverter, so the carry passes two stages. It is drawn at a gate pitch of 0.68 um, where an li1 strap over each inner gate reaches the met1 lanes. The remaining cells of the plan and every check not yet met are listed in signoff/pending.

## 2. Row template

Rails, wells and implants follow sky130_fd_sc_hd, and pcells/rules.tcl holds every value once. The two threshold layers are drawn so that a library cell looks like a kit cell to every neighbour, including diagonal ones across a shared rail.

- lvtn covers the pull-down region across the full width, but starts 0.19 um above the VGND centre line and stays 0.38 um below the kit's hvtp within 0.38 um of a side edge.
- A full-width hvtp band lies under VPWR with no device beneath it. The pull-ups stay 0.18 um below it, which limits a pull-up finger to 0.675 um.
- Every gate lies at least 0.56 um from both side edges, so the lvtn that Magic grows around an nFET gate stays out of the lowered edges.

eg::row_frame records each cell's frame, and eg::fet refuses a transistor that breaks these margins before it paints anything.

Every signal pin must be reachable by OpenROAD's detailed router from met1, because a block is routed with met1 as its lowest signal layer. The router lands on an li1 pin with an mcon and a met1 pad (the kit's L1M1_PR, 0.29 um along the track and 0.23 um across it) on a horizontal met1 track, at y = 0.17 + 0.34 k um in the cell in both row orientations, and goes on from that pad along met1 or up through a via1 pad (M1M2_PR, 0.32 um along the track and 0.26 um across it). The rule below follows from that.

- Each pin box is crossed by at least one met1 track with room for an mcon inside the box. For a pin in the head row (y = 1.00 um to 1.33 um) that track is y = 1.19 um.
- Along each such track, met1 of any other net keeps out of the pin's x-span grown by 0.215 um and of the band 0.27 um either side of the track, which is the larger pad plus the met1 spacing of 0.14 um. In the head row that band runs from y = 0.92 um to 1.46 um.
- Internal nets stay on li1 where they fit. Where met1 is needed it runs below the head-row band (under y = 0.92 um) or over the pull-ups (above y = 1.46 um). eg_fa_1 also runs B and CIN on met1 through the head row (y = 1.05 um to 1.28 um) on two stretches that stay out of every pin's keep-out, because no routing of its inputs within the two bands was found.

eg::access_tracks gives the tracks of a pin box and eg::access_keepout the boxes that other nets' met1 must avoid, and eg::pin refuses a pin box that no track crosses. The met1 itself is not checked in the build, so that `make access` (tests/pin_access.tcl) judges every cell the way the router does. It places each cell of the catalogue in both row orientations at six site offsets on the sky130hd platform's technology LEF and tracks, runs OpenROAD's `pin_access` with met1 as the lowest signal layer, and fails on any signal pin without an access point. An access point only needs room for the mcon pad, so `make access` also runs tests/pin_escape.py, which fails on a signal pin from whose mcon pad no met1 reaches a via1 pad or a side of the cell (doc/design_review.rst, DR-24). The kit's KLayout deck that `signoff` runs checks lvtn and hvtp width and spacing only, so tests/implant_check.py checks the remaining threshold-implant rules (lvtn.3a, lvtn.3b, lvtn.4b, lvtn.9, lvtn.13, hvtp.3, hvtp.4 and hvtp.5, with the values of the kit's sky130A.lydrc) and that areaid.standardc (81/4) equals each cell's boundary. doc/design_review.rst gives the failing cases behind the template.

## 3. PCells

The cell scripts draw with the Tcl procedures of pcells/eg.tcl: eg::fet for a multi-finger transistor, whose poly bars (-bars) join neighbouring gates in the head row under one head, eg::tap_strip and eg::guard_ring for well and substrate taps, eg::via_stack for cuts from li1 up to met2, and eg::row_frame for the row template. Each takes lengths in um and returns the boxes of its terminals. A cell script reads a drawn fet's terminals with eg::column_li and eg::head_li, which refuse a column without contacts and an index past the last.

The PCell sweep proves them outside any cell. It draws test structures, listed in tests/cases/pcell_sweep/instances.txt, each a transistor with its taps, and writes each schematic from the instance's parameters. signoff/eg_pcells.toml checks them with drc and lvs. doc/design_review.rst, Section 4, gives what the sweep covers, its last result and what it raised.

## 4. Characterisation

Liberty comes from the project's own ngspice runs on the netlist that `signoff extract` writes (build/extracted/CELL.spice). The runner char/run.tcl reads the cell catalogue cells/library.tcl (pins, Liberty function and nearest kit cell of each cell) and the corners of char/corners.tcl. It writes one deck per table and runs the decks in a pool of CHAR_JOBS workers (default: the number of cores), each ngspice run single-threaded in its own folder under build/char/CORNER/CELL/. Every measured value is kept there in CELL.tables, and the runner's report goes to build/char/report.txt. The Liberty writer char/liberty.tcl reads only those tables, so `make liberty` takes seconds and never simulates. char/verilog.tcl writes each cell's Verilog from the function and the middle delays of the tt Liberty file.

The cells are specified at the tt and ss process corners only. At the kit's fs corner, 0.5 V and 100 C, eg_nand3_1 fails its truth table, and at the kit's sf corner and -40 C the cells are slower than the ss_n40C_0v50 Liberty file gives.

The conventions are given below, once.

| Item | Value |
|---|---|
| Units | 1 ns, 1 pF, 1 V, 1 uA, leakage power 1 pW, energy 1 pJ |
| Delay thresholds | 50 % of the supply on both edges |
| Slew thresholds | 20 % and 80 %, with slew_derate_from_library 1 |
| Input edge | the row of char/edge_shapes.txt for the corner, direction and table slew, an edge of the library's own paths scaled so that its 20 to 80 % time is the slew, as a PWL source of 21 points (Section 4.1) |
| Tables | 5 slews by 5 loads, whose middle point is a fanout of four of eg_inv_1 at that corner |
| Stop time | each edge is given 20 x (load + output net) x VDD / I_on, with the weakest on-current of the cell's devices, plus the longer input edge of the slew |
| Side states | every state that sensitises an arc is simulated at the middle point, and the slowest one is swept, for each edge |
| Pin capacitance | the capacitor that gives an eg_inv_1 driver the same delay as four copies of the pin, by edge (Section 4.2) |
| Energy | charge from VPWR times VDD, less the final state's leakage over the window, less the CV2 of each output load that rises (every output carries the table's load). An input event that switches both outputs of eg_ha_1 or eg_fa_1 is given whole in each output's internal_power group, so a tool that sums over the outputs counts it twice. |
| Leakage | an operating point of every input vector at gmin = 1e-21 S and abstol = 1e-24 A, read at VPWR with VPB on VPWR and VNB on VGND |

Each leakage state is repeated at gmin = 1e-24 S and refused if it moves by more than 2 %. A state that draws less than 0.5 fA is written to Liberty but named as unresolved in the report, because the supply reading resolves about 0.1 fA. A run that fails, or a measure that does not trigger, fails the cell and leaves no table file. The transients use Gear integration, because trapezoidal steps ring on the settled nodes of a long window and bend the charge integrals.

### 4.1 Input edge

Near threshold the last fifth of an edge is slow, because a gate 50 mV short of the rail conducts several times less, and how slow it is depends on the cell that made the edge and on its load. A straight ramp gave delays 15 to 18 % short of ngspice on a chain of cells (doc/design_review.rst, CH-5), and one shape per corner and direction, taken from a chain of eg_inv_1, put stages of other drivers up to 25 % off (CH-7). Each corner, direction and table slew therefore has its own row, chosen from the stage-input edges of the library's own paths near that slew.

`make edges` (char/edge.tcl) simulates the paths char/paths/mixed.v, cells.v and carry.v (the routed adder's carry path of eg_arith8, with its routed wire capacitance in carry.caps) at each corner, driven by a ramp through two eg_inv_1 at a fanout of four. It reads every stage-input edge at 21 shares of the swing, from 0.1 % to 99.9 %, normalises it to its 20 to 80 % time and assigns it to the nearest table slew on a log scale. Each stage is then simulated again, driven by its own edge and by each candidate of its row (the row's edges at the quartiles of their order by tail, the mean of the row's edges, and the mean of its shortest- and longest-tailed edges), and each candidate's error on the edge is the difference of the two delays. Of the candidates whose worst error over the row lies within 0.5 points of the least worst, the row takes the one with the least mean error. A row with no edge near it takes the nearest row's shape. char/edge_shapes.txt records each row with its choice, its worst error and its count of edges.

doc/input_edge.rst gives the population, the choice, the spread that no row covers and the whole-path results. In the run of 2026-12-21 that wrote the committed char/edge_shapes.txt, 12 of the 20 rows have edges near them, and 8 of those hold their edges within 3.5 %. The falling rows at the middle slew leave up to 5.6 % (tt) and 5.9 % (ss), and the rising rows -8.4 to +10.8 % (tt) and -7.6 to +9.4 % (ss), because eg_nand3_1 at a fanout of two and eg_ha_1 at a fanout of three make edges of the same slew that reach 90 % of the swing 0.66 and 0.86 slews after 50 %. The table below gives the time of each middle-slew row after its 50 % point, in slews.

| Share | tt rise, 60 ns | tt fall, 60 ns | ss rise, 6000 ns | ss fall, 6000 ns | Straight ramp |
|---|---|---|---|---|---|
| 80 % | 0.507 | 0.495 | 0.541 | 0.525 | 0.500 |
| 90 % | 0.759 | 0.729 | 0.785 | 0.763 | 0.667 |
| 95 % | 1.031 | 0.925 | 0.985 | 0.968 | 0.750 |
| 99 % | 1.519 | 1.354 | 1.427 | 1.342 | 0.817 |
| 99.9 % | 2.237 | 2.205 | 2.378 | 1.694 | 0.832 |

Each Liberty file carries its corner's rows as the normalized_driver_waveform groups eg_edge_rise and eg_edge_fall, one row per index_1 slew, and every input pin names them as driver_waveform_rise and driver_waveform_fall. `signoff` arcs drives its own simulations with the row of each slew, and a probe showed that it follows a pin that names other groups (doc/input_edge.rst, Section 4). No pin does, because none is always fed by one kind of driver. signoff/eg_nearvt_carrycells.toml declares no `[models] waveform`, because that key would replace every row of both edges and both corners with one shape.

tests/edge_reading.tcl compares, at the middle slew of each corner, the row that the Liberty file carries and the characteriser's input with a hand reading of the edges that chose the row, as the time from 80 % to 99 % and the time from 50 % to 90 %, each over the 20 to 80 % time. In its run of 2026-12-21 all four rows agree with the hand reading within 0.02 %, against a band of 0.5 %, and every neighbouring row and the other edge differ by 1.9 % or more in one figure at least (doc/input_edge.rst, Section 6).

### 4.2 Pin capacitance

A gate near threshold takes less charge before its driver's 50 % point than its average over the whole swing. Each input pin is therefore given the capacitance that makes an eg_inv_1, driven by the corner's edge at the middle slew, as slow into a capacitor as into four copies of the pin, each copy with its outputs at the middle load and its side inputs in the pin's first sensitising state. One run per corner holds every cell, so that the models load once. The capacitor is read between thirteen reference capacitors from 0.4 to 8.0 times the middle load, and a pin outside that ladder fails the cell. The rungs above 1.5 take the pins that drive two gates of each kind or more (B1 of eg_a21oi_1, A and B of eg_maj3_1, and A and B of eg_fa_1, which drive four). rise_capacitance is taken with the pin rising and fall_capacitance with it falling. The figures below come from `make char` on 2026-12-21 with the committed char/edge_shapes.txt, with the charge over the swing (the figure that `signoff` arcs re-simulates within a factor of 1.35) beside them.

| Cell, pin | Corner | Rise (fF) | Fall (fF) | Charge over swing, rise (fF) |
|---|---|---|---|---|
| eg_inv_1, A | tt_025C_0v50 | 1.096 | 1.113 | 1.298 |
| eg_inv_1, A | ss_n40C_0v50 | 1.016 | 1.044 | 1.215 |
| eg_nand3_1, A | tt_025C_0v50 | 1.133 | 1.162 | 1.381 |
| eg_nand3_1, B | tt_025C_0v50 | 1.120 | 1.171 | 1.329 |
| eg_nand3_1, C | tt_025C_0v50 | 1.093 | 1.144 | 1.283 |
| eg_a21oi_1, B1 | tt_025C_0v50 | 2.220 | 2.280 | 2.696 |
| eg_maj3_1, B | tt_025C_0v50 | 2.622 | 2.673 | 3.292 |
| eg_ha_1, A | tt_025C_0v50 | 2.742 | 2.719 | 2.962 |

With the charge over the swing as pin capacitance, the measured edge alone made the stages of a fanout-of-four chain of eg_inv_1 5 to 17 % slow in OpenSTA (tests/path_check.tcl on tests/cases/path/fo4.v with the Liberty of commit 48ae7d1), because a capacitor of that size charges more slowly than the four gates (doc/design_review.rst, CH-6).

### 4.3 Whole paths

tests/path_check.tcl builds one netlist from structural Verilog for ngspice, on the extracted cells, and for OpenSTA with the Liberty of each corner. Wires are ideal unless a wire file NAME.caps beside the netlist gives a net's capacitance, which becomes a capacitor in ngspice and a load on the net in OpenSTA. The path's input takes the middle-slew row of the corner, input ports named lo or lo_* are held at 0 and the other side inputs at VDD, and every stage's delay is compared by output edge. The library's bound is 5 % per stage and edge. tests/test_path.sh runs the five paths below at both corners, and a stage beyond the bound must stand in signoff/pending as a row miss:path_NAME/CORNER/INSTANCE/EDGE with both figures.

| Path | Stages | Beyond 5 %, tt | Beyond 5 %, ss | Range, tt | Range, ss |
|---|---|---|---|---|---|
| char/paths/mixed.v | eg_inv_1 and eg_nand3_1 through A, B and C at fanouts of one to four | 2 of 12 | 2 of 12 | -6.2 to +11.6 % | -6.3 to +11.2 % |
| char/paths/cells.v | eg_a21oi_1, eg_maj3_1, eg_fa_1 and eg_ha_1 at fanouts of one to four | 3 of 16 | 4 of 16 | -7.2 to +5.7 % | -7.3 to +5.3 % |
| char/paths/carry.v | the carry path of the routed eg_arith8 with its wires | 0 of 16 | 0 of 16 | -0.6 to +3.8 % | -0.7 to +3.7 % |
| tests/cases/path/holdout.v | pins and drivers that the edge rows never saw, at fanouts of one to four | 1 of 16 | 3 of 16 | -3.9 to +5.0 % | -3.2 to +6.2 % |
| tests/cases/path/fo4.v | five eg_inv_1 at a fanout of four | 5 of 10 | 5 of 10 | -5.6 to +0.4 % | -6.7 to +0.5 % |

The figures come from tests/test_path.sh on 2026-12-21 with the committed Liberty. The first three paths give the edges that chose the rows, and the last two are judged on edges that did not. With the rows of one fanout-of-four chain of eg_inv_1 (commit ec1fa33), 39 of these 140 stage edges were beyond 5 %, up to +25.1 %, and now 25 are, up to +11.6 %. The fanout-of-four path then passed by construction and now misses by 5.2 to 6.7 %, because its edges have a longer tail than the rows at the middle slew. doc/input_edge.rst, Section 5, gives each path before and after, and the spread of each cell's stage errors, which is -7.3 to +11.6 % over all cells and corners.

### 4.4 Figures

The figures below come from `make char` on 2026-12-21 with the committed char/edge_shapes.txt. The delay is at the middle of the table (slew 60 ns and load 4.4 fF at tt, 6 us and 4.1 fF at ss), which is a fanout of four of eg_inv_1.

| Cell | Corner | Rise (ns) | Fall (ns) | Least leakage | Greatest leakage |
|---|---|---|---|---|---|
| eg_inv_1 | tt_025C_0v50 | 92.4 | 93.6 | !A, 0.114 pW | A, 3.64 pW |
| eg_inv_1 | ss_n40C_0v50 | 9695 | 9396 | !A, 2.3e-5 pW (unresolved) | A, 2.8e-4 pW |
| eg_nand3_1 (C to Y) | tt_025C_0v50 | 106.7 | 192.1 | !A & !B & !C, 0.029 pW | A & B & C, 10.9 pW |
| eg_nand3_1 (C to Y) | ss_n40C_0v50 | 10918 | 17900 | !A & !B & !C, 1.8e-5 pW (unresolved) | A & B & C, 8.4e-4 pW |
| eg_a21oi_1 (A1 to Y) | tt_025C_0v50 | 176.8 | 158.6 | !A1 & !A2 & !B1, 0.328 pW | !A1 & !A2 & B1, 7.28 pW |
| eg_a21oi_1 (A1 to Y) | ss_n40C_0v50 | 17756 | 14382 | !A1 & !A2 & !B1, 9.5e-5 pW (unresolved) | A1 & !A2 & B1, 5.7e-4 pW |
| eg_maj3_1 (B to X) | tt_025C_0v50 | 204.1 | 234.0 | A & B & C, 2.58 pW | !A & B & C, 7.42 pW |
| eg_maj3_1 (B to X) | ss_n40C_0v50 | 19507 | 23087 | A & B & C, 2.2e-4 pW (unresolved) | !A & B & C, 6.1e-4 pW |
| eg_ha_1 (A to SUM, B high) | tt_025C_0v50 | 292.2 | 284.3 | !A & !B, 7.61 pW | A & !B, 11.2 pW |
| eg_ha_1 (A to SUM, B high) | ss_n40C_0v50 | 28148 | 26675 | !A & !B, 6.3e-4 pW | A & B, 9.2e-4 pW |
| eg_fa_1 (A to SUM, negative) | tt_025C_0v50 | 447.9 | 397.8 | !A & !B & !CIN, 7.78 pW | !A & !B & CIN, 11.3 pW |
| eg_fa_1 (A to SUM, negative) | ss_n40C_0v50 | 44553 | 38338 | !A & !B & !CIN, 6.5e-4 pW | !A & !B & CIN, 9.3e-4 pW |

Each row gives the cell's slowest arc. The carry arc of eg_ha_1 is faster than its sum arc: A to COUT takes 222.4 ns rising and 172.5 ns falling at tt, and 21194 ns and 17003 ns at ss. The carry arc of eg_fa_1, CIN to COUT, takes 252.8 ns rising and 310.2 ns falling at tt, and 23919 ns and 31419 ns at ss. Note that at ss_n40C_0v50 every state of eg_nand3_1 but A & B & C is below 0.5 fA, and so is the !A state of eg_inv_1. Four states of eg_a21oi_1 and one of eg_maj3_1 are below 0.5 fA there too.

Two arcs differ by more than 1.5 times between rise and fall at tt. The fall of eg_nand3_1 is 1.8 times its rise, because its pull-down is a three-high stack. The rise of eg_a21oi_1 from B1 (136.5 ns) is 1.91 times its fall (71.6 ns), because B1 pulls down through its own two fingers alone but pulls up in series with a single A1 or A2 pFET.

## 5. Studies

The leakage studies run as `signoff` benches under benches/, each an ngspice deck that `signoff` runs on the extracted cells with a post script that prints the figures. Their reports are in doc/.

| Bench | Study | Report |
|---|---|---|
| stack_nand3 | pull-down leakage and internal node voltages of eg_nand3_1 with one, two and three nFETs off, at operating points repeated at both gmin values | doc/stack_effect.rst |

The specification's stack factor, leakage_ratio_1off_2off, is the least pull-down leakage with one device off over the greatest with two off. In `signoff sim` on 2026-12-20 it is 2.506 at tt_025C_0v50. At ss_n40C_0v50 every state lies below 0.5 fA, so no ratio is given there. tests/stack_estimate.tcl compares the vector with A and B off with a two-device subthreshold estimate built from a single-device sweep.

doc/leakage.rst gives the leakage of every input vector of eg_ha_1 and eg_fa_1 at both corners from the characteriser's tables, with its least and greatest vectors. tests/off_current.tcl compares one vector's Liberty leakage with the sum of the currents of the devices that the vector turns off, each simulated alone at the terminal voltages of the cell's operating point.

### 5.1 Kit comparison

`make compare` (char/compare.tcl) compares every cell with its nearest kit cell at both corners, on the netlists that `signoff extract` writes for both. Each cell drives a chain of its own kind at a fanout of four, from its last input to its first output (CIN to COUT of eg_fa_1), and the bench gives the delay of both edges, the energy per transition drawn by the driving cell, and the leakage of every input vector with its least, mean and greatest. The kit cell is also simulated from the kit's SPICE netlist, whose leakage is printed with its reason, because at ss_n40C_0v50 it is the model's junction default. Each chain's window follows the characteriser's rule with the weakest device of the cell, so the kit's millisecond edges at ss_n40C_0v50 are measured, and a chain is called not switching only where the cell's DC point misses the 10 % band. In the run of 2026-12-21 the library's cells are 16 to 31 times faster than the kit's at tt_025C_0v50 and 300 to 890 times at ss_n40C_0v50, and leak 13 to 920 times more at tt_025C_0v50. doc/kit_comparison.rst gives the method, the tables and the hand calculations, and tests/test_compare.sh and tests/hand_compare.tcl test the bench.

### 5.2 Datasheets

doc/datasheets/CELL.rst is the datasheet of each cell, written by `make datasheets` (char/datasheet.tcl) from the Liberty files, the kit comparison and the whole-path spread char/path_errors.txt, which tests/test_path.sh writes. It gives the function and truth table, pin capacitance, devices and area, the delay tables at the middle slew of both corners, the rise and fall ratio of each arc with its reason where it exceeds 1.5, the leakage of every input vector, the comparison with the nearest kit cell, the whole-path error and a chart of delay against load (CELL.svg). A `rebuilt` entry compares each committed datasheet and chart with the rebuilt one.

## 6. Routed block

eg_arith8 (block/) proves the library in a block: an 8-bit incrementer, an 8-bit ripple-carry adder and an 8-input priority encoder, synthesised by Yosys onto the library's cells, placed and routed by OpenROAD on the sky130hd platform with the kit's tap and fill cells, streamed to GDS by KLayout and timed by OpenSTA at both corners. Each bit slice takes its cells by construction, and the encoder's two-input gates are eg_nand3_1 and eg_a21oi_1 with two inputs joined, because abc cannot map onto the release 2 cells (doc/design_review.rst, DR-22). The block places 41 cells in a core of 1285 um2 at 36.8 % utilisation, and its adder's worst path, add_a[0] to add_s[7], takes 2757.9 ns (363 kHz) at tt_025C_0v50 and 271.1 us (3.7 kHz) at ss_n40C_0v50 (`make block-timing` on 2026-12-21). doc/block.rst gives the construction, the cells of each sub-block, the floorplan, the worst path of each sub-block at both corners and the comparison of two paths with ngspice.

## 7. Use

The commands below run from the repository root.

| Command | Result |
|---|---|
| `make` | draws every cell and writes build/mag, build/gds and build/lef, then extracts, characterises, writes Liberty and Verilog, compares with the kit and writes the datasheets |
| `make cells` | draws every cell only |
| `make extract` | writes build/extracted/CELL.spice with `signoff extract` |
| `make edges` | simulates the paths of char/paths, chooses the input edge rows and writes build/char/edge_shapes.txt and build/char/edge/population.txt |
| `make carry-path` | writes build/paths/carry.v and carry.caps, the carry path of the routed eg_arith8, which char/paths keeps as the edge bench's input |
| `make char` | characterises every cell at both corners into build/char |
| `make liberty` | writes build/lib/eg_nearvt_carrycells__CORNER.lib from the tables |
| `make verilog` | writes build/verilog/CELL.v from the tt Liberty file |
| `make compare` | extracts the nearest kit cells and compares every cell with them at both corners into build/compare |
| `make datasheets` | writes build/datasheets/CELL.rst and CELL.svg from the built Liberty and the comparison |
| `make sweep` | draws the PCell sweep and writes each instance's GDS and schematic under build/sweep |
| `signoff sim signoff/eg_nearvt_carrycells.toml stack_nand3 --corner CORNER` | runs the stack bench at one corner and prints its figures |
| `make views` | copies the rebuilt LEF, Liberty, Verilog, edge rows, datasheets, comparison tables and path spread over the committed cells/CELL/CELL.lef, lib/*.lib, cells/CELL/CELL.v, char/edge_shapes.txt, doc/datasheets, doc/kit_comparison_tables.rst and char/path_errors.txt |
| `make access` | runs OpenROAD's pin access on every built cell in both row orientations and prints the least access points of each pin, then checks that a wire can leave every pin |
| `make implants` | checks the threshold implants and areaid.standardc of every built cell |
| `make diagonal` | places the cells diagonally beside kit cells and runs the kit's deck and the implant check on the arrays |
| `make implants LAYOUT=FILE TOP=CELL` | checks the threshold implants of any layout, such as a routed block |
| `make block` | synthesises, places, routes and streams eg_arith8 into build/block, and proves the synthesised and routed netlists equal to the RTL |
| `make block-timing` | times the routed eg_arith8 with OpenSTA at both corners into build/block/timing_CORNER.txt |
| `make test` | runs the project's own tests, then `signoff run` on signoff/eg_pcells.toml and on signoff/eg_nearvt_carrycells.toml |

The project needs the kit under PDK_ROOT (default /opt/pdk), Magic 8.3, Netgen, KLayout with its Python module, ngspice, Yosys, Python 3, OpenROAD (`openroad`) with the sky130hd platform of OpenROAD-flow-scripts under FLOW_HOME (default /opt/orfs/flow), OpenSTA (`sta`), tclsh 8.6 and the installed sign-off command `signoff`. The library is signed off by `signoff` alone, and a configuration is signed off only by a run whose last line is SIGNOFF PASS. A last line of SIGNOFF OPEN means that every failing item is listed in signoff/pending, which CI prints. .ci/run installs what it can, builds, and runs `make test`.

## 8. Repository

The folders are listed below. Nothing under build/ is committed.

| Folder | Contents |
|---|---|
| pcells/ | rule file, parameterised cells and the Magic build script |
| cells/ | the cell catalogue library.tcl, and one folder per cell with its schematic, layout script, LEF and Verilog |
| char/ | the edge bench, the paths it reads (char/paths) and the rows it chose, the characterisation runner, the Liberty writer, the Verilog generator, the kit comparison bench and the datasheet generator |
| lib/ | the Liberty file of each corner |
| block/ | RTL of eg_arith8, its synthesis script and construction rules, the place-and-route, streaming and timing scripts, and the block's cell and equivalence checks |
| signoff/ | sign-off configurations of the library and the PCell sweep, locked limits and the pending list |
| benches/ | ngspice benches of the leakage studies and their post scripts |
| doc/ | datasheets (doc/datasheets), the kit comparison, the design review table and study reports |
| tests/ | the project's own tests and checks, the PCell sweep, their cases and planted faults |
