# ======================================================================
# arcs.py   Timing arcs, side states and the slowest-state picker
# ======================================================================

import dataclasses
import itertools

from chelvo import logic


class ArcError(ValueError):
    """A cell function that gives no arc, or results that cannot be picked."""


@dataclasses.dataclass(frozen=True)
class State:
    side: tuple             # (pin, level) of every other input
    sense: str              # positive or negative: output edge on a rising pin

    @property
    def label(self):
        return "_".join(f"{pin}{level}" for pin, level in self.side) or "alone"


@dataclasses.dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    states: tuple           # every side state that sensitises the arc

    @property
    def timing_sense(self):
        senses = {state.sense for state in self.states}
        return f"{senses.pop()}_unate" if len(senses) == 1 else "non_unate"


# ----------------------------------------------------------------------
# Arcs of a cell
# ----------------------------------------------------------------------

def function_table(cell, output):
    tree = logic.parse(cell.functions[output], cell.inputs, f"{cell.name}: function {output}")
    table = {}
    for levels in itertools.product((0, 1), repeat=len(cell.inputs)):
        values = dict(zip(cell.inputs, levels))
        table[levels] = logic.evaluate(tree, values)
    return table


def arcs(cell):
    """Every input to output arc with the side states that sensitise it."""
    found = []
    for output in cell.outputs:
        if output not in cell.functions:
            raise ArcError(f"{cell.name}: output {output} has no function")
        table = function_table(cell, output)
        for position, pin in enumerate(cell.inputs):
            others = [name for name in cell.inputs if name != pin]
            states = []
            for levels in itertools.product((0, 1), repeat=len(others)):
                low = list(levels[:position]) + [0] + list(levels[position:])
                high = list(levels[:position]) + [1] + list(levels[position:])
                before, after = table[tuple(low)], table[tuple(high)]
                if before != after:
                    sense = "positive" if after > before else "negative"
                    states.append(State(tuple(zip(others, levels)), sense))
            if states:
                found.append(Arc(pin, output, tuple(states)))
    if cell.outputs and not found:
        raise ArcError(f"{cell.name}: no input sensitises any output")
    return found


def output_edge(state, pin_edge):
    """Edge of the output when the pin moves by pin_edge under this side state."""
    if state.sense == "positive":
        return pin_edge
    return "fall" if pin_edge == "rise" else "rise"


def input_states(cell):
    """Every input vector, with its Liberty when condition."""
    states = []
    for levels in itertools.product((0, 1), repeat=len(cell.inputs)):
        when = "&".join(name if level else f"!{name}" for name, level in zip(cell.inputs, levels))
        states.append((dict(zip(cell.inputs, levels)), when))
    return states


# ----------------------------------------------------------------------
# Slowest side state
# ----------------------------------------------------------------------

def pick_slowest(results):
    """Greatest value of each table entry over the side states.

    results maps a state label to a table (a list of rows); the answer is the
    table of greatest entries and, for each entry, the label that gave it.
    """
    if not results:
        raise ArcError("no side state to pick from")
    labels = list(results)
    shape = [len(row) for row in results[labels[0]]]
    if not shape or len(set(shape)) != 1 or not shape[0]:
        raise ArcError(f"side state {labels[0]} has an empty or ragged table")
    for label in labels:
        if [len(row) for row in results[label]] != shape:
            raise ArcError(f"side state {label} has a table of another shape")

    worst, chosen = [], []
    for row_index, width in enumerate(shape):
        worst_row, chosen_row = [], []
        for column in range(width):
            label = max(labels, key=lambda name: results[name][row_index][column])
            worst_row.append(results[label][row_index][column])
            chosen_row.append(label)
        worst.append(worst_row)
        chosen.append(chosen_row)
    return worst, chosen
