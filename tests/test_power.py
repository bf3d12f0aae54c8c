#----------------------------------------------------------------------
# test_power.py  Logic power report, the flow run and the power by block
#----------------------------------------------------------------------

from pathlib import Path

import pytest

from measure import power_post
from measure.records import RecordError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "power"

#--- Power report ---------------------------------------------------------


def test_known_report_gives_its_total():
    assert power_post.logic_power(CASES / "known.rpt") == pytest.approx(1.94e-4, rel=1e-9)


@pytest.mark.parametrize("name", ["garbled.rpt", "misread.rpt", "empty.rpt", "absent.rpt"])
def test_a_bad_or_missing_report_fails(name):
    with pytest.raises(RecordError):
        power_post.logic_power(CASES / name)


def test_a_report_in_other_units_fails(tmp_path):
    path = tmp_path / "power.rpt"
    path.write_text((CASES / "known.rpt").read_text().replace("(Watts)", "(mW)"))
    with pytest.raises(RecordError, match="watts"):
        power_post.logic_power(path)

#--- Flow run -------------------------------------------------------------


def test_a_failed_flow_fails(tmp_path, monkeypatch):
    script = tmp_path / "flow.tcl"
    script.write_text("puts stderr {the flow broke}\nexit 1\n")
    monkeypatch.setattr(power_post, "FLOW_SCRIPT", script)
    with pytest.raises(RecordError, match="exited with 1"):
        power_post.run_flow(tmp_path / "flow")


def test_a_flow_without_a_report_fails(tmp_path, monkeypatch):
    script = tmp_path / "flow.tcl"
    script.write_text("exit 0\n")
    monkeypatch.setattr(power_post, "FLOW_SCRIPT", script)
    with pytest.raises(RecordError, match="no power report"):
        power_post.logic_power(power_post.run_flow(tmp_path / "flow"))


#--- Power by block -----------------------------------------------------

def _record(path, currents, supply=None, vdd=1.2, period=12.5e-9):
    """A power_blocks record of square clock edges and constant block currents."""
    rows = []
    steps = 40
    total = 40 * 16 + 10
    for k in range(total * steps):
        time = k * period / steps
        clk = vdd if (k % steps) < steps // 2 else 0.0
        pin = sum(currents) if supply is None else supply
        rows.append([time, clk, pin, 2e-6, 1e-6, *currents])
    path.write_text("\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def test_blocks_give_their_power(tmp_path):
    from measure import power_blocks_post
    _record(tmp_path / "power_blocks.txt", [10e-6, 20e-6, 30e-6, 5e-6])
    parts = power_blocks_post.block_power(tmp_path, 1.2)
    assert parts["sampler"] == pytest.approx(12e-6, rel=1e-6)
    assert parts["driver"] == pytest.approx(24e-6, rel=1e-6)
    assert parts["comparator"] == pytest.approx(36e-6, rel=1e-6)
    assert parts["buffers"] == pytest.approx(6e-6, rel=1e-6)
    assert parts["references"] == pytest.approx(2e-6 * 1.0 + 1e-6 * 0.2, rel=1e-6)


def test_blocks_that_miss_the_supply_pin_fail(tmp_path):
    from measure import power_blocks_post
    _record(tmp_path / "power_blocks.txt", [10e-6, 20e-6, 30e-6, 5e-6], supply=70e-6)
    with pytest.raises(RecordError):
        power_blocks_post.block_power(tmp_path, 1.2)


def test_block_deck_is_the_generators_output(tmp_path):
    import shutil
    import subprocess
    for name in ["cells/espsar.spice", "benches/power.sp", "benches/power_blocks.tcl"]:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    subprocess.run(["tclsh", str(tmp_path / "benches/power_blocks.tcl")], check=True)
    assert (tmp_path / "benches/power_blocks.sp").read_text() == (ROOT / "benches/power_blocks.sp").read_text()
