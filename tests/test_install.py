"""The same package versions on every host: the constraints file, its use, and the installed versions."""

import re
from importlib import metadata
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CONSTRAINTS = ROOT / "constraints.txt"


def pinned(text):
    """{name: version} of a constraints file, every line a comment or name==version."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        match = re.fullmatch(r"([A-Za-z0-9][A-Za-z0-9._-]*)==([0-9][A-Za-z0-9.+!-]*)", line.strip())
        if not match:
            raise ValueError(f"constraints line {number} is not name==version: {line!r}")
        name = re.sub(r"[-_.]+", "-", match.group(1)).lower()
        if name in found:
            raise ValueError(f"constraints line {number} pins {name} again")
        found[name] = match.group(2)
    if not found:
        raise ValueError("the constraints file pins nothing")
    return found


def test_ci_and_the_test_command_install_with_the_constraints():
    assert '.venv/bin/pip install -q -c constraints.txt -e ".[test]"' in (ROOT / ".ci" / "run").read_text()
    readme = (ROOT / "README.md").read_text()
    assert '.venv/bin/pip install -c constraints.txt -e ".[test]" && bash tests/run' in readme


def test_every_dependency_is_pinned():
    versions = pinned(CONSTRAINTS.read_text())
    for name in ("numpy", "scipy", "matplotlib", "liberty-parser", "spicelib", "tqdm", "pytest"):
        assert name in versions, name


def test_installed_versions_are_the_pinned_ones():
    # a venv installed without the constraints may hold other versions, and CI's never does
    versions = pinned(CONSTRAINTS.read_text())
    installed = {re.sub(r"[-_.]+", "-", item.metadata["Name"]).lower(): item.version
                 for item in metadata.distributions()}
    assert {name: installed.get(name) for name in versions} == versions


@pytest.mark.parametrize("text", ["", "# only a comment\n", "numpy>=2.0\n", "numpy==2.4.6\nnumpy==2.4.5\n",
                                  "numpy\n"])
def test_garbled_constraints_refused(text):
    with pytest.raises(ValueError):
        pinned(text)
