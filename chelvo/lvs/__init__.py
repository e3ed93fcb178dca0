# ======================================================================
# __init__.py   Audit of the routed block's device-level LVS
# ======================================================================

from chelvo.lvs.files import LvsError, read_text
from chelvo.lvs.inputs import Inputs, read_inputs
from chelvo.lvs.netgen import Log, read_json, read_log
from chelvo.lvs.netlists import Module, Subcircuit, read_netlists, read_spice, read_verilog
from chelvo.lvs.report import COMMAND, report
from chelvo.lvs.rules import RULES, Finding, audit, check_contents, check_repeats
from chelvo.lvs.setup import read_setup

__all__ = ["COMMAND", "RULES", "Finding", "Inputs", "Log", "LvsError", "Module", "Subcircuit", "audit",
           "check_contents", "check_repeats", "read_inputs", "read_json", "read_log", "read_netlists",
           "read_setup", "read_spice", "read_text", "read_verilog", "report"]
