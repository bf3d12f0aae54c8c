#----------------------------------------------------------------------
# ramp_long.py  Joins ramp slices and splits their error into terms
#----------------------------------------------------------------------

import re
import sys
from pathlib import Path

import numpy

from measure import linearity
from measure.records import RecordError

LINE = re.compile(r"^conversion \d+: input\s+([-+\d.eE]+) mV\s+code\s+(\d+)\b")
MID_CODE = 512


def read_slices(paths):
    """Inputs in volts and codes of every slice, sorted by input."""
    pairs = []
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise RecordError(f"{path}: no such ramp log")
        found = [(float(match[1]) / 1e3, int(match[2]))
                 for match in map(LINE.match, path.read_text(errors="replace").splitlines()) if match]
        if not found:
            raise RecordError(f"{path}: no conversion lines")
        pairs.extend(found)
    pairs.sort()
    return numpy.array([pair[0] for pair in pairs]), numpy.array([pair[1] for pair in pairs])


def terms(inputs, codes):
    """Endpoint errors, and a fit of them to a bow and a step at mid code.

    The bow is the even-order error at the ends relative to mid scale,
    and the step is the jump of the transfer as the code crosses 512,
    both in LSB.
    """
    errors, slope = linearity.endpoint_errors(inputs, codes)
    span = (inputs - (inputs[0] + inputs[-1]) / 2) / ((inputs[-1] - inputs[0]) / 2)
    above = (codes >= MID_CODE).astype(float)
    if above.all() or not above.any():
        raise RecordError("the codes do not straddle mid code")
    basis = numpy.column_stack([numpy.ones_like(span), span, span ** 2, above])
    (_, _, bow, step), *_ = numpy.linalg.lstsq(basis, errors, rcond=None)
    residue = errors - basis @ numpy.linalg.lstsq(basis, errors, rcond=None)[0]
    return errors, float(bow), float(step), float(numpy.max(numpy.abs(residue))), float(slope)


def main(paths):
    inputs, codes = read_slices(paths)
    errors, bow, step, residue, slope = terms(inputs, codes)
    for vin, code, error in zip(inputs, codes, errors):
        print(f"input {vin * 1e3:9.2f} mV  code {code:4d}  error {error:+.2f} LSB")
    print(f"conversions = {len(codes)}")
    print(f"lsb_mv = {1e3 / slope:.5g}")
    print(f"inl_max_lsb = {numpy.max(numpy.abs(errors)):.4g}")
    print(f"bow_lsb = {bow:.4g}")
    print(f"mid_step_lsb = {step:.4g}")
    print(f"residue_max_lsb = {residue:.4g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (RecordError, OSError) as error:
        raise SystemExit(f"ramp_long: {error}") from None
