"""Refusals that once gave a traceback or a message that hid the fault, run through the installed script, and
the good inputs beside them that must still pass."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

from arwire.cells import mapping

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = Path(sys.executable).with_name("arwire")
LIBERTY = ROOT / "lib" / "arwire_sky130_tt_025C_1v80.lib"
DESIGN = ROOT / "tests" / "cases" / "map_design.v"
NET = ROOT / "tests" / "cases" / "nets" / "tree_12.spef"
FIRST_ROW = '"0.0131683, 0.0157999, '  # the first row of inv_1's A to Y cell_rise


def run(*arguments):
    return subprocess.run([str(SCRIPT), *map(str, arguments)], capture_output=True, text=True, timeout=120)


def refused(*arguments):
    """Run the script, check that it refused in one `arwire:` line, and return that line."""
    result = run(*arguments)
    lines = result.stderr.splitlines()
    assert result.returncode == 1, result.stderr
    assert len(lines) == 1 and lines[0].startswith("arwire: "), result.stderr
    assert "Traceback" not in result.stderr + result.stdout
    return lines[0]


def blocker(tmp_path):
    path = tmp_path / "file"
    path.write_text("")
    return path


# technology LEF

def test_binary_lef(tmp_path):
    lef = tmp_path / "binary.tlef"
    lef.write_bytes(bytes(range(0x80, 0x100)))
    line = refused("cases", "--lef", lef, "-o", tmp_path / "nets")
    assert f"{lef}: not a text file" in line
    assert not (tmp_path / "nets").exists()


# --load CELL/PIN

def test_output_pin_is_no_load(tmp_path):
    line = refused("reduce", NET, "--method", "2", "-o", tmp_path / "x.npz", "--load", "inv_1/Y")
    assert "pin sky130_fd_sc_hd__inv_1/Y is an output, not a load" in line


def test_missing_pin(tmp_path):
    line = refused("reduce", NET, "--method", "2", "-o", tmp_path / "x.npz", "--load", "inv_1/nokit")
    assert "cell sky130_fd_sc_hd__inv_1 has no pin nokit" in line


def test_capacitance_not_a_number(tmp_path):
    text = LIBERTY.read_text()
    start = text.index('cell ("sky130_fd_sc_hd__inv_1")')
    garbled = text[:start] + re.sub(r"(\n\s+capacitance : )[^;]+;", r"\1banana;", text[start:], count=1)
    lib = tmp_path / "garbled.lib"
    lib.write_text(garbled)
    line = refused("reduce", NET, "--method", "2", "-o", tmp_path / "x.npz", "--load", "inv_1/A", "--lib", lib)
    assert f"{lib}: pin sky130_fd_sc_hd__inv_1/A has a capacitance of banana, which is not a number" in line


def test_three_state_output_is_a_load(tmp_path):
    # ebufn_1's Z loads its bus while it is off, so it keeps its capacitance
    result = run("reduce", NET, "--method", "2", "-o", tmp_path / "x.npz", "--load", "ebufn_1/Z")
    assert result.returncode == 0, result.stderr
    assert "sky130_fd_sc_hd__ebufn_1/Z (" in result.stdout


# output folders

def test_map_folder_is_a_file(tmp_path):
    path = blocker(tmp_path)
    line = refused("map", DESIGN, "--lib", LIBERTY, "-o", path)
    assert f"{path} is a file, not a folder" in line


def test_map_folder_under_a_file(tmp_path):
    path = blocker(tmp_path)
    line = refused("map", DESIGN, "--lib", LIBERTY, "-o", path / "sub")
    assert line.endswith(f": {path} is a file, not a folder")


def test_cases_folder_is_a_file(tmp_path):
    path = blocker(tmp_path)
    assert f"{path} is a file, not a folder" in refused("cases", "-o", path)


def test_cases_folder_under_a_file(tmp_path):
    path = blocker(tmp_path)
    assert refused("cases", "-o", path / "sub").endswith(f": {path} is a file, not a folder")


def test_paths_folder_is_a_file(tmp_path):
    path = blocker(tmp_path)
    line = refused("cases", "-o", tmp_path / "nets", "--paths", path)
    assert f"{path} is a file, not a folder" in line
    assert not list((tmp_path / "nets").glob("*.spef"))


def test_paths_folder_under_a_file(tmp_path):
    path = blocker(tmp_path)
    line = refused("cases", "-o", tmp_path / "nets", "--paths", path / "sub")
    assert line.endswith(f": {path} is a file, not a folder")


# garbled Liberty tables, refused before Yosys runs

@pytest.mark.parametrize("row, fault", [
    ('"banana, 0.0157999, ', "row 1 holds 'banana'"),
    ('"0.0157999, ', "row 1 holds 11 numbers and row 2 holds 12"),
], ids=["word", "short_row"])
def test_map_garbled_table(tmp_path, row, fault):
    text = LIBERTY.read_text()
    assert text.count(FIRST_ROW) == 1
    lib = tmp_path / "garbled.lib"
    lib.write_text(text.replace(FIRST_ROW, row))
    line = refused("map", DESIGN, "--lib", lib, "-o", tmp_path / "map")
    assert f"{lib}: sky130_fd_sc_hd__inv_1 A to Y cell_rise: values are not rows of numbers ({fault})" in line
    assert not (tmp_path / "map" / "map.ys").exists()


def test_kit_table_forms_are_read(tmp_path):
    # the kit's Liberty leaves a table's index to its template and gives some transitions on scalar
    lib = tmp_path / "kit_forms.lib"
    lib.write_text("""library (kit_forms) {
    capacitive_load_unit (1, "pf");
    lu_table_template ("slew_2") {
        variable_1 : "input_net_transition";
        index_1 ("0.01, 0.1");
    }
    cell ("one") {
        pin ("A") { direction : "input"; capacitance : 0.002; }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                cell_rise ("slew_2") { values ("0.02, 0.05"); }
                rise_transition ("scalar") { values ("0.0"); }
            }
        }
    }
}
""")
    assert mapping.liberty_cells(lib) == {"one"}
