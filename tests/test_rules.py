#----------------------------------------------------------------------
# test_rules.py  Known layouts for the own layout-rule checks
#----------------------------------------------------------------------

import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"

sys.path.insert(0, str(SCRIPT.parent))
import rules  # noqa: E402

CASES = ROOT / "tests" / "cases" / "rules"
DBU = 0.001

FIGURE = re.compile(r"^(\w+) = (\S+)$")

#--- Case files ----------------------------------------------------------


@dataclass
class Case:
    cells: dict = field(default_factory=lambda: {"top": []})
    run: str = "top"
    netlist: str = ""
    expect: dict = field(default_factory=dict)
    absent: list = field(default_factory=list)
    says: list = field(default_factory=list)
    fails: str = ""
    miss: str = ""


def read_case(path):
    case = Case()
    cell = "top"
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        word, *rest = line.split()
        try:
            if word == "rect":
                if len(rest) != 5:
                    raise ValueError("rect takes LAYER/DATATYPE X1 Y1 X2 Y2")
                layer, datatype = (int(part) for part in rest[0].split("/"))
                x1, y1, x2, y2 = (float(value) for value in rest[1:])
                case.cells[cell].append(("rect", layer, datatype, x1, y1, x2, y2))
            elif word == "cell":
                cell = rest[0]
                case.cells.setdefault(cell, [])
            elif word == "place":
                case.cells[cell].append(("place", rest[0], float(rest[1]), float(rest[2])))
            elif word == "run":
                case.run = rest[0]
            elif word == "netlist":
                case.netlist = rest[0]
            elif word == "expect":
                tolerance = float(rest[2]) if len(rest) > 2 else 0.0
                case.expect[rest[0]] = (float(rest[1]), tolerance)
            elif word == "absent":
                case.absent.append(rest[0])
            elif word == "says":
                count, text = line.split(None, 2)[1:]
                case.says.append((int(count), text))
            elif word == "fails":
                case.fails = line.split(None, 1)[1]
            elif word == "miss":
                case.miss = line.split(None, 1)[1]
            else:
                raise ValueError(f"unknown word {word}")
        except (ValueError, IndexError) as error:
            raise ValueError(f"{path.name}:{number}: {error}") from error
    if not case.expect and not case.fails:
        raise ValueError(f"{path.name}: no expect and no fails line")
    return case


def write_gds(case, path):
    layout = db.Layout()
    layout.dbu = DBU
    cells = {name: layout.create_cell(name) for name in case.cells}
    for name, items in case.cells.items():
        for item in items:
            if item[0] == "rect":
                _, layer, datatype, x1, y1, x2, y2 = item
                index = layout.layer(layer, datatype)
                cells[name].shapes(index).insert(db.DBox(x1, y1, x2, y2))
            else:
                _, child, x, y = item
                cells[name].insert(db.DCellInstArray(cells[child].cell_index(),
                                                     db.DTrans(db.DVector(x, y))))
    layout.write(str(path))
    return path


def run_rules(gds, top, netlist=""):
    command = [sys.executable, str(SCRIPT), str(gds), top]
    if netlist:
        command += ["--netlist", str(CASES / netlist)]
    return subprocess.run(command, capture_output=True, text=True, timeout=300)


def figures_of(stdout):
    figures = {}
    for line in stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def case_params():
    params = []
    for path in sorted(CASES.glob("*.txt")):
        case = read_case(path)
        marks = [pytest.mark.xfail(reason=case.miss, strict=True)] if case.miss else []
        params.append(pytest.param(path, id=path.stem, marks=marks))
    return params

#--- Known layouts ---------------------------------------------------------


@pytest.mark.parametrize("path", case_params())
def test_case(path, tmp_path):
    case = read_case(path)
    result = run_rules(write_gds(case, tmp_path / "case.gds"), case.run, case.netlist)

    if case.fails:
        assert result.returncode != 0
        assert case.fails in result.stderr
        assert not figures_of(result.stdout)
        return

    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    for name, (value, tolerance) in case.expect.items():
        assert name in figures, f"{name} not printed\n{result.stdout}"
        assert figures[name] == pytest.approx(value, abs=tolerance + 1e-9), result.stdout
    for name in case.absent:
        assert name not in figures, result.stdout
    for count, text in case.says:
        assert sum(text in line for line in result.stdout.splitlines()) == count, result.stdout

    listed = sum(" violation: " in line for line in result.stdout.splitlines())
    assert listed == figures["lub_violations"] + figures["wide_space_violations"], result.stdout


def test_every_violation_has_a_line(tmp_path):
    case = read_case(CASES / "wide_order_ab.txt")
    result = run_rules(write_gds(case, tmp_path / "case.gds"), case.run)
    figures = figures_of(result.stdout)
    places = re.findall(r"violation: .* at \(-?[\d.]+, -?[\d.]+\) um", result.stdout)
    assert len(places) == figures["wide_space_violations"] == 2

#--- Inputs that must fail -------------------------------------------------


def test_missing_gds_fails(tmp_path):
    result = run_rules(tmp_path / "absent.gds", "top")
    assert result.returncode != 0
    assert "no such GDS file" in result.stderr
    assert not figures_of(result.stdout)


def test_truncated_gds_fails(tmp_path):
    whole = write_gds(read_case(CASES / "m1_miss_0p21.txt"), tmp_path / "whole.gds").read_bytes()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole[: len(whole) // 2])
    result = run_rules(cut, "top")
    assert result.returncode != 0
    assert "cannot be read as GDS" in result.stderr
    assert not figures_of(result.stdout)


@pytest.mark.parametrize("content", [b"", b"rect 8/0 0 0 1 1\n", bytes(range(256))])
def test_garbled_file_fails(tmp_path, content):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(content)
    result = run_rules(garbled, "top")
    assert result.returncode != 0
    assert "not a GDS stream" in result.stderr
    assert not figures_of(result.stdout)


def test_unreadable_gds_fails(tmp_path):
    folder = tmp_path / "folder.gds"
    folder.mkdir()
    result = run_rules(folder, "top")
    assert result.returncode != 0
    assert not figures_of(result.stdout)


@pytest.mark.parametrize("text, value", [
    ("5.4u", 5.4e-6), ("5.4U", 5.4e-6), ("1meg", 1e6), ("2.5e-6", 2.5e-6),
    ("3", 3.0), ("40f", 4e-14), ("1.5um", 1.5e-6),
])
def test_spice_numbers(text, value):
    assert rules.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "u", "x5.4", "five", "1..2u"])
def test_garbled_spice_numbers_are_refused(text):
    with pytest.raises(ValueError):
        rules.spice_number(text)


def test_garbled_case_file_is_refused(tmp_path):
    bad = tmp_path / "bad.txt"
    bad.write_text("expect lub_violations 0\nrect 8/0 0 0 1\n")
    with pytest.raises(ValueError, match="bad.txt:2"):
        read_case(bad)

#--- Each wide rule on its own layer -----------------------------------------

# Typed from the SG13G2 layout rules, apart from the script's own table
KIT_RULES = [
    #  rule      GDS  width  run   space
    ("M1.e",      8,  0.30,  1.0,  0.22),
    ("M1.f",      8, 10.0,  10.0,  0.60),
    ("M2.e",     10,  0.39,  1.0,  0.24),
    ("M2.f",     10, 10.0,  10.0,  0.60),
    ("M3.e",     30,  0.39,  1.0,  0.24),
    ("M3.f",     30, 10.0,  10.0,  0.60),
    ("M4.e",     50,  0.39,  1.0,  0.24),
    ("M4.f",     50, 10.0,  10.0,  0.60),
    ("M5.e",     67,  0.39,  1.0,  0.24),
    ("M5.f",     67, 10.0,  10.0,  0.60),
    ("TM2.bR",  134,  5.0,  50.0,  5.0),
]
EDGE = 0.01


def pair_case(layer, width, space, wide_length, narrow_length):
    """A wide line and a 0.2 um line beside it, both starting at y = 0."""
    case = Case()
    case.cells["top"] = [
        ("rect", layer, 0, 0.0, 0.0, width, wide_length),
        ("rect", layer, 0, width + space, 0.0, width + space + 0.2, narrow_length),
    ]
    return case


def wide_figures(case, tmp_path):
    result = run_rules(write_gds(case, tmp_path / "case.gds"), "top")
    assert result.returncode == 0, result.stderr
    return figures_of(result.stdout), result.stdout


@pytest.mark.parametrize("rule, layer, width, run, space", KIT_RULES, ids=[rule[0] for rule in KIT_RULES])
def test_each_rule_finds_its_gap(rule, layer, width, run, space, tmp_path):
    found, text = wide_figures(pair_case(layer, width + 0.05, space - EDGE, run + 0.1, run + 0.1), tmp_path)
    assert found["wide_space_violations"] == 1, text
    assert sum(line.startswith(f"{rule} violation") for line in text.splitlines()) == 1, text
    assert found[f"gaps_{rule.replace('.', '_')}"] >= 1, text


@pytest.mark.parametrize("rule, layer, width, run, space", KIT_RULES, ids=[rule[0] for rule in KIT_RULES])
def test_a_run_of_exactly_the_rule_passes(rule, layer, width, run, space, tmp_path):
    found, text = wide_figures(pair_case(layer, width + 0.05, space - EDGE, run + 5.0, run), tmp_path)
    assert found["wide_space_violations"] == 0, text


@pytest.mark.parametrize("rule, layer, width, run, space", KIT_RULES, ids=[rule[0] for rule in KIT_RULES])
def test_a_gap_of_exactly_the_space_passes(rule, layer, width, run, space, tmp_path):
    found, text = wide_figures(pair_case(layer, width + 0.05, space, run + 0.1, run + 0.1), tmp_path)
    assert found["wide_space_violations"] == 0, text
    assert found[f"closest_{rule.replace('.', '_')}_um"] == pytest.approx(space, abs=1e-6), text


@pytest.mark.parametrize("rule, layer, width, run, space", KIT_RULES, ids=[rule[0] for rule in KIT_RULES])
def test_a_line_of_exactly_the_width_is_not_wide(rule, layer, width, run, space, tmp_path):
    found, text = wide_figures(pair_case(layer, width, space - EDGE, run + 0.1, run + 0.1), tmp_path)
    assert found[f"wide_shapes_{rule.replace('.', '_')}"] == 0, text
    assert not any(line.startswith(f"{rule} violation") for line in text.splitlines()), text

#--- Kit layer table -----------------------------------------------------------


def test_a_missing_layer_table_fails(tmp_path):
    case = read_case(CASES / "m1_miss_0p21.txt")
    gds = write_gds(case, tmp_path / "case.gds")
    command = [sys.executable, str(SCRIPT), str(gds), "top"]
    env = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    result = subprocess.run(command, capture_output=True, text=True, timeout=300, env=env)
    assert result.returncode != 0
    assert "cannot be read as a layer table" in result.stderr
    assert not figures_of(result.stdout)


def test_layers_come_from_the_kit_table():
    layers = rules.kit_layers()
    assert layers["PWELL_BLOCK"] == (46, 21)
    assert layers["DIGISUB"] == (60, 0)
    assert layers["METALS"]["TopMetal2"] == (134, 0)
