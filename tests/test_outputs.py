"""Output files and folders: checked before any work, written whole, and a run of a few cells kept apart from
the library."""

import subprocess
import sys
from pathlib import Path

import pytest

from arwire import cli, files
from arwire.cells import characterize
from arwire.timing import views

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = Path(sys.executable).with_name("arwire")
NET = ROOT / "tests" / "cases" / "nets" / "ladder_uniform.spef"
# sysfs takes no new file, even from root, so a link to it stands for a folder nobody may write in
NO_WRITE = Path("/sys/kernel")


def script(*argv):
    return subprocess.run([SCRIPT, *map(str, argv)], capture_output=True, text=True, cwd=ROOT)


def one_line(result):
    assert result.returncode == 1, result
    assert "Traceback" not in result.stderr and result.stderr.count("\n") == 1, result.stderr
    assert result.stderr.startswith("arwire: ")
    return result.stderr.strip()


def unwritable(where):
    where.symlink_to(NO_WRITE, target_is_directory=True)
    assert where.is_dir()
    return where


# the checks

def test_folder_made(tmp_path):
    assert files.writable_folder(tmp_path / "a" / "b").is_dir()


def test_folder_missing_not_made(tmp_path):
    with pytest.raises(files.OutputError, match="the folder .*absent does not exist"):
        files.writable_folder(tmp_path / "absent", make=False)
    assert not (tmp_path / "absent").exists()


@pytest.mark.parametrize("depth", [0, 1, 2])
def test_folder_under_a_file(tmp_path, depth):
    blocker = tmp_path / "file"
    blocker.write_text("")
    folder = blocker.joinpath(*["sub"] * depth)
    with pytest.raises(files.OutputError, match=f"{blocker} is a file, not a folder"):
        files.writable_folder(folder)


def test_folder_not_writable(tmp_path):
    with pytest.raises(files.OutputError, match="no file can be written in the folder"):
        files.writable_folder(unwritable(tmp_path / "lib"))


def test_probe_leaves_nothing(tmp_path):
    files.writable_folder(tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_new_file_exists(tmp_path):
    (tmp_path / "x.npz").write_text("")
    with pytest.raises(files.OutputError, match="exists; arwire writes only new files"):
        files.new_file(tmp_path / "x.npz", "ROM file")


def test_whole_or_nothing(tmp_path):
    path = tmp_path / "report.txt"
    path.write_text("the earlier report\n")
    with pytest.raises(KeyboardInterrupt):
        with files.replacing(path) as stream:
            stream.write("half of the new")
            raise KeyboardInterrupt
    assert path.read_text() == "the earlier report\n"
    assert [item.name for item in tmp_path.iterdir()] == ["report.txt"]
    files.write_text(path, "the new report\n")
    assert path.read_text() == "the new report\n" and len(list(tmp_path.iterdir())) == 1


def test_write_failure_names_the_file(tmp_path):
    with pytest.raises(files.OutputError, match=f"{tmp_path / 'absent' / 'x.txt'}: No such file"):
        files.write_text(tmp_path / "absent" / "x.txt", "text")


# views: nothing but an earlier run's folder may be in the way

def run_folder(folder, name="rom_x"):
    (folder / views.RUNS / name).mkdir(parents=True)
    (folder / views.RUNS / name / "deck.sp").write_text("* deck\n")


def test_views_folder_with_earlier_runs_taken(tmp_path):
    run_folder(tmp_path)
    (tmp_path / views.RUNS / "models").mkdir()
    views.check_folder(tmp_path)


@pytest.mark.parametrize("extra", ["runs/notes.txt", "tree_12_report.txt", "runs/other/x"])
def test_views_folder_with_other_files_refused(tmp_path, extra):
    run_folder(tmp_path)
    (tmp_path / extra).parent.mkdir(parents=True, exist_ok=True)
    (tmp_path / extra).write_text("")
    with pytest.raises(views.ViewError, match="is not empty"):
        views.check_folder(tmp_path)


def test_views_folder_not_writable(tmp_path):
    with pytest.raises(files.OutputError, match="no file can be written"):
        views.check_folder(unwritable(tmp_path / "parent") / "views")


# through the script, refused before any run or report

def test_characterize_lib_not_writable(tmp_path):
    unwritable(tmp_path / "lib")
    line = one_line(script("characterize", "--cells", "inv_1", "-q", "-o", tmp_path))
    assert line.startswith(f"arwire: no file can be written in the folder {tmp_path / 'lib'}")
    assert not list((tmp_path / "runs").iterdir())


def test_characterize_lib_is_a_file(tmp_path):
    (tmp_path / "lib").write_text("")
    assert one_line(script("characterize", "-q", "-o", tmp_path)) == f"arwire: {tmp_path / 'lib'} is a file, not a folder"


def test_reduce_output_not_writable(tmp_path):
    folder = unwritable(tmp_path / "roms")
    result = script("reduce", NET, "--method", "2", "-o", folder / "x.npz")
    assert one_line(result).startswith(f"arwire: {folder / 'x.npz'}: no file can be written in the folder {folder}")
    assert result.stdout == ""


@pytest.mark.parametrize("depth", [1, 2])
def test_subckt_under_a_file(tmp_path, depth):
    rom = tmp_path / "x.npz"
    assert script("reduce", NET, "--method", "2", "-o", rom).returncode == 0
    blocker = tmp_path / "file"
    blocker.write_text("")
    path = blocker.joinpath(*["sub"] * (depth - 1), "x.sub")
    result = script("corner", rom, "--rho", "1", "--kappa", "1", "--subckt", path)
    assert one_line(result) == f"arwire: {path}: {blocker} is a file, not a folder"
    assert result.stdout == ""


def test_subckt_not_writable(tmp_path):
    rom = tmp_path / "x.npz"
    assert script("reduce", NET, "--method", "2", "-o", rom).returncode == 0
    folder = unwritable(tmp_path / "subckts")
    result = script("corner", rom, "--rho", "1", "--kappa", "1", "--subckt", folder / "x.sub")
    assert "no file can be written in the folder" in one_line(result) and result.stdout == ""


# a run of a few cells writes a Liberty of its own name

def fake_tables(self, cell, arc):
    worst = {"ratio": 0.5, "quantity": "cell_rise", "slew_ps": 100.0, "load_ff": 10.0, "simulated_ps": 50.0,
             "error_ps": 1.0}
    tables = {quantity: [[20.0, 60.0], [40.0, 90.0]] for quantity in characterize.QUANTITIES}
    return {"slews_ps": [10.0, 1500.0], "loads_ff": [0.5, self.max_capacitance[cell.name]], "tables": tables,
            "probe": [{"round": 1, "slews": 2, "loads": 2, "misses": 0, "worst": worst}], "passed": True}


@pytest.fixture
def fake_runs(monkeypatch):
    monkeypatch.setattr(characterize.Characterizer, "arc_tables", fake_tables)
    monkeypatch.setattr(characterize.Characterizer, "pin_capacitance", lambda self, cell, pin, arcs: {"rise": 2.0,
                                                                                                        "fall": 2.5})
    monkeypatch.setattr(characterize.Characterizer, "transition_limit_load", lambda self, cell, arc: 50.0)


@pytest.mark.parametrize("cells, stem", [
    ("inv_1", "arwire_sky130_tt_025C_1v80_inv_1"),
    ("nand2_1,inv_1", "arwire_sky130_tt_025C_1v80_inv_1_nand2_1"),
    ("inv_1,nand2_1", "arwire_sky130_tt_025C_1v80_inv_1_nand2_1"),
])
def test_subset_keeps_the_library(capsys, fake_runs, tmp_path, cells, stem):
    library = tmp_path / "lib" / "arwire_sky130_tt_025C_1v80.lib"
    library.parent.mkdir()
    library.write_text("the six-cell library\n")
    assert cli.main(["characterize", "-q", "--cells", cells, "-o", str(tmp_path)]) == 0
    assert library.read_text() == "the six-cell library\n"
    written = tmp_path / "lib" / f"{stem}.lib"
    assert f"wrote {written}" in capsys.readouterr().out
    assert f'library ("{stem}")' in written.read_text()


def test_every_cell_named_is_the_library():
    cells = [cli.find_cell(name) for name in reversed(list(cli.CELLS))]
    assert cli.library_stem("tt_025C_1v80", cells) == "arwire_sky130_tt_025C_1v80"
    assert cli.library_stem("tt_025C_1v80", cells[1:]) != "arwire_sky130_tt_025C_1v80"
