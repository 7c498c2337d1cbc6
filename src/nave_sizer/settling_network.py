# ======================================================================
#  settling_network.py  one amplifier phase as a nodal transient
# ======================================================================

import bisect
import math

import numpy as np
from scipy.integrate import solve_ivp
from scipy.interpolate import CubicHermiteSpline, PchipInterpolator

from .exceptions import InputError

# Every voltage is a deviation of one side from its operating point. The capacitors that
# dump each sit in series with the on-resistance of the switches on both their plates, and
# the feedback capacitor meets the output through its own switch. The input pair delivers
# I_pair law(gm v / I_pair), from the pair's own table, up to the slewing current; a
# two-stage amplifier's output device can sink any current but source no more than its
# standing current, and its Miller capacitor meets the output through the nulling resistor.

RELATIVE  = 1e-8
ABSOLUTE  = 1e-10
GRID      = 2000
SEARCH    = 60


_ERRORS = {}


def _positive(name, value):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise InputError(f"settling network: {name} {value!r} is not a positive number")


class Network:
    """The phase of one amplifier side: copies dump a step into the summing node."""

    def __init__(self, copies_f, series_ohm, feedback_f, feedback_ohm, input_f, output_f, amplifier, step_v):
        if not copies_f:
            raise InputError("settling network: no capacitor dumps in the phase")
        for index, value in enumerate(copies_f):
            _positive(f"copy {index}", value)
        for name, value in (("series resistance", series_ohm), ("feedback capacitor", feedback_f),
                            ("feedback switch", feedback_ohm), ("input node", input_f),
                            ("output node", output_f), ("step", step_v)):
            _positive(name, value)
        self.copies = np.asarray(copies_f, dtype=float)
        self.capacitances = self.copies.tolist()
        self.count = len(self.capacitances)
        self.series = float(series_ohm)
        self.feedback = float(feedback_f)
        self.feedback_ohm = float(feedback_ohm)
        self.input = float(input_f)
        self.output = float(output_f)
        self.step = float(step_v)
        self.two_stage = amplifier["topology"] == "two_stage"
        for name in ("gm_s", "slewing_a", "gain"):
            _positive(f"amplifier {name}", amplifier[name])
        self.gm = amplifier["gm_s"]
        self.current = amplifier["slewing_a"]
        self.gain = amplifier["gain"]
        _positive("amplifier pair_a", amplifier.get("pair_a"))
        self.pair = amplifier["pair_a"]
        # A monotone cubic keeps the law's slope continuous, which the stiff solver needs to
        # take long steps; straight segments cost it about ten times the steps. Its slope at
        # zero is set to one, the small-signal gm, where the monotone end rule would give a few
        # per cent more.
        drive, share = _law(amplifier.get("pair_law"))
        curve = law_curve(drive, share)
        self.knots = [float(value) for value in drive]
        self.pieces = [tuple(float(value) for value in column) for column in curve.c.T]
        self.top = float(share[-1])
        if self.two_stage:
            for name in ("first_gain", "driver_gm_s", "driver_a", "miller_f", "nulling_ohm", "inner_f"):
                _positive(f"amplifier {name}", amplifier[name])
            self.first_conductance = self.gm / amplifier["first_gain"]
            self.driver_gm = amplifier["driver_gm_s"]
            self.driver_current = amplifier["driver_a"]
            self.output_conductance = self.driver_gm / (self.gain / amplifier["first_gain"])
            self.miller = amplifier["miller_f"]
            self.nulling = amplifier["nulling_ohm"]
            self.inner = amplifier["inner_f"]
        else:
            self.output_conductance = self.gm / self.gain
        count = len(self.copies)
        # states: copy voltages, feedback capacitor, summing node, output, then first stage and Miller
        self.size = count + 3 + (2 if self.two_stage else 0)
        self.index = {"feedback": count, "input": count + 1, "output": count + 2, "inner": count + 3,
                      "miller": count + 4}
        self.drive = self.step * self.feedback / self.copies.sum()
        self.key = (tuple(self.capacitances), self.series, self.feedback, self.feedback_ohm, self.input,
                    self.output, self.step, repr(sorted(amplifier.items())))

    # ------------------------------------------------------------------ levels
    def beta(self):
        return self.feedback / (self.feedback + self.copies.sum() + self.input)

    def final(self):
        """Output once every current has stopped: the island's charge is kept and the summing
        node sits at -output / gain."""
        return self.drive * self.copies.sum() / (self.feedback * (1 + 1 / (self.gain * self.beta())))

    def start(self):
        state = np.zeros(self.size)
        state[:len(self.copies)] = self.drive
        return state

    # ------------------------------------------------------------------ equations
    def _rates(self, _, state):
        # Python floats in numpy's order of operations give the same bits at a fifth of the
        # time that the small arrays cost, and numpy sums fewer than eight terms in order. The
        # pair law (_share, up to the slewing current) is inlined for the same reason.
        values = state.tolist()
        count = self.count
        node = values[count + 1]
        out = values[count + 2]
        series = self.series
        arriving = [-(node + value) / series for value in values[:count]]
        through = (node - values[count] - out) / self.feedback_ohm
        rates = [current / capacitance for current, capacitance in zip(arriving, self.capacitances)]
        rates.append(through / self.feedback)
        if count < 8:
            total = -0.0
            for current in arriving:
                total += current
        else:
            total = float(np.sum(arriving))
        rates.append((total - through) / self.input)

        drive = self.gm * abs(node) / self.pair
        knots = self.knots
        if drive >= knots[-1]:
            share = self.top
        else:
            index = min(bisect.bisect_right(knots, drive) - 1, len(self.pieces) - 1)
            cubic, square, linear, constant = self.pieces[index]
            offset = drive - knots[index]
            share = ((cubic * offset + square) * offset + linear) * offset + constant
        pulled = math.copysign(min(self.pair * share, self.current), node)

        if self.two_stage:
            inner, miller = values[count + 3], values[count + 4]
            compensating = (inner - miller - out) / self.nulling
            driven = min(-self.driver_gm * inner, self.driver_current)
            rates.append((through + compensating + driven - self.output_conductance * out) / self.output)
            rates.append((pulled - self.first_conductance * inner - compensating) / self.inner)
            rates.append(compensating / self.miller)
        else:
            rates.append((through - pulled - self.output_conductance * out) / self.output)
        return np.array(rates)

    def _piece(self, drive):
        index = min(bisect.bisect_right(self.knots, drive) - 1, len(self.pieces) - 1)
        return self.pieces[index], drive - self.knots[index]

    def _share(self, drive):
        if drive >= self.knots[-1]:
            return self.top
        (cubic, square, linear, constant), offset = self._piece(drive)
        return ((cubic * offset + square) * offset + linear) * offset + constant

    def _slope(self, node):
        drive = self.gm * abs(node) / self.pair
        if drive >= self.knots[-1] or self.pair * self._share(drive) >= self.current:
            return 0.0
        (cubic, square, linear, _), offset = self._piece(drive)
        return self.gm * ((3 * cubic * offset + 2 * square) * offset + linear)

    def _jacobian(self, _, state):
        count = len(self.copies)
        at = self.index
        jacobian = np.zeros((self.size, self.size))
        for k in range(count):
            jacobian[k, k] = -1 / (self.series * self.copies[k])
            jacobian[k, at["input"]] = -1 / (self.series * self.copies[k])
        row = at["feedback"]
        jacobian[row, at["input"]] = 1 / (self.feedback_ohm * self.feedback)
        jacobian[row, row] = -1 / (self.feedback_ohm * self.feedback)
        jacobian[row, at["output"]] = -1 / (self.feedback_ohm * self.feedback)
        row = at["input"]
        jacobian[row, :count] = -1 / (self.series * self.input)
        jacobian[row, row] = (-count / self.series - 1 / self.feedback_ohm) / self.input
        jacobian[row, at["feedback"]] = 1 / (self.feedback_ohm * self.input)
        jacobian[row, at["output"]] = 1 / (self.feedback_ohm * self.input)
        slope = self._slope(state[at["input"]])
        row = at["output"]
        jacobian[row, at["input"]] = 1 / (self.feedback_ohm * self.output)
        jacobian[row, at["feedback"]] = -1 / (self.feedback_ohm * self.output)
        jacobian[row, row] = (-1 / self.feedback_ohm - self.output_conductance) / self.output
        if self.two_stage:
            inner = at["inner"]
            miller = at["miller"]
            jacobian[inner, at["input"]] = slope / self.inner
            jacobian[inner, inner] = (-self.first_conductance - 1 / self.nulling) / self.inner
            jacobian[inner, miller] = 1 / (self.nulling * self.inner)
            jacobian[inner, row] = 1 / (self.nulling * self.inner)
            jacobian[miller, inner] = 1 / (self.nulling * self.miller)
            jacobian[miller, miller] = -1 / (self.nulling * self.miller)
            jacobian[miller, row] = -1 / (self.nulling * self.miller)
            jacobian[row, inner] += 1 / (self.nulling * self.output)
            jacobian[row, miller] -= 1 / (self.nulling * self.output)
            jacobian[row, row] -= 1 / (self.nulling * self.output)
            if -self.driver_gm * state[inner] < self.driver_current:
                jacobian[row, inner] -= self.driver_gm / self.output
        else:
            jacobian[row, at["input"]] -= slope / self.output
        return jacobian

    # ------------------------------------------------------------------ transient
    def solve(self, end_s, dense=False):
        _positive("time", end_s)
        found = solve_ivp(self._rates, (0.0, end_s), self.start(), method="LSODA", jac=self._jacobian,
                          rtol=RELATIVE, atol=ABSOLUTE * self.step, dense_output=dense)
        if not found.success:
            raise InputError(f"settling network: the transient did not finish ({found.message})")
        return found

    def error_after(self, time_s):
        """|output - final| / step at time_s.

        The sizing asks again for networks that it has solved, so each answer is kept by the
        network's arguments and the time."""
        key = (self.key, float(time_s))
        if key not in _ERRORS:
            found = self.solve(time_s)
            _ERRORS[key] = abs(found.y[self.index["output"], -1] - self.final()) / self.step
        return _ERRORS[key]

    def time_to(self, error, end_s):
        """Last instant up to end_s at which the error is still above error; end_s if it never
        falls below it."""
        return self.settling(error, end_s)[0]

    def settling(self, error, end_s):
        """time_to(error, end_s) and error_after(end_s) from one transient. The error is read on
        GRID + 1 instants of the dense output; a dense transient takes the same steps as a sparse
        one, so the error at end_s is error_after's to the bit."""
        found = self.solve(end_s, dense=True)
        output, final = self.index["output"], self.final()
        times = np.linspace(0.0, end_s, GRID + 1)
        errors = np.abs(found.sol(times)[output] - final) / self.step
        return self._crossing(times, errors, error, end_s), abs(found.y[output, -1] - final) / self.step

    @staticmethod
    def _crossing(times, found, error, end_s):
        above = np.nonzero(found > error)[0]
        if above.size == 0:
            return 0.0
        last = above[-1]
        if last == len(times) - 1:
            return end_s
        fraction = (found[last] - error) / (found[last] - found[last + 1])
        return float(times[last] + fraction * (times[last + 1] - times[last]))


def law_curve(drive, share):
    """Monotone cubic through a pair law with a slope of one at zero."""
    slopes = PchipInterpolator(drive, share).derivative()(drive)
    slopes[0] = 1.0
    return CubicHermiteSpline(drive, share, slopes)


def _law(law):
    """Drive and share arrays of a pair law, rising from (0, 0) to a share near one."""
    try:
        drive, share = (np.asarray(values, dtype=float) for values in law)
    except (TypeError, ValueError):
        raise InputError(f"settling network: pair law {law!r} is not two lists of numbers") from None
    if drive.ndim != 1 or drive.shape != share.shape or drive.size < 3:
        raise InputError("settling network: the pair law needs two equal lists of three or more points")
    if not (np.all(np.isfinite(drive)) and np.all(np.isfinite(share))):
        raise InputError("settling network: the pair law holds a value that is not finite")
    if drive[0] != 0 or share[0] != 0 or np.any(np.diff(drive) <= 0) or np.any(np.diff(share) < 0):
        raise InputError("settling network: the pair law must rise from zero")
    if not 0.9 <= share[-1] <= 1 + 1e-6:
        raise InputError(f"settling network: the pair law ends at {share[-1]:g} of the standing current")
    return drive, share


def rebuilt(phase, drop=0.0, step_v=None):
    """The network of a stored phase, with the input pair's gm and the gains it sets lowered by
    drop, and with another step if one is given."""
    amplifier = dict(phase["amplifier"])
    for name in ("gm_s", "gain", "first_gain"):
        if amplifier.get(name) is not None:
            amplifier[name] = amplifier[name] * (1 - drop)
    return Network(**dict(phase, amplifier=amplifier, step_v=phase["step_v"] if step_v is None else step_v))


# ---------------------------------------------------------------------- current search
def least_current(build, time_s, error, start_a):
    """Least input-pair current whose network settles to error within time_s.

    build(current_a) returns the networks of every sized corner for that current. The error
    falls as the current grows, so the search brackets it by doubling and then bisects in the
    logarithm of the current.
    """
    _positive("start current", start_a)

    def worst(current_a):
        return max(network.error_after(time_s) for network in build(current_a))

    low, high = start_a, start_a
    if worst(start_a) > error:
        for _ in range(SEARCH):
            low, high = high, 2 * high
            if worst(high) <= error:
                break
        else:
            raise InputError("settling network: no current up to 2^60 times the start settles the phase")
    else:
        for _ in range(SEARCH):
            high, low = low, low / 2
            if worst(low) > error:
                break
        else:
            raise InputError("settling network: the phase settles at every current tried")
    for _ in range(SEARCH):
        if high / low - 1 < 1e-3:
            return high
        middle = math.sqrt(low * high)
        if worst(middle) > error:
            low = middle
        else:
            high = middle
    return high
