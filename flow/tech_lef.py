# ======================================================================
# tech_lef.py   Run-time technology LEF with the well layers
# ======================================================================

import argparse
import os
import pathlib
import re
import sys

PROGRAM = "flow/tech_lef.py"
SOURCE  = "platforms/sky130hs/lef/sky130_fd_sc_hs.tlef"

# The cell LEFs put VPB on nwell and VNB on pwell. Without these layers
# OpenROAD drops both pins with ODB-0176.
WELLS = ("nwell", "pwell")

LAYER_START = re.compile(r"^LAYER\s+(\S+)\s*$")
LAYER_END   = re.compile(r"^END\s+(\S+)\s*$")
LAYER_TYPE  = re.compile(r"^\s*TYPE\s+(\w+)\s*;")


class TechLefError(Exception):
    """The source technology LEF cannot be read or extended."""


def well_layers():
    lines = []
    for name in WELLS:
        lines += [f"LAYER {name}\n", "  TYPE MASTERSLICE ;\n", f"END {name}\n", "\n"]
    return lines


# ======================================================================
# Source reading
# ======================================================================

def read_source(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise TechLefError(f"{path}: no such technology LEF")
    try:
        lines = path.read_text(encoding="ascii").splitlines(keepends=True)
    except (OSError, UnicodeDecodeError) as error:
        raise TechLefError(f"{path}: cannot read as a text LEF ({error.__class__.__name__})") from None
    if not lines or not lines[-1].endswith("\n"):
        raise TechLefError(f"{path}: does not end with a line break, so it may be cut off")
    return lines


def first_layer(path, lines):
    """Index of the line that opens the first LAYER definition, after checking every layer."""
    text = "".join(lines)
    if not re.search(r"^VERSION\s+\S+\s*;", text, re.M):
        raise TechLefError(f"{path}: no VERSION statement, so this is not LEF")
    if not re.search(r"DATABASE\s+MICRONS\s+\d+\s*;", text):
        raise TechLefError(f"{path}: no DATABASE MICRONS in UNITS")
    if [line.strip() for line in lines if line.strip()][-1:] != ["END LIBRARY"]:
        raise TechLefError(f"{path}: does not close with END LIBRARY, so it may be cut off")

    start, open_layer, types, routing = None, None, {}, []
    for number, line in enumerate(lines, 1):
        if open_layer is None:
            if match := LAYER_START.match(line):
                open_layer = match[1]
                types[open_layer] = None
                if start is None:
                    start = number - 1
            continue
        if match := LAYER_TYPE.match(line):
            types[open_layer] = match[1]
        elif match := LAYER_END.match(line.strip()):
            if match[1] != open_layer:
                raise TechLefError(f"{path}:{number}: END {match[1]} inside LAYER {open_layer}")
            if types[open_layer] is None:
                raise TechLefError(f"{path}:{number}: LAYER {open_layer} has no TYPE")
            if types[open_layer] == "ROUTING":
                routing.append(open_layer)
            open_layer = None
        elif LAYER_START.match(line):
            raise TechLefError(f"{path}:{number}: LAYER {open_layer} is not closed")
    if open_layer is not None:
        raise TechLefError(f"{path}: LAYER {open_layer} is not closed")
    if start is None or not routing:
        raise TechLefError(f"{path}: defines no routing layer")
    if present := [name for name in WELLS if name in types]:
        raise TechLefError(f"{path}: already defines {' and '.join(present)}")
    return start


# ======================================================================
# Writing
# ======================================================================

def extend(source, out):
    lines = read_source(source)
    start = first_layer(source, lines)
    text = "".join(lines[:start] + well_layers() + lines[start:])
    out = pathlib.Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text, encoding="ascii")
    return out


def default_source():
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home:
        raise TechLefError("FLOW_HOME is not set; give the source LEF with --source")
    return pathlib.Path(flow_home) / SOURCE


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python3 {PROGRAM}",
                                     description="Write the technology LEF of the block flow.")
    parser.add_argument("--source", type=pathlib.Path,
                        help=f"technology LEF to extend (default $FLOW_HOME/{SOURCE})")
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("build/block/chelvo_tech.lef"),
                        help="LEF to write (default build/block/chelvo_tech.lef)")
    args = parser.parse_args(argv)

    try:
        out = extend(args.source or default_source(), args.out)
    except TechLefError as error:
        print(f"{PROGRAM}: {error}", file=sys.stderr)
        return 1
    print(f"{PROGRAM}: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
