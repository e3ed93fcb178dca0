# ======================================================================
# netgen.py   Readers of netgen's JSON report, log and comparison output
# ======================================================================

import dataclasses
import json
import re

from chelvo.lvs.files import LvsError, read_text

# ======================================================================
# netgen report and log
# ======================================================================

@dataclasses.dataclass(frozen=True)
class Contents:
    side: int
    circuit: str
    nets: int | None
    pins: int               # disconnected pins
    line: int


@dataclasses.dataclass
class Log:
    verdict: str
    contents: list
    lines: list


def read_json(path, top):
    """netgen's JSON report: one entry a circuit pair, the top among them."""
    text = read_text(path, "netgen JSON report")
    try:
        entries = json.loads(text)
    except json.JSONDecodeError as error:
        raise LvsError(f"{path}: not JSON ({error})") from None
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise LvsError(f"{path}: not a list of circuit pairs")
    for entry in entries:
        if "name" not in entry:
            continue
        name = entry["name"]
        if not (isinstance(name, list) and len(name) == 2 and all(isinstance(item, str) for item in name)):
            raise LvsError(f"{path}: circuit pair with a name that is not two strings")
        missing = [key for key in ("devices", "nets", "badnets", "badelements") if key not in entry]
        if missing:
            raise LvsError(f"{path}: circuit {name[0]} lacks {', '.join(missing)}")
        for key in ("devices", "nets", "pins"):
            if key in entry and not (isinstance(entry[key], list) and len(entry[key]) in (0, 2)):
                raise LvsError(f"{path}: {key} of circuit {name[0]} is not a pair of sides")
        for key in ("badnets", "badelements", "properties"):
            if key in entry and not isinstance(entry[key], list):
                raise LvsError(f"{path}: {key} of circuit {name[0]} is not a list")
        if not all(isinstance(count, int) for count in entry["nets"]):
            raise LvsError(f"{path}: nets of circuit {name[0]} are not counts")
        for side in entry["devices"]:
            if not isinstance(side, list) or not all(isinstance(item, list) and len(item) == 2
                                                     and isinstance(item[1], int) for item in side):
                raise LvsError(f"{path}: devices of circuit {name[0]} are not model and count pairs")
    if not any(entry.get("name") == [top, top] for entry in entries):
        raise LvsError(f"{path}: no circuit pair for the top {top}")
    return entries


CONTENTS = re.compile(r"Contents of circuit ([12]):\s+Circuit:\s+'([^']+)'")
NETS     = re.compile(r"Circuit contains (\d+) nets(?:, and (\d+) disconnected pins?)?")
RESULT   = re.compile(r"(?:Final result|Result):\s*(.*)")

PLACEHOLDER = re.compile(r"Creating placeholder cell definition for module (\S+?)\.?$")
REPLACED    = re.compile(r"Verilog placeholder (\S+) replaced by SPICE definition")
NOFLATTEN   = re.compile(r"Will not flatten (instances of \S+ in file \S+|these subcells:( \S+)*)$")
UNMATCHED   = re.compile(r"Flattening unmatched subcell (\S+) in circuit (\S+) \((\d+)\)\((\d+) instances?\)$")


def read_log(path, what="netgen log"):
    """netgen's console log or comparison output: its final result and the circuit contents it printed."""
    text = read_text(path, what)
    lines = text.splitlines()
    verdict, contents = None, []
    for number, line in enumerate(lines, 1):
        stripped = line.strip()
        if match := CONTENTS.match(stripped):
            contents.append(Contents(int(match[1]), match[2], None, 0, number))
        elif (match := NETS.match(stripped)) and contents and contents[-1].nets is None:
            contents[-1] = dataclasses.replace(contents[-1], nets=int(match[1]), pins=int(match[2] or 0))
        elif match := RESULT.match(stripped):
            following = [later.strip() for later in lines[number:] if later.strip()]
            verdict = match[1].strip() or (following[0] if following else "")
    if not verdict:
        raise LvsError(f"{path}: no final result of netgen")
    return Log(verdict, contents, lines)

