#----------------------------------------------------------------------
# test_power.py  Logic power report and the flow run of the power bench
#----------------------------------------------------------------------

from pathlib import Path

import pytest

from measure import power_post
from measure.records import RecordError

CASES = Path(__file__).resolve().parent / "cases" / "power"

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
