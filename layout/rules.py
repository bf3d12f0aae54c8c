#!/usr/bin/env python3
#----------------------------------------------------------------------
# rules.py  Own LU.b and wide-metal spacing checks
#----------------------------------------------------------------------

import argparse
import gzip
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path
from xml.etree import ElementTree

import klayout.db as db

#--- Kit layers ----------------------------------------------------------

LAYER_TABLE = Path("ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# Drawing layers by their names in the kit's KLayout layer table, which
# gives the GDS numbers at run time
LAYER_NAMES = {
    "ACTIV":       "Activ.drawing",
    "CONT":        "Cont.drawing",
    "NSD_BLOCK":   "nSD.block",
    "PSD":         "pSD.drawing",
    "IND":         "IND.drawing",
    "NWELL":       "NWell.drawing",
    "MIM":         "MIM.drawing",
    "PWELL_BLOCK": "PWell.block",
    "DIGISUB":     "DigiSub.drawing",
}
METAL_NAMES = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]


def kit_layers(pdk_root=None):
    """GDS layer and datatype of each layer the checks read, by name."""
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutError("PDK_ROOT is not set, so the kit's layer table cannot be found")
    path = Path(root) / LAYER_TABLE
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise LayoutError(f"{path}: cannot be read as a layer table ({error})")

    table = {}
    for entry in tree.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        match = re.fullmatch(r"\s*(\d+)/(\d+)(?:@\d+)?\s*", source or "")
        if name and match:
            table[name.strip()] = (int(match.group(1)), int(match.group(2)))

    wanted = list(LAYER_NAMES.values()) + [f"{metal}.drawing" for metal in METAL_NAMES]
    missing = [name for name in wanted if name not in table]
    if missing:
        raise LayoutError(f"{path}: no layer {', '.join(missing)}")
    layers = {key: table[name] for key, name in LAYER_NAMES.items()}
    layers["METALS"] = {metal: table[f"{metal}.drawing"] for metal in METAL_NAMES}
    return layers

#--- Limits --------------------------------------------------------------

# SG13G2 Layout Rules, section 7.2 (LU.b)
LATCHUP_REACH_UM = 20.0


@dataclass(frozen=True)
class WideRule:
    name:     str
    layer:    str
    width_um: float
    run_um:   float
    space_um: float


# SG13G2 Layout Rules, sections 5.16 (M1.e, M1.f), 5.17 (Mn.e, Mn.f) and
# 5.25 (TM2.bR). Each line must be wider and each run longer than the value.
WIDE_RULES = [
    #        rule      layer        width  run    space
    WideRule("M1.e",   "Metal1",     0.30,  1.0,  0.22),
    WideRule("M1.f",   "Metal1",    10.0,  10.0,  0.60),
    WideRule("M2.e",   "Metal2",     0.39,  1.0,  0.24),
    WideRule("M2.f",   "Metal2",    10.0,  10.0,  0.60),
    WideRule("M3.e",   "Metal3",     0.39,  1.0,  0.24),
    WideRule("M3.f",   "Metal3",    10.0,  10.0,  0.60),
    WideRule("M4.e",   "Metal4",     0.39,  1.0,  0.24),
    WideRule("M4.f",   "Metal4",    10.0,  10.0,  0.60),
    WideRule("M5.e",   "Metal5",     0.39,  1.0,  0.24),
    WideRule("M5.f",   "Metal5",    10.0,  10.0,  0.60),
    WideRule("TM2.bR", "TopMetal2",  5.0,  50.0,  5.0),
]

# Gaps up to twice a rule's space, and at least 2 um, are measured
MARGIN_WINDOW      = 2.0
GAP_WINDOW_UM      = 2.0
CIRCLE_VERTICES    = 128
MIM_MODELS         = ("cap_cmim", "cap_rfcmim")
MIM_AREA_TOLERANCE = 0.01
GDS_MAGIC          = b"\x00\x06\x00\x02"


class LayoutError(Exception):
    pass

#--- Reading -------------------------------------------------------------


def read_head(path):
    opener = gzip.open if path.suffix == ".gz" else open
    try:
        with opener(path, "rb") as stream:
            return stream.read(4)
    except OSError as error:
        raise LayoutError(f"{path}: cannot be read ({error})")


def load(gds, top_name):
    path = Path(gds)
    if not path.is_file():
        raise LayoutError(f"{path}: no such GDS file")
    if read_head(path) != GDS_MAGIC:
        raise LayoutError(f"{path}: not a GDS stream (no HEADER record at the start)")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: cannot be read as GDS ({error})")

    if not layout.has_cell(top_name):
        tops = ", ".join(cell.name for cell in layout.top_cells()) or "none"
        raise LayoutError(f"{path}: no cell named {top_name} (top cells: {tops})")
    return layout, layout.cell(top_name)


class Flat:

    def __init__(self, layout, cell, layers):
        self.layout = layout
        self.cell = cell
        self.dbu = layout.dbu
        self.layers = layers

    def region(self, name):
        layer = self.layers["METALS"][name] if name in METAL_NAMES else self.layers[name]
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index))

    def is_empty(self):
        return all(db.Region(self.cell.begin_shapes_rec(index)).is_empty()
                   for index in self.layout.layer_indexes())

    def dbu_of(self, um):
        return int(round(um / self.dbu))

    def um(self, value):
        return value * self.dbu


def place(flat, box):
    return (f"x {flat.um(box.left):.3f} to {flat.um(box.right):.3f} um, "
            f"y {flat.um(box.bottom):.3f} to {flat.um(box.top):.3f} um")

#--- LU.b ----------------------------------------------------------------


def disc(radius):
    # The polygon is inscribed, so a point counts as reached only when it
    # lies within the radius.
    steps = [2 * math.pi * k / CIRCLE_VERTICES for k in range(CIRCLE_VERTICES)]
    return db.Polygon([db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle)))
                       for angle in steps])


def uncovered(areas, ties, radius):
    return areas - ties.minkowski_sum(disc(radius)).merged()


def nearby(ties, box, radius):
    return ties.interacting(db.Region(box.enlarged(radius, radius)))


def farthest(areas, ties, start, resolution):
    box = areas.bbox()
    low, high = 0, max(start, 1)
    while not uncovered(areas, nearby(ties, box, high), high).is_empty():
        low, high = high, 2 * high

    local = nearby(ties, box, high)
    while high - low > resolution:
        middle = (low + high) // 2
        if uncovered(areas, local, middle).is_empty():
            high = middle
        else:
            low = middle
    return high


def latchup(flat):
    activ = flat.region("ACTIV")
    psd = flat.region("PSD")
    digisub = flat.region("DIGISUB")

    # N+, PWell and pSD-PWell tie as derived in the kit's DRC deck, which
    # takes PWell as the extent less NWell, PWell:block and a 1 nm rim on the
    # DigiSub edge. A tie also needs a contact here.
    rim = digisub - digisub.sized(-max(1, flat.dbu_of(0.001)))
    pwell = db.Region(flat.cell.bbox()) - flat.region("NWELL") - flat.region("PWELL_BLOCK") - rim
    nplus = ((activ - (psd + flat.region("NSD_BLOCK"))) & pwell).merged()
    ties = (activ & psd & pwell).merged().covering(flat.region("CONT"))

    limit = flat.dbu_of(LATCHUP_REACH_UM)
    resolution = max(1, flat.dbu_of(0.002))
    figures = {"lub_shapes": nplus.count(), "lub_ties": ties.count()}
    lines = []

    if nplus.is_empty():
        lines.append("LU.b: no N+ area outside NWell in this layout, so no area was checked")
        figures["lub_violations"] = 0
        return figures, lines

    if ties.is_empty():
        lines.append("LU.b: no contacted substrate tie outside NWell in this layout")
        for area in nplus.each():
            lines.append(f"LU.b violation: N+ area {place(flat, area.bbox())} has no substrate tie at all")
        figures["lub_violations"] = nplus.count()
        return figures, lines

    # Every part of an area must be reached, not just some part of it
    missed = uncovered(nplus, ties, limit)
    failing = nplus.interacting(missed)
    for area in failing.each():
        area_region = db.Region(area)
        far = farthest(area_region, ties, limit, resolution)
        part = (missed & area_region).bbox()
        lines.append(f"LU.b violation: N+ area {place(flat, area.bbox())} lies up to "
                     f"{flat.um(far):.3f} um from a substrate tie, past 20 um over {place(flat, part)}")

    figures["lub_violations"] = failing.count()
    figures["lub_worst_um"] = round(flat.um(farthest(nplus, ties, limit, resolution)), 3)
    return figures, lines

#--- Wide-metal spacing --------------------------------------------------


def wide_part(metal, half):
    return metal.sized(-half).sized(half)


def edge_key(edge):
    return tuple(sorted([(edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)]))


def gaps(metal, wide, window, run):
    # Shielding stays off. With it, the edge of a wide line in the metal layer
    # shields the same edge in the wide layer, and a gap between two wide
    # lines is never measured.
    pairs = metal.separation_check(wide, window, metrics=db.Region.Projection,
                                   min_projection=run + 1, shielded=False)

    # Two wide lines give each gap twice, once from either side
    found = {}
    for pair in pairs.each():
        found.setdefault(frozenset([edge_key(pair.first), edge_key(pair.second)]), pair)
    return list(found.values())


def projected_run(pair):
    first, second = pair.first, pair.second
    unit_x, unit_y = first.dx() / first.length(), first.dy() / first.length()

    def span(edge):
        return sorted(point.x * unit_x + point.y * unit_y for point in (edge.p1, edge.p2))

    low_first, high_first = span(first)
    low_second, high_second = span(second)
    return max(0.0, min(high_first, high_second) - max(low_first, low_second))


def wide_spacing(flat):
    metals = {name: flat.region(name).merged() for name in METAL_NAMES}
    inductor = flat.region("IND")

    lines = []
    violations = 0
    margin = None
    figures = {}

    # The wide part is the opening by half the width and the run is the
    # projection of facing edges onto each other, as in the kit's DRC deck.
    # Gaps are measured out to the window, past the rule's space, so that
    # a layout that meets the rule still shows what was examined.
    for rule in WIDE_RULES:
        metal = metals[rule.layer]
        drawn = metal - inductor if rule.name == "TM2.bR" else metal
        wide = wide_part(drawn, flat.dbu_of(rule.width_um / 2))
        space = flat.dbu_of(rule.space_um)
        window = flat.dbu_of(max(MARGIN_WINDOW * rule.space_um, GAP_WINDOW_UM))
        found = [] if wide.is_empty() else gaps(metal, wide, window, flat.dbu_of(rule.run_um))

        key = rule.name.replace(".", "_")
        figures[f"wide_shapes_{key}"] = wide.count()
        figures[f"gaps_{key}"] = len(found)
        for pair in found:
            distance = pair.distance()
            slack = flat.um(distance - space)
            margin = slack if margin is None else min(margin, slack)
            if distance >= space:
                continue

            violations += 1
            centre = pair.bbox().center()
            lines.append(f"{rule.name} violation: space {flat.um(distance):.3f} um beside a "
                         f"{rule.layer} line wider than {rule.width_um:g} um over a "
                         f"{flat.um(projected_run(pair)):.3f} um run at "
                         f"({flat.um(centre.x):.3f}, {flat.um(centre.y):.3f}) um, "
                         f"needs {rule.space_um:g} um")
        if found:
            closest = min(flat.um(pair.distance()) for pair in found)
            figures[f"closest_{key}_um"] = round(closest, 3)

    figures.update({
        "wide_space_shapes":      sum(metal.count() for metal in metals.values()),
        "wide_space_wide_shapes": sum(figures[f"wide_shapes_{rule.name.replace('.', '_')}"]
                                      for rule in WIDE_RULES if rule.name.endswith((".e", ".bR"))),
        "wide_space_gaps":        sum(value for name, value in figures.items() if name.startswith("gaps_")),
        "wide_space_violations":  violations,
    })
    if margin is None:
        lines.append("wide spacing: no gap beside a wide line within the measuring window")
    else:
        figures["wide_space_margin_um"] = round(margin, 3)
    return figures, lines

#--- Netlist cross-check -------------------------------------------------

SI_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*")


def spice_number(text):
    match = SPICE_NUMBER.fullmatch(text.lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SI_SCALE.get(match.group(2), 1.0)


def spice_lines(text):
    joined = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def netlist_mims(path, top_name):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LayoutError(f"{path}: cannot be read ({error})")

    count, area = 0, 0.0
    inside = found = False
    for line in spice_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == top_name
            found = found or inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or keyword[0] not in "xc":
            continue
        if not any(word.lower() in MIM_MODELS for word in words):
            continue

        values = dict(word.lower().split("=", 1) for word in words if "=" in word)
        try:
            width = spice_number(values["w"]) * 1e6
            length = spice_number(values["l"]) * 1e6
            multiple = spice_number(values.get("m", "1"))
        except (KeyError, ValueError) as error:
            raise LayoutError(f"{path}: MIM device without a readable size: {line}") from error
        count += round(multiple)
        area += multiple * width * length

    if not found:
        raise LayoutError(f"{path}: no subcircuit named {top_name}")
    return count, area


def match_netlist(flat, path, top_name):
    mims = flat.region("MIM").merged()
    drawn_count = mims.count()
    drawn_area = mims.area() * flat.dbu ** 2
    count, area = netlist_mims(path, top_name)

    # The MIM devices tie the checked GDS to the netlist that was extracted
    # from it, so figures of a stale or foreign GDS are refused.
    if count != drawn_count or abs(area - drawn_area) > MIM_AREA_TOLERANCE * max(area, drawn_area):
        raise LayoutError(f"{path}: {count} MIM devices of {area:.2f} um2 in the netlist, "
                          f"{drawn_count} MIM shapes of {drawn_area:.2f} um2 in the layout")
    return {"netlist_mim_devices": count, "layout_mim_shapes": drawn_count}

#--- Main ----------------------------------------------------------------


def check(gds, top_name, netlist=None):
    layers = kit_layers()
    layout, cell = load(gds, top_name)
    flat = Flat(layout, cell, layers)
    if flat.is_empty():
        raise LayoutError(f"{gds}: cell {top_name} holds no shapes")

    if all(flat.region(name).is_empty() for name in ["ACTIV"] + METAL_NAMES):
        raise LayoutError(f"{gds}: cell {top_name} has nothing on Activ or on "
                          f"{', '.join(METAL_NAMES)}, so neither rule can be checked")

    figures = match_netlist(flat, netlist, top_name) if netlist else {}
    lines = []
    for rule_check in (latchup, wide_spacing):
        rule_figures, rule_lines = rule_check(flat)
        figures.update(rule_figures)
        lines.extend(rule_lines)
    return figures, lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Own LU.b and wide-metal spacing checks")
    parser.add_argument("gds")
    parser.add_argument("top")
    parser.add_argument("--netlist", help="extracted SPICE netlist whose MIM devices must match the GDS")
    args = parser.parse_args(argv)

    try:
        figures, lines = check(args.gds, args.top, args.netlist)
    except LayoutError as error:
        print(f"rules: error: {error}", file=sys.stderr)
        return 1

    for line in lines:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
