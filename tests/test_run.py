"""Deck templates, ngspice runs and written waveforms."""

import re

import pytest

from arwire.cells import run
from arwire.cells.run import Run, RunError, execute, read_columns, read_raw, render

TEMPLATE = "* {{title}}\nr1 {{node}} 0 1k\n"

# a resistor deck runs in a few ms and needs no models
GOOD = "* good\nvin in 0 1\nr1 in 0 1k\n.control\ntran 1n 10n\nwrdata out.txt v(in)\nquit\n.endc\n.end\n"


# render

def test_render(tmp_path):
    path = tmp_path / "deck.sp"
    path.write_text(TEMPLATE)
    assert render(path, {"title": "divider", "node": "in"}) == "* divider\nr1 in 0 1k\n"


@pytest.mark.parametrize("values", [{"title": "divider"}, {"title": "divider", "node": "in", "spare": 1}],
                         ids=["missing", "unused"])
def test_render_field_mismatch_fails(tmp_path, values):
    path = tmp_path / "deck.sp"
    path.write_text(TEMPLATE)
    with pytest.raises(RunError):
        render(path, values)


def test_render_packaged_template_checks_fields():
    with pytest.raises(RunError, match="table.sp"):
        render("table.sp", {"cell": "sky130_fd_sc_hd__inv_1"})


# execute

def test_execute(tmp_path):
    folder = execute(Run(tmp_path / "good", GOOD, ["out.txt"]))
    time, voltage = read_columns(folder / "out.txt", 1)
    assert time[0] == 0.0 and voltage == pytest.approx(1.0)


def test_execute_unknown_model_fails(tmp_path):
    deck = GOOD.replace("r1 in 0 1k", "m1 in in 0 0 nosuchmodel w=1u l=1u")
    job = Run(tmp_path / "unknown", deck, ["out.txt"])
    with pytest.raises(RunError, match=re.escape(str(job.deck_path))):
        execute(job)


def test_execute_missing_output_fails(tmp_path):
    job = Run(tmp_path / "silent", GOOD, ["out.txt", "other.txt"])
    with pytest.raises(RunError, match="other.txt"):
        execute(job)


def test_execute_control_error_fails(tmp_path):
    job = Run(tmp_path / "vector", GOOD.replace("v(in)", "v(nowhere)"), [])
    with pytest.raises(RunError, match=re.escape(str(job.deck_path))):
        execute(job)


# read_columns

def test_read_columns_wrong_count_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 0 1\n1 1 0\n")
    assert len(read_columns(path, 2)) == 3
    with pytest.raises(RunError):
        read_columns(path, 3)


def test_read_columns_row_limit(tmp_path, monkeypatch):
    monkeypatch.setattr(run, "STEP_LIMIT", 5)
    path = tmp_path / "wave.txt"
    path.write_text("".join(f"{k} 0\n" for k in range(5)))
    assert read_columns(path, 1).shape == (2, 5)
    path.write_text("".join(f"{k} 0\n" for k in range(6)))
    with pytest.raises(RunError):
        read_columns(path, 1)


def test_read_columns_garbage_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(out)\n0 1\n")
    with pytest.raises(RunError):
        read_columns(path, 1)


# read_raw

@pytest.fixture(scope="module")
def raw_file(tmp_path_factory):
    deck = GOOD.replace("wrdata out.txt v(in)", "set filetype=binary\nwrite out.raw v(in)")
    return execute(Run(tmp_path_factory.mktemp("raw") / "run", deck, ["out.raw"])) / "out.raw"


def test_read_raw(raw_file):
    time, voltage = read_raw(raw_file, ["V(in)"])
    assert time[0] == 0.0 and len(time) == len(voltage) > 2
    assert voltage == pytest.approx(1.0)


def test_read_raw_missing_vector_fails(raw_file):
    with pytest.raises(RunError, match="no vector v\\(out\\)"):
        read_raw(raw_file, ["v(in)", "v(out)"])


def test_read_raw_row_limit(raw_file, monkeypatch):
    points = len(read_raw(raw_file, ["v(in)"])[0])
    monkeypatch.setattr(run, "STEP_LIMIT", points)
    read_raw(raw_file, ["v(in)"])
    monkeypatch.setattr(run, "STEP_LIMIT", points - 1)
    with pytest.raises(RunError, match="over the limit"):
        read_raw(raw_file, ["v(in)"])


@pytest.mark.parametrize("cut", [0.5, 0.95], ids=["header", "data"])
def test_read_raw_truncated_fails(raw_file, tmp_path, cut):
    data = raw_file.read_bytes()
    path = tmp_path / "cut.raw"
    path.write_bytes(data[:int(len(data) * cut)])
    with pytest.raises(RunError):
        read_raw(path, ["v(in)"])


def test_read_raw_missing_file_fails(tmp_path):
    with pytest.raises(RunError, match="no waveform file"):
        read_raw(tmp_path / "none.raw", ["v(in)"])
