# Reference check tools

import math
import os
import re
import subprocess
import tempfile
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
