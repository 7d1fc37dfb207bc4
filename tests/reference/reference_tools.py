# Reference check tools

import json
import math
import os
import re
import subprocess
import tempfile
import tomllib
from contextlib import contextmanager
from pathlib import Path

REPOSITORY = Path(__file__).resolve().parents[2]
SPICEINIT = REPOSITORY / "decks" / "spiceinit"

# Log patterns
FAILURE_LINE = re.compile(r"error|failed!|could not find a valid modelname|circuit not parsed", re.IGNORECASE)
TRANSIENT_FAILURE_LINE = re.compile(
    FAILURE_LINE.pattern + r"|timestep too small|no convergence|singular matrix", re.IGNORECASE)
VALUE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class InputError(Exception):
    pass


class SimulationError(Exception):
    pass


# Input readers
def display(path):
    path = Path(path)
    return str(path.relative_to(REPOSITORY)) if path.is_relative_to(REPOSITORY) else str(path)


def field(table, key, where):
    if not isinstance(table, dict) or key not in table:
        raise InputError(f"{where}: {key} is missing")
    return table[key]


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise InputError(f"{where}: {value!r} is not a number")
    return float(value)


def numbers(table, keys, where):
    return {key: number(field(table, key, where), f"{where} {key}") for key in keys}


def read_json(path):
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        raise InputError(f"{display(path)} is missing") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise InputError(f"{display(path)} is garbled: {error}") from None


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise InputError(f"{display(path)} is missing") from None
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise InputError(f"{display(path)} is garbled: {error}") from None


# Read the scope
def read_scope(path):
    scope = read_toml(path)
    cells = scope.get("cells")
    corners = scope.get("corners")
    names = re.compile(r"[A-Za-z0-9_]+")
    if not isinstance(cells, list) or not all(isinstance(cell, str) and names.fullmatch(cell) for cell in cells):
        raise InputError(f"{display(path)}: cells must be a list of cell names")
    if not isinstance(corners, list) or not all(isinstance(corner, str) and names.fullmatch(corner) for corner in corners):
        raise InputError(f"{display(path)}: corners must be a list of corner names")
    if not cells or not corners:
        raise InputError(f"{display(path)} names no cell or no corner")
    return cells, corners


# Read one corner of config/kit.toml and find its models
def read_kit_corner(kit, corner):
    corner_table = kit.get("corner")
    corner_table = corner_table.get(corner) if isinstance(corner_table, dict) else None
    if not isinstance(corner_table, dict):
        raise InputError(f"config/kit.toml has no [corner.{corner}]")
    vdd = number(field(corner_table, "vdd", f"config/kit.toml corner.{corner}"), f"corner.{corner}.vdd")
    temp = number(field(corner_table, "temp", f"config/kit.toml corner.{corner}"), f"corner.{corner}.temp")
    if vdd <= 0:
        raise InputError(f"config/kit.toml: vdd of {corner} is not positive")
    models = REPOSITORY / "build" / "models" / f"{corner}.spice"
    if not models.is_file():
        raise InputError(f"{display(models)} is missing")
    return vdd, temp, models


# Supply roles of config/kit.toml, and whether each role sits at VDD
SUPPLY_HIGH = {"power": True, "nwell": True, "ground": False, "pwell": False}


def read_supply_roles(kit):
    roles = field(kit, "supplies", "config/kit.toml")
    if not isinstance(roles, dict) or not roles or not all(role in SUPPLY_HIGH for role in roles.values()):
        raise InputError("config/kit.toml: [supplies] must give each supply power, nwell, ground or pwell")
    return roles


# Each supply port of a cell, high or low
def supply_levels(kit, ports):
    roles = read_supply_roles(kit)
    return {port: SUPPLY_HIGH[roles[port]] for port in ports if port in roles}


def read_spiceinit():
    try:
        return SPICEINIT.read_text()
    except OSError as error:
        raise InputError(f"cannot read decks/spiceinit: {error}") from None


# Read a subcircuit's ports and device lines
def read_subcircuit(path, name):
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise InputError(f"{display(path)} is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{display(path)} is garbled: {error}") from None

    # Join continuation lines
    statements = []
    for line in lines:
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and statements:
            statements[-1] += " " + stripped[1:]
        else:
            statements.append(stripped)

    # Keep the ports and the instance lines of the named subcircuit
    ports = None
    devices = []
    inside = False
    for statement in statements:
        words = statement.split()
        card = words[0].lower()
        if card == ".subckt" and len(words) > 1 and words[1] == name:
            ports = [word for word in words[2:] if "=" not in word]
            inside = True
        elif card == ".ends":
            inside = False
        elif inside and card.startswith("x"):
            devices.append(statement)
    if not ports:
        raise InputError(f"{display(path)}: no .subckt {name} with ports")
    return ports, devices


# Batch ngspice
class Ngspice:
    def __init__(self, failure_line, run_limit_s):
        self.failure_line = failure_line
        self.run_limit_s = run_limit_s

    # Read the values a log prints
    def read_log(self, text, return_code, names):
        problems = [line.strip() for line in text.splitlines() if self.failure_line.search(line)]
        if problems:
            raise SimulationError("ngspice reports: " + " | ".join(problems[:3]))
        if return_code != 0:
            raise SimulationError(f"ngspice exited with code {return_code}")
        printed = {}
        for line in text.splitlines():
            match = VALUE_LINE.match(line)
            if match:
                printed[match.group(1).lower()] = match.group(2)
        values = {}
        for name in names:
            if name.lower() not in printed:
                raise SimulationError(f"{name} was not printed")
            try:
                value = float(printed[name.lower()])
            except ValueError:
                raise SimulationError(f"{name} printed as {printed[name.lower()]!r}, not a number") from None
            if not math.isfinite(value):
                raise SimulationError(f"{name} printed as {value}")
            values[name] = value
        return values

    # Run one deck
    def simulate(self, folder, deck, names):
        (folder / "deck.sp").write_text(deck)
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
        try:
            result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                    stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace",
                                    timeout=self.run_limit_s)
        except FileNotFoundError:
            raise SimulationError("ngspice is not on the PATH") from None
        except subprocess.TimeoutExpired:
            raise SimulationError(f"ngspice ran longer than {self.run_limit_s} s") from None
        return self.read_log(result.stdout, result.returncode, names)


# Make a scratch folder for the decks
@contextmanager
def scratch_folder(prefix, spiceinit):
    with tempfile.TemporaryDirectory(prefix=prefix) as scratch:
        folder = Path(scratch)
        # A check that could not read decks/spiceinit passes None and runs no deck in the folder.
        if spiceinit is not None:
            (folder / ".spiceinit").write_text(spiceinit)
        yield folder


# Pass and miss tally
class Tally:
    def __init__(self):
        self.passed = 0
        self.total = 0

    def record(self, passed, line):
        self.total += 1
        self.passed += passed
        print(line)

    # Print the count and return the exit code
    def finish(self, title):
        print(f"{title}: {self.passed} of {self.total} within bounds")
        return 0 if self.total and self.passed == self.total else 1


# Judge one comparison against a relative share and floor
def allowed(reported, bound):
    relative, floor = bound
    return max(relative * abs(reported), floor)


def within(second, reported, bound):
    return abs(second - reported) <= allowed(reported, bound)


def verdict(passed, word="within"):
    return word if passed else "MISS"


# Self-test checks
class SelfTest:
    def __init__(self, refusal):
        self.refusal = refusal
        self.results = []

    def check(self, label, passed):
        self.results.append(passed)
        print(f"self-test {label}: {'pass' if passed else 'FAIL'}")

    # Run an action that should be refused
    def refused(self, action, *arguments):
        try:
            action(*arguments)
        except self.refusal as error:
            print(f"  refused: {error}")
            return True
        return False

    # Print the count and return the exit code
    def finish(self):
        print(f"self-test: {sum(self.results)} of {len(self.results)} checks pass")
        return 0 if all(self.results) else 1


# Parse options, needing --scope unless --self-test
def parse_scope_options(parser):
    arguments = parser.parse_args()
    if not arguments.self_test and arguments.scope is None:
        parser.error("--scope is required")
    return arguments
