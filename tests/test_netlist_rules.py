# ----------------------------------------------------------------------------
# test_netlist_rules.py    netlist rules on spice/ and on test cases
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

import netlist_rules as rules
from netlist_rules import DEVICES, JUNCTION, MULTIPLIER, PARSE, PORTS

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"
CASES = Path(__file__).resolve().parent / "cases"

CASE_BLOCK = "rb_output_stage"

LEAF_RULES = [DEVICES, JUNCTION, MULTIPLIER, PORTS]
TOP_RULES = [MULTIPLIER, PORTS]
ALL_RULES = {PARSE, DEVICES, JUNCTION, MULTIPLIER, PORTS}


def report(violations, wanted):
    return "\n".join(str(violation) for violation in violations if violation.rule in wanted)


# ============================================================================
# Project netlists
# ============================================================================

# A missing leaf fails here on purpose, so an unbuilt block stays visible.
@pytest.mark.parametrize("rule", LEAF_RULES)
@pytest.mark.parametrize("block", sorted(rules.LEAF_PORTS))
def test_leaf(block, rule):
    path = SPICE / f"{block}.spice"
    assert path.is_file(), f"{path.relative_to(ROOT)} is missing"
    failures = report(rules.check_leaf(path, block), {rule, PARSE})
    assert not failures, failures


@pytest.mark.parametrize("rule", TOP_RULES)
def test_top(rule):
    path = SPICE / f"{rules.TOP}.spice"
    assert path.is_file(), f"{path.relative_to(ROOT)} is missing"
    failures = report(rules.check_top(path), {rule, PARSE})
    assert not failures, failures


def test_no_unlisted_blocks():
    known = set(rules.LEAF_PORTS) | {rules.TOP}
    unlisted = sorted(path.name for path in SPICE.glob("*.spice") if path.stem not in known)
    assert not unlisted, f"blocks without a port table: {' '.join(unlisted)}"


# ============================================================================
# Cases
# ============================================================================

LEAF_CASES = [
    ("good.spice", set()),
    ("suffixed_sizes.spice", set()),
    ("short_channel.spice", {DEVICES}),
    ("short_channel_suffix.spice", {DEVICES}),
    ("foreign_model.spice", {DEVICES}),
    ("narrow_lvt.spice", {DEVICES}),
    ("ideal_source.spice", {DEVICES}),
    ("plain_capacitor.spice", {DEVICES}),
    ("heavy_wire_cap.spice", {DEVICES}),
    ("missing_junctions.spice", {JUNCTION}),
    ("wrong_junctions.spice", {JUNCTION}),
    ("multiplied_instance.spice", {MULTIPLIER}),
    ("fingered_instance.spice", {MULTIPLIER}),
    ("wrong_ports.spice", {PORTS}),
    ("garbled_line.spice", {PARSE}),
]


@pytest.mark.parametrize("name, expected", LEAF_CASES)
def test_leaf_case(name, expected):
    violations = rules.check_leaf(CASES / name, CASE_BLOCK)
    assert {violation.rule for violation in violations} == expected, report(violations, ALL_RULES)


def test_top_case_multiplied():
    violations = rules.check_top(CASES / "multiplied_subcircuit.spice")
    assert {violation.rule for violation in violations} == {MULTIPLIER}


def test_top_case_clean(tmp_path):
    path = tmp_path / "railbuffer.spice"
    path.write_text((CASES / "multiplied_subcircuit.spice").read_text().replace(" m=2", ""))
    assert rules.check_top(path) == []


def test_top_case_wrong_ports(tmp_path):
    path = tmp_path / "railbuffer.spice"
    path.write_text((CASES / "multiplied_subcircuit.spice").read_text()
                    .replace(" m=2", "").replace("inp out trim4", "out inp trim4"))
    assert {violation.rule for violation in rules.check_top(path)} == {PORTS}


# ============================================================================
# Parser
# ============================================================================

HEAD = ".subckt rb_output_stage vdd vss in out bias_n\n"
TAIL = ".ends rb_output_stage\n"
FET = "xm1 out in vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58\n"

GARBLED = {
    "leading continuation": "+ w=2\n" + HEAD + FET + TAIL,
    "unknown card": HEAD + ".model nshort nmos\n" + FET + TAIL,
    "unclosed block": HEAD + FET,
    "stray ends": HEAD + FET + TAIL + TAIL,
    "empty parameter": HEAD + FET.replace("w=2", "w=") + TAIL,
    "bare instance": HEAD + "xm1\n" + TAIL,
    "parameter as a card": HEAD + FET + "w=2 l=1\n" + TAIL,
    "capacitor without value": HEAD + FET + "cw_out out\n" + TAIL,
    "expression size": HEAD + FET.replace("w=2", "w={wn}") + TAIL,
    "non-ascii": HEAD + FET.replace("out", "\u00f6ut", 1) + TAIL,
}


@pytest.mark.parametrize("text", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_text_fails(tmp_path, text):
    path = tmp_path / "rb_output_stage.spice"
    path.write_text(text, encoding="utf-8")
    assert PARSE in {violation.rule for violation in rules.check_leaf(path, CASE_BLOCK)}


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "rb_output_stage.spice"
    path.write_bytes(b"\xff\xfe\x00garbage")
    assert PARSE in {violation.rule for violation in rules.check_leaf(path, CASE_BLOCK)}


def test_missing_file_fails(tmp_path):
    assert PARSE in {violation.rule for violation in rules.check_leaf(tmp_path / "none.spice", CASE_BLOCK)}


def test_comments_and_continuations():
    text = (
        "* banner\n"
        + HEAD.upper()
        + "xm1 out in vss vss sky130_fd_pr__nfet_01v8 $ trailing note\n"
        + "* interleaved comment\n"
        + "+ w = 2 l = 4 ; inline\n"
        + "+ ad=0.58 as=0.58 pd=4.58 ps=4.58\n"
        + TAIL
    )
    netlist = rules.logical_lines(text)
    assert netlist == [
        (2, HEAD.strip()),
        (3, "xm1 out in vss vss sky130_fd_pr__nfet_01v8 w = 2 l = 4 ad=0.58 as=0.58 pd=4.58 ps=4.58"),
        (7, TAIL.strip()),
    ]


@pytest.mark.parametrize("text, um", [
    ("0.35", 0.35), ("0.35u", 0.35), ("350n", 0.35), ("3.5e-1", 0.35), (".35", 0.35), ("0.35um", 0.35),
])
def test_sizes_in_micrometres(text, um):
    assert rules.micrometres(text) == pytest.approx(um)


@pytest.mark.parametrize("text, value", [
    ("2f", 2e-15), ("1.5ff", 1.5e-15), ("0.1p", 1e-13), ("1meg", 1e6), ("4.7k", 4.7e3), ("10", 10.0),
])
def test_spice_values(text, value):
    assert rules.spice_value(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["{wn}", "abc", "1..2", ""])
def test_values_that_are_not_numbers(text):
    with pytest.raises(ValueError):
        rules.micrometres(text)
