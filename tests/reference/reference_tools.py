# Reference check tools

import json
import math
import os
import re
import subprocess
import tempfile
import tomllib
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path

# The project's root is the folder the checks run from, as the README says; a working tree whose sources are links
# into a checkout then reads its own build folder, not the checkout's
REPOSITORY = Path.cwd() if (Path.cwd() / "decks" / "spiceinit").is_file() else Path(__file__).resolve().parents[2]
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


# Variation entries of sensitivity.json, one for each device class and random variable of the kit's mismatch model
DELVTO = "delvto"


@dataclass
class Entry:
    name: str       # X3 for a delvto entry, X3:vth0 for a parameter of the device's model card
    owner: str      # the device class, X3
    variable: str   # delvto, vth0, voff, toxe
    devices: list   # the fingers of the class, each drawing its own mismatch
    model: str
    step: float     # one sigma in the parameter's unit, signed
    on_card: bool


# Read the entries; a file written before card entries existed gives each class one delvto entry
def read_entries(sensitivity, where):
    classes = field(sensitivity, "classes", where)
    if not isinstance(classes, list) or not classes:
        raise InputError(f"{where}: classes is not a list of variation entries")
    entries, names = [], set()
    for index, item in enumerate(classes):
        at = f"{where} class {index}"
        name = field(item, "name", at)
        if not isinstance(name, str) or not name:
            raise InputError(f"{at}: name {name!r} is not a name")
        at = f"{where} entry {name}"
        owner = item.get("class", name)
        variable = item.get("variable", DELVTO)
        on_card = item.get("on_model_card", False)
        if not isinstance(owner, str) or not isinstance(variable, str) or not isinstance(on_card, bool):
            raise InputError(f"{at}: class, variable or on_model_card is garbled")
        if on_card != (variable != DELVTO):
            raise InputError(f"{at}: variable {variable} with on_model_card {str(on_card).lower()}")
        if name != (f"{owner}:{variable}" if on_card else owner):
            raise InputError(f"{at}: the name is not its class and variable ({owner}, {variable})")
        if name in names:
            raise InputError(f"{where}: {name} is listed twice")
        names.add(name)
        step = number(field(item, "step", at) if "step" in item else field(item, "delvto_step_v", at), f"{at} step")
        if not on_card and number(field(item, "delvto_step_v", at), f"{at} delvto_step_v") != step:
            raise InputError(f"{at}: delvto_step_v {item['delvto_step_v']} is not its step {step:g}")
        if step == 0:
            raise InputError(f"{at}: the step of one sigma is zero")
        devices = field(item, "devices", at)
        if not isinstance(devices, list) or not devices or not all(isinstance(device, str) and device for device in devices):
            raise InputError(f"{at}: devices is not a list of instance names")
        model = field(item, "model", at) if "model" in item else ""
        if not isinstance(model, str):
            raise InputError(f"{at}: model {model!r} is not a name")
        entries.append(Entry(name, owner, variable, list(devices), model, step, on_card))

    # Every class takes the same fingers in each of its entries, and a class is either delvto or card entries
    owners = {}
    for entry in entries:
        first = owners.setdefault(entry.owner, entry)
        if first.devices != entry.devices or first.on_card != entry.on_card:
            raise InputError(f"{where}: the entries of class {entry.owner} differ in their devices or kind")
    return entries


# A side state's stored levels and the nets that hold them, both from arcs.json
def stored_state(state, where):
    stored = state.get("stored", {})
    nodesets = state.get("nodesets", {})
    for key, table in (("stored", stored), ("nodesets", nodesets)):
        if not isinstance(table, dict) or not all(isinstance(net, str) and net and level in (0, 1) and not isinstance(level, bool)
                                                   for net, level in table.items()):
            raise InputError(f"{where}: {key} is not a table of nets at 0 or 1")
    if bool(stored) != bool(nodesets):
        raise InputError(f"{where}: a stored level needs the nets that hold it, and nodesets need a stored level")
    for net, level in stored.items():
        if nodesets.get(net, level) != level:
            raise InputError(f"{where}: {net} is stored at {level} but set to {nodesets[net]}")
    return stored, nodesets


# The .nodeset line that holds a stored level, ports at top level and inner nets under xdut
def nodeset_line(nodesets, ports, vdd):
    if not nodesets:
        return ""
    lowered = {port.lower() for port in ports}
    settings = [f"v({net.lower() if net.lower() in lowered else 'xdut.' + net.lower()})={vdd if level else 0:g}"
                for net, level in sorted(nodesets.items())]
    return ".nodeset " + " ".join(settings)


# Model files of a corner, the corner's own file first and each included file after it
def model_files(path, seen=None):
    seen = set() if seen is None else seen
    path = Path(path).resolve()
    if path in seen:
        return []
    seen.add(path)
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise InputError(f"cannot read model file {display(path)}: {error}") from None
    files = [(path, lines)]
    for line in lines:
        words = line.split(None, 1)
        if len(words) == 2 and words[0].lower() in (".include", ".inc"):
            included = Path(words[1].strip().strip("'\""))
            files += model_files(included if included.is_absolute() else path.parent / included, seen)
    return files


BIN_LIMIT = re.compile(r"\b([lw]m(?:in|ax))\s*=\s*([-+0-9.eE]+)")
# ngspice 45 takes a size within 1e-3 um of either end of a top-level card as inside it, and a size given as a
# number to the cards inside a subcircuit only from min to just short of max, allowing for decimal rounding
BIN_EDGE_UM = 1e-3
BIN_ROUNDING_UM = 1e-9


@dataclass
class Card:
    name: str
    limits: dict    # lmin, lmax, wmin, wmax in um
    inner: bool     # inside a .subckt
    path: Path
    line: int
    text: str       # the .model statement with its continuation lines joined


# Every card of a binned model in a corner's model files, in the order ngspice reads them
def model_cards(models_path, model):
    header = re.compile(r"^\s*\.model\s+(" + re.escape(model) + r"__model\.\d+)\s", re.IGNORECASE)
    cards = []
    for path, lines in model_files(models_path):
        depth = 0
        for index, line in enumerate(lines):
            words = line.split(None, 1)
            card = words[0].lower() if words else ""
            if card == ".subckt":
                depth += 1
            elif card == ".ends":
                depth = max(0, depth - 1)
            match = header.match(line)
            if not match:
                continue
            statement = [line]
            for following in lines[index + 1:]:
                if following.startswith("+"):
                    statement.append(following[1:])
                elif not following.startswith("*") and following.strip():
                    break
            text = " ".join(statement)
            limits = {key.lower(): float(value) * 1e6 for key, value in BIN_LIMIT.findall(text)}
            if set(limits) != {"lmin", "lmax", "wmin", "wmax"}:
                raise InputError(f"{display(path)}:{index + 1}: {match.group(1)} does not give lmin, lmax, wmin and wmax")
            cards.append(Card(match.group(1).lower(), limits, depth > 0, path, index + 1, text))
    if not cards:
        raise InputError(f"{display(models_path)} and the files it includes hold no card of {model}")
    return cards


# Whether a card serves W and L (um) given as numbers on the instance line
def card_serves(card, w_um, l_um):
    def holds(value, low, high):
        if card.inner:
            return low - BIN_ROUNDING_UM <= value < high - BIN_ROUNDING_UM
        return low - BIN_EDGE_UM <= value <= high + BIN_EDGE_UM
    return holds(l_um, card.limits["lmin"], card.limits["lmax"]) and holds(w_um, card.limits["wmin"], card.limits["wmax"])


# The card that an instance binds to: of the cards that serve its size, ngspice takes the one read last. A deck
# that names the card reads its value back, so a wrong card fails there.
def model_card(models_path, model, w_um, l_um):
    cards = model_cards(models_path, model)
    serving = [card for card in cards if card_serves(card, w_um, l_um)]
    if not serving:
        raise InputError(f"{model} at W {w_um:g} um, L {l_um:g} um binds to none of the {len(cards)} cards of "
                         f"{display(models_path)} and the files it includes")
    return serving[-1].name
