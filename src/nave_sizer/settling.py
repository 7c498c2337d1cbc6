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
    """Time that brings the output within error x step of its final value, with its slewing part.

    The input pair gives I tanh(gm v / I) for an input v, so with u = e / V_lin for an output
    error e, C de/dt = -I tanh(u) and the time from u_0 to u_1 is tau ln(sinh u_0 / sinh u_1).
    For a start well beyond V_lin this is the slewing time (V_start - V_lin) / SR plus the
    linear time tau ln(V_lin / (error V_step)) plus (1 - ln 2) tau in the knee between them.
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
    total = tau * _sinh_ratio(start_v / edge, error * step_v / edge)
    slewing = (start_v - edge) / rate if start_v > edge else 0.0
    return {"tau_s": tau, "slew_rate_v_s": rate, "linear_range_v": edge, "slewing_s": slewing,
            "linear_s": total - slewing, "total_s": total}


def _sinh_ratio(start, end):
    """ln(sinh start / sinh end), kept finite for a start of many linear ranges."""
    if end >= start:
        return 0.0
    return start - end + math.log(math.expm1(-2 * start) / math.expm1(-2 * end))


def error_after(time_s, step_v, load_f, beta, gm_s, slew_a, start_v=None):
    """Error left at time_s, as a fraction of the step: V_lin asinh(sinh(u_0) exp(-t / tau))."""
    _positive("time", time_s)
    start_v = step_v if start_v is None else start_v
    found = settle(step_v, 0.5, load_f, beta, gm_s, slew_a, start_v)
    edge = found["linear_range_v"]
    start = start_v / edge
    # sinh(u_0) exp(-t / tau) in logarithms, since u_0 can be large
    logarithm = start + math.log((1 - math.exp(-2 * start)) / 2) - time_s / found["tau_s"]
    if logarithm > 30:
        left = logarithm + math.log(2)
    else:
        left = math.asinh(math.exp(logarithm))
    return edge * left / step_v


def gm_needed(time_s, step_v, error, load_f, beta, gm_id, start_v=None):
    """Least gm that settles within time_s when the slewing current is gm / gm_id.

    The linear range 1 / (beta gm_id) does not depend on gm and the time is tau times a
    number, so the least gm follows in closed form.
    """
    start_v = step_v if start_v is None else start_v
    for name, value in (("time", time_s), ("step", step_v), ("error", error), ("load", load_f),
                        ("feedback factor", beta), ("gm/ID", gm_id), ("start", start_v)):
        _positive(name, value)
    edge = 1 / (beta * gm_id)
    return load_f / beta * _sinh_ratio(start_v / edge, error * step_v / edge) / time_s


def check_slot(time_s, where):
    if time_s <= 0:
        raise InfeasibleError(f"{where}: no time is left in the slot for the amplifier to settle")
    return time_s
