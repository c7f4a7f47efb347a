"""Every expected failure is strict, names the exception it expects, and names its row of the pending list or,
for a design review finding that did not reproduce, its row of the design review table."""

import importlib.util
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PENDING = ROOT / "signoff" / "pending"
REVIEW = ROOT / "doc" / "design_review.rst"


def pending_rows(text):
    rows = set()
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        if not reason.strip():
            raise ValueError(f"pending line {number} has no reason: {line!r}")
        rows.add(key)
    if not rows:
        raise ValueError("the pending list has no rows")
    return rows


def review_rows(text):
    rows = set(re.findall(r"^\s*\* - (R\d+)\s*$", text, re.M))
    if not rows:
        raise ValueError("the design review table has no rows")
    return rows


def marks_of(module):
    """(test name, xfail Mark) for every xfail on a test function or on one of its parameter sets."""
    found = []
    for name, item in vars(module).items():
        if not name.startswith("test_") or not callable(item):
            continue
        for mark in getattr(item, "pytestmark", []):
            if mark.name == "xfail":
                found.append((name, mark))
            if mark.name != "parametrize":
                continue
            for value in mark.args[1] if len(mark.args) > 1 else mark.kwargs.get("argvalues", ()):
                for inner in getattr(value, "marks", ()):
                    if inner.name == "xfail":
                        found.append((name, inner))
    return found


def problems(marks, pending, review):
    """What is wrong with each (name, Mark): not strict, no exception named, or no row named."""
    found = []
    for name, mark in marks:
        if mark.args:
            found.append(f"{name}: the condition {mark.args[0]!r} makes the failure depend on the run")
        if mark.kwargs.get("strict") is not True:
            found.append(f"{name}: not strict")
        if "raises" not in mark.kwargs:
            found.append(f"{name}: names no exception (raises=)")
        reason = mark.kwargs.get("reason", "")
        named = set(re.findall(r"\b(?:project|arwire):\S*\w", reason)) & pending
        named |= {row for row in re.findall(r"\bR\d+\b", reason) if row in review}
        if not named:
            found.append(f"{name}: its reason names no row of the pending list or the design review table")
    return found


def load(path):
    name = f"expected_{path.stem}"
    if name in sys.modules:
        return sys.modules[name]
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


def test_every_expected_failure_names_its_row_and_exception():
    pending, review = pending_rows(PENDING.read_text()), review_rows(REVIEW.read_text())
    marks = []
    for path in sorted(Path(__file__).parent.glob("test_*.py")):
        if path.name != Path(__file__).name:
            marks += [(f"{path.name}::{name}", mark) for name, mark in marks_of(load(path))]
    assert len(marks) >= 8
    assert problems(marks, pending, review) == []


# the check itself, on made-up marks

ROWS = {"project:opensta-loops", "arwire:liberty:ss_100C_1v60/present"}
REVIEW_ROWS = {"R9", "R13"}


def xfail(*args, **kwargs):
    return pytest.mark.xfail(*args, **kwargs).mark


@pytest.mark.parametrize("mark", [
    xfail(strict=True, raises=AssertionError, reason="tool: loops; listed as project:opensta-loops"),
    xfail(strict=True, raises=AssertionError, reason="left out: arwire:liberty:ss_100C_1v60/present"),
    xfail(strict=True, raises=AssertionError, reason="design review finding R9 did not reproduce"),
])
def test_a_named_row_passes(mark):
    assert problems([("t", mark)], ROWS, REVIEW_ROWS) == []


@pytest.mark.parametrize("mark, says", [
    (xfail(raises=AssertionError, reason="project:opensta-loops"), "t: not strict"),
    (xfail(strict=False, raises=AssertionError, reason="project:opensta-loops"), "t: not strict"),
    (xfail(strict=True, reason="project:opensta-loops"), "t: names no exception (raises=)"),
    (xfail(strict=True, raises=AssertionError, reason="project:opensta-loop"), "t: its reason names no row"),
    (xfail(strict=True, raises=AssertionError, reason="finding R90 did not reproduce"), "t: its reason names no row"),
    (xfail(strict=True, raises=AssertionError), "t: its reason names no row"),
    (xfail(True, strict=True, raises=AssertionError, reason="project:opensta-loops"), "t: the condition True"),
])
def test_a_missing_part_is_a_problem(mark, says):
    found = problems([("t", mark)], ROWS, REVIEW_ROWS)
    assert len(found) == 1 and found[0].startswith(says)


def test_marks_found_on_functions_and_parameter_sets():
    class Module:
        pass

    @pytest.mark.xfail(strict=True, reason="a")
    def test_whole():
        pass

    @pytest.mark.parametrize("x", [1, pytest.param(2, marks=pytest.mark.xfail(strict=True, reason="b"))])
    def test_one_case(x):
        pass

    module = Module()
    module.test_whole, module.test_one_case, module.helper = test_whole, test_one_case, test_whole
    assert [(name, mark.kwargs["reason"]) for name, mark in marks_of(module)] == [("test_whole", "a"),
                                                                                  ("test_one_case", "b")]


@pytest.mark.parametrize("text", ["", "# only a comment\n", "project:x\n"])
def test_empty_or_garbled_pending_list_refused(text):
    with pytest.raises(ValueError):
        pending_rows(text)


def test_review_table_without_rows_refused():
    with pytest.raises(ValueError):
        review_rows("Design review findings\n======================\n")
