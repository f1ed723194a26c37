import math
import re

from .blocks import cases
from .edges import MeasureError

BANDS = 32
PUMP_CASES = ("idle", "up", "down")
# A pump whose bias never started still leaks a little, so each current must stand this
# many times clear of the current that flows with neither input asserted.
CLEAR = 10


def _positive(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or not value > 0:
        raise MeasureError(f"{where} is {value!r}, not a positive number")
    return float(value)


def _finite(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasureError(f"{where} is {value!r}, not a number")
    return float(value)


# BAND TABLE

def band_rows(sweeps, points):
    """band_hz[code][k] from one sweep over every code at each VCTRL point k.

    Frequency must fall as the code rises at every point.
    """
    if not isinstance(sweeps, (list, tuple)) or not isinstance(points, (list, tuple)):
        raise MeasureError("the sweeps and their VCTRL points must be lists")
    if not points or len(sweeps) != len(points):
        raise MeasureError(f"{len(sweeps)} sweeps for {len(points)} VCTRL points")
    points = [_positive(vctrl, f"VCTRL point {index}") for index, vctrl in enumerate(points)]
    if any(later <= earlier for earlier, later in zip(points, points[1:])):
        raise MeasureError("the VCTRL points must rise: " + ", ".join(f"{vctrl:.4f}" for vctrl in points))

    table = []
    for vctrl, sweep in zip(points, sweeps):
        if isinstance(sweep, str) or not hasattr(sweep, "__len__") or len(sweep) != BANDS:
            raise MeasureError(f"the sweep at {vctrl:.4f} V must hold {BANDS} bands")
        table.append([_positive(value, f"band {code} at {vctrl:.4f} V") for code, value in enumerate(sweep)])

    rising = []
    for vctrl, sweep in zip(points, table):
        for code in range(1, BANDS):
            if not sweep[code] < sweep[code - 1]:
                rising.append(f"{code - 1} to {code} at {vctrl:.4f} V "
                              f"({sweep[code - 1] / 1e9:.4f} to {sweep[code] / 1e9:.4f} GHz)")
    if rising:
        raise MeasureError("frequency does not fall as the code rises from band " + "; ".join(rising))
    return [[sweep[code] for sweep in table] for code in range(BANDS)]


# ACQUISITION PUMP

def acquisition_readings(text):
    """Current into VCTRL (A) in each case of the pump's operating-point run, from lines 'CASE name'
    each followed by the printed i(vvctrl)."""
    found = {}
    for name, body in cases(text, PUMP_CASES).items():
        values = re.findall(r"^i\(vvctrl\) = (\S+)$", body, re.M)
        if len(values) != 1:
            raise MeasureError(f"case {name} printed i(vvctrl) {len(values)} times, not once")
        try:
            found[name] = _finite(float(values[0]), f"i(vvctrl) of case {name}")
        except ValueError:
            raise MeasureError(f"case {name} printed i(vvctrl) as {values[0]!r}") from None
    return found


def acquisition_currents(idle, up, down):
    """UP's and DN's currents (A), each positive the way it should move VCTRL.

    The arguments are the currents into VCTRL with neither input, UP alone and DN alone asserted.
    UP must drive current into VCTRL and DN must draw it out.
    """
    idle = _finite(idle, "the current with neither asserted")
    up = _finite(up, "the current with UP asserted")
    pull = -_finite(down, "the current with DN asserted")
    wrong = []
    if not up > 0:
        wrong.append(f"UP alone drives {up * 1e6:+.3f} uA into VCTRL")
    if not pull > 0:
        wrong.append(f"DN alone drives {-pull * 1e6:+.3f} uA into VCTRL")
    if wrong:
        raise MeasureError(", ".join(wrong) + ", the wrong way")
    for name, current in (("UP", up), ("DN", pull)):
        if current < CLEAR * abs(idle):
            raise MeasureError(f"{name} alone moves {current * 1e9:.2f} nA, less than {CLEAR} times the "
                               f"{idle * 1e9:+.2f} nA with neither asserted, so the pump is off")
    return up, pull
