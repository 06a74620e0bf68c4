# ============================================================================
# route_capacitance.py  -  Route capacitance per um from Magic extraction
# ============================================================================
import os
import re
import subprocess
import sys

import klayout.db as db

LAYERS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "TopMetal1": (126, 0)}
LENGTH = 100.0
WIDTH = 0.24
PITCH = 0.5
BUS = 5
SPACING = 40.0

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
folder = os.path.join(root, "build", "route_capacitance")
os.makedirs(folder, exist_ok=True)
pdk = os.environ.get("PDK_ROOT")
if not pdk:
    sys.exit("route_capacitance: PDK_ROOT is not set")

# ----------------------------------------------------------------------------
# Test lines
# ----------------------------------------------------------------------------
# Lone lines of each metal, then a five-line Metal2 bus at the core's line
# pitch, each far enough from the others that they do not couple.
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("lines")
lines = []


def line(layer, name, y):
    number, datatype = LAYERS[layer]
    top.shapes(layout.layer(number, datatype)).insert(db.DBox(0, y, LENGTH, y + WIDTH))
    top.shapes(layout.layer(number, 25)).insert(db.DText(name, db.DTrans(LENGTH / 2, y + WIDTH / 2)))
    lines.append(name)


y = 0.0
for layer in ("Metal1", "Metal2", "Metal3"):
    line(layer, f"lone_{layer.lower()}", y)
    y += SPACING
for index in range(BUS):
    line("Metal2", f"bus_{index}", y + index * PITCH)

gds = os.path.join(folder, "lines.gds")
layout.write(gds)

# ----------------------------------------------------------------------------
# Extraction, as the core's sign-off extracts
# ----------------------------------------------------------------------------
script = os.path.join(folder, "extract.tcl")
with open(script, "w") as handle:
    handle.write(f"""crashbackups stop
drc off
gds read {gds}
load lines
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract all
ext2spice -o lines.spice
quit -noprompt
""")
rcfile = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "magic", "ihp-sg13g2.magicrc")
result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, script], cwd=folder,
                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
netlist = os.path.join(folder, "lines.spice")
if result.returncode != 0 or not os.path.isfile(netlist):
    sys.exit(f"route_capacitance: magic failed\n{result.stdout}")

# ----------------------------------------------------------------------------
# Capacitance to ground per um
# ----------------------------------------------------------------------------
# Coupling between bus lines is counted on both lines, as a quiet
# neighbour on a signal line loads it.
total = dict.fromkeys(lines, 0.0)
scale = {"f": 1e-15, "a": 1e-18, "p": 1e-12}
for text in open(netlist):
    words = text.split()
    if not words or not words[0].upper().startswith("C") or len(words) < 4:
        continue
    match = re.fullmatch(r"([0-9.eE+-]+)([fap])F?", words[3])
    if not match:
        sys.exit(f"route_capacitance: cannot read '{text.strip()}'")
    value = float(match[1]) * scale[match[2]]
    for node in words[1:3]:
        if node in total:
            total[node] += value

for name in lines:
    if total[name] == 0:
        sys.exit(f"route_capacitance: no capacitance extracted on {name}")
    print(f"{name:14s} {total[name] / LENGTH * 1e15:.3f} fF/um")
