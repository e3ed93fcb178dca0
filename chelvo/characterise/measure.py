# ======================================================================
# measure.py   Crossings, delays, slews and charges of waveforms
# ======================================================================

import math
import pathlib


class MeasureError(ValueError):
    """A waveform that does not give the figure asked for."""


EDGES = ("rise", "fall")


# ----------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no waveform file")
    lines = path.read_text(encoding="ascii", errors="replace").splitlines()
    if not lines:
        raise MeasureError(f"{path}: empty waveform file")

    header = lines[0].split()
    wanted = ["time"] + list(names)
    if header != wanted:
        raise MeasureError(f"{path}: columns {header}, expected {wanted}")

    columns = [[] for _ in wanted]
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(wanted):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(wanted)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value not finite in '{line.strip()}'")
        for column, value in zip(columns, values):
            column.append(value)

    times = columns[0]
    if len(times) < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError(f"{path}: time runs backwards")
    return dict(zip(wanted, columns))


# ----------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------

def crossing(times, values, level, edge, after=None):
    """First time, at or past after, that values cross level going up (rise) or down (fall)."""
    if edge not in EDGES:
        raise MeasureError(f"edge '{edge}' is neither rise nor fall")
    start = times[0] if after is None else after

    for index in range(1, len(times)):
        if times[index] < start:
            continue
        before, now = values[index - 1], values[index]
        if edge == "rise" and not (before < level <= now):
            continue
        if edge == "fall" and not (before > level >= now):
            continue
        share = (level - before) / (now - before)
        time = times[index - 1] + share * (times[index] - times[index - 1])
        if time >= start:
            return time
    raise MeasureError(f"no {edge} through {level:.4g} after {start:.4g} s")


def value_at(times, values, time):
    if not times[0] <= time <= times[-1]:
        raise MeasureError(f"time {time:.4g} s lies outside the waveform ({times[0]:.4g} to {times[-1]:.4g} s)")
    for index in range(1, len(times)):
        if times[index] >= time:
            span = times[index] - times[index - 1]
            if span == 0:
                return values[index]
            share = (time - times[index - 1]) / span
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def delay(times, source, target, vdd, source_edge, target_edge, after):
    """Delay from the 50 % crossing of source to that of target, both past after.

    The target is searched from after and not from the source's crossing,
    because a light load behind a slow ramp can switch first.
    """
    start = crossing(times, source, 0.5 * vdd, source_edge, after)
    return crossing(times, target, 0.5 * vdd, target_edge, after) - start


def slew(times, values, vdd, edge, after):
    """20 % to 80 % time of one edge."""
    low, high = 0.2 * vdd, 0.8 * vdd
    if edge == "rise":
        first = crossing(times, values, low, "rise", after)
        return crossing(times, values, high, "rise", first) - first
    first = crossing(times, values, high, "fall", after)
    return crossing(times, values, low, "fall", first) - first


def settled(times, values, level, vdd, at, share=0.01):
    """Refuse a node that is not within share of the supply from level at time at."""
    value = value_at(times, values, at)
    if abs(value - level) > share * vdd:
        raise MeasureError(f"{value:.4g} V at {at:.4g} s, not within {share:.1%} of {level:.4g} V")
    return value


# ----------------------------------------------------------------------
# Charge and energy
# ----------------------------------------------------------------------

def integral(times, values, start, stop):
    """Trapezoid integral of values from start to stop."""
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the waveform")
    total = 0.0
    previous_time, previous_value = start, value_at(times, values, start)
    for time, value in zip(times, values):
        if time <= start:
            continue
        if time >= stop:
            break
        total += 0.5 * (value + previous_value) * (time - previous_time)
        previous_time, previous_value = time, value
    total += 0.5 * (value_at(times, values, stop) + previous_value) * (stop - previous_time)
    return total


def supply_energy(times, currents, vdd, start, stop, static=None):
    """Energy drawn from the supply sources over a window, less static power over it.

    ngspice gives a source's current into its positive node, so a supply that
    delivers charge reads negative. The static current defaults to the one at
    the first time point, the operating point before any edge.
    """
    drawn = [-sum(values) for values in zip(*currents)]
    if static is None:
        static = drawn[0]
    return vdd * (integral(times, drawn, start, stop) - static * (stop - start))


def input_charge(times, current, start, stop, edge):
    """Charge that an input source gives the pin over one edge, as a positive number."""
    charge = -integral(times, current, start, stop)
    if edge == "fall":
        charge = -charge
    if charge <= 0:
        raise MeasureError(f"input charge {charge:.4g} C over a {edge} has the wrong sign")
    return charge
