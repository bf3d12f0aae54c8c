#----------------------------------------------------------------------
# weights.py  Bridge boundary errors from the bit steps
#----------------------------------------------------------------------

from measure.records import RecordError

BITS = 10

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


def full_scale(steps, gain):
    """Differential input span in volts from the top-plate steps and the input gain."""
    if not gain > 0:
        raise RecordError(f"input gain {gain} is not positive")
    return lsb(steps) * 2 ** BITS / gain
