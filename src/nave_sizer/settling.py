# ======================================================================
#  settling.py  slew plus linear settling of one amplifier
# ======================================================================

import math

from .exceptions import InfeasibleError, InputError

# All figures are per side of the differential amplifier: the step and the error in volts at
# one output, the load in farads at one output and the slewing current into that output.


def _positive(name, value):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise InputError(f"settling: {name} {value!r} is not a positive number")


def time_constant(load_f, beta, gm_s):
    """tau = C_L,eff / (beta gm)."""
    return load_f / (beta * gm_s)


def linear_range(slew_a, beta, gm_s):
    """Output error at which the input pair leaves slewing, I / (beta gm)."""
    return slew_a / (beta * gm_s)


def settle(step_v, error, load_f, beta, gm_s, slew_a, start_v=None):
    """Slewing and linear times that bring the output within error x step of its final value.

    The output starts start_v away from its final value, which is more than the step when
    the phase begins with a kick through the feedback capacitor; the error is still taken
    against the step, the output's own movement in the phase.
    """
    start_v = step_v if start_v is None else start_v
    for name, value in (("step", step_v), ("error", error), ("load", load_f), ("feedback factor", beta),
                        ("gm", gm_s), ("slewing current", slew_a), ("start", start_v)):
        _positive(name, value)
    if error >= 1 or beta > 1:
        raise InputError(f"settling: error {error:g} and feedback factor {beta:g} must be below 1")
    tau = time_constant(load_f, beta, gm_s)
    rate = slew_a / load_f
    edge = linear_range(slew_a, beta, gm_s)
    begin = min(start_v, edge)
    slewing = (start_v - edge) / rate if start_v > edge else 0.0
    linear = tau * math.log(begin / (error * step_v)) if begin > error * step_v else 0.0
    return {"tau_s": tau, "slew_rate_v_s": rate, "linear_range_v": edge, "slewing_s": slewing,
            "linear_s": linear, "total_s": slewing + linear}


def error_after(time_s, step_v, load_f, beta, gm_s, slew_a, start_v=None):
    """Error left at time_s, as a fraction of the step."""
    _positive("time", time_s)
    start_v = step_v if start_v is None else start_v
    found = settle(step_v, 0.5, load_f, beta, gm_s, slew_a, start_v)
    if time_s <= found["slewing_s"]:
        return (start_v - found["slew_rate_v_s"] * time_s) / step_v
    begin = min(start_v, found["linear_range_v"])
    return begin / step_v * math.exp(-(time_s - found["slewing_s"]) / found["tau_s"])


def gm_needed(time_s, step_v, error, load_f, beta, gm_id, start_v=None):
    """Least gm that settles within time_s when the slewing current is gm / gm_id.

    The linear range 1 / (beta gm_id) does not depend on gm, and both the slewing and the
    linear time fall as 1 / gm, so the least gm follows in closed form.
    """
    start_v = step_v if start_v is None else start_v
    for name, value in (("time", time_s), ("step", step_v), ("error", error), ("load", load_f),
                        ("feedback factor", beta), ("gm/ID", gm_id), ("start", start_v)):
        _positive(name, value)
    edge = 1 / (beta * gm_id)
    if start_v <= edge:
        charge = load_f * math.log(start_v / (error * step_v)) / beta
    else:
        charge = load_f * ((start_v - edge) * gm_id + math.log(edge / (error * step_v)) / beta)
    return charge / time_s


def check_slot(time_s, where):
    if time_s <= 0:
        raise InfeasibleError(f"{where}: no time is left in the slot for the amplifier to settle")
    return time_s
