"""The kit-netlist trial of doc/kit_netlists.py: its copied subcircuits, its configuration and its medians."""

import importlib.util
import tomllib
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "doc" / "kit_netlists.py"
spec = importlib.util.spec_from_file_location("kit_netlists", SCRIPT)
kit_netlists = importlib.util.module_from_spec(spec)
spec.loader.exec_module(kit_netlists)

HEADER = "cell,arc,timing_type,table,index,own_ps,kit_ps\n"


def comparison(tmp_path, rows):
    path = tmp_path / "reference.csv"
    path.write_text(HEADER + "".join(f"c,A-Y,combinational,{table},0 0,{ours},{theirs}\n" for table, ours, theirs in rows))
    return path


def test_signed_medians_by_hand(tmp_path):
    # cell_fall: -10%, +20%, -40% gives -10%; cell_rise: +5% and +15% gives +10%
    rows = [("cell_fall", 90, 100), ("cell_fall", 60, 50), ("cell_fall", 30, 50),
            ("cell_rise", 21, 20), ("cell_rise", 23, 20)]
    medians = kit_netlists.signed_medians(comparison(tmp_path, rows))
    assert medians["cell_fall"] == (pytest.approx(-10.0), 3)
    assert medians["cell_rise"] == (pytest.approx(10.0), 2)
    assert set(medians) == {"cell_fall", "cell_rise"}


@pytest.mark.parametrize("text, message", [
    (HEADER, "no rows"),
    (HEADER + "c,A-Y,combinational,cell_fall,0 0,lots,50\n", "unreadable row"),
    (HEADER + "c,A-Y,combinational,power,0 0,1,2\n", "table 'power'"),
    (HEADER + "c,A-Y,combinational,cell_fall,0 0,1,0\n", "kit value of 0"),
    ("cell,own_ps\nc,1\n", "unreadable row"),
], ids=["empty", "garbled_value", "unknown_table", "zero_kit_value", "missing_columns"])
def test_signed_medians_refused(tmp_path, text, message):
    path = tmp_path / "reference.csv"
    path.write_text(text)
    with pytest.raises(kit_netlists.TrialError, match=message):
        kit_netlists.signed_medians(path)


def test_signed_medians_missing_file(tmp_path):
    with pytest.raises(kit_netlists.TrialError, match="no comparison file"):
        kit_netlists.signed_medians(tmp_path / "none.csv")


def test_subcircuits_copied_unchanged(tmp_path):
    kit_netlists.copy_subcircuits(tmp_path)
    source = (kit_netlists.kit.pdk_root() / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice").read_text()
    for cell in kit_netlists.CELLS.values():
        text = (tmp_path / f"{cell.name}.spice").read_text()
        assert text.startswith(f".subckt {cell.name} ") and text.rstrip().endswith(".ends")
        assert text in source
        assert "pfet_01v8_hvt" in text


def test_configuration_names_the_corner(tmp_path):
    settings = tomllib.loads(kit_netlists.configuration("ff_n40C_1v95", tmp_path / "x.lib"))
    assert settings["corner"] == [{"name": "ff_n40C_1v95", "process": "ff", "vdd": 1.95, "temp": -40,
                                   "lib": [str(tmp_path / "x.lib")]}]
    assert len(settings["library"]["cells"]) == 6
