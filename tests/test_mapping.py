"""Mapping a small design onto our Liberty with Yosys, and the mapped netlist against its RTL."""

import os
import re
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from arwire.cells.mapping import NETLIST, SCL_CACHE, MappingError, liberty_cells, map_design

ROOT = Path(__file__).resolve().parents[1]
LIBERTY = ROOT / "lib" / "arwire_sky130_tt_025C_1v80.lib"
LIBRARIES = sorted((ROOT / "lib").glob("arwire_sky130_*.lib"))
DESIGN = ROOT / "tests" / "cases" / "map_design.v"
MODELS = sorted((ROOT / "verilog").glob("*.v"))

BENCH = """`timescale 1ns / 1ps
module bench;
    reg [8:0] vector;
    wire [4:0] rtl_result, mapped_result;
    integer count, mismatches;

    map_design rtl (.a(vector[3:0]), .b(vector[7:4]), .carry_in(vector[8]),
                    .sum(rtl_result[3:0]), .carry_out(rtl_result[4]));
    map_design_mapped mapped (.a(vector[3:0]), .b(vector[7:4]), .carry_in(vector[8]),
                              .sum(mapped_result[3:0]), .carry_out(mapped_result[4]));

    initial begin
        mismatches = 0;
        for (count = 0; count < 512; count = count + 1) begin
            vector = count;
            #20;
            if (rtl_result !== mapped_result) begin
                mismatches = mismatches + 1;
                $display("MISMATCH %b: rtl %b mapped %b", vector, rtl_result, mapped_result);
            end
        end
        $display("checked %0d vectors, %0d mismatches", count, mismatches);
        $finish;
    end
endmodule
"""


def without_cell(text, name):
    start = text.index(f'cell ("{name}")')
    depth = 0
    for index in range(text.index("{", start), len(text)):
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        if depth == 0:
            return text[:start] + text[index + 1:]
    raise AssertionError(f"cell {name} is not closed")


def test_every_committed_library_is_signed_off():
    configuration = tomllib.loads((ROOT / "signoff" / "arwire.toml").read_text())
    listed = sorted(ROOT / lib for corner in configuration["corner"] for lib in corner.get("lib", []))
    assert LIBRARIES == listed and len(LIBRARIES) >= 2


@pytest.mark.parametrize("liberty", LIBRARIES, ids=lambda path: path.stem)
def test_design_maps_onto_our_cells(tmp_path, liberty):
    counts = map_design(DESIGN, liberty, tmp_path)
    assert set(counts) <= liberty_cells(liberty)
    assert len(counts) >= 2 and all(count > 0 for count in counts.values())

    # cross-check the parser with a plain line count
    netlist = (tmp_path / NETLIST).read_text()
    for name, count in counts.items():
        assert len(re.findall(rf"^\s*{name}\s", netlist, flags=re.M)) == count


@pytest.mark.parametrize("liberty", LIBRARIES, ids=lambda path: path.stem)
def test_mapped_netlist_matches_rtl(tmp_path, liberty):
    map_design(DESIGN, liberty, tmp_path / "map")
    netlist = (tmp_path / "map" / NETLIST).read_text()
    mapped = re.sub(r"^module map_design\b", "module map_design_mapped", netlist, flags=re.M)
    assert mapped != netlist

    timescale = "`timescale 1ns / 1ps\n"
    (tmp_path / "rtl.v").write_text(timescale + DESIGN.read_text())
    (tmp_path / "mapped.v").write_text(timescale + mapped)
    (tmp_path / "bench.v").write_text(BENCH)
    sources = [tmp_path / "bench.v", tmp_path / "rtl.v", tmp_path / "mapped.v", *MODELS]
    subprocess.run(["iverilog", "-g2012", "-o", tmp_path / "bench.vvp", *sources], check=True)
    result = subprocess.run(["vvp", "-n", tmp_path / "bench.vvp"], capture_output=True, text=True, check=True)
    assert "checked 512 vectors, 0 mismatches" in result.stdout, result.stdout


def test_liberty_without_nand2(tmp_path):
    liberty = tmp_path / "without_nand2.lib"
    liberty.write_text(without_cell(LIBERTY.read_text(), "sky130_fd_sc_hd__nand2_1"))
    counts = map_design(DESIGN, liberty, tmp_path / "map")
    assert "sky130_fd_sc_hd__nand2_1" not in counts and counts


def test_liberty_of_two_cells_fails(tmp_path):
    # ABC refuses a library of fewer than three kinds of cell, and that refusal must surface
    text = LIBERTY.read_text()
    for name in ("sky130_fd_sc_hd__nor2_1", "sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__inv_4",
                 "sky130_fd_sc_hd__ebufn_1"):
        text = without_cell(text, name)
    liberty = tmp_path / "two_cells.lib"
    liberty.write_text(text)
    with pytest.raises(MappingError, match="yosys exited"):
        map_design(DESIGN, liberty, tmp_path / "map")


def test_garbled_liberty_fails(tmp_path):
    text = LIBERTY.read_text()
    liberty = tmp_path / "garbled.lib"
    liberty.write_text(text[: len(text) // 2] + "\n    pin (Y { direction : ;\n")
    with pytest.raises(MappingError, match="does not parse"):
        map_design(DESIGN, liberty, tmp_path / "map")


def test_cell_outside_the_liberty_fails(tmp_path):
    design = tmp_path / "outside.v"
    design.write_text(
        "(* blackbox *)\n"
        "module sky130_fd_sc_hd__xor2_1 (output X, input A, input B);\n"
        "endmodule\n\n"
        "module outside (input a, input b, input c, output y);\n"
        "    wire n;\n\n"
        "    sky130_fd_sc_hd__xor2_1 gate (.X(n), .A(a), .B(b));\n"
        "    assign y = n & c;\n"
        "endmodule\n")
    with pytest.raises(MappingError, match="sky130_fd_sc_hd__xor2_1 not a cell of"):
        map_design(design, LIBERTY, tmp_path / "map")


def test_missing_yosys_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MappingError, match="not on PATH"):
        map_design(DESIGN, LIBERTY, tmp_path / "map")


# the merged Liberty that Yosys keeps for ABC

def test_merged_liberty_stays_in_the_run_folder(tmp_path):
    folders = [tmp_path / "first", tmp_path / "second"]
    with ThreadPoolExecutor(max_workers=2) as pool:
        counts = list(pool.map(lambda folder: map_design(DESIGN, LIBERTY, folder), folders))
    assert counts[0] == counts[1]
    for folder in folders:
        assert len(list((folder / SCL_CACHE).glob("yosys_merged_*.scl"))) == 1
        assert f'libcache -scl -dir "{folder / SCL_CACHE}"' in (folder / "map.ys").read_text()


def test_rewritten_liberty_is_not_read_from_the_cache(tmp_path):
    liberty = tmp_path / "library.lib"
    text = LIBERTY.read_text()
    liberty.write_text(text)
    assert "sky130_fd_sc_hd__nand2_1" in map_design(DESIGN, liberty, tmp_path / "map")

    # Yosys 0.69 reused its merged file after a rewrite within the same second; the time stamp is
    # set back so that this case comes about on every run
    stamp = liberty.stat()
    liberty.write_text(without_cell(text, "sky130_fd_sc_hd__nand2_1"))
    os.utime(liberty, ns=(stamp.st_atime_ns, stamp.st_mtime_ns))
    counts = map_design(DESIGN, liberty, tmp_path / "map")
    assert "sky130_fd_sc_hd__nand2_1" not in counts and counts


def test_folder_with_a_blank_fails(tmp_path):
    folder = tmp_path / "with blank"
    with pytest.raises(MappingError, match="with blank"):
        map_design(DESIGN, LIBERTY, folder)
