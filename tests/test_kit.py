"""The kit's header, model header and cell areas."""

from pathlib import Path

import pytest

from arwire import kit

CORNER = "tt_025C_1v80"


def kit_header_body():
    """The kit's own header without its closing brace, for writing variants of it."""
    text = kit.header_text(kit.kit_liberty(CORNER))
    return text[:text.rindex("}")]


CELL = '    cell ("sky130_fd_sc_hd__inv_1") {\n    }\n}\n'


# Liberty header

def test_header_values():
    header = kit.read_header(CORNER)
    assert (header.slew_lower_rise, header.slew_upper_rise) == (0.2, 0.8)
    assert (header.slew_lower_fall, header.slew_upper_fall) == (0.2, 0.8)
    assert (header.delay_rise, header.delay_fall, header.input_rise, header.input_fall) == (0.5, 0.5, 0.5, 0.5)
    assert header.slew_derate == 1.0
    assert header.time_unit_ns == 1.0
    assert header.cap_unit_pf == 1.0
    assert header.voltage == 1.8
    assert header.temperature == 25.0


def test_header_copy_reads_alike(tmp_path):
    path = tmp_path / "copy.lib"
    path.write_text(kit_header_body() + CELL)
    assert kit.read_header(CORNER, path) == kit.read_header(CORNER)


def test_header_missing_file_fails(tmp_path):
    with pytest.raises(kit.KitError):
        kit.read_header(CORNER, tmp_path / "absent.lib")


@pytest.mark.parametrize("old, new, ending", [
    ('capacitive_load_unit(1.0000000000, "pf");', 'capacitive_load_unit(1.0000000000, "pf"', CELL),
    ('time_unit : "1ns";', 'time_unit : "1fs";', CELL),
    ("slew_derate_from_library", "slew_derate_from_nowhere", CELL),
    ('operating_conditions ("tt_025C_1v80")', 'operating_conditions ("ss_100C_1v60")', CELL),
    ("", "", "}\n"),
], ids=["unclosed", "time_unit", "no_derate", "other_corner", "no_cell"])
def test_header_garbled_fails(tmp_path, old, new, ending):
    body = kit_header_body()
    assert old in body
    path = tmp_path / "garbled.lib"
    path.write_text(body.replace(old, new) + ending)
    with pytest.raises(kit.KitError):
        kit.read_header(CORNER, path)


def test_header_unknown_corner_fails():
    with pytest.raises(kit.KitError):
        kit.read_header("nokit")


# model header

def test_model_header():
    lines = kit.model_header(CORNER).splitlines()
    body = [line for line in lines if not line.startswith("*")]
    assert all(line.split()[0] in (".include", ".param") for line in body[:-1])
    assert body[-1] == ".temp 25"
    includes = [line.split(None, 1)[1].strip('"') for line in body if line.startswith(".include")]
    assert includes
    assert all(Path(include).is_absolute() and Path(include).is_file() for include in includes)


def test_model_header_unknown_corner_fails():
    with pytest.raises(kit.KitError):
        kit.model_header("nokit")


# cell area

def test_cell_area():
    assert kit.cell_area("sky130_fd_sc_hd__inv_1") == pytest.approx(1.38 * 2.72, abs=1e-9)


@pytest.mark.parametrize("size", ["SIZE 1.38 BY ;", "SIZE 1.38", "SIZE wide BY 2.72 ;"])
def test_cell_area_garbled_size_fails(tmp_path, size):
    path = tmp_path / "cell.lef"
    path.write_text(f"MACRO sky130_fd_sc_hd__inv_1\n  CLASS CORE ;\n  {size}\nEND sky130_fd_sc_hd__inv_1\n")
    with pytest.raises(kit.KitError):
        kit.cell_area("sky130_fd_sc_hd__inv_1", path)


def test_cell_area_missing_cell_fails():
    with pytest.raises(kit.KitError):
        kit.cell_area("sky130_fd_sc_hd__frobnicate_1")


def test_corner_unknown_fails():
    with pytest.raises(kit.KitError):
        kit.corner("nokit")
