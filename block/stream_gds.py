# ------------------------------------------------------------------------
# stream_gds.py   GDS of eg_arith8 from its routed DEF
# ------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

try:
    import klayout.db as db
except ImportError:
    import pya as db

DESIGN = "eg_arith8"
KIT_CELLS = {
    "sky130_fd_sc_hd__tapvpwrvgnd_1",
    "sky130_fd_sc_hd__fill_1",
    "sky130_fd_sc_hd__fill_2",
    "sky130_fd_sc_hd__fill_4",
    "sky130_fd_sc_hd__fill_8",
}


def fail(message):
    print(f"stream_gds: FAILED: {message}", file=sys.stderr)
    sys.exit(1)


def say(message):
    print(f"stream_gds: {message}")


def repo_root():
    if "EG_ROOT" in os.environ:
        return Path(os.environ["EG_ROOT"])
    if "__file__" in globals():
        return Path(__file__).resolve().parent.parent
    return Path.cwd()


# ------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------

root      = repo_root()
platform  = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "sky130hd"
block_dir = root / "build" / "block"

def_path  = block_dir / "6_final.def"
gds_path  = block_dir / "6_final.gds"
kit_lef   = block_dir / "kit_tap_fill.lef"
tech_file = platform / "sky130hd.lyt"
tech_lef  = platform / "lef" / "sky130_fd_sc_hd.tlef"
kit_gds   = platform / "gds" / "sky130_fd_sc_hd.gds"
lef_dir   = Path(os.environ.get("EG_LEF_DIR", root / "build" / "lef"))
gds_dir   = root / "build" / "gds"

for path in (def_path, tech_file, tech_lef, kit_lef, kit_gds):
    if not path.is_file():
        fail(f"cannot read {path}")

text = def_path.read_text()
components = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", text, re.M | re.S)
if not components:
    fail(f"{def_path} has no COMPONENTS section")
masters = sorted({entry.split()[2] for entry in components[1].split(";") if entry.strip().startswith("-")})

# Every master needs a GDS, from the library or, for the tap and fill
# cells alone, from the kit.
sources = {}
for master in masters:
    if master.startswith("eg_"):
        sources[master] = gds_dir / f"{master}.gds"
    elif master in KIT_CELLS:
        sources[master] = kit_gds
    else:
        fail(f"{master} is placed in {def_path.name} but has no GDS of the library or kit")
    if not sources[master].is_file():
        fail(f"{master} is placed in {def_path.name} but {sources[master]} is missing")

lefs = [tech_lef, kit_lef]
for master in masters:
    if master.startswith("eg_"):
        lef = lef_dir / f"{master}.lef"
        if not lef.is_file():
            fail(f"cannot read {lef}")
        lefs.append(lef)

# ------------------------------------------------------------------------
# DEF
# ------------------------------------------------------------------------

# The platform's technology file maps LEF/DEF layers to GDS layers, and
# puts pin shapes on datatype 16 and pin labels on datatype 5.
technology = db.Technology()
technology.load(str(tech_file))
options = technology.load_layout_options
config  = options.lefdef_config
config.lef_files         = [str(path) for path in lefs]
config.read_lef_with_def = False

layout = db.Layout()
layout.read(str(def_path), options)
top = layout.cell(DESIGN)
if top is None:
    fail(f"{def_path} does not define {DESIGN}")

# ------------------------------------------------------------------------
# Cell layouts
# ------------------------------------------------------------------------

loaded = {}
for master in masters:
    path = sources[master]
    if path not in loaded:
        loaded[path] = db.Layout()
        loaded[path].read(str(path))
    source = loaded[path].cell(master)
    if source is None or source.is_empty():
        fail(f"{path} holds no layout of {master}")
    target = layout.cell(master)
    if target is None:
        fail(f"the DEF reader made no cell for {master}")
    target.clear()
    target.copy_tree(source)
    target.ghost_cell = False
    say(f"{master:32s} from {path.name}")

# ------------------------------------------------------------------------
# Layers and checks
# ------------------------------------------------------------------------

# A LEF/DEF layer that the map leaves out has a name and no number, and
# the GDS writer would drop it, so one that holds shapes is refused.
for index in list(layout.layer_indexes()):
    info = layout.get_info(index)
    if info.layer >= 0:
        continue
    if any(not layout.cell(cell).shapes(index).is_empty() for cell in range(layout.cells())):
        fail(f"layer '{info.name}' of the DEF has no GDS number")
    layout.delete_layer(index)

ghosts = [layout.cell(index).name for index in top.called_cells() if layout.cell(index).is_ghost_cell()]
if ghosts:
    fail(f"cells without a layout: {', '.join(sorted(ghosts))}")

# LVS finds the ports by their labels, so each must be on a metal's text
# layer (datatype 5) of the top cell.
ports = set(re.findall(r"^\s*- (\S+) \+ NET ", re.search(r"^PINS \d+ ;(.*?)^END PINS", text, re.M | re.S)[1], re.M))
labelled = set()
for index in layout.layer_indexes():
    info = layout.get_info(index)
    if info.datatype == 5 and 68 <= info.layer <= 72:
        labelled |= {shape.text_string for shape in top.shapes(index).each() if shape.is_text()}
if ports - labelled:
    fail(f"ports without a label on a metal text layer: {', '.join(sorted(ports - labelled))}")

save = db.SaveLayoutOptions()
save.format = "GDS2"
save.select_cell(top.cell_index())
layout.write(str(gds_path), save)
say(f"{len(masters)} masters, {len(ports)} ports labelled, written to {gds_path}")
