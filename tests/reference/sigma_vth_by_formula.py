#!/usr/bin/env python3
# sigma(Vth) against the kit formula

import argparse
import math
import os
import re
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from reference_tools import (REPOSITORY, InputError, SelfTest, card_serves, display, model_cards, model_files, numbers,
                             parse_scope_options, read_json, read_toml)

MODEL_PREFIX = "sky130_fd_pr__"

# Judge limits
LIMIT = 0.06
FEWEST_INSTANCES = 2000
# A card parameter's step and the card's own sigma are the same formula
STEP_LIMIT = 1e-6

# Kit switches
FIXED = {"mc_mm_switch": 1.0, "mismatch_factor": 1.0}
ZERO_SWITCHES = {"corner_factor", "mc_pr_switch", "process_mc_factor"}

# Expression grammar
TOKEN = re.compile(
    r"\s*(?:(?P<number>(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(?P<suffix>[A-Za-z]*)"
    r"|(?P<name>[A-Za-z_]\w*)|(?P<operator>\*\*|[-+*/^(),]))"
)
SUFFIXES = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
            "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
FUNCTIONS = {"sqrt": 1, "exp": 1, "abs": 1, "min": 2, "max": 2, "pow": 2, "agauss": 3}
ASSIGNMENT = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*")
BARE_VALUE = re.compile(r"[^\s{}']+")


class FormulaError(Exception):
    pass


class Unreadable:
    def __init__(self, reason):
        self.reason = reason


@dataclass
class Figures:
    delvto_sigma: float
    instances: int
    sigma_vth: float
    variables: dict


@dataclass
class Subcircuit:
    model: str
    parameters: dict
    delvto: str


# Split into tokens
def tokenize(text):
    tokens = []
    at = 0
    while text[at:].strip():
        match = TOKEN.match(text, at)
        if not match:
            raise FormulaError(f"cannot read {text[at:].strip()[:20]!r} in {text.strip()!r}")
        if match.group("number"):
            suffix = match.group("suffix").lower()
            if suffix not in SUFFIXES:
                raise FormulaError(f"unknown unit suffix {suffix!r} in {text.strip()!r}")
            tokens.append(("number", float(match.group("number")) * SUFFIXES[suffix]))
        elif match.group("name"):
            tokens.append(("name", match.group("name").lower()))
        else:
            tokens.append(("operator", match.group("operator")))
        at = match.end()
    return tokens


# Parse into a tree
class Parser:
    def __init__(self, text):
        self.text = text.strip()
        self.tokens = tokenize(text)
        self.at = 0

    def parse(self):
        if not self.tokens:
            raise FormulaError("empty expression")
        tree = self.sum()
        if self.at != len(self.tokens):
            raise FormulaError(f"unexpected {self.tokens[self.at][1]!r} in {self.text!r}")
        return tree

    def peek(self):
        return self.tokens[self.at] if self.at < len(self.tokens) else (None, None)

    def take(self, *operators):
        kind, value = self.peek()
        if kind == "operator" and value in operators:
            self.at += 1
            return value
        return None

    def expect(self, operator):
        if not self.take(operator):
            raise FormulaError(f"expected {operator!r} in {self.text!r}")

    def sum(self):
        tree = self.product()
        while operator := self.take("+", "-"):
            tree = (operator, tree, self.product())
        return tree

    def product(self):
        tree = self.unary()
        while operator := self.take("*", "/"):
            tree = (operator, tree, self.unary())
        return tree

    def unary(self):
        if operator := self.take("+", "-"):
            operand = self.unary()
            return ("negate", operand) if operator == "-" else operand
        return self.power()

    def power(self):
        base = self.primary()
        if self.take("^", "**"):
            return ("^", base, self.unary())
        return base

    def primary(self):
        kind, value = self.peek()
        if kind == "number":
            self.at += 1
            return ("number", value)
        if kind == "name":
            self.at += 1
            if not self.take("("):
                return ("name", value)
            if value not in FUNCTIONS:
                raise FormulaError(f"function {value} is not allowed in {self.text!r}")
            arguments = [self.sum()]
            while self.take(","):
                arguments.append(self.sum())
            self.expect(")")
            if len(arguments) != FUNCTIONS[value]:
                raise FormulaError(f"{value} given {len(arguments)} arguments, needs {FUNCTIONS[value]}: {self.text!r}")
            return ("call", value, arguments)
        if self.take("("):
            tree = self.sum()
            self.expect(")")
            return tree
        if kind is None:
            raise FormulaError(f"expression ends early: {self.text!r}")
        raise FormulaError(f"unexpected {value!r} in {self.text!r}")


# Evaluate with lazy parameters
class Evaluator:
    def __init__(self, global_definitions, local_definitions=None, draw=0.0):
        self.scopes = {"global": dict(global_definitions), "local": dict(local_definitions or {})}
        self.draw = draw
        self.values = {}
        self.open = []
        self.assumed_zero = set()
        self.draws = 0

    def evaluate(self, text, local=True):
        return self.walk(Parser(text).parse(), local)

    def value(self, name, local):
        scope = "local" if local and name in self.scopes["local"] else "global"
        key = (scope, name)
        if key in self.values:
            return self.values[key]
        definition = self.scopes[scope].get(name)
        if definition is None:
            if name.endswith("_mc") or name in ZERO_SWITCHES:
                self.assumed_zero.add(name)
                return 0.0
            raise FormulaError(f"parameter {name} is not defined")
        if isinstance(definition, Unreadable):
            raise FormulaError(f"cannot read the definition of {name}: {definition.reason}")
        if key in self.open:
            raise FormulaError(f"parameter {name} refers to itself")
        self.open.append(key)
        try:
            value = definition if isinstance(definition, float) else self.evaluate(definition, scope == "local")
        except FormulaError as error:
            raise FormulaError(f"{name}: {error}") from None
        finally:
            self.open.pop()
        self.values[key] = value
        return value

    def walk(self, tree, local):
        kind = tree[0]
        if kind == "number":
            return tree[1]
        if kind == "name":
            return self.value(tree[1], local)
        if kind == "negate":
            return -self.walk(tree[1], local)
        if kind == "call":
            return self.call(tree[1], [self.walk(argument, local) for argument in tree[2]])
        left, right = self.walk(tree[1], local), self.walk(tree[2], local)
        try:
            if kind == "+":
                return left + right
            if kind == "-":
                return left - right
            if kind == "*":
                return left * right
            if kind == "/":
                return left / right
            return math.pow(left, right)
        except (ZeroDivisionError, ValueError, OverflowError) as error:
            raise FormulaError(f"{left:g} {kind} {right:g}: {error}") from None

    def call(self, function, arguments):
        # AGAUSS returns its nominal moved by the drawn number of sigmas, so a draw of 1 is one sigma.
        if function == "agauss":
            nominal, variation, sigmas = arguments
            if sigmas == 0:
                raise FormulaError("AGAUSS with zero sigmas")
            self.draws += 1
            return nominal + self.draw * variation / sigmas
        try:
            if function == "sqrt":
                return math.sqrt(arguments[0])
            if function == "exp":
                return math.exp(arguments[0])
            if function == "abs":
                return abs(arguments[0])
            if function == "min":
                return min(arguments)
            if function == "max":
                return max(arguments)
            return math.pow(*arguments)
        except (ValueError, OverflowError) as error:
            raise FormulaError(f"{function}{tuple(arguments)}: {error}") from None


# Join continuation lines
def read_statements(lines, first_line=1):
    statements = []
    for number, line in enumerate(lines, first_line):
        text = line.split(";", 1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not statements:
                raise FormulaError(f"line {number}: continuation without a statement")
            statements[-1][1] += " " + text[1:]
        else:
            statements.append([number, text])
    return statements


# Read one value
def read_value(text, at):
    if text.startswith("{", at):
        depth = 0
        for end in range(at, len(text)):
            depth += {"{": 1, "}": -1}.get(text[end], 0)
            if depth == 0:
                return text[at + 1:end], end + 1
        return Unreadable("unbalanced braces"), len(text)
    if text.startswith("'", at):
        end = text.find("'", at + 1)
        if end < 0:
            return Unreadable("unbalanced quotes"), len(text)
        return text[at + 1:end], end + 1
    match = BARE_VALUE.match(text, at)
    if not match:
        return Unreadable("no value"), len(text)
    return match.group(), match.end()


# Read name = value pairs
def read_assignments(text, where):
    definitions = {}
    name = None
    at = 0
    while text[at:].strip():
        match = ASSIGNMENT.match(text, at)
        if not match:
            if name is None:
                raise FormulaError(f"{where}: no assignment in {text.strip()!r}")
            # The kit's corner files put process terms after some closing braces.
            # Such a name is kept as unreadable and fails only where a formula uses it.
            definitions[name] = Unreadable(f"text after its value at {where}: {text[at:].strip()!r}")
            break
        name = match.group(1).lower()
        definitions[name], at = read_value(text, match.end())
    return definitions


# Read kit parameters of one corner
def read_kit_parameters(continuous, corner):
    definitions = {}
    for path in (continuous / f"parameters_fet_{corner}.spice", continuous / "models_global.spice"):
        if not path.is_file():
            raise FormulaError(f"{path} is missing")
        print(f"reading {path}")
        for number, text in read_statements(path.read_text().splitlines()):
            words = text.split(None, 1)
            if words[0].lower() == ".param" and len(words) == 2:
                definitions.update(read_assignments(words[1], f"{path.name}:{number}"))
    definitions.update(FIXED)
    return definitions


# Find one device subcircuit
def read_subcircuit(path, lines, model):
    header = re.compile(r"\s*\.subckt\s+" + re.escape(model) + r"(?=\s|$)", re.I)
    starts = [number for number, line in enumerate(lines) if header.match(line)]
    if not starts:
        return None
    if len(starts) > 1:
        raise FormulaError(f"{path.name} defines {model} {len(starts)} times")
    start = starts[0]
    ending = re.compile(r"\s*\.ends\b", re.I)
    end = next((number for number in range(start + 1, len(lines)) if ending.match(lines[number])), None)
    if end is None:
        raise FormulaError(f"{path.name}:{start + 1}: {model} has no .ends")
    statements = read_statements(lines[start:end], start + 1)

    # Collect subcircuit parameters
    parameters = {}
    first = re.search(r"[A-Za-z_]\w*\s*=", statements[0][1])
    if first:
        parameters.update(read_assignments(statements[0][1][first.start():], f"{path.name}:{start + 1}"))
    for number, text in statements[1:]:
        words = text.split(None, 1)
        if words[0].lower() == ".param" and len(words) == 2:
            parameters.update(read_assignments(words[1], f"{path.name}:{number}"))

    # Find delvto on the device line
    formulas = []
    for number, text in statements[1:]:
        if text[0] in "mM":
            for match in re.finditer(r"(?<!\w)delvto\s*=\s*", text, re.I):
                formulas.append((number, read_value(text, match.end())[0]))
    if len(formulas) != 1:
        raise FormulaError(f"{path.name}:{start + 1}: {model} has {len(formulas)} delvto expressions on its device line, not one")
    number, delvto = formulas[0]
    if isinstance(delvto, Unreadable):
        raise FormulaError(f"{path.name}:{number}: cannot read delvto of {model}: {delvto.reason}")
    return Subcircuit(model, parameters, delvto)


# Find a mismatch model card
def model_card_mismatch(combined, model, corner):
    corner_file = combined / "corners" / f"{corner}.spice"
    if not corner_file.is_file():
        return None
    for line in corner_file.read_text().splitlines():
        if line.lower().startswith(".include") and f"/{model}__mismatch.corner.spice" in line:
            return f"{Path(line.split(None, 1)[1].strip(chr(34))).name}, included by corners/{corner}.spice"
    return None


# Sigma of one drawn expression: its value at a draw of one sigma less its nominal, after checking that it holds one
# AGAUSS draw, moves linearly with it and is switched by MC_MM_SWITCH
def draw_sigma(expression, what, kit_parameters, local):
    def value(draw, switch=1.0):
        evaluator = Evaluator({**kit_parameters, "mc_mm_switch": switch}, local, draw)
        try:
            return evaluator.evaluate(expression), evaluator
        except FormulaError as error:
            raise FormulaError(f"{what}: {error}") from None

    nominal, _ = value(0.0)
    drawn, evaluator = value(1.0)
    twice, _ = value(2.0)
    switched_off, _ = value(1.0, switch=0.0)
    sigma = drawn - nominal

    # Check the shape the difference relies on
    if evaluator.draws != 1:
        raise FormulaError(f"{what} holds {evaluator.draws} AGAUSS draws, not one")
    if sigma == 0:
        raise FormulaError(f"{what} does not move with its AGAUSS draw")
    if not math.isclose(twice - drawn, sigma, rel_tol=1e-9):
        raise FormulaError(f"{what} is not linear in its AGAUSS draw")
    if not math.isclose(switched_off, nominal, rel_tol=1e-12, abs_tol=abs(sigma) * 1e-12):
        raise FormulaError(f"the AGAUSS draw in {what} is not switched by MC_MM_SWITCH")
    return abs(sigma), evaluator.assumed_zero


# Evaluate the formula's sigma of delvto
def formula_sigma(subcircuit, kit_parameters, w_um, l_um):
    local = dict(subcircuit.parameters)
    local.update({"w": w_um, "l": l_um, "mult": 1.0})
    return draw_sigma(subcircuit.delvto, f"delvto of {subcircuit.model}", kit_parameters, local)


# Sigma of each parameter that a model card draws, from the card that serves W and L in the files the corner's
# kit file includes, with the .param values of those files; the card's own l, w and mult are the instance's
def card_sigmas(corner_file, model, w_um, l_um, kit_parameters):
    cards = model_cards(corner_file, model)
    serving = [card for card in cards if card_serves(card, w_um, l_um)]
    if not serving:
        raise FormulaError(f"no card of {model} in {corner_file.name} and its includes serves W {w_um:g} um, L {l_um:g} um")
    card = serving[-1]
    where = f"{card.path.name}:{card.line}"
    words = card.text.split(None, 3)
    if len(words) < 4 or words[2].lower() not in ("nmos", "pmos"):
        raise FormulaError(f"{where}: cannot read the card {card.name}")
    definitions = read_assignments(words[3], where)

    # Take every .param of the corner's files, where the card's slopes are defined
    parameters = dict(kit_parameters)
    for path, lines in model_files(corner_file):
        for number, text in read_statements(lines):
            words = text.split(None, 1)
            if words[0].lower() == ".param" and len(words) == 2:
                parameters.update(read_assignments(words[1], f"{path.name}:{number}"))
    parameters.update(FIXED)

    sigmas, assumed = {}, set()
    for name, definition in definitions.items():
        if isinstance(definition, str) and "agauss" in definition.lower():
            sigma, zero = draw_sigma(definition, f"{name} of {card.name} ({where})", parameters,
                                     {"w": w_um, "l": l_um, "mult": 1.0})
            sigmas[name] = sigma
            assumed |= zero
    if not sigmas:
        raise FormulaError(f"{where}: {card.name} draws no parameter")
    return card.name, sigmas, assumed


# Read device figures
def read_device(path, corners):
    device = read_json(path)
    if not isinstance(device, dict):
        raise InputError(f"{path.name}: not a JSON object")
    model = device.get("model")
    if not isinstance(model, str) or not re.fullmatch(r"\w+", model):
        raise InputError(f"{path.name}: model is missing or not a name")
    sizes = numbers(device, ("w_um", "l_um"), path.name)
    w_um, l_um = sizes["w_um"], sizes["l_um"]
    if w_um <= 0 or l_um <= 0:
        raise InputError(f"{path.name}: w_um and l_um must be positive")
    if not isinstance(device.get("corners"), dict):
        raise InputError(f"{path.name}: corners is missing")

    figures = {}
    for corner in corners:
        entry = device["corners"].get(corner)
        where = f"{path.name} at {corner}"
        if not isinstance(entry, dict):
            raise InputError(f"{path.name}: no entry for corner {corner}")
        values = numbers(entry, ("sigma_vth_v", "vth_per_delvto", "delvto_per_sigma_v"), where)
        sigma_vth, gain, reported = values["sigma_vth_v"], values["vth_per_delvto"], values["delvto_per_sigma_v"]
        instances = entry.get("instances")
        if sigma_vth <= 0 or gain == 0:
            raise InputError(f"{where}: sigma_vth_v must be positive and vth_per_delvto not zero")
        if isinstance(instances, bool) or not isinstance(instances, int):
            raise InputError(f"{where}: instances is missing or not a whole number")

        # Recompute the reported step from its parts
        measured = sigma_vth / abs(gain)
        if not math.isclose(abs(reported), measured, rel_tol=1e-6):
            raise InputError(f"{where}: delvto_per_sigma_v {reported:g} is not sigma_vth_v / |vth_per_delvto| = {measured:g}")
        figures[corner] = Figures(measured, instances, sigma_vth, read_variables(entry, where))
    return model, w_um, l_um, figures


# Random variables of a device at one corner, name to (step, Vth change), or None where the file has none
def read_variables(entry, where):
    listed = entry.get("random_variables")
    if listed is None:
        return None
    if not isinstance(listed, list) or not listed:
        raise InputError(f"{where}: random_variables is not a list of variables")
    variables = {}
    for index, item in enumerate(listed):
        at = f"{where} random variable {index}"
        name = item.get("name") if isinstance(item, dict) else None
        if not isinstance(name, str) or not isinstance(item.get("model"), bool) or name in variables:
            raise InputError(f"{at}: name or model is garbled")
        values = numbers(item, ("step", "vth_change_v"), at)
        if values["step"] == 0:
            raise InputError(f"{at}: the step of {name} is zero")
        variables[name] = (item["model"], values["step"], values["vth_change_v"])
    return variables


# Whether a measured sigma lies within the band of its formula, from enough instances
def judge(measured, formula, instances):
    ratio = measured / formula
    return abs(ratio - 1) <= LIMIT and instances >= FEWEST_INSTANCES, ratio


# Compare a card model's variables with the card: the same parameters, each step equal to the card's sigma, and
# sigma(Vth) within the band of the card's sigmas carried through each variable's own Vth change per unit
def compare_card(corner_file, model, w_um, l_um, kit_parameters, figures):
    card, sigmas, assumed = card_sigmas(corner_file, model, w_um, l_um, kit_parameters)
    if figures.variables is None:
        raise FormulaError("the device file lists no random_variables at this corner")
    lines = []
    if set(sigmas) != set(figures.variables):
        lines.append(f": {card} draws {', '.join(sorted(sigmas))}, the device file steps {', '.join(sorted(figures.variables))}: MISS")
        return False, lines
    passes = True
    through = 0.0
    for name in sorted(sigmas):
        on_card, step, vth_change = figures.variables[name]
        same = on_card and math.isclose(abs(step), sigmas[name], rel_tol=STEP_LIMIT)
        passes &= same
        through += (vth_change / step * sigmas[name]) ** 2
        lines.append(f" {name}: card {card} sigma {sigmas[name]:.6g}, device file step {abs(step):.6g}"
                     f"{'' if on_card else ' (not marked as a card parameter)'}, "
                     f"{'equal' if same else 'MISS'} within {STEP_LIMIT:g}; it moves Vth {vth_change * 1e3:.2f} mV")
    formula = math.sqrt(through)
    within, ratio = judge(figures.sigma_vth, formula, figures.instances)
    passes &= within
    verdict = "within 6%" if abs(ratio - 1) <= LIMIT else "misses 6%"
    if figures.instances < FEWEST_INSTANCES:
        verdict += f", but fails: the band is four standard errors only at {FEWEST_INSTANCES} instances or more"
    lines.append(f": sigma(Vth) measured {figures.sigma_vth * 1e3:.2f} mV over {figures.instances} instances, the card's "
                 f"sigmas through each variable's Vth change {formula * 1e3:.2f} mV, ratio {ratio:.4f}, {verdict}")
    if assumed:
        lines.append(f"    taken as 0, not defined in the kit's parameter files: {', '.join(sorted(assumed))}")
    return passes, lines


# Read the scope's corners
def read_corners(path):
    scope = read_toml(path)
    corners = scope.get("corners")
    if not isinstance(corners, list) or not corners or not all(
            isinstance(corner, str) and re.fullmatch(r"[a-z0-9_]+", corner) for corner in corners):
        raise FormulaError(f"{path}: corners must be a list of corner names")
    return corners


# Locate the kit
def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise FormulaError("PDK_ROOT is not set")
    combined = Path(root) / "sky130A" / "libs.tech" / "combined"
    models = combined / "continuous" / "models_fet.spice"
    if not models.is_file():
        raise FormulaError(f"{models} is missing")
    return combined


# Compare every device and corner
def compare(arguments):
    corners = read_corners(arguments.scope)
    combined = kit_root()
    continuous = combined / "continuous"
    allowed = {name if name.startswith(MODEL_PREFIX) else MODEL_PREFIX + name for name in arguments.allow_no_formula}
    print(f"scope {arguments.scope}: corners {', '.join(corners)}")

    device_files = sorted(arguments.devices.glob("*.json"))
    if not device_files:
        raise FormulaError(f"no device file in {arguments.devices}")

    models_path = continuous / "models_fet.spice"
    print(f"reading {models_path}")
    models_lines = models_path.read_text().splitlines()
    subcircuits = {}
    kit_parameters = {}
    passed = 0
    compared = 0
    failed = False

    for path in device_files:
        print(f"reading {display(path)}")
        try:
            model, w_um, l_um, figures = read_device(path, corners)
        except InputError as error:
            print(f"  {error}")
            compared += len(corners)
            failed = True
            continue

        for corner in corners:
            measured, instances = figures[corner].delvto_sigma, figures[corner].instances
            label = f"  {model} w={w_um:g} l={l_um:g} {corner}"
            try:
                # Read the subcircuit once per model
                if model not in subcircuits:
                    subcircuits[model] = read_subcircuit(models_path, models_lines, model)
                subcircuit = subcircuits[model]
                if corner not in kit_parameters:
                    kit_parameters[corner] = read_kit_parameters(continuous, corner)

                # A model with no delvto formula draws its mismatch on its card
                if subcircuit is None:
                    card = model_card_mismatch(combined, model, corner)
                    if card is None:
                        raise FormulaError(f"no .subckt {model} in {models_path.name}")
                    if model in allowed:
                        print(f"{label}: no delvto formula exists, its mismatch is in the model card ({card}); "
                              f"not compared, allowed by --allow-no-formula")
                        continue
                    print(f"{label}: no delvto formula exists, its mismatch is in the model card ({card}), so each "
                          f"parameter the card draws is compared")
                    passes, lines = compare_card(combined / "corners" / f"{corner}.spice", model, w_um, l_um,
                                                 kit_parameters[corner], figures[corner])
                    for line in lines:
                        print(f"{label}{line}")
                    compared += 1
                    passed += passes
                    failed |= not passes
                    continue

                formula, assumed_zero = formula_sigma(subcircuit, kit_parameters[corner], w_um, l_um)
            except (FormulaError, InputError) as error:
                print(f"{label}: cannot compare: {error}")
                compared += 1
                failed = True
                continue

            # Judge the ratio
            ratio = measured / formula
            within = abs(ratio - 1) <= LIMIT and instances >= FEWEST_INSTANCES
            compared += 1
            passed += within
            failed |= not within
            verdict = "within 6%" if abs(ratio - 1) <= LIMIT else "misses 6%"
            if instances < FEWEST_INSTANCES:
                verdict += f", but fails: the band is four standard errors only at {FEWEST_INSTANCES} instances or more"
            print(f"{label}: delvto sigma measured {measured * 1e3:.2f} mV over {instances} instances, "
                  f"formula {formula * 1e3:.2f} mV, ratio {ratio:.4f}, {verdict}")
            if assumed_zero:
                # These names come from the .lib section, which this check does not read.
                # The offsets they carry cancel in the difference of two draws.
                print(f"    taken as 0, not defined in the kit's parameter files: {', '.join(sorted(assumed_zero))}")

    if compared == 0:
        print("no device was compared")
        failed = True
    print(f"sigma(Vth) against the kit formula: {passed} of {compared} within 6%")
    return 1 if failed else 0


# Check the evaluator
def self_test():
    test = SelfTest((FormulaError, InputError))

    # Evaluate nested parameters
    definitions = read_assignments("a = {b*2} b = {c+1} c = 3 d = {sqrt(a+1)^2 - max(1, 2)} e = {2.5u*4meg}", "test")
    evaluator = Evaluator(definitions)
    test.check("nested parameters", evaluator.value("a", False) == 8.0)
    test.check("functions and powers", math.isclose(evaluator.value("d", False), 7.0))
    test.check("unit suffixes", math.isclose(evaluator.value("e", False), 10.0))
    test.check("local names shadow global ones",
               Evaluator({"x": "1"}, {"x": "as*2", "as": "0.5"}).evaluate("x + 1") == 2.0)

    # Refuse missing parameters
    test.check("missing parameter fails", test.refused(lambda: Evaluator(definitions).evaluate("a + nowhere")))
    test.check("global does not see local names", test.refused(lambda: Evaluator({"y": "as*2"}, {"as": "1"}).evaluate("y")))
    test.check("parameter referring to itself fails", test.refused(lambda: Evaluator({"p": "q+1", "q": "p"}).evaluate("p")))
    evaluator = Evaluator({})
    test.check("missing *_mc taken as 0 and reported",
               evaluator.evaluate("1 + sw_thing_mc") == 1.0 and evaluator.assumed_zero == {"sw_thing_mc"})

    # Refuse garbled expressions
    for text in ("2*(3+", "2 3", "1..2", "log(2)", "__import__('os').system('true')", "a ? 1 : 2", "3q", "sqrt(1, 2)"):
        test.check(f"garbled {text!r} fails", test.refused(lambda: Evaluator(definitions).evaluate(text)))
    trailing = read_assignments("p = {1} + q*AGAUSS(0,1,1)", "test")
    test.check("text after a value fails when used", test.refused(lambda: Evaluator(trailing).evaluate("p")))

    # Compare kit formulas with hand values
    try:
        combined = kit_root()
        continuous = combined / "continuous"
        models_path = continuous / "models_fet.spice"
        lines = models_path.read_text().splitlines()
        parameters = read_kit_parameters(continuous, "tt")
        w_um, l_um = 0.42, 0.15
        nfet = 3.356e-3 / math.sqrt(0.063) * (0.008 * 8 / 0.15 + 0.992) * (0.035 * 7 / 0.42 + 0.965) * (
            0.001 * 56 / 0.063 + 0.999)
        hvt = 5.5e-3 / math.sqrt(0.063)
        for model, hand in ((MODEL_PREFIX + "nfet_01v8", nfet), (MODEL_PREFIX + "pfet_01v8_hvt", hvt)):
            subcircuit = read_subcircuit(models_path, lines, model)
            if subcircuit is None:
                raise FormulaError(f"no .subckt {model} in {models_path.name}")
            sigma, _ = formula_sigma(subcircuit, parameters, w_um, l_um)
            print(f"  {model} w={w_um:g} l={l_um:g}: formula {sigma * 1e3:.4f} mV, hand-written expression {hand * 1e3:.4f} mV")
            test.check(f"{model} formula", math.isclose(sigma, hand, rel_tol=1e-9))

        # The kit's special_nfet_01v8 draws vth0, voff and toxe on the card inside its subcircuit
        special = MODEL_PREFIX + "special_nfet_01v8"
        root = math.sqrt(0.36 * 0.15)
        hand = {"vth0": 3.356e-3 / root, "voff": 0.007 / root, "toxe": 4.148e-9 * 3.443e-3 / root}
        card, sigmas, _ = card_sigmas(combined / "corners" / "tt.spice", special, 0.36, 0.15, parameters)
        print(f"  {special} w=0.36 l=0.15: {card} draws " + ", ".join(f"{name} {value:.6g}" for name, value in sorted(sigmas.items())))
        test.check(f"{special} card sigmas", card == f"{special}__model.1" and set(sigmas) == set(hand)
                   and all(math.isclose(sigmas[name], hand[name], rel_tol=1e-9) for name in hand))
    except (FormulaError, InputError) as error:
        print(f"  {error}")
        test.check("kit formulas", False)

    # A made-up card model: one card inside a subcircuit draws vth0 and toxe, so at W 0.5 um and L 0.2 um the sigmas
    # are 0.01 / sqrt(0.1) V and 4e-9 * 0.002 / sqrt(0.1) m
    with tempfile.TemporaryDirectory(prefix="sigma_vth_") as folder:
        folder = Path(folder)
        (folder / "nokit_fet__mismatch.corner.spice").write_text(".param nokit_fet__vth0_slope = 0.01 nokit_fet__toxe_slope = 0.002\n")
        cards = (".subckt nokit_fet d g s b\n.param l = 1 w = 1 mult = 1\n"
                 "mnokit_fet d g s b nokit_fet__model l = {l} w = {w}\n"
                 ".model nokit_fet__model.0 nmos\n+ lmin = 1.5e-07 lmax = 1e-06 wmin = 4.2e-07 wmax = 1e-06\n"
                 "* Process Parameters\n"
                 "+ toxe = {4e-09+MC_MM_SWITCH*AGAUSS(0,1.0,1)*(4e-9*1.0*(nokit_fet__toxe_slope/sqrt(l*w*mult)))}\n"
                 "+ vth0 = {0.4+MC_MM_SWITCH*AGAUSS(0,1.0,1)*(nokit_fet__vth0_slope/sqrt(l*w*mult))} lvth0 = 1e-08\n"
                 ".ends nokit_fet\n")
        (folder / "nokit_fet__tt.pm3.spice").write_text(cards)
        corner = folder / "tt.spice"
        corner.write_text(".include nokit_fet__tt.pm3.spice\n.include nokit_fet__mismatch.corner.spice\n")
        vth0, toxe = 0.01 / math.sqrt(0.1), 4e-9 * 0.002 / math.sqrt(0.1)
        try:
            card, sigmas, _ = card_sigmas(corner, "nokit_fet", 0.5, 0.2, {})
            test.check("made-up card sigmas by hand", card == "nokit_fet__model.0" and math.isclose(sigmas["vth0"], vth0)
                       and math.isclose(sigmas["toxe"], toxe) and set(sigmas) == {"vth0", "toxe"})
        except (FormulaError, InputError) as error:
            print(f"  {error}")
            test.check("made-up card sigmas by hand", False)

        # Vth changes of 10 and 20 mV a step give 22.36 mV through the card's sigmas; 6% either side of it
        formula = math.sqrt(0.01 ** 2 + 0.02 ** 2)

        def figures(sigma_vth, instances=2000, vth0_step=vth0, variables=None):
            return Figures(sigma_vth, instances, sigma_vth, variables or {"vth0": (True, vth0_step, 0.01), "toxe": (True, toxe, 0.02)})

        for label, case, expected in [
                ("sigma(Vth) 5.99% above the card's passes", figures(formula * 1.0599), True),
                ("sigma(Vth) 6.01% above fails", figures(formula * 1.0601), False),
                ("sigma(Vth) 5.99% below passes", figures(formula * 0.9401), True),
                ("sigma(Vth) 6.01% below fails", figures(formula * 0.9399), False),
                ("1999 instances fail", figures(formula, 1999), False),
                ("a step 1e-6 off the card's sigma passes", figures(formula, vth0_step=vth0 * (1 + 0.99e-6)), True),
                ("a step 2e-6 off fails", figures(formula, vth0_step=vth0 * (1 + 2e-6)), False),
                ("a negative step of the same size passes", figures(formula, vth0_step=-vth0), True),
                ("a variable the card does not draw fails", figures(formula, variables={"vth0": (True, vth0, 0.01),
                                                                                       "voff": (True, 0.03, 0.02)}), False),
                ("a variable not marked as on the card fails", figures(formula, variables={"vth0": (False, vth0, 0.01),
                                                                                          "toxe": (True, toxe, 0.02)}), False)]:
            try:
                passes, lines = compare_card(corner, "nokit_fet", 0.5, 0.2, {}, case)
            except (FormulaError, InputError) as error:
                print(f"  refused: {error}")
                passes = None
            test.check(label, passes == expected)
        test.check("a device file without random_variables is refused",
                   test.refused(compare_card, corner, "nokit_fet", 0.5, 0.2, {}, Figures(formula, 2000, formula, None)))
        test.check("a size no card serves is refused", test.refused(card_sigmas, corner, "nokit_fet", 1.5, 0.2, {}))
        (folder / "nokit_fet__mismatch.corner.spice").write_text("* no slopes\n")
        test.check("a slope that no file defines is refused", test.refused(card_sigmas, corner, "nokit_fet", 0.5, 0.2, {}))

    return test.finish()


def main():
    parser = argparse.ArgumentParser(description="Compare measured sigma(Vth) with the kit's mismatch formula.")
    parser.add_argument("--scope", type=Path, help="scope TOML file with its corners list")
    parser.add_argument("--devices", type=Path, default=REPOSITORY / "build" / "devices",
                        help="folder of device JSON files")
    parser.add_argument("--allow-no-formula", action="append", default=[], metavar="MODEL",
                        help="leave MODEL uncompared when the kit has no delvto formula for it")
    parser.add_argument("--self-test", action="store_true", help="check the expression evaluator and exit")
    arguments = parse_scope_options(parser)

    if arguments.self_test:
        return self_test()
    try:
        return compare(arguments)
    except (FormulaError, InputError) as error:
        print(f"sigma_vth_by_formula: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
