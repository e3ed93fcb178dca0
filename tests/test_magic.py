# ======================================================================
# test_magic.py   Magic views against the GDS they are written from
# ======================================================================

import collections
import concurrent.futures
import dataclasses
import os
import pathlib
import re
import shutil
import subprocess

import pytest

from chelvo import library

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCHEMATICS = ROOT / "schematics"
WRITE_MAG = ROOT / "flow" / "magic" / "write_mag.tcl"
MAGICRC = pathlib.Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/magic/sky130A.magicrc"

INV = "chelvo_sc__inv_1"

# Magic reports a damaged .mag, an unknown cell and extraction trouble on
# its console and still exits with status 0, so the log is searched.
FAILURE = re.compile(r"\berror\b|creating new cell|total of \d+ warnings?", re.IGNORECASE)
TOTAL = re.compile(r"total of (\d+) warnings?", re.IGNORECASE)

# Magic warns that a device whose source and drain are one net (a decap)
# misses a terminal, and joins the remainder to that net. Such warnings are
# accepted only one for one with the schematic's devices tied that way.
MISSING = re.compile(r"^Feedback #\d+: device missing 1 terminal;\s+connecting remainder to node (\S+)$", re.M)

# The GDS has labels and no ports, so its extraction takes the port order
# from the schematic through readspice, as write_mag.tcl does. The .mag is
# extracted with the ports it was saved with.
EXTRACT = """\
crashbackups stop
drc off

if {[catch {
    set arguments [lrange $argv [expr {[lsearch -exact $argv [info script]] + 1}] end]
    lassign $arguments source netlist
    if {![file readable $source]} {
        error "cannot read $source"
    }
    set cell [file rootname [file tail $source]]

    if {[file extension $source] eq ".gds"} {
        gds read $source
        if {[cellname list exists $cell] eq 0} {
            error "$source holds no cell $cell"
        }
        load $cell
        readspice $netlist
    } else {
        load $source
    }

    select top cell
    extract path [pwd]
    extract all
    for {set index 1} {$index <= [feedback count]} {incr index} {
        feedback find $index
    }
    ext2spice lvs
    ext2spice -o $cell.spice
} problem]} {
    puts stderr "extract: $problem"
    exit 1
}
quit -noprompt
"""


class MagicError(Exception):
    pass


class NetlistError(Exception):
    pass


# ======================================================================
# Magic runs
# ======================================================================

def unexplained(log, tied=None):
    """The log, less its warning count where every warning is the missing terminal of a tied device."""
    totals = [int(count) for count in TOTAL.findall(log)]
    missing = collections.Counter(MISSING.findall(log))
    if tied and missing and totals == [sum(missing.values())] and missing == tied:
        return TOTAL.sub("", log)
    return log


def tied_nets(schematic):
    """Nets on both source and drain of a device, one count a device."""
    return collections.Counter(terminals[0] for _, terminals, _ in read_netlist(schematic).devices.elements()
                               if terminals[0] == terminals[2])


def magic(script, arguments, folder, tied=None, **environment):
    program = shutil.which("magic")
    if program is None:
        raise MagicError("magic is not on the PATH")
    if not MAGICRC.is_file():
        raise MagicError(f"no Magic startup file {MAGICRC} (is PDK_ROOT set to the kit?)")
    folder.mkdir(parents=True, exist_ok=True)

    command = [program, "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script), *map(str, arguments)]
    result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True,
                            text=True, env={**os.environ, **environment})

    log = result.stdout + result.stderr
    (folder / "magic.log").write_text(log)
    if result.returncode != 0 or FAILURE.search(unexplained(log, tied)):
        tail = "\n".join(log.splitlines()[-15:])
        raise MagicError(f"{script.name} failed in {folder} (exit status {result.returncode}):\n{tail}")
    return log


def write_mag(name, gds_folder, mag_folder, run):
    magic(WRITE_MAG, [name], run, GDS_DIR=str(gds_folder), MAG_DIR=str(mag_folder), SPICE_DIR=str(SCHEMATICS))
    path = mag_folder / f"{name}.mag"
    if not path.is_file():
        raise MagicError(f"write_mag.tcl left no {path}")
    return path


def extract(source, run, netlist=None, tied=None):
    script = run / "extract.tcl"
    run.mkdir(parents=True, exist_ok=True)
    script.write_text(EXTRACT)
    magic(script, [source] + ([netlist] if netlist else []), run, tied)
    path = run / f"{pathlib.Path(source).stem}.spice"
    if not path.is_file():
        raise MagicError(f"ext2spice left no {path}")
    return path


# ======================================================================
# Netlists
# ======================================================================

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)(e[-+]?\d+)?[a-z]*", re.IGNORECASE)


@dataclasses.dataclass(frozen=True)
class Netlist:
    name: str
    ports: tuple
    devices: collections.Counter      # (model, terminals, parameters) -> count


def device(words, where):
    nodes = [word for word in words[1:] if "=" not in word]
    pairs = [tuple(word.split("=", 1)) for word in words[1:] if "=" in word]
    if len(nodes) < 2 or words[1:len(nodes) + 1] != nodes:
        raise NetlistError(f"{where}: no terminals and model before the parameters")
    for key, value in pairs:
        if not key or not NUMBER.fullmatch(value):
            raise NetlistError(f"{where}: parameter '{key}={value}' is not a number")
    return nodes[-1], tuple(nodes[:-1]), tuple(sorted(pairs))


def read_netlist(path):
    """Subcircuit of an ext2spice netlist, reduced to what the layout sets.

    Comment and blank lines are dropped, continuation lines are joined and
    instance names (X0, X1, in Magic's tile order) are left out, so devices
    are compared as a multiset of model, terminals and parameters.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise NetlistError(f"no netlist {path}")

    lines = []
    for number, text in enumerate(path.read_text().splitlines(), 1):
        text = text.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
        else:
            lines.append((number, text))

    subckt = None
    closed = False
    for number, text in lines:
        where = f"{path}:{number}"
        words = text.split()
        keyword = words[0].lower()
        if closed:
            raise NetlistError(f"{where}: '{text}' after .ends")
        if keyword == ".subckt":
            if subckt is not None or len(words) < 2:
                raise NetlistError(f"{where}: unexpected '{text}'")
            subckt = Netlist(words[1], tuple(words[2:]), collections.Counter())
        elif keyword == ".ends":
            if subckt is None:
                raise NetlistError(f"{where}: .ends without .subckt")
            closed = True
        elif subckt is not None and keyword[0] in "xm":
            subckt.devices[device(words, where)] += 1
        else:
            raise NetlistError(f"{where}: line not understood: '{text}'")

    if subckt is None or not closed:
        raise NetlistError(f"{path}: no complete subcircuit")
    return subckt


def compare(reference, view):
    problems = []
    if reference.name != view.name:
        problems.append(f"subcircuit {view.name}, expected {reference.name}")
    if reference.ports != view.ports:
        problems.append(f"ports {' '.join(view.ports)}, expected {' '.join(reference.ports)}")
    for model, terminals, parameters in sorted((reference.devices - view.devices).elements()):
        problems.append(f"missing {model} on {' '.join(terminals)} with {parameters}")
    for model, terminals, parameters in sorted((view.devices - reference.devices).elements()):
        problems.append(f"extra {model} on {' '.join(terminals)} with {parameters}")
    if problems:
        raise NetlistError(f"{view.name}: " + "; ".join(problems))


# ======================================================================
# Views of the library cells
# ======================================================================

@pytest.fixture(scope="module")
def views(built, tmp_path_factory):
    done = {}

    def view(name):
        if name not in done:
            folder = tmp_path_factory.mktemp(name)
            source = built / f"{name}.gds"
            schematic = SCHEMATICS / f"{name}.spice"
            tied = tied_nets(schematic)

            # GDS extracted while the view is written
            with concurrent.futures.ThreadPoolExecutor(2) as pool:
                writing = pool.submit(write_mag, name, built, folder / "mag", folder / "write")
                extracting = pool.submit(extract, source, folder / "gds", schematic, tied)
                mag, from_gds = writing.result(), extracting.result()
            done[name] = {"mag": mag, "gds": from_gds, "view": extract(mag, folder / "view", tied=tied)}
        return done[name]

    return view


@pytest.mark.parametrize("name", sorted(library.CELLS))
def test_view_extracts_as_gds(views, name):
    paths = views(name)
    reference, view = read_netlist(paths["gds"]), read_netlist(paths["view"])
    compare(reference, view)
    assert view.name == name
    assert view.ports == tuple(pin.name for pin in library.cell(name).pins)


# ======================================================================
# Refusals
# ======================================================================

def resized(text):
    changed, count = re.subn(r"\bw=(\d+\.?\d*)", lambda match: f"w={float(match[1]) + 0.01:g}", text, count=1)
    assert count == 1
    return changed


def without_last_port(text):
    changed, count = re.subn(r"^(\.subckt\s+\S+.*?)\s+\S+$", r"\1", text, count=1, flags=re.MULTILINE)
    assert count == 1
    return changed


@pytest.mark.parametrize("change, message", [(resized, "missing sky130_fd_pr__"), (without_last_port, "ports ")],
                         ids=["size", "port"])
def test_changed_netlist_is_refused(views, tmp_path, change, message):
    reference = views(INV)["gds"]
    changed = tmp_path / reference.name
    changed.write_text(change(reference.read_text()))
    with pytest.raises(NetlistError, match=message):
        compare(read_netlist(reference), read_netlist(changed))


@pytest.mark.parametrize("case, message", [("magic_truncated.spice", "no complete subcircuit"),
                                           ("magic_garbled.spice", "'pd=' is not a number")])
def test_damaged_netlist_is_refused(case, message):
    with pytest.raises(NetlistError, match=message):
        read_netlist(CASES / case)


def test_tied_nets_of_the_schematics():
    assert tied_nets(SCHEMATICS / "chelvo_sc__decap_4.spice") == {"VGND": 1, "VPWR": 1}
    assert tied_nets(SCHEMATICS / f"{INV}.spice") == {}


@pytest.mark.parametrize("tied, accepted", [
    ({"VGND": 1, "VPWR": 1}, True),
    ({"VGND": 1}, False),
    ({"VGND": 1, "VPWR": 2}, False),
    ({"VGND": 2}, False),
    ({}, False),
], ids=["equal", "one-fewer", "one-more", "other-net", "none"])
def test_missing_terminal_accepted_only_for_tied_devices(tied, accepted):
    log = (CASES / "magic_log_tied.txt").read_text()
    assert (FAILURE.search(unexplained(log, collections.Counter(tied))) is None) is accepted


@pytest.mark.parametrize("change", [
    lambda log: log.replace("Total of 2 warnings.", "Total of 3 warnings."),
    lambda log: log.replace("missing 1 terminal;\n connecting remainder to node VPWR", "missing 2 terminals"),
    lambda log: log + "Error while reading cell\n",
], ids=["extra-warning", "other-warning", "error"])
def test_tied_devices_hide_no_other_trouble(change):
    log = change((CASES / "magic_log_tied.txt").read_text())
    assert FAILURE.search(unexplained(log, collections.Counter({"VGND": 1, "VPWR": 1})))


def test_missing_netlist_is_refused(tmp_path):
    with pytest.raises(NetlistError, match="no netlist"):
        read_netlist(tmp_path / f"{INV}.spice")


def test_truncated_mag_is_refused(views, tmp_path):
    text = views(INV)["mag"].read_text()
    damaged = tmp_path / "mag" / f"{INV}.mag"
    damaged.parent.mkdir()
    damaged.write_text(text[:len(text) // 2])
    with pytest.raises(MagicError, match="format error"):
        extract(damaged, tmp_path / "view")


def test_missing_mag_is_refused(tmp_path):
    with pytest.raises(MagicError, match=f"cannot read .*/{INV}.mag"):
        extract(tmp_path / f"{INV}.mag", tmp_path / "view")


def test_missing_gds_is_refused(tmp_path):
    with pytest.raises(MagicError, match=f"cannot read .*/{INV}.gds"):
        write_mag(INV, tmp_path / "gds", tmp_path / "mag", tmp_path / "write")


def test_missing_magic_is_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MagicError, match="not on the PATH"):
        extract(tmp_path / f"{INV}.mag", tmp_path / "view")
