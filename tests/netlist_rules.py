# ----------------------------------------------------------------------------
# netlist_rules.py    netlist rule checker for spice/ blocks
# ----------------------------------------------------------------------------

import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

# ============================================================================
# Project tables
# ============================================================================

LEAF_PORTS = {
    "rb_reference": "vdd vss trim4 trim3 trim2 trim1 trim0 iref",
    "rb_mirror_tree": "vdd vss iref test_en itest bias_cp_n bias_cp_p bias_cn_n bias_cn_p "
                      "bias_fs_n bias_fs_p bias_os_n",
    "rb_compressor": "vdd vss in out bias_n bias_p",
    "rb_first_stage": "vdd vss inp inn out bias_n bias_p",
    "rb_output_stage": "vdd vss in out bias_n",
}
LEAF_PORTS = {block: ports.split() for block, ports in LEAF_PORTS.items()}

TOP = "railbuffer"
TOP_PORTS = "vdd vss inp out trim4 trim3 trim2 trim1 trim0 test_en itest".split()

FETS = {
    "sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__nfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8",
    "sky130_fd_pr__pfet_01v8_lvt",
}
PASSIVE_NODES = {
    "sky130_fd_pr__res_xhigh_po": 3,
    "sky130_fd_pr__res_high_po": 3,
    "sky130_fd_pr__cap_mim_m3_1": 2,
    "sky130_fd_pr__cap_mim_m3_2": 2,
}

MIN_LENGTH = 0.35
MIN_LVT_WIDTH = 0.42
DIFFUSION = 0.29
JUNCTION_TOLERANCE = 0.01
MAX_WIRE_CAP = 50e-15

MULTIPLIERS = ("m", "mult", "nf")
JUNCTIONS = ("ad", "as", "pd", "ps")

# rule names, in the order of the project rules
PARSE = "parse"
DEVICES = "devices"
JUNCTION = "junctions"
MULTIPLIER = "multiplier"
PORTS = "ports"

# ============================================================================
# Values
# ============================================================================

NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)$")
SCALES = [("meg", 1e6), ("mil", 25.4e-6), ("t", 1e12), ("g", 1e9), ("k", 1e3),
          ("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15), ("a", 1e-18)]

NAME = re.compile(r"^[a-z][a-z0-9_.#\[\]<>:!-]*$")
NODE = re.compile(r"^[a-z0-9_.#\[\]<>:!-]+$")


def spice_value(text):
    """SPICE number with its scale suffix applied; trailing letters after it are ignored."""
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"not a plain number: {text!r}")
    value = float(match.group(1))
    suffix = match.group(2)
    for prefix, scale in SCALES:
        if suffix.startswith(prefix):
            return value * scale
    return value


def in_units(text, per_si_unit):
    """Size in um or um^2; a bare number is already in them, a suffixed one is in SI units."""
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"not a plain number: {text!r}")
    if not match.group(2):
        return float(match.group(1))
    return spice_value(text) * per_si_unit


def micrometres(text):
    return in_units(text, 1e6)


# ============================================================================
# Parser
# ============================================================================

@dataclass
class Violation:
    rule: str
    line: int
    message: str

    def __str__(self):
        return f"line {self.line}: [{self.rule}] {self.message}"


@dataclass
class Card:
    line: int
    tokens: list


@dataclass
class Subcircuit:
    name: str
    ports: list
    line: int
    cards: list = field(default_factory=list)


@dataclass
class Netlist:
    path: Path
    subcircuits: dict = field(default_factory=dict)
    outside: list = field(default_factory=list)
    violations: list = field(default_factory=list)


def logical_lines(text):
    """Comment-free lines with continuations joined, as (first line number, text)."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip().lower()
        if not line or line.startswith("*"):
            continue

        # $ opens a comment only after white space, ; anywhere
        line = re.split(r"(?:^|\s)\$|;", line, maxsplit=1)[0].strip()
        if line.startswith("+"):
            if not lines:
                lines.append((number, None))
            elif lines[-1][1] is not None:
                lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        if line:
            lines.append((number, line))
    return lines


def tokenize(line):
    return re.sub(r"\s*=\s*", "=", line).split()


def parse(path):
    path = Path(path)
    netlist = Netlist(path)
    try:
        text = path.read_bytes().decode("ascii")
    except (OSError, UnicodeDecodeError) as error:
        netlist.violations.append(Violation(PARSE, 0, f"unreadable file: {error}"))
        return netlist

    current = None
    for number, line in logical_lines(text):
        if line is None:
            netlist.violations.append(Violation(PARSE, number, "continuation without a card"))
            continue
        tokens = tokenize(line)

        if tokens[0] == ".subckt":
            if current is not None:
                netlist.violations.append(Violation(PARSE, number, "nested .subckt"))
                continue
            if len(tokens) < 2 or not NAME.match(tokens[1]):
                netlist.violations.append(Violation(PARSE, number, "unreadable .subckt line"))
                continue
            ports = []
            for token in tokens[2:]:
                if token == "params:" or "=" in token:
                    break
                if not NODE.match(token):
                    netlist.violations.append(Violation(PARSE, number, f"bad port name {token!r}"))
                ports.append(token)
            if tokens[1] in netlist.subcircuits:
                netlist.violations.append(Violation(PARSE, number, f"{tokens[1]} defined twice"))
            current = Subcircuit(tokens[1], ports, number)
            netlist.subcircuits[tokens[1]] = current
        elif tokens[0] == ".ends":
            if current is None:
                netlist.violations.append(Violation(PARSE, number, ".ends without .subckt"))
            elif len(tokens) > 1 and tokens[1] != current.name:
                netlist.violations.append(Violation(PARSE, number, f".ends {tokens[1]} closes {current.name}"))
            current = None
        else:
            card = Card(number, tokens)
            problem = card_problem(tokens)
            if problem:
                netlist.violations.append(Violation(PARSE, number, problem))
            (current.cards if current is not None else netlist.outside).append(card)

    if current is not None:
        netlist.violations.append(Violation(PARSE, current.line, f".subckt {current.name} never closed"))
    return netlist


def card_problem(tokens):
    """Why a card cannot be read, or None."""
    first = tokens[0]
    if first.startswith("."):
        known = (".param", ".include", ".lib", ".global", ".option", ".options", ".end", ".endl")
        return None if first in known else f"unknown control card {first}"
    if not NAME.match(first):
        return f"unreadable element name {first!r}"
    if first[0] in "xm":
        return instance_problem(tokens)
    if first[0] in "rc":
        return None if len(tokens) >= 4 and all(NODE.match(node) for node in tokens[1:3]) \
            else "two nodes and a value expected"
    return None


def instance_problem(tokens):
    positional = []
    seen_parameter = False
    for token in tokens[1:]:
        if "=" in token:
            key, _, value = token.partition("=")
            if not NAME.match(key) or not value:
                return f"unreadable parameter {token!r}"
            seen_parameter = True
        elif seen_parameter:
            return f"stray token {token!r} after the parameters"
        elif not NODE.match(token):
            return f"unreadable node {token!r}"
        else:
            positional.append(token)
    if len(positional) < 2:
        return "nodes and a model expected"
    return None


def split_instance(tokens):
    """Nodes, model and lower-case parameters of an x or m card."""
    positional = [token for token in tokens[1:] if "=" not in token]
    parameters = dict(token.split("=", 1) for token in tokens[1:] if "=" in token)
    return positional[:-1], positional[-1], parameters


# ============================================================================
# Rules
# ============================================================================

def check_devices(cards, violations):
    for card in cards:
        first = card.tokens[0]
        name = first

        if first.startswith("."):
            violations.append(Violation(DEVICES, card.line, f"{first} card inside a leaf"))
            continue

        if first[0] == "c" and name.startswith("cw_"):
            try:
                value = spice_value(card.tokens[3])
            except (ValueError, IndexError):
                violations.append(Violation(PARSE, card.line, f"{name} has no plain value"))
                continue
            if len(card.tokens) != 4:
                violations.append(Violation(DEVICES, card.line, f"{name} carries more than a value"))
            elif not 0 < value <= MAX_WIRE_CAP:
                violations.append(Violation(DEVICES, card.line, f"{name} is {value:.3g} F, above 50 fF"))
            continue

        if first[0] != "x":
            violations.append(Violation(DEVICES, card.line, f"{name} is not a kit device"))
            continue
        if instance_problem(card.tokens):
            continue

        nodes, model, parameters = split_instance(card.tokens)
        if model in PASSIVE_NODES:
            if len(nodes) != PASSIVE_NODES[model]:
                violations.append(Violation(DEVICES, card.line, f"{name} needs {PASSIVE_NODES[model]} nodes"))
            continue
        if model not in FETS:
            violations.append(Violation(DEVICES, card.line, f"{name} uses {model}, not an allowed device"))
            continue
        if len(nodes) != 4:
            violations.append(Violation(DEVICES, card.line, f"{name} needs 4 nodes"))
            continue

        sizes = {}
        for key in ("w", "l"):
            if key not in parameters:
                violations.append(Violation(DEVICES, card.line, f"{name} has no {key}"))
                continue
            try:
                sizes[key] = micrometres(parameters[key])
            except ValueError as error:
                violations.append(Violation(PARSE, card.line, f"{name} {key}: {error}"))
        if "l" in sizes and sizes["l"] < MIN_LENGTH - 1e-9:
            violations.append(Violation(DEVICES, card.line, f"{name} has l = {sizes['l']:g} um, below 0.35"))
        if "w" in sizes and sizes["w"] <= 0:
            violations.append(Violation(DEVICES, card.line, f"{name} has no positive w"))
        if model.endswith("nfet_01v8_lvt") and sizes.get("w", MIN_LVT_WIDTH) < MIN_LVT_WIDTH - 1e-9:
            violations.append(Violation(DEVICES, card.line, f"{name} has w below 0.42 um"))


def check_junctions(cards, violations):
    for card in cards:
        if card.tokens[0][0] != "x" or instance_problem(card.tokens):
            continue
        nodes, model, parameters = split_instance(card.tokens)
        if model not in FETS:
            continue
        name = card.tokens[0]

        missing = [key for key in JUNCTIONS if key not in parameters]
        if missing:
            violations.append(Violation(JUNCTION, card.line, f"{name} lacks {' '.join(missing)}"))
            continue
        try:
            width = micrometres(parameters["w"])
        except (KeyError, ValueError):
            continue

        # one finger with 0.29 um of diffusion each side
        expected = {"ad": width * DIFFUSION, "as": width * DIFFUSION,
                    "pd": 2 * (width + DIFFUSION), "ps": 2 * (width + DIFFUSION)}
        for key in JUNCTIONS:
            try:
                value = in_units(parameters[key], 1e12 if key in ("ad", "as") else 1e6)
            except ValueError as error:
                violations.append(Violation(PARSE, card.line, f"{name} {key}: {error}"))
                continue
            if not math.isclose(value, expected[key], abs_tol=JUNCTION_TOLERANCE):
                violations.append(Violation(
                    JUNCTION, card.line, f"{name} {key} = {value:g}, expected {expected[key]:.4g}"))


def check_multipliers(cards, violations):
    for card in cards:
        if card.tokens[0].startswith("."):
            continue
        for token in card.tokens[1:]:
            key = token.split("=", 1)[0]
            if "=" in token and key in MULTIPLIERS:
                violations.append(Violation(MULTIPLIER, card.line, f"{card.tokens[0]} carries {key}="))


def check_ports(netlist, block, ports, violations, only_block):
    subcircuit = netlist.subcircuits.get(block)
    if subcircuit is None:
        violations.append(Violation(PORTS, 0, f"no .subckt {block}"))
        return
    if subcircuit.ports != ports:
        violations.append(Violation(
            PORTS, subcircuit.line, f"ports are '{' '.join(subcircuit.ports)}', expected '{' '.join(ports)}'"))
    others = sorted(set(netlist.subcircuits) - {block})
    if only_block and others:
        violations.append(Violation(PORTS, 0, f"more than one block in the file: {' '.join(others)}"))


# ============================================================================
# Entry points
# ============================================================================

def check_leaf(path, block, ports=None):
    ports = LEAF_PORTS[block] if ports is None else ports
    netlist = parse(path)
    violations = list(netlist.violations)

    cards = [card for subcircuit in netlist.subcircuits.values() for card in subcircuit.cards]
    for card in netlist.outside:
        if card.tokens[0] == ".end":
            continue
        violations.append(Violation(DEVICES, card.line, f"{card.tokens[0]} outside the block"))
    check_devices(cards, violations)
    check_junctions(cards, violations)
    check_multipliers(cards + netlist.outside, violations)
    check_ports(netlist, block, ports, violations, only_block=True)
    return violations


def check_top(path, block=TOP, ports=None):
    ports = TOP_PORTS if ports is None else ports
    netlist = parse(path)
    violations = list(netlist.violations)

    cards = [card for subcircuit in netlist.subcircuits.values() for card in subcircuit.cards]
    check_multipliers(cards + netlist.outside, violations)
    check_ports(netlist, block, ports, violations, only_block=False)
    return violations


def main(arguments):
    failed = False
    for argument in arguments:
        path = Path(argument)
        block = path.stem
        violations = check_top(path) if block == TOP else check_leaf(path, block, LEAF_PORTS.get(block, []))
        for violation in violations:
            print(f"{path}: {violation}")
        failed = failed or bool(violations)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
