# ============================================================================
# kit_rules.py  -  Latch-up and wide-metal spacing measured on a GDS
# ============================================================================
import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

LAYER_MAP = os.path.join("ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# ----------------------------------------------------------------------------
# Rules (um)
# ----------------------------------------------------------------------------
TIE_REACH = 20.0           # LU.b
# layer, wider than, parallel run above, space
SPACING = [
    ("Metal1", 0.3, 1.0, 0.22),
    ("Metal1", 10.0, 10.0, 0.6),
    ("Metal2", 0.39, 1.0, 0.24),
    ("Metal2", 10.0, 10.0, 0.6),
    ("Metal3", 0.39, 1.0, 0.24),
    ("Metal3", 10.0, 10.0, 0.6),
    ("Metal4", 0.39, 1.0, 0.24),
    ("Metal4", 10.0, 10.0, 0.6),
    ("Metal5", 0.39, 1.0, 0.24),
    ("Metal5", 10.0, 10.0, 0.6),
    ("TopMetal2", 5.0, 50.0, 5.0),
]
CIRCLE_POINTS = 512        # the tie reach as a polygon, 0.4 nm inside the circle at 20 um


class RuleError(Exception):
    pass


def layer_numbers():
    """Drawing layers from the kit's layer properties, name to (layer, datatype)."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RuleError("PDK_ROOT is not set, so the kit's layer map cannot be read")
    path = os.path.join(pdk, LAYER_MAP)
    if not os.path.isfile(path):
        raise RuleError(f"no layer map at {path}")
    numbers = {}
    for entry in ElementTree.parse(path).getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source and name.endswith(".drawing"):
            layer, datatype = source.split("@")[0].split("/")
            numbers[name[:-len(".drawing")]] = (int(layer), int(datatype))
    needed = {"Activ", "pSD", "NWell", "Cont"} | {rule[0] for rule in SPACING}
    missing = needed - set(numbers)
    if missing:
        raise RuleError(f"the layer map has no drawing layer for {', '.join(sorted(missing))}")
    return numbers


def read(path, cell_name):
    if not os.path.isfile(path):
        raise RuleError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}")
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path} has no cell {cell_name}")
    else:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise RuleError(f"{path} has {len(tops)} top cells; name one with --cell")
        cell = tops[0]
    if cell.bbox().empty():
        raise RuleError(f"cell {cell.name} in {path} is empty")
    return layout, cell


def region(layout, cell, numbers, name):
    index = layout.find_layer(*numbers[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


# ----------------------------------------------------------------------------
# LU.b: N+ outside NWell within reach of a substrate tie
# ----------------------------------------------------------------------------
def disc(radius_dbu):
    points = [db.Point(round(radius_dbu * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius_dbu * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def reach(ties, radius_dbu):
    grown = db.Region()
    for tie in ties.each():
        grown.insert(tie.minkowski_sum(disc(radius_dbu), False))
    return grown.merged()


def latch_up(layout, cell, numbers):
    dbu = layout.dbu
    activ = region(layout, cell, numbers, "Activ")
    well = region(layout, cell, numbers, "NWell")
    p_plus = region(layout, cell, numbers, "pSD")
    contacts = region(layout, cell, numbers, "Cont")
    n_plus = (activ - p_plus - well).merged()
    ties = ((activ & p_plus) - well).merged().interacting(contacts)
    if n_plus.is_empty():
        return [("LU.b", "no N+ area outside NWell", True)]
    if ties.is_empty():
        text = f"N+ areas outside NWell {n_plus.count()}, no substrate tie"
        return [("LU.b", text, False)]

    limit = round(TIE_REACH / dbu)
    outside = n_plus - reach(ties, limit)

    # farthest point of the N+ areas from any tie, by bisection to 1 nm
    low, high = 0, limit
    if not outside.is_empty():
        extent = n_plus.bbox() + ties.bbox()
        high = round(math.hypot(extent.width(), extent.height()))
    while high - low > 1:
        middle = (low + high) // 2
        if (n_plus - reach(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    text = (f"N+ areas outside NWell {n_plus.count()}, substrate ties {ties.count()}, "
            f"farthest point {high * dbu:.3f} um from a tie (at most {TIE_REACH:g})")
    return [("LU.b", text, outside.is_empty())]


# ----------------------------------------------------------------------------
# Space beside wide lines
# ----------------------------------------------------------------------------
def wide_part(metal, width_dbu):
    """The parts of metal wider than width: an opening on a doubled grid, so that
    a line one grid step wider than the limit counts."""
    doubled = metal.transformed(db.ICplxTrans(2.0))
    kept = doubled.sized(-width_dbu).sized(width_dbu) & doubled
    return kept.transformed(db.ICplxTrans(0.5)).merged()


def spacing(layout, cell, numbers):
    dbu = layout.dbu
    results = []
    for name, width, run, space in SPACING:
        metal = region(layout, cell, numbers, name)
        rule = f"{name} beside lines wider than {width:g} um, run above {run:g} um"
        wide = wide_part(metal, round(width / dbu))
        if wide.is_empty():
            results.append((rule, "no wide line", True))
            continue
        search = round(2 * space / dbu)
        # Unshielded, because the wide part lies on its own line's edges and
        # would otherwise shield them.
        pairs = metal.separation_check(wide, search, False, db.Metrics.Projection, None,
                                       round(run / dbu) + 1, None, False)
        distances = [pair.distance() for pair in pairs.each()]
        if not distances:
            text = f"{wide.count()} wide shapes, no space below {2 * space:g} um over such a run"
            results.append((rule, text, True))
            continue
        nearest = min(distances) * dbu
        failing = sum(1 for d in distances if d < round(space / dbu))
        text = (f"{wide.count()} wide shapes, nearest parallel space {nearest:.3f} um "
                f"(at least {space:g})")
        if failing:
            text += f", {failing} edges closer"
        results.append((rule, text, failing == 0))
    return results


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing of the kit, measured on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to measure, by default the only top cell")
    arguments = parser.parse_args()

    try:
        numbers = layer_numbers()
        layout, cell = read(arguments.gds, arguments.cell)
        results = latch_up(layout, cell, numbers) + spacing(layout, cell, numbers)
    except RuleError as error:
        print(f"kit_rules: error: {error}")
        return 2

    print(f"kit_rules: {arguments.gds}, cell {cell.name}")
    for rule, text, passed in results:
        print(f"  {'pass' if passed else 'FAIL'}  {rule}: {text}")
    failed = [rule for rule, _, passed in results if not passed]
    print(f"kit_rules: {'FAIL, ' + '; '.join(failed) if failed else 'pass'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
