"""The package layout: a module imports only from its own folder and from the rows above it."""

import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parent.parent / "arwire"

# the layout table of the architecture, top row first
FOLDERS = {"cells": 1, "nets": 2, "reduction": 3, "timing": 4, "report": 5}
BASE = {"__init__", "kit", "errors", "progress", "processes", "files"}
COMMAND = {"cli", "entry", "__main__"}
TOP = 6
PLACES = {
    "cells": {"cells", "run", "measure", "characterize", "liberty", "verilog", "mapping"},
    "nets": {"net", "spef", "mna", "netlist", "cases"},
    "reduction": {"arnoldi", "reduce", "rom", "proof", "corner", "realize"},
    "timing": {"stage", "delaycalc", "sdf", "sta", "views", "check", "paths"},
}


def row(package, parts):
    """The table row of arwire.<parts>, or None where the table has no place for it."""
    if not parts:
        return 0
    if (package / parts[0]).is_dir():
        return FOLDERS.get(parts[0])
    if parts[0] in BASE:
        return 0
    if parts[0] in COMMAND:
        return TOP
    return None


def targets(package, path, node):
    """The arwire modules that one import statement names, as parts after arwire; None above the package."""
    if isinstance(node, ast.Import):
        names = [alias.name.split(".") for alias in node.names]
        return [parts[1:] for parts in names if parts[0] == "arwire"]
    if node.level == 0:
        parts = (node.module or "").split(".")
        if parts[0] != "arwire":
            return []
        base = parts[1:]
    else:
        here = list(path.relative_to(package).parent.parts)
        if node.level - 1 > len(here):
            return None
        base = here[:len(here) - (node.level - 1)] + (node.module.split(".") if node.module else [])
    found = []
    for alias in node.names:
        module = package.joinpath(*base, alias.name)
        # a name that is no module file is a name inside the module imported from
        found.append(base + [alias.name] if module.is_dir() or module.with_suffix(".py").is_file() else base)
    return found


def violations(package):
    if not (package / "__init__.py").is_file():
        return [f"{package}: no package here"]
    found = []
    for path in sorted(package.rglob("*.py")):
        where = path.relative_to(package)
        own = row(package, list(where.with_suffix("").parts))
        if own is None:
            found.append(f"{where}: not in a place of the layout table")
            continue
        try:
            tree = ast.parse(path.read_text(), filename=str(path))
        except SyntaxError as error:
            found.append(f"{where}: cannot be read ({error.msg})")
            continue
        for node in ast.walk(tree):
            if not isinstance(node, (ast.Import, ast.ImportFrom)):
                continue
            named = targets(package, path, node)
            if named is None:
                found.append(f"{where}:{node.lineno}: imports from above the package")
                continue
            for parts in named:
                other = row(package, parts)
                name = ".".join(["arwire"] + parts)
                if other is None:
                    found.append(f"{where}:{node.lineno}: imports {name}, which has no place in the layout table")
                elif other > own:
                    found.append(f"{where}:{node.lineno}: imports {name} from a row below its own")
    return found


# the package itself

def test_every_import_keeps_to_the_rows_above():
    assert violations(PACKAGE) == []


def test_folders_and_modules_are_those_of_the_table():
    folders = {path.name for path in PACKAGE.iterdir() if path.is_dir() and path.name != "__pycache__"}
    assert folders <= set(FOLDERS)
    for folder, modules in PLACES.items():
        assert (PACKAGE / folder / "__init__.py").is_file()
        assert {name for name in modules if (PACKAGE / folder / f"{name}.py").is_file()} == modules
    assert {path.stem for path in PACKAGE.glob("*.py")} == BASE | COMMAND
    assert (PACKAGE / "cells" / "decks" / "table.sp").is_file()


# made-up packages

def package_of(tmp_path, files):
    root = tmp_path / "arwire"
    for name in ["__init__.py", "kit.py", "errors.py", "cli.py", "cells/__init__.py", "cells/run.py",
                 "nets/__init__.py", "nets/spef.py", "nets/net.py", "timing/__init__.py", "timing/sdf.py"]:
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text("")
    for name, text in files.items():
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text(text)
    return root


@pytest.mark.parametrize("text", [
    "from . import spef\n", "from .net import Net\n", "from .. import kit, __version__\n",
    "from ..errors import ArwireError\n", "from ..cells import run\n", "from ..cells.run import execute\n",
    "import arwire.cells.run\n", "from arwire import kit\n", "import numpy\nfrom pathlib import Path\n",
])
def test_own_folder_and_rows_above_pass(tmp_path, text):
    assert violations(package_of(tmp_path, {"nets/cases.py": text})) == []


@pytest.mark.parametrize("text", [
    "from ..timing import sdf\n", "from ..timing.sdf import read\n", "from arwire.timing import sdf\n",
    "import arwire.timing.sdf\n", "from .. import cli\n",
])
def test_a_row_below_fails(tmp_path, text):
    found = violations(package_of(tmp_path, {"nets/cases.py": text}))
    assert len(found) == 1 and found[0].startswith("nets/cases.py:1: imports arwire.")


def test_an_unknown_module_fails(tmp_path):
    found = violations(package_of(tmp_path, {"nets/cases.py": "from ..elsewhere import x\n"}))
    assert found == ["nets/cases.py:1: imports arwire.elsewhere, which has no place in the layout table"]


def test_the_base_row_imports_no_folder(tmp_path):
    assert violations(package_of(tmp_path, {"progress.py": "from .errors import ArwireError\n"})) == []
    found = violations(package_of(tmp_path, {"progress.py": "from .cells import run\n"}))
    assert found == ["progress.py:1: imports arwire.cells.run from a row below its own"]


def test_the_command_imports_every_row(tmp_path):
    text = "from . import kit\nfrom .cells import run\nfrom .nets.spef import read\nfrom .timing import sdf\n"
    assert violations(package_of(tmp_path, {"cli.py": text})) == []


def test_a_place_outside_the_table_fails(tmp_path):
    found = violations(package_of(tmp_path, {"extra/__init__.py": "", "paths.py": ""}))
    assert found == ["extra/__init__.py: not in a place of the layout table",
                     "paths.py: not in a place of the layout table"]


def test_an_import_above_the_package_fails(tmp_path):
    found = violations(package_of(tmp_path, {"nets/cases.py": "from ... import other\n"}))
    assert found == ["nets/cases.py:1: imports from above the package"]


def test_a_missing_package_fails(tmp_path):
    assert violations(tmp_path / "arwire") == [f"{tmp_path / 'arwire'}: no package here"]


def test_a_garbled_module_fails(tmp_path):
    found = violations(package_of(tmp_path, {"nets/cases.py": "from . import (spef\n"}))
    assert len(found) == 1 and found[0].startswith("nets/cases.py: cannot be read")
