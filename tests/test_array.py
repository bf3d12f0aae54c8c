#----------------------------------------------------------------------
# test_array.py  Known answers for the array bench
#----------------------------------------------------------------------

import sys
from pathlib import Path

import klayout.db as db
import pytest

from measure import array_bench, array_caps, records, weights

#--- Netlist reading -------------------------------------------------------


def test_capacitors_of_one_pair_add_up_in_any_unit():
    text = """
.subckt cdac top_p mid_p vss
X1 top_p p9 cap_cmim l=5.4u w=5.4u
C1 top_p vss 1.5e-15
C2 vss top_p 0.5f
C3 mid_p top_p 200a
.ends cdac
"""
    pairs, mims = array_caps.parse(text)
    assert pairs[frozenset(("top_p", "vss"))] == pytest.approx(2.0)
    assert pairs[frozenset(("top_p", "mid_p"))] == pytest.approx(0.2)
    assert mims == [("top_p", "p9", 5.4, 5.4)]


def test_capacitors_outside_the_array_are_left_out():
    text = """
.subckt other a b
C1 a b 9f
.ends other
.subckt cdac top_p vss
X1 top_p p9 cap_cmim l=5.4u w=5.4u
C1 top_p vss 1f
.ends cdac
"""
    pairs, _ = array_caps.parse(text)
    assert pairs == {frozenset(("top_p", "vss")): pytest.approx(1.0)}


@pytest.mark.parametrize("text, message", [
    ("", "no subcircuit"),
    (".subckt cdac a b\nX1 a b cap_cmim l=5.4u w=5.4u\n.ends cdac\n", "no wiring"),
    (".subckt cdac a b\nC1 a b 1f\nX1 a b cap_cmim l=5.4u w=5.4u\nC2 a b one\n.ends cdac\n", "not a capacitor"),
    (".subckt cdac a b\nC1 a b 1f\nX1 a b cap_cmim l=5.4u\n.ends cdac\n", "without w and l"),
])
def test_a_garbled_netlist_fails(text, message):
    with pytest.raises(records.RecordError, match=message):
        array_caps.parse(text)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(records.RecordError, match="no such netlist"):
        array_caps.read(tmp_path / "cdac.spice")


#--- Figures of both sides -------------------------------------------------

SECTION_LINES = {"top": ["9", "9g", "8", "7", "6"], "mid": ["5", "4", "3"], "low": ["2", "1", "0"]}
UNITS = {"9": 7, "9g": 1, "8": 4, "7": 2, "6": 1, "5": 4, "4": 2, "3": 1, "2": 4, "1": 2, "0": 1}


def array_text(side_values):
    """A two-sided array with a fringe of 0.8 fF on each 5 um plate edge
    of every unit and the given parasitics."""
    lines = [".subckt cdac top_p top_n vss"]
    count = 0
    for side, values in side_values.items():
        for section, nets in SECTION_LINES.items():
            node = f"{section}_{side}"
            for net in nets:
                for _ in range(UNITS[net]):
                    count += 1
                    lines.append(f"X{count} {node} {side}{net} cap_cmim l=5.4u w=5.4u")
                lines.append(f"C{count}f {node} {side}{net} {0.8 * UNITS[net]}f")
        # bridges 5.9 um and 5.4 um, so plate edges of 22 um and 20 um
        lines.append(f"XB1{side} top_{side} mid_{side} cap_cmim l=5.9u w=5.9u")
        lines.append(f"XB2{side} mid_{side} low_{side} cap_cmim l=5.4u w=5.4u")
        lines.append(f"CX1{side} top_{side} mid_{side} {values['cross1']}f")
        lines.append(f"CX2{side} mid_{side} low_{side} {values['cross2']}f")
        lines.append(f"CP1{side} mid_{side} vss {values['cp1']}f")
        lines.append(f"CP1L{side} mid_{side} {side}8 0.5f")
        lines.append(f"CP2{side} low_{side} vss {values['cp2']}f")
        lines.append(f"CT{side} top_{side} vss {values['top']}f")
        lines.append(f"CTL{side} top_{side} {side}2 0.1f")
    lines.append(".ends cdac")
    return "\n".join(lines)


def test_known_array_gives_its_parasitics():
    values = {"cross1": 1.0, "cross2": 0.9, "cp1": 10.0, "cp2": 9.0, "top": 20.0}
    found = array_caps.figures(*array_caps.parse(array_text({"p": values, "n": values})))
    assert found["unit_fringe_p_ff"] == pytest.approx(0.8)
    assert found["cp1_p_ff"] == pytest.approx(10.5)
    assert found["cp2_p_ff"] == pytest.approx(9.0)
    assert found["cross1_p_ff"] == pytest.approx(1.0)
    assert found["cross1_wiring_p_ff"] == pytest.approx(1.0 - 0.8 * 22 / 20)
    assert found["cross2_wiring_p_ff"] == pytest.approx(0.1)
    assert found["top_wiring_p_ff"] == pytest.approx(20.1)
    assert found["top_to_lower_p_ff"] == pytest.approx(0.1)


def test_coupling_to_the_other_sides_lower_nets_counts():
    values = {"cross1": 1.0, "cross2": 0.9, "cp1": 10.0, "cp2": 9.0, "top": 20.0}
    text = array_text({"p": values, "n": values}).replace(
        ".ends cdac", "CXL top_p n4 0.05f\nCXN top_p mid_n 0.02f\nCXT top_p n9 0.3f\n.ends cdac")
    found = array_caps.figures(*array_caps.parse(text))
    assert found["top_to_lower_p_ff"] == pytest.approx(0.17)
    assert found["top_to_lower_n_ff"] == pytest.approx(0.1)


@pytest.mark.parametrize("bigger", ["p", "n"])
def test_each_side_reads_its_own_nets(bigger):
    small = {"cross1": 1.0, "cross2": 0.9, "cp1": 10.0, "cp2": 9.0, "top": 20.0}
    large = {"cross1": 1.5, "cross2": 0.9, "cp1": 14.0, "cp2": 9.0, "top": 30.0}
    smaller = "n" if bigger == "p" else "p"
    found = array_caps.figures(*array_caps.parse(array_text({bigger: large, smaller: small})))
    assert found[f"cp1_{bigger}_ff"] == pytest.approx(14.5)
    assert found[f"cp1_{smaller}_ff"] == pytest.approx(10.5)
    assert found[f"top_wiring_{bigger}_ff"] == pytest.approx(30.1)
    assert found[f"cross1_{bigger}_ff"] - found[f"cross1_{smaller}_ff"] == pytest.approx(0.5)


def test_worst_line_coupling_is_between_two_lines_of_one_side():
    values = {"cross1": 1.0, "cross2": 0.9, "cp1": 10.0, "cp2": 9.0, "top": 20.0}
    text = array_text({"p": values, "n": values}).replace(
        ".ends cdac", "CL1 p8 p7 3.5f\nCL2 p7 p8 0.5f\nCL3 p9 n9 9f\nCL4 n2 n1 2f\nCL5 p5 vss 7f\n.ends cdac")
    pairs, mims = array_caps.parse(text)
    found = array_caps.figures(pairs, mims)
    assert found["line_coupling_p_ff"] == pytest.approx(4.0)
    assert found["line_coupling_n_ff"] == pytest.approx(2.0)
    assert array_caps.line_couplings(pairs, "n") == {("n2", "n1"): pytest.approx(2.0)}


def test_a_missing_bridge_node_fails():
    values = {"cross1": 1.0, "cross2": 0.9, "cp1": 10.0, "cp2": 9.0, "top": 20.0}
    text = array_text({"p": values, "n": values}).replace("mid_n", "middle")
    with pytest.raises(records.RecordError):
        array_caps.figures(*array_caps.parse(text))


#--- Bit steps ------------------------------------------------------------------


def measured(steps, boundaries):
    """Readings of the bench for the given steps, in volts."""
    found = {}
    for bit, step in enumerate(steps):
        sign = 1 if bit == 9 else -1
        found[f"before{bit}"] = -sign * step / 2
        found[f"after{bit}"] = sign * step / 2
    for bit, step in boundaries.items():
        found[f"before_boundary{bit}"] = step / 2
        found[f"after_boundary{bit}"] = -step / 2
    return found


def test_boundary_runs_set_the_steps_above_the_bridges():
    lsb = 1.5e-3
    steps = [lsb * 2 ** bit for bit in range(10)]
    # the code steps by 1.5 LSB at 63 to 64 and by exactly 1 LSB at 7 to 8
    found = measured(steps, {6: 1.5 * lsb, 3: lsb})
    errors = weights.boundary_errors(array_bench.steps_from(found))
    assert errors["bridge1"] == pytest.approx(0.5, abs=0.002)
    assert errors["bridge2"] == pytest.approx(0.0, abs=0.002)


def test_a_missing_code_shows_as_a_negative_error():
    lsb = 1.5e-3
    steps = [lsb * 2 ** bit for bit in range(10)]
    found = measured(steps, {6: -0.5 * lsb, 3: lsb})
    errors = weights.boundary_errors(array_bench.steps_from(found))
    assert errors["bridge1"] == pytest.approx(-1.5, abs=0.005)


def test_a_step_the_wrong_way_fails():
    lsb = 1.5e-3
    found = measured([lsb * 2 ** bit for bit in range(10)], {6: lsb, 3: lsb})
    found["before5"], found["after5"] = found["after5"], found["before5"]
    with pytest.raises(records.RecordError, match="bit 5"):
        array_bench.steps_from(found)


def test_a_missing_reading_fails():
    lsb = 1.5e-3
    found = measured([lsb * 2 ** bit for bit in range(10)], {6: lsb})
    with pytest.raises(KeyError):
        array_bench.steps_from(found)


#--- Deck text -------------------------------------------------------------------


def test_each_line_toggles_only_in_its_own_run():
    text = array_bench.drivers()
    assert "vp6 s_p6 0 pwl(0 {below>6 ? low : high} {first} {below>6 ? low : high}" \
           " {first+edge} {bit==6 ? low : high})" in text
    assert "{bit==6 ? high : low})" in text.split("vn6 ")[1].splitlines()[0]
    for net in ("p9", "p9g", "n9", "n9g"):
        assert f"{{bit==9 ?" in text.split(f"v{net} ")[1].splitlines()[0]
    assert text.count("rppd") == 22


def test_every_reading_has_its_run():
    commands = array_bench.runs()
    for name in array_bench.names():
        assert f"meas tran {name} " in commands

#--- Fill copies -------------------------------------------------------------------

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import fill_check  # noqa: E402


def small_array(path, block=True):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("cdac")
    cell.shapes(layout.layer(67, 0)).insert(db.DBox(0, 0, 10, 10))
    if block:
        cell.shapes(layout.layer(160, 0)).insert(db.DBox(-3, -3, 13, 13))
    layout.write(str(path))
    return path


def shapes_on(path, layer, datatype):
    layout = db.Layout()
    layout.read(str(path))
    index = layout.find_layer(layer, datatype)
    return 0 if index is None else db.Region(layout.cell("cdac").begin_shapes_rec(index)).count()


def test_a_framed_copy_keeps_or_drops_the_block(tmp_path):
    gds = small_array(tmp_path / "cdac.gds")
    fill_check.framed_copy(gds, tmp_path / "kept.gds", keep_block=True)
    fill_check.framed_copy(gds, tmp_path / "dropped.gds", keep_block=False)
    assert shapes_on(tmp_path / "kept.gds", 160, 0) == 1
    assert shapes_on(tmp_path / "dropped.gds", 160, 0) == 0
    assert shapes_on(tmp_path / "kept.gds", 39, 0) == 1


def test_a_copy_without_a_block_to_drop_fails(tmp_path):
    gds = small_array(tmp_path / "cdac.gds", block=False)
    with pytest.raises(fill_check.FillError, match="no fill block"):
        fill_check.framed_copy(gds, tmp_path / "dropped.gds", keep_block=False)


def test_metal_fill_is_drawn_and_front_fill_taken_out(tmp_path):
    layout = db.Layout()
    layout.read(str(small_array(tmp_path / "cdac.gds")))
    cell = layout.cell("cdac")
    for layer in (1, 5, 67, 134):
        cell.shapes(layout.layer(layer, 22)).insert(db.DBox(20, 20, 21, 21))
    cell.shapes(layout.layer(39, 0)).insert(db.DBox(-30, -30, 40, 40))
    layout.write(str(tmp_path / "filled.gds"))

    assert fill_check.fill_shapes(tmp_path / "filled.gds") == 2
    fill_check.as_drawn(tmp_path / "filled.gds")
    assert shapes_on(tmp_path / "filled.gds", 67, 0) == 2
    assert shapes_on(tmp_path / "filled.gds", 134, 0) == 1
    for layer, datatype in ((1, 22), (5, 22), (67, 22), (39, 0)):
        assert shapes_on(tmp_path / "filled.gds", layer, datatype) == 0
