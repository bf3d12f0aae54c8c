#----------------------------------------------------------------------
# test_harmonics.py  Harmonic fit and sampler post-processing
#----------------------------------------------------------------------

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from measure import harmonics
from measure.records import RecordError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

RATE = 5e6
TONE = 2.408e6
SAMPLES = 64
START = 337.5e-9

# trk at mid-rail after the source edge, in seconds
CLOCK_DELAY = 0.21e-9

# amplitude and phase of harmonics 1 to 5, held differential in volts
TONES = {1: (0.798, 0.3), 2: (1.0e-3, 1.1), 3: (4.0e-4, -2.0), 5: (2.0e-4, 0.7)}


#--- Synthetic records ---------------------------------------------------

def times(count=SAMPLES):
    return START + numpy.arange(count) / RATE


def signal(tones=TONES, dc=0.0, count=SAMPLES, sign=1.0):
    t = times(count)
    values = numpy.full(count, dc)
    for order, (amplitude, phase) in tones.items():
        values += sign * amplitude * numpy.cos(2 * math.pi * order * TONE * t + phase)
    return values


def expected_thd(tones=TONES):
    power = sum(amplitude ** 2 for order, (amplitude, _) in tones.items() if order > 1)
    return 10 * math.log10(power / tones[1][0] ** 2)


def write_record(name, rows, clock_delay=CLOCK_DELAY):
    folder = CASES / name
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "sampler_held.txt"
    path.write_text("".join(" ".join(f"{value:.10e}" for value in row) + "\n" for row in rows))
    clock = folder / "sampler_clock.txt"
    clock.write_text("".join(f"{row[0]:.10e} {clock_delay:.10e}\n" for row in rows))
    return folder


def record_rows(held, source, count=SAMPLES):
    return numpy.column_stack([times(count), held, numpy.full(count, 0.6), source, numpy.full(count, TONE)])


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "measure.sampler_post"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def figures(text):
    found = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        found[name.strip()] = float(value)
    return found


#--- Fit ---------------------------------------------------------------

def test_thd_of_known_harmonics():
    fit = harmonics.fit(times(), signal(), TONE)
    assert fit.thd_dbc() == pytest.approx(expected_thd(), abs=0.01)
    assert fit.amplitude(1) == pytest.approx(TONES[1][0], rel=1e-9)
    assert fit.amplitude(2) == pytest.approx(TONES[2][0], rel=1e-6)


def test_doubled_harmonic_is_seen():
    doubled = dict(TONES)
    doubled[3] = (2 * TONES[3][0], TONES[3][1])
    fit = harmonics.fit(times(), signal(doubled), TONE)
    assert fit.amplitude(3) == pytest.approx(2 * TONES[3][0], rel=1e-6)
    assert fit.thd_dbc() == pytest.approx(expected_thd(doubled), abs=0.01)
    assert fit.thd_dbc() - expected_thd() > 0.5


def test_halved_fundamental_is_seen():
    halved = dict(TONES)
    halved[1] = (TONES[1][0] / 2, TONES[1][1])
    fit = harmonics.fit(times(), signal(halved), TONE)
    assert fit.thd_dbc() == pytest.approx(expected_thd() + 20 * math.log10(2), abs=0.01)


def test_gain_and_offset_keep_their_sign():
    source = harmonics.fit(times(), signal({1: (0.8, 0.3)}), TONE)
    held = harmonics.fit(times(), signal(dc=-2.5e-3), TONE)
    inverted = harmonics.fit(times(), signal(dc=2.5e-3, sign=-1.0), TONE)
    assert harmonics.signed_gain(held, source) == pytest.approx(0.9975, rel=1e-6)
    assert harmonics.signed_gain(inverted, source) == pytest.approx(-0.9975, rel=1e-6)
    assert held.dc == pytest.approx(-2.5e-3, abs=1e-9)
    assert inverted.dc == pytest.approx(2.5e-3, abs=1e-9)


#--- Rejected records ----------------------------------------------------

def test_short_record_is_rejected():
    with pytest.raises(RecordError):
        harmonics.fit(times(16), signal(count=16), TONE)


def test_garbled_values_are_rejected():
    values = signal()
    values[10] = math.nan
    with pytest.raises(RecordError):
        harmonics.fit(times(), values, TONE)
    shuffled = times()
    shuffled[[3, 4]] = shuffled[[4, 3]]
    with pytest.raises(RecordError):
        harmonics.fit(shuffled, signal(), TONE)


def test_aliased_harmonics_are_rejected():
    # at a quarter of the rate the 2nd harmonic folds onto Nyquist and the 4th onto DC
    with pytest.raises(RecordError):
        harmonics.fit(times(), signal(), RATE / 4)


#--- Post-processing -----------------------------------------------------

def test_post_reports_known_record():
    source = signal({1: (0.8, 0.3)})
    held = signal(dc=1.5e-3)
    result = run_post(write_record("sampler_known", record_rows(held, source)))
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["thd_dbc"] == pytest.approx(expected_thd(), abs=0.01)
    assert found["gain"] == pytest.approx(0.798 / 0.8, rel=1e-5)
    assert found["offset_mv"] == pytest.approx(1.5, abs=1e-3)


def test_post_reports_known_aperture():
    # the held samples are the source 0.55 ns after its edge
    lag = 0.55e-9
    source = signal({1: (0.8, 0.3)})
    held = signal({1: (0.79, 0.3 + 2 * math.pi * TONE * lag), 3: (4.0e-4, -2.0)})
    result = run_post(write_record("sampler_aperture", record_rows(held, source)))
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["aperture_ns"] == pytest.approx((lag - CLOCK_DELAY) * 1e9, abs=1e-3)
    assert found["gain"] == pytest.approx(0.79 / 0.8, rel=1e-5)


def test_post_fails_on_missing_clock_record():
    folder = write_record("sampler_no_clock", record_rows(signal(), signal({1: (0.8, 0.3)})))
    (folder / "sampler_clock.txt").unlink()
    result = run_post(folder)
    assert result.returncode != 0
    assert "no such record" in result.stderr


def test_post_fails_on_missing_record(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "no such record" in result.stderr


def test_post_fails_on_short_record():
    rows = record_rows(signal(count=20), signal(count=20), count=20)
    assert run_post(write_record("sampler_short", rows)).returncode != 0


def test_post_fails_on_garbled_record():
    folder = write_record("sampler_garbled", record_rows(signal(), signal()))
    path = folder / "sampler_held.txt"
    lines = path.read_text().splitlines()
    lines[7] = lines[7].replace("e", "x", 1)
    lines[20] = " ".join(lines[20].split()[:3])
    path.write_text("\n".join(lines) + "\n")
    assert run_post(folder).returncode != 0
