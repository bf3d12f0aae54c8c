#----------------------------------------------------------------------
# array_caps.py  Parasitic capacitance of the extracted array
#----------------------------------------------------------------------

import re
from collections import defaultdict
from pathlib import Path

from measure.records import NUMBER, RecordError

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}
CAPACITOR = re.compile(rf"^c\S*\s+(\S+)\s+(\S+)\s+({NUMBER})([a-z]*)\s*(?:[;$].*)?$", re.IGNORECASE)
MIM = re.compile(r"^x(\S+)\s+(\S+)\s+(\S+)\s+cap_cmim\s+(.*)$", re.IGNORECASE)
SIZE = re.compile(rf"\b([wl])\s*=\s*({NUMBER})u\b", re.IGNORECASE)
INSET = 0.2             # um from the MIM edge to the TopMetal1 plate edge

# Bottom-plate lines of each section, whose coupling to the section node
# lies in parallel with its units
SECTIONS = {
    "top": ["9", "9g", "8", "7", "6"],
    "mid": ["5", "4", "3"],
    "low": ["2", "1", "0"],
}
UNITS = {"top": 15, "mid": 7, "low": 7}


def parse(text, cell="cdac"):
    """Capacitance in fF between each pair of nets of one subcircuit, summed,
    and its MIM capacitors as (top, bottom, w, l) in um."""
    pairs = defaultdict(float)
    mims = []
    inside = found = False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            inside = found = True
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if keyword.startswith("x"):
            match = MIM.match(line.strip())
            if match:
                size = {key.lower(): float(value) for key, value in SIZE.findall(match[4])}
                if set(size) != {"w", "l"}:
                    raise RecordError(f"line {number}: a MIM without w and l: {line.strip()}")
                mims.append((match[2].lower(), match[3].lower(), size["w"], size["l"]))
            continue
        if not keyword.startswith("c"):
            continue
        match = CAPACITOR.match(line.strip())
        if not match or match[4].lower() not in SCALE:
            raise RecordError(f"line {number}: not a capacitor: {line.strip()}")
        first, second = match[1].lower(), match[2].lower()
        if first == second:
            continue
        pairs[frozenset((first, second))] += float(match[3]) * SCALE[match[4].lower()] * 1e15
    if not found:
        raise RecordError(f"no subcircuit {cell}")
    if not pairs or not mims:
        raise RecordError(f"subcircuit {cell} holds no wiring capacitance or no MIM")
    return dict(pairs), mims


def _net_total(pairs, net, left_out):
    nets = {name for pair in pairs for name in pair}
    if net not in nets:
        raise RecordError(f"net {net} is not in the netlist")
    return sum(value for pair, value in pairs.items() if net in pair and not pair & left_out)


def _edge(w, l):
    return 2 * (w + l - 4 * INSET)


def line_couplings(pairs, side):
    """Capacitance between every two bottom-plate lines of one side that
    couple at all, by pair of line names."""
    lines = [side + line for section in SECTIONS.values() for line in section]
    found = {}
    for first_index, first in enumerate(lines):
        for second in lines[first_index + 1:]:
            value = pairs.get(frozenset((first, second)), 0.0)
            if value > 0:
                found[(first, second)] = value
    return found


def figures(pairs, mims):
    """Bridge-node parasitics, coupling across each bridge and top-plate wiring, per side.

    Extraction puts a fringe from each top plate's edge to its own bottom
    plate beside every MIM. Across a unit it only scales the unit, so the
    units' share per um of plate edge is found and taken off each bridge
    to give the share of the wiring across it."""
    result = {}
    for side in ("p", "n"):
        own = {section: {side + line for line in lines} for section, lines in SECTIONS.items()}
        node = {section: f"{section}_{side}" for section in SECTIONS}
        top, mid, low = node["top"], node["mid"], node["low"]

        fringe = edge = 0.0
        for section, lines in own.items():
            fringe += sum(pairs.get(frozenset((node[section], line)), 0.0) for line in lines)
            edge += sum(_edge(w, l) for top_net, bottom, w, l in mims if top_net == node[section] and bottom in lines)
        if edge <= 0:
            raise RecordError(f"no units on side {side}")
        per_um = fringe / edge
        result[f"unit_fringe_{side}_ff"] = fringe / sum(UNITS.values())

        for bridge, (upper, lower) in {"1": (top, mid), "2": (mid, low)}.items():
            plates = [(w, l) for top_net, bottom, w, l in mims if (top_net, bottom) == (upper, lower)]
            if len(plates) != 1:
                raise RecordError(f"{len(plates)} bridges from {upper} to {lower}, not 1")
            across = pairs.get(frozenset((upper, lower)), 0.0)
            result[f"cross{bridge}_{side}_ff"] = across
            result[f"cross{bridge}_wiring_{side}_ff"] = across - per_um * _edge(*plates[0])

        result[f"cp1_{side}_ff"] = _net_total(pairs, mid, {top, low} | own["mid"])
        result[f"cp2_{side}_ff"] = _net_total(pairs, low, {mid} | own["low"])
        result[f"top_wiring_{side}_ff"] = _net_total(pairs, top, {mid} | own["top"])
        # Rows of the other side lie beside these, and its lower nodes and
        # lines move against this side's, so their coupling counts too.
        other = "n" if side == "p" else "p"
        lower = {low} | own["mid"] | own["low"] | {f"mid_{other}", f"low_{other}"}
        lower |= {other + line for line in SECTIONS["mid"] + SECTIONS["low"]}
        result[f"top_to_lower_{side}_ff"] = sum(pairs.get(frozenset((top, net)), 0.0) for net in lower)
        result[f"line_coupling_{side}_ff"] = max(line_couplings(pairs, side).values(), default=0.0)
    return result


def read(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such netlist")
    return figures(*parse(path.read_text(errors="replace")))
