#----------------------------------------------------------------------
# weights.py  Bridge boundary errors from the bit steps
#----------------------------------------------------------------------

import numpy

from measure.records import RecordError

BITS = 10
LOST_NULL = 128     # LSB of residue at which a null frame is taken as garbled

# Lowest bit above each bridge
BOUNDARIES = {"bridge1": 6, "bridge2": 3}


def _checked(steps):
    steps = [float(step) for step in steps]
    if len(steps) != BITS:
        raise RecordError(f"{len(steps)} bit steps, not {BITS}")
    if any(not step > 0 for step in steps):
        raise RecordError("a bit step is not positive")
    return steps


def lsb(steps):
    """Mean LSB of the array, in the unit of the steps."""
    return sum(_checked(steps)) / (2 ** BITS - 1)


def boundary_errors(steps):
    """DNL at each bridge boundary, in LSB, with steps indexed by bit."""
    steps = _checked(steps)
    unit = lsb(steps)
    return {name: (steps[bit] - sum(steps[:bit])) / unit - 1.0 for name, bit in BOUNDARIES.items()}


def worst_boundary_error(steps):
    return max(abs(error) for error in boundary_errors(steps).values())


def code_boundary_error(step, steps):
    """DNL at a top-bit boundary, in LSB, from the step of the top plates
    when that bit is cleared and every bit below it set."""
    return step / lsb(steps) - 1.0


def boundary_steps(low, boundaries):
    """All ten bit steps, the top bits taken from their code boundaries.

    low holds the single steps of the bits below the first boundary, and
    boundaries maps each higher bit to the top-plate step at its code
    boundary (the bit cleared and every bit below set, one LSB about
    zero). That bit's step is the sum below it plus the boundary step.
    """
    steps = [float(step) for step in low]
    for bit, step in enumerate(steps):
        if not step > 0:
            raise RecordError(f"the step of bit {bit} is not positive, so the bit is dead or swapped")
    for bit in range(len(steps), BITS):
        if bit not in boundaries:
            raise RecordError(f"no code boundary for bit {bit}")
        if not boundaries[bit] > 0:
            raise RecordError(f"the boundary step of bit {bit} is not positive")
        steps.append(sum(steps) + boundaries[bit])
    return _checked(steps)


def full_scale(steps, gain):
    """Differential input span in volts from the top-plate steps and the input gain."""
    if not gain > 0:
        raise RecordError(f"input gain {gain} is not positive")
    return lsb(steps) * 2 ** BITS / gain


def transfer(nulls, steps):
    """Input transfer at the null: offset, gain and curvature.

    Each null is an input in volts, the array code set for it and the
    residue at the top plates. The held sample is the residue plus what
    the code took off, and it is fitted by offset + gain (v + t2 v^2 +
    t3 v^3). Returns offset in volts, gain, (t2, t3) and the largest fit
    residual in volts.
    """
    steps = _checked(steps)
    mid = 2 ** (BITS - 1)
    inputs, held = [], []
    for vin, code, residue in nulls:
        if not 0 <= code < 2 ** BITS:
            raise RecordError(f"null code {code} is outside the array")
        taken = sum((((code >> bit) & 1) - ((mid >> bit) & 1)) * step for bit, step in enumerate(steps))
        # A converter whose gain is off leaves tens of LSB, which the fit
        # still reads. Over an eighth of the range, the record is wrong.
        if abs(residue) > LOST_NULL * lsb(steps):
            raise RecordError(f"the residue at {vin} V is {residue * 1e3:.2f} mV, so code {code} is not its null")
        inputs.append(vin)
        held.append(residue + taken)
    inputs, held = numpy.array(inputs, dtype=float), numpy.array(held)
    if len(inputs) < 5 or len(set(inputs.tolist())) < 5:
        raise RecordError(f"{len(set(inputs.tolist()))} distinct null inputs, too few for a cubic fit")
    basis = numpy.column_stack([numpy.ones_like(inputs), inputs, inputs ** 2, inputs ** 3])
    offset, gain, second, third = numpy.linalg.lstsq(basis, held, rcond=None)[0]
    if not gain > 0:
        raise RecordError(f"input gain {gain} at the null is not positive")
    residual = float(numpy.max(numpy.abs(held - basis @ [offset, gain, second, third])))
    return float(offset), float(gain), (float(second / gain), float(third / gain)), residual
