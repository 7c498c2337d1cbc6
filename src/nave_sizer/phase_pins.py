# ======================================================================
#  phase_pins.py  phase pins of nave_dec8 and their bench sources
# ======================================================================

import math

from . import phases
from .exceptions import InfeasibleError

EDGE_NS = 1.0

# Each switch control comes in three pins: the plain one for the NMOS switches on a summing
# plate, and a late pair for the transmission gates on a far plate, which open far_delay_ns
# after the summing plate's switches so that their charge reaches no summing capacitor.
VERSIONS = {"plain": "", "far": "_far", "far_bar": "_farb"}


# ---------------------------------------------------------------------- names
def schedule(record):
    """Phase plan of a sizing record, with the asserted input periods of every control."""
    plan = dict(record["phases"])
    plan["signals"] = phases.signals(plan["path_taps"], plan["rotation_outputs"])
    return plan


def pin(control, version):
    return control + VERSIONS[version]


def pins(plan):
    """Every phase pin, control by control, in the order of the phase plan."""
    return [pin(control, version) for control in plan["signals"] for version in VERSIONS]


# ---------------------------------------------------------------------- pulses
def period_of(times, periods):
    """Least repeat, in input periods, of a control asserted in the given input periods."""
    asserted = set(times)
    for length in range(1, periods + 1):
        if periods % length == 0 and all(((n + length) % periods in asserted) == (n in asserted)
                                         for n in range(periods)):
            return length
    return periods


def run_of(times, length):
    """First input period and count of the one run of asserted periods within a repeat."""
    asserted = sorted({n % length for n in times})
    if not asserted or len(asserted) == length:
        raise InfeasibleError(f"phase pins: a control asserted in {len(asserted)} of {length} input periods "
                              f"has no edges")
    starts = [n for n in asserted if (n - 1) % length not in asserted]
    if len(starts) != 1:
        raise InfeasibleError(f"phase pins: a control is asserted in {len(starts)} separate runs of each "
                              f"{length} input periods, and one pulse source gives one")
    return starts[0], len(asserted)


def pulse(plan, control, version, edge_ns=EDGE_NS):
    """(delay, rise, fall, width, period) in ns of the PULSE source of one phase pin.

    The high level covers each asserted run less the non-overlap at both ends, with the edges
    outside it; a far pin stays high far_delay_ns longer. The delay is taken one repeat
    early, so that the waveform is already periodic at time zero."""
    periods = 2 * plan["rotation_outputs"]
    length = period_of(plan["signals"][control], periods)
    first, count = run_of(plan["signals"][control], length)
    input_ns = plan["input_period_ns"]
    start = first * input_ns + plan["nonoverlap_ns"]
    end = (first + count) * input_ns - plan["nonoverlap_ns"]
    if version != "plain":
        end += plan["far_delay_ns"]
    return (start - edge_ns - length * input_ns, edge_ns, edge_ns, end - start, length * input_ns)


def source_text(plan, control, version, edge_ns=EDGE_NS):
    """SPICE value of one phase pin's source; the bar pin idles high."""
    delay, rise, fall, width, period = pulse(plan, control, version, edge_ns)
    low, high = ("{vdd}", "0") if version == "far_bar" else ("0", "{vdd}")
    return f"PULSE({low} {high} {delay:g}n {rise:g}n {fall:g}n {width:g}n {period:g}n)"


def sources(plan, edge_ns=EDGE_NS):
    """{pin: SPICE value} of every phase pin."""
    return {pin(control, version): source_text(plan, control, version, edge_ns)
            for control in plan["signals"] for version in VERSIONS}


# ---------------------------------------------------------------------- decoding
def active_intervals(text, stop_ns):
    """(start, end) in ns of each stretch in [0, stop_ns) where a pin is not at its idle
    level, read back from its PULSE text; a switch on that pin may conduct there."""
    inner = text[text.index("(") + 1:text.rindex(")")].split()
    if not text.startswith("PULSE(") or len(inner) != 7:
        raise ValueError(f"not a seven-term PULSE source: {text!r}")
    delay, rise, fall, width, period = (float(word.rstrip("n")) for word in inner[2:])
    found = []
    first = math.floor(-delay / period)
    for k in range(first, math.ceil((stop_ns - delay) / period) + 1):
        start = delay + k * period
        end = start + rise + width + fall
        if end > 0 and start < stop_ns:
            found.append((max(start, 0.0), min(end, stop_ns)))
    return found


def high_periods(text, plan, stop_ns):
    """Input periods whose middle falls inside a fully active stretch of a pin."""
    input_ns = plan["input_period_ns"]
    delay, rise, _, width, period = (float(word.rstrip("n")) for word in
                                     text[text.index("(") + 1:text.rindex(")")].split()[2:])
    found = []
    for n in range(int(stop_ns // input_ns)):
        middle = (n + 0.5) * input_ns
        phase = (middle - delay) % period
        if rise <= phase <= rise + width:
            found.append(n)
    return found
