# ======================================================================
# tables.py   Runs of one cell at one corner, and its tables
# ======================================================================

import dataclasses
import pathlib

from chelvo.characterise import arcs as arc_list
from chelvo.characterise import corners, decks, measure, run


# Share of the supply within which the output must have settled at each window's end
SETTLED = 0.002


@dataclasses.dataclass
class Job:
    label: str
    work: object
    owner: object = None
    fallbacks: int = 0

    def __call__(self):
        return self.work()


@dataclasses.dataclass
class CellTables:
    cell: object
    corner: object
    slews: list             # ns
    loads: list             # fF
    timing: dict            # (pin, output) -> {"sense", "cell_rise", "cell_fall", "rise_transition", "fall_transition"}, s
    power: dict             # (pin, output) -> {"rise_power", "fall_power"}, J
    capacitance: dict       # pin -> (rise F, fall F)
    leakage: list           # (when, W)


# ----------------------------------------------------------------------
# One grid point
# ----------------------------------------------------------------------

def measure_edge(data, point, vdd, pin, output, state, pin_edge):
    """Delay, slew, energy and input charge of one pin edge at one grid point."""
    names = decks.columns(pin, output)
    times = data["time"]
    pin_wave, out_wave = data[names[0]], data[names[1]]
    supplies = [data[name] for name in names[2:2 + len(decks.SUPPLY_SOURCES)]]
    pin_current = data[names[-1]]
    start, stop = point.window

    out_edge = arc_list.output_edge(state, pin_edge)
    out_final = vdd if out_edge == "rise" else 0.0
    measure.settled(times, out_wave, vdd - out_final, vdd, start, SETTLED)
    measure.settled(times, out_wave, out_final, vdd, stop, SETTLED)

    energy = measure.supply_energy(times, supplies, vdd, start, stop)
    if out_edge == "rise":
        energy -= point.load * vdd * vdd
    return {
        "out_edge": out_edge,
        "delay": measure.delay(times, pin_wave, out_wave, vdd, pin_edge, out_edge, start),
        "slew": measure.slew(times, out_wave, vdd, out_edge, start),
        "energy": energy,
        "charge": measure.input_charge(times, pin_current, start, stop, pin_edge),
    }


def family_job(cell, netlist, corner, options, arc, state, points, folder):
    def work():
        deck = decks.arc_deck(cell, netlist, corner, options, arc.pin, arc.output, state, points)
        _, job.fallbacks = run.run_deck(folder, deck)
        names = decks.columns(arc.pin, arc.output)
        results = {}
        for point in points:
            figures = {}
            for pin_edge in ("rise", "fall"):
                path = pathlib.Path(folder) / point.waveform(pin_edge)
                data = measure.read_wrdata(path, names)
                if data["time"][-1] < point.stop * (1 - 1e-6):
                    raise measure.MeasureError(f"{path} ends at {data['time'][-1]:.4g} s, "
                                               f"before {point.stop:.4g} s")
                try:
                    figures[pin_edge] = measure_edge(data, point, corner.vdd, arc.pin, arc.output,
                                                     state, pin_edge)
                except measure.MeasureError as error:
                    raise measure.MeasureError(f"{path}: {error}") from None
            results[point.slew_index, point.load_index] = figures
        return results
    job = Job(f"{cell.name} {arc.pin} to {arc.output} ({state.label}) at {corner.name}", work)
    return job


def leakage_job(cell, netlist, corner, options, states, folder):
    def work():
        deck = decks.leakage_deck(cell, netlist, corner, options, states)
        log, job.fallbacks = run.run_deck(folder, deck)
        names = [f"leak{index}" for index in range(len(states))]
        values = run.parse_prints(log, names, f"{folder}/run.sp")
        leakage = []
        for index, (_, when) in enumerate(states):
            power = values[f"leak{index}"]
            if not power > 0:
                raise run.RunError(f"{folder}: leakage {power:.4g} W with {when} is not positive")
            leakage.append((when, power))
        return leakage
    job = Job(f"{cell.name} leakage at {corner.name} ({corners.gmin(options):g})", work)
    return job


# ----------------------------------------------------------------------
# Tables of one cell
# ----------------------------------------------------------------------

def _table(results, slews, loads, pick):
    return [[pick(results[row, column]) for column in range(len(loads))] for row in range(len(slews))]


def assemble(cell, corner, slews, loads, families, leakage, middle_point):
    """Liberty tables from the results of every arc family of one cell.

    families maps (arc, state) to the results of one family job. Every entry
    of a delay, slew or energy table is the greatest over the side states.
    """
    timing, power, charges = {}, {}, {}
    for arc in arc_list.arcs(cell):
        per_edge = {"rise": {}, "fall": {}}
        for state in arc.states:
            results = families[arc, state]
            for pin_edge in ("rise", "fall"):
                out_edge = arc_list.output_edge(state, pin_edge)
                per_edge[out_edge][state.label] = {
                    figure: _table(results, slews, loads, lambda point, e=pin_edge, f=figure: point[e][f])
                    for figure in ("delay", "slew", "energy")}
            middle = results[middle_point]
            charges.setdefault(arc.pin, {"rise": [], "fall": []})
            charges[arc.pin]["rise"].append(middle["rise"]["charge"])
            charges[arc.pin]["fall"].append(middle["fall"]["charge"])

        tables = {"sense": arc.timing_sense}
        energies = {}
        for out_edge in ("rise", "fall"):
            by_state = per_edge[out_edge]
            if not by_state:
                raise arc_list.ArcError(f"{cell.name}: {arc.pin} to {arc.output} never makes it {out_edge}")
            tables[f"cell_{out_edge}"], _ = arc_list.pick_slowest(
                {label: figures["delay"] for label, figures in by_state.items()})
            tables[f"{out_edge}_transition"], _ = arc_list.pick_slowest(
                {label: figures["slew"] for label, figures in by_state.items()})
            energies[f"{out_edge}_power"], _ = arc_list.pick_slowest(
                {label: figures["energy"] for label, figures in by_state.items()})
        timing[arc.pin, arc.output] = tables
        power[arc.pin, arc.output] = energies

    capacitance = {pin: (max(edges["rise"]) / corner.vdd, max(edges["fall"]) / corner.vdd)
                   for pin, edges in charges.items()}
    return CellTables(cell, corner, slews, loads, timing, power, capacitance, leakage)
