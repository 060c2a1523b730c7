"""Parameters of the real-number model, fitted from the block runs."""

import math
import re
from pathlib import Path

import numpy

from .blocks import CODES, IDLE_POINTS, KNEE_FRACTION, POINTS
from .measure import MeasureError

REFERENCE_VDD = 1.8
REFERENCE_TEMP = 27.0

# Fitted quantities and their units; all but the droop current are positive and fitted in the logarithm
LOG_QUANTITIES = {
    "t_sae0": "ns", "t_step": "ns", "t_rwl": "ns", "t_lat": "ns", "t_open": "ns", "t_dout": "ns", "t_half": "ns",
    "i_read": "uA", "c_blb": "fF", "tau_tail": "ns", "t_capture": "ns",
    "i_col0": "nA", "i_col1": "nA", "i_periph": "nA",
}
# The droop current and the change of the idle current from code 0 to code 7 can take either sign
LINEAR_QUANTITIES = {"i_droop": "nA", "i_code7": "nA"}
# Idle currents are fitted at IDLE_POINTS with no cross term, the positive ones exponential in temperature
IDLE_QUANTITIES = ("i_col0", "i_col1", "i_periph", "i_code7")
LOG_TERMS = ("ln0", "inv_v", "temp", "inv_v_temp")
LINEAR_TERMS = ("at0", "inv_v", "temp", "inv_v_temp")
BLOCK_RUN = {
    "t_sae0": "sense timing", "t_step": "sense timing", "t_lat": "sense timing", "t_open": "sense timing",
    "t_rwl": "column pair", "t_dout": "column pair", "t_half": "column pair", "i_read": "column pair",
    "c_blb": "column pair", "tau_tail": "column pair", "t_capture": "column pair", "i_droop": "column pair",
    "i_col0": "idle currents", "i_col1": "idle currents", "i_periph": "idle currents", "i_code7": "idle currents",
}


def parameter_names():
    names = [f"{quantity}_{term}" for quantity in LOG_QUANTITIES for term in LOG_TERMS]
    return names + [f"{quantity}_{term}" for quantity in LINEAR_QUANTITIES for term in LINEAR_TERMS]


def offsets(vdd, temp):
    """The fit's variables: inverse supply, in which the logarithm of a gate delay is nearly linear, and
    temperature, both from the search condition."""
    return 1.0 / vdd - 1.0 / REFERENCE_VDD, temp - REFERENCE_TEMP


def design_matrix(points):
    rows = []
    for vdd, temp in points:
        supply, heat = offsets(vdd, temp)
        rows.append([1.0, supply, heat, supply * heat])
    return numpy.array(rows)


def bilinear(points, values, log, terms=4):
    """Least-squares coefficients of value (or its logarithm) = c0 + c1 u + c2 dT + c3 u dT, with u = 1/V - 1/1.8 V
    and dT = T - 27 C, and the residual at each point (relative for a logarithmic fit, absolute otherwise). With
    terms=3 the cross term c3 is 0."""
    values = numpy.asarray(values, dtype=float)
    if len(values) != len(points) or len(points) < terms:
        raise MeasureError(f"a fit of {terms} terms needs {terms} or more points, one value each, not {len(values)}")
    if not numpy.all(numpy.isfinite(values)):
        raise MeasureError("a value to fit is not a finite number")
    if log:
        if numpy.any(values <= 0):
            raise MeasureError("a value fitted in its logarithm must be positive")
        target = numpy.log(values)
    else:
        target = values
    matrix = design_matrix(points)[:, :terms]
    coefficients, *_ = numpy.linalg.lstsq(matrix, target, rcond=None)
    fitted = matrix @ coefficients
    residual = numpy.exp(fitted) / values - 1 if log else fitted - values
    coefficients = [*coefficients, *[0.0] * (4 - terms)]
    return [float(value) for value in coefficients], [float(value) for value in residual]


def evaluate(coefficients, vdd, temp, log):
    supply, heat = offsets(vdd, temp)
    value = coefficients[0] + coefficients[1] * supply + coefficients[2] * heat + coefficients[3] * supply * heat
    return math.exp(value) if log else value


def blb_fall(crossings, vdd):
    """Linear fall and RC tail of the BLB of a column reading 1, from its crossing times after RWL at 50%.

    The fall is a least-squares line through the crossings above the knee; the tail starts where that line meets
    the knee and falls to the lowest crossing with one time constant. Returns (start of the fall in s, slope in
    V/s, tail time constant in s, largest residual of the line in s).
    """
    upper = sorted(fraction for fraction in crossings if fraction >= KNEE_FRACTION)
    lower = [fraction for fraction in crossings if fraction < KNEE_FRACTION]
    if len(upper) < 2 or len(lower) != 1:
        raise MeasureError("the BLB fall needs two crossings at or above the knee and one below it")
    times = numpy.array([crossings[fraction] for fraction in upper])
    levels = numpy.array(upper) * vdd
    slope, intercept = numpy.polyfit(times, levels, 1)
    if slope >= 0:
        raise MeasureError("BLB of the column reading 1 does not fall")
    start = (vdd - intercept) / slope
    line_residual = float(numpy.max(numpy.abs((levels - intercept) / slope - times)))
    knee_time = (KNEE_FRACTION * vdd - intercept) / slope
    last = lower[0]
    if crossings[last] <= knee_time:
        raise MeasureError("BLB crossed its lowest level before the knee of its linear fall")
    tau = (crossings[last] - knee_time) / math.log(KNEE_FRACTION / last)
    return float(start), float(-slope), float(tau), line_residual


def code_line(delays):
    """Delay at code 0 and step from codes 0 and 7, and the largest departure of any code from that line."""
    if 0 not in delays or 7 not in delays:
        raise MeasureError("the trim line needs codes 0 and 7")
    first, step = delays[0], (delays[7] - delays[0]) / 7
    if step <= 0:
        raise MeasureError("the sense-enable delay does not grow with the code")
    departure = max(abs(delay - (first + code * step)) for code, delay in delays.items())
    return first, step, departure


def steps(delays):
    """Smallest and largest step between neighbouring codes."""
    if sorted(delays) != list(CODES):
        raise MeasureError("the steps need every code from 0 to 7")
    differences = [delays[code + 1] - delays[code] for code in range(7)]
    return min(differences), max(differences)


def point_values(timing, columns, idle):
    """{quantity: [value at each of POINTS]} in the model's units, from the three block runs."""
    values = {quantity: [] for quantity in [*LOG_QUANTITIES, *LINEAR_QUANTITIES]}
    for index, (vdd, _) in enumerate(POINTS):
        first, step, _ = code_line(timing[index].sae)
        column = columns[index]
        start, slope, tau, _ = blb_fall(column.crossings, vdd)
        c_blb = column.c_blb
        i_read = slope * c_blb
        half = start + 0.5 * vdd / slope
        (early, early_level), (late, late_level) = column.droop
        droop_rate = (early_level - late_level) / (late - early)
        for quantity, value in (
            ("t_sae0", first * 1e9), ("t_step", step * 1e9), ("t_rwl", column.rwl * 1e9),
            ("t_lat", timing[index].lat * 1e9), ("t_open", timing[index].open * 1e9),
            ("t_dout", column.dout * 1e9), ("t_half", half * 1e9),
            ("i_read", i_read * 1e6), ("c_blb", c_blb * 1e15), ("tau_tail", tau * 1e9),
            ("t_capture", column.capture * 1e9), ("i_droop", droop_rate * c_blb * 1e9),
        ):
            values[quantity].append(value)
    # The sense timing's supply also carries current that its inputs bring from the control's, so it is taken
    # with the control and decoder; the copy at code 7 gives the change with the code.
    for point in IDLE_POINTS:
        currents = idle[POINTS.index(point)]
        values["i_col0"].append(currents["vcol0"] * 1e9)
        values["i_col1"].append(currents["vcol1"] * 1e9)
        values["i_periph"].append((currents["vperiph"] + currents["vtim0"]) * 1e9)
        values["i_code7"].append((currents["vtim7"] - currents["vtim0"]) * 1e9)
    return values


def fit_parameters(values):
    """({parameter name: value}, {quantity: residuals at POINTS}) from point_values."""
    parameters, residuals = {}, {}
    for quantities, terms, log in ((LOG_QUANTITIES, LOG_TERMS, True), (LINEAR_QUANTITIES, LINEAR_TERMS, False)):
        for quantity in quantities:
            if quantity in IDLE_QUANTITIES:
                coefficients, residual = bilinear(IDLE_POINTS, values[quantity], log, terms=3)
            else:
                coefficients, residual = bilinear(POINTS, values[quantity], log)
            parameters.update({f"{quantity}_{term}": value for term, value in zip(terms, coefficients)})
            residuals[quantity] = residual
    return parameters, residuals


def write_parameters(path, parameters, title):
    names = parameter_names()
    missing = sorted(set(names) - set(parameters))
    if missing:
        raise MeasureError(f"no value for parameter {missing[0]}")
    lines = [f"# {line}" for line in title]
    for quantity in [*LOG_QUANTITIES, *LINEAR_QUANTITIES]:
        unit = LOG_QUANTITIES.get(quantity) or LINEAR_QUANTITIES[quantity]
        form = "ln" if quantity in LOG_QUANTITIES else "value"
        shape = "linear in 1/V and T at 27 C and 105 C" if quantity in IDLE_QUANTITIES else "bilinear in 1/V and T"
        lines.append(f"# {quantity} ({unit}), {form} {shape}, {BLOCK_RUN[quantity]} block run")
        for name in names:
            if name.startswith(quantity + "_") and name[len(quantity) + 1:] in (*LOG_TERMS, *LINEAR_TERMS):
                lines.append(f"{name} {parameters[name]:.9g}")
    Path(path).write_text("\n".join(lines) + "\n")


LINE = re.compile(r"^\s*(\S+)\s+(\S+)\s*$")


def read_parameters(path):
    """{name: value} of a parameter file; every name of the model exactly once, nothing else."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"no parameter file {path}")
    parameters = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0]
        if not text.strip():
            continue
        match = LINE.match(text)
        if not match:
            raise MeasureError(f"{path}, line {number}: not a name and a value")
        name, word = match[1], match[2]
        if name not in parameter_names():
            raise MeasureError(f"{path}, line {number}: unknown parameter {name}")
        try:
            value = float(word)
        except ValueError:
            raise MeasureError(f"{path}, line {number}: {word} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}, line {number}: {word} is not a finite number")
        if name in parameters:
            raise MeasureError(f"{path}, line {number}: {name} is given twice")
        parameters[name] = value
    missing = [name for name in parameter_names() if name not in parameters]
    if missing:
        raise MeasureError(f"{path}: no value for {missing[0]}")
    return parameters
