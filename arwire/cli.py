"""The arwire command."""

import argparse
import sys
import time
from pathlib import Path

from . import characterize, kit, liberty, mapping, verilog
from .cells import CELLS, cell as find_cell
from .run import RunError


def command_characterize(arguments):
    started = time.monotonic()
    cells = [find_cell(name) for name in arguments.cells.split(",")] if arguments.cells else list(CELLS.values())
    build = Path(arguments.build)
    command = f"arwire characterize --corner {arguments.corner}" + (f" --cells {arguments.cells}" if arguments.cells else "")
    header = kit.read_header(arguments.corner)

    results = characterize.characterize(arguments.corner, cells, build, jobs=arguments.jobs,
                                        progress=print if arguments.verbose else None)
    kept, missed = [], []
    for result in results:
        characterize.save(result, build / "char" / arguments.corner / f"{result['cell']}.json")
        for arc in result["arcs"]:
            worst = arc["probe"][-1]["worst"]
            print(f"{result['cell']} {arc['related']}->{arc['output']}: {len(arc['slews_ps'])} x {len(arc['loads_ff'])}, "
                  f"probe worst {worst['quantity']} {worst['error_ps']:+.2f} ps at {worst['simulated_ps']:.1f} ps "
                  f"({worst['ratio']:.2f} of the bound), {'pass' if arc['passed'] else 'MISS'}")
        (kept if all(arc["passed"] for arc in result["arcs"]) else missed).append(result)

    by_name = {cell.name: cell for cell in cells}
    path = liberty.write(kept, header, build / "lib" / f"{liberty.library_name(arguments.corner)}.lib", command,
                         lambda name, output: by_name[name].liberty_function)
    print(f"wrote {path}")
    for result in kept:
        print(f"wrote {verilog.write(result, by_name[result['cell']], build / 'verilog', command)}")
    for result in missed:
        print(f"MISS {result['cell']} at {arguments.corner}: left out of the library (midpoint probe over the bound)")
    print(f"characterised {len(cells)} cells at {arguments.corner} in {time.monotonic() - started:.1f} s")
    return 0


def command_map(arguments):
    counts = mapping.map_design(arguments.design, arguments.lib, arguments.build, top=arguments.top)
    for name, count in counts.items():
        print(f"{name} {count}")
    print(f"{sum(counts.values())} cells, netlist in {Path(arguments.build) / mapping.NETLIST}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="arwire", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    run = commands.add_parser("characterize", help="characterise cells at one corner and write Liberty and Verilog")
    run.add_argument("--corner", default="tt_025C_1v80", choices=sorted(kit.CORNERS))
    run.add_argument("--cells", help="comma-separated cells (default: every built cell)")
    run.add_argument("-o", "--build", default="build")
    run.add_argument("-j", "--jobs", type=int, help="ngspice runs at once (default: one per core)")
    run.add_argument("-v", "--verbose", action="store_true", help="print a line per finished run")
    run.set_defaults(handler=command_characterize)

    mapping = commands.add_parser("map", help="map a Verilog design onto a Liberty with Yosys and count the cells")
    mapping.add_argument("design", help="Verilog design")
    mapping.add_argument("--lib", required=True, help="Liberty file")
    mapping.add_argument("--top", help="top module (default: the design file's stem)")
    mapping.add_argument("-o", "--build", default="build/map")
    mapping.set_defaults(handler=command_map)

    arguments = parser.parse_args(argv)
    try:
        return arguments.handler(arguments)
    except (kit.KitError, RunError, characterize.CharacterizeError, mapping.MappingError) as error:
        print(f"arwire: {error}", file=sys.stderr)
        return 1
