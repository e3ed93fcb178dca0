# ======================================================================
# decks.py   ngspice decks of arc families and leakage states
# ======================================================================

import dataclasses
import pathlib
import re

from chelvo.characterise import corners

# Timing of one grid point, in seconds
START       = 0.1e-9        # rising edge of the pin
SETTLE_BASE = 2.0e-9        # quiet time after a ramp, plus
SETTLE_RAMP = 3.0           #   this many ramp lengths, plus
SETTLE_LOAD = 0.15e-9       #   this much a femtofarad of load
STEP        = 1e-12
MAX_STEP    = 20e-12
RAMP_SHARE  = 0.6           # 20 % to 80 % of a straight ramp

SUPPLY_LEVELS = {"VGND": 0.0, "VNB": 0.0, "VPB": 1.0, "VPWR": 1.0}
SUPPLY_SOURCES = ("vvpwr", "vvpb")      # the sources whose energy is counted


class DeckError(ValueError):
    """A netlist or cell that no deck can be written for."""


@dataclasses.dataclass(frozen=True)
class Point:
    slew_index: int
    load_index: int
    slew: float             # s, 20 % to 80 %
    load: float             # F
    ramp: float             # s, 0 % to 100 %
    stop: float             # s

    @property
    def window(self):
        return (START, self.stop)

    def waveform(self, edge):
        return f"point_{self.slew_index}_{self.load_index}_{edge}.txt"


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

def subckt_ports(netlist, cell_name):
    """Port list of the cell's .subckt line, in its own order."""
    path = pathlib.Path(netlist)
    if not path.is_file():
        raise DeckError(f"{path}: no extracted netlist")
    lines = path.read_text(encoding="ascii", errors="replace").splitlines()
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == cell_name:
            ports = [field for field in fields[2:] if "=" not in field]
            if not ports:
                raise DeckError(f"{path}: .subckt {cell_name} has no ports")
            return ports
    raise DeckError(f"{path}: no .subckt {cell_name}")


def _node(name):
    return name.lower()


def _dut(cell, ports):
    known = set(cell.inputs) | set(cell.outputs) | set(cell.supplies)
    for port in ports:
        if port not in known:
            raise DeckError(f"{cell.name}: netlist port {port} is no pin of the cell")
    for pin in known:
        if pin not in ports:
            raise DeckError(f"{cell.name}: pin {pin} is missing from the netlist's ports")
    return f"xdut {' '.join(_node(port) for port in ports)} {cell.name}"


def _supplies(cell, vdd):
    lines = []
    for supply in cell.supplies:
        if supply not in SUPPLY_LEVELS:
            raise DeckError(f"{cell.name}: supply {supply} has no level")
        lines.append(f"v{_node(supply)} {_node(supply)} 0 {SUPPLY_LEVELS[supply] * vdd:g}")
    return lines


def _options(options):
    return f".option {corners.OPTIONS} {options}"


def _title(text):
    return "* " + re.sub(r"\s+", " ", text)


# ----------------------------------------------------------------------
# Arc family: one pin under one side state over the grid
# ----------------------------------------------------------------------

def _round(time):
    # Times are written into the deck with six digits, so the measured windows use the same
    return float(f"{time:.6g}")


def settle_time(ramp, load):
    return SETTLE_BASE + SETTLE_RAMP * ramp + SETTLE_LOAD * load * 1e15


def grid_points(slews_ns, loads_ff):
    points = []
    for slew_index, slew_ns in enumerate(slews_ns):
        for load_index, load_ff in enumerate(loads_ff):
            slew, load = slew_ns * 1e-9, load_ff * 1e-15
            ramp = _round(slew / RAMP_SHARE)
            stop = _round(START + ramp + settle_time(ramp, load))
            points.append(Point(slew_index, load_index, slew, load, ramp, stop))
    return points


def columns(pin, output):
    return [f"v({_node(pin)})", f"v({_node(output)})"] + [f"i({source})" for source in SUPPLY_SOURCES] \
        + [f"i(v{_node(pin)})"]


def arc_deck(cell, netlist, corner, options, pin, output, state, points, combined=None):
    """Deck that runs every grid point of one arc under one side state."""
    ports = subckt_ports(netlist, cell.name)
    vdd = corner.vdd
    side = dict(state.side)

    lines = [_title(f"{cell.name} {pin} to {output}, side state {state.label}, {corner.name}")]
    lines += corners.header(corner, combined)
    lines.append(f".include {pathlib.Path(netlist).resolve()}")
    lines.append(_dut(cell, ports))
    lines += _supplies(cell, vdd)
    for name in cell.inputs:
        if name == pin:
            lines.append(f"v{_node(name)} {_node(name)} 0 pulse(0 {vdd:g} {START:g} 1e-11 1e-11 1e-9 1)")
        else:
            lines.append(f"v{_node(name)} {_node(name)} 0 {side[name] * vdd:g}")
    for name in cell.outputs:
        lines.append(f"cload_{_node(name)} {_node(name)} 0 {points[0].load:g}")
    lines.append(_options(options))

    # Each edge starts from the operating point before it, so no node keeps the last edge's charge
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    saved = " ".join(columns(pin, output))
    for point in points:
        for edge, (low, high) in (("rise", (0, vdd)), ("fall", (vdd, 0))):
            pulse = f"{low:g} {high:g} {START:g} {point.ramp:.6g} {point.ramp:.6g} 1 2"
            lines += [f"alter @v{_node(pin)}[pulse] = [ {pulse} ]",
                      f"alter cload_{_node(output)} = {point.load:.6g}",
                      f"tran {STEP:g} {point.stop:.6g} 0 {MAX_STEP:g}",
                      f"wrdata {point.waveform(edge)} {saved}",
                      "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Leakage: every input state at DC
# ----------------------------------------------------------------------

def leakage_deck(cell, netlist, corner, options, states, combined=None):
    ports = subckt_ports(netlist, cell.name)
    vdd = corner.vdd

    lines = [_title(f"{cell.name} leakage of {len(states)} input states, {corner.name}")]
    lines += corners.header(corner, combined)
    lines.append(f".include {pathlib.Path(netlist).resolve()}")
    lines.append(_dut(cell, ports))
    lines += _supplies(cell, vdd)
    lines += [f"v{_node(name)} {_node(name)} 0 0" for name in cell.inputs]
    lines += [f"cload_{_node(name)} {_node(name)} 0 1f" for name in cell.outputs]
    lines.append(_options(options))

    drawn = " + ".join(f"i({source})" for source in SUPPLY_SOURCES)
    lines.append(".control")
    for index, (levels, _) in enumerate(states):
        lines += [f"alter v{_node(name)} dc = {level * vdd:g}" for name, level in levels.items()]
        lines += ["op", f"let leak{index} = -({drawn}) * {vdd:g}", f"print leak{index}", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"
