# eg_nearvt_carrycells

eg_nearvt_carrycells is a SKY130 standard-cell library for arithmetic at a 0.5 V supply. Its carry, increment and priority cells switch near threshold, and their leakage is given for every input state. The cells share the row of sky130_fd_sc_hd (2.72 um high, unithd site), so they abut the kit's cells and are tied by the kit's tap cell sky130_fd_sc_hd__tapvpwrvgnd_1.

Every layout is drawn by a Magic Tcl script from the project's own parameterised cells. Pull-downs are sky130_fd_pr__nfet_01v8_lvt and pull-ups sky130_fd_pr__pfet_01v8, both at L = 0.15 um and W of at least 0.42 um.

## 1. Cells

The cells drawn so far are listed below. Area is the `CELL.area_um2` figure of `signoff run signoff/eg_nearvt_carrycells.toml` in .ci/run on 2026-12-19, and the budget is 1.5 times the sites of the nearest kit cell.

| Cell | Function | Sites | Area (um2) | Budget (um2) | Nearest kit cell |
|---|---|---|---|---|---|
| eg_inv_1 | Y = !A | 3 | 3.754 | 5.006 | sky130_fd_sc_hd__inv_1 (3 sites, 3.754 um2) |
| eg_nand3_1 | Y = !(A & B & C) | 5 | 6.256 | 7.508 | sky130_fd_sc_hd__nand3_1 (4 sites, 5.005 um2) |

The device sizes are given in each cell's schematic, cells/CELL/CELL.cdl. The remaining cells of the plan and every check not yet met are listed in signoff/pending.

## 2. Row template

Rails, wells and implants follow sky130_fd_sc_hd, and pcells/rules.tcl holds every value once. The two threshold layers are drawn so that a library cell looks like a kit cell to every neighbour, including diagonal ones across a shared rail.

- lvtn covers the pull-down region across the full width, but starts 0.19 um above the VGND centre line and stays 0.38 um below the kit's hvtp within 0.38 um of a side edge.
- A full-width hvtp band lies under VPWR with no device beneath it. The pull-ups stay 0.18 um below it, which limits a pull-up finger to 0.675 um.
- Every gate lies at least 0.56 um from both side edges, so the lvtn that Magic grows around an nFET gate stays out of the lowered edges.

eg::row_frame records each cell's frame, and eg::fet refuses a transistor that breaks these margins before it paints anything. The kit's KLayout deck that `signoff` runs checks lvtn and hvtp width and spacing only, so tests/implant_check.py checks the remaining threshold-implant rules (lvtn.3a, lvtn.3b, lvtn.4b, lvtn.9, lvtn.13, hvtp.3, hvtp.4 and hvtp.5, with the values of the kit's sky130A.lydrc) and that areaid.standardc (81/4) equals each cell's boundary. doc/design_review.rst gives the failing cases behind the template.

## 3. PCells

The cell scripts draw with the Tcl procedures of pcells/eg.tcl: eg::fet for a multi-finger transistor, eg::tap_strip and eg::guard_ring for well and substrate taps, eg::via_stack for cuts from li1 up to met2, and eg::row_frame for the row template. Each takes lengths in um and returns the boxes of its terminals.

The PCell sweep proves them outside any cell. It draws test structures, listed in tests/cases/pcell_sweep/instances.txt, each a transistor with its taps, and writes each schematic from the instance's parameters. signoff/eg_pcells.toml checks them with drc and lvs. doc/design_review.rst, Section 4, gives what the sweep covers, its last result and what it raised.

## 4. Characterisation

Liberty comes from the project's own ngspice runs on the netlist that `signoff extract` writes (build/extracted/CELL.spice). The runner char/run.tcl reads the cell catalogue cells/library.tcl (pins, Liberty function and nearest kit cell of each cell) and the corners of char/corners.tcl. It writes one deck per table and runs the decks in a pool of CHAR_JOBS workers (default: the number of cores), each ngspice run single-threaded in its own folder under build/char/CORNER/CELL/. Every measured value is kept there in CELL.tables, and the runner's report goes to build/char/report.txt. The Liberty writer char/liberty.tcl reads only those tables, so `make liberty` takes seconds and never simulates. char/verilog.tcl writes each cell's Verilog from the function and the middle delays of the tt Liberty file.

The conventions are given below, once.

| Item | Value |
|---|---|
| Units | 1 ns, 1 pF, 1 V, 1 uA, leakage power 1 pW, energy 1 pJ |
| Delay thresholds | 50 % of the supply on both edges |
| Slew thresholds | 20 % and 80 %, with slew_derate_from_library 1; the input is a straight ramp of slew / 0.6 |
| Tables | 5 slews by 5 loads, whose middle point is a fanout of four of eg_inv_1 at that corner |
| Stop time | each edge is given 20 x (load + output net) x VDD / I_on, with the weakest on-current of the cell's devices |
| Side states | every state that sensitises an arc is simulated at the middle point, and the slowest one is swept, for each edge |
| Pin capacitance | charge drawn from the input's source over the swing, at the middle point |
| Energy | charge from VPWR times VDD, less the final state's leakage over the window, less the load's CV2 on a rising output |
| Leakage | an operating point of every input vector at gmin = 1e-21 S and abstol = 1e-24 A, read at VPWR with VPB on VPWR and VNB on VGND |

Each leakage state is repeated at gmin = 1e-24 S and refused if it moves by more than 2 %. A state that draws less than 0.5 fA is written to Liberty but named as unresolved in the report, because the supply reading resolves about 0.1 fA. A run that fails, or a measure that does not trigger, fails the cell and leaves no table file. The transients use Gear integration, because trapezoidal steps ring on the settled nodes of a long window and bend the charge integrals.

The figures below come from `make char` in .ci/run on 2026-12-20. The delay is at the middle of the table (slew 60 ns and load 5.2 fF at tt, 6 us and 4.8 fF at ss), which is a fanout of four of eg_inv_1.

| Cell | Corner | Rise (ns) | Fall (ns) | Least leakage | Greatest leakage |
|---|---|---|---|---|---|
| eg_inv_1 | tt_025C_0v50 | 90.3 | 81.3 | !A, 0.114 pW | A, 3.64 pW |
| eg_inv_1 | ss_n40C_0v50 | 9068 | 7826 | !A, 2.3e-5 pW (unresolved) | A, 2.8e-4 pW |
| eg_nand3_1 (C to Y) | tt_025C_0v50 | 104.2 | 193.8 | !A & !B & !C, 0.029 pW | A & B & C, 10.9 pW |
| eg_nand3_1 (C to Y) | ss_n40C_0v50 | 10318 | 17350 | !A & !B & !C, 1.8e-5 pW (unresolved) | A & B & C, 8.4e-4 pW |

Note that at ss_n40C_0v50 every state of eg_nand3_1 but A & B & C is below 0.5 fA, and so is the !A state of eg_inv_1. The fall of eg_nand3_1 is 1.9 times its rise at tt, because its pull-down is a three-high stack.

## 5. Use

The commands below run from the repository root.

| Command | Result |
|---|---|
| `make` | draws every cell and writes build/mag, build/gds and build/lef, then extracts, characterises and writes Liberty and Verilog |
| `make cells` | draws every cell only |
| `make extract` | writes build/extracted/CELL.spice with `signoff extract` |
| `make char` | characterises every cell at both corners into build/char |
| `make liberty` | writes build/lib/eg_nearvt_carrycells__CORNER.lib from the tables |
| `make verilog` | writes build/verilog/CELL.v from the tt Liberty file |
| `make sweep` | draws the PCell sweep and writes each instance's GDS and schematic under build/sweep |
| `make views` | copies the rebuilt LEF, Liberty and Verilog over the committed cells/CELL/CELL.lef, lib/*.lib and cells/CELL/CELL.v |
| `make implants` | checks the threshold implants and areaid.standardc of every built cell |
| `make diagonal` | places the cells diagonally beside kit cells and runs the kit's deck and the implant check on the arrays |
| `make implants LAYOUT=FILE TOP=CELL` | checks the threshold implants of any layout, such as a routed block |
| `make test` | runs the project's own tests, then `signoff run` on signoff/eg_pcells.toml and on signoff/eg_nearvt_carrycells.toml |

The project needs the kit under PDK_ROOT (default /opt/pdk), Magic 8.3, Netgen, KLayout, ngspice, tclsh 8.6 and the installed sign-off command `signoff`. The library is signed off by `signoff` alone, and a configuration is signed off only by a run whose last line is SIGNOFF PASS. A last line of SIGNOFF OPEN means that every failing item is listed in signoff/pending, which CI prints. .ci/run installs what it can, builds, and runs `make test`.

## 6. Repository

The folders are listed below. Nothing under build/ is committed.

| Folder | Contents |
|---|---|
| pcells/ | rule file, parameterised cells and the Magic build script |
| cells/ | the cell catalogue library.tcl, and one folder per cell with its schematic, layout script, LEF and Verilog |
| char/ | the characterisation runner, the Liberty writer and the Verilog generator |
| lib/ | the Liberty file of each corner |
| signoff/ | sign-off configurations of the library and the PCell sweep, locked limits and the pending list |
| doc/ | design review table |
| tests/ | the project's own tests and checks, the PCell sweep, their cases and planted faults |
