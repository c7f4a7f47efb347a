"""The timing views of one net at its corners, written from its ROM for one driving cell and input slew.

The SDF wire delays come from one ngspice run of the driving cell's transistor netlist on the realised
corner models of every corner asked for. Beside them the table-based estimate of `delaycalc` is made from
the same corner models, and its difference from the ngspice figures is reported as the driver-model error.
Each corner also gets the full `*D_NET` with rho and kappa applied, the reduced `*D_NET` of the pi model and
the `*R_NET`, all with the sink pin capacitances included. They are made and read back as text before the
first ngspice run, so that a net they cannot carry costs no simulation, and written after it.
"""

import shutil
from dataclasses import dataclass
from pathlib import Path

from .. import files, kit, processes
from ..cells.cells import cell as find_cell
from ..errors import ArwireError
from ..nets import spef
from ..reduction import corner as corners
from . import delaycalc, sdf, stage

ERROR_PCT, ERROR_PS = 5.0, 2.0  # the bound the driver-model error is reported against
RUNS = "runs"  # the ngspice run's folder inside the views' folder


class ViewError(ArwireError):
    pass


@dataclass(frozen=True)
class Corner:
    """What was found and written at one corner."""

    corner: tuple  # (rho, kappa)
    model: object  # corner.CornerModel
    simulated: dict  # edge -> stage.StageFigures
    estimated: object  # delaycalc.Estimate
    files: tuple


def corner_label(corner):
    return f"rho{corner[0]:g}_kappa{corner[1]:g}"


def file_stem(name):
    """A net name as the start of a file name: a character other than a letter, digit, _, -, . or a bracket
    becomes %XX, so that a hierarchical _119_/_005_ stays in the folder and no two names meet."""
    return "".join(character if character.isascii() and (character.isalnum() or character in "_-.[]")
                   else "".join(f"%{byte:02X}" for byte in character.encode()) for character in name)


def named_driver(net, cell):
    """The cell that the SPEF's *D gives the net's driver pin, where it names one and that is not `cell`."""
    named = net.driver.cell
    return named if named and named != cell.name else None


def check_folder(folder):
    """Refuse a folder that already holds views, so that no report disagrees with the views beside it, and one
    whose own folder does not exist or cannot be written, as `arwire reduce` refuses a ROM file there.

    The ngspice runs of an earlier views that failed may be there alone, and are cleared before the new run.
    """
    folder = Path(folder)
    if folder.exists() and not folder.is_dir():
        raise ViewError(f"{folder} is a file, not a folder")
    if folder.is_dir():
        held = [path for path in folder.iterdir() if path.name != RUNS or not runs_only(path)]
        if held:
            raise ViewError(f"{folder} is not empty; views go into a new or empty folder, so that no earlier view "
                            f"is left beside a report that does not cover it")
        files.writable_folder(folder)
    else:
        files.writable_folder(folder.parent, make=False, output=folder)


def runs_only(folder):
    """Whether `folder` holds run folders of ours and nothing else."""
    return folder.is_dir() and all(path.is_dir() and (path / "deck.sp").is_file() or path.name == "models"
                                   for path in folder.iterdir())


def bound(reference):
    return max(ERROR_PCT / 100 * abs(reference), ERROR_PS)


def spef_views(net, model, loads, cell, stem, comment, own=0.0):
    """Each SPEF view of the net at the model's corner as (path, text), every one read back as it was written.

    `own` is the driver pin's own capacitance in fF, which the views carry at the driver as they carry the sink
    pins' at the sinks, because read with -pin_cap_included OpenSTA adds neither.
    """
    full = spef.corner_net(net, *model.corner, loads, driver_load=own)
    reduced = spef.reduced_net(model, net, driver_load=own)
    entries = [(net, model, cell.name, own)]
    texts = [
        (Path(f"{stem}.full.spef"), [full], spef.dumps(
            [full], net.name, comment=comment + ["the full net with every resistor times rho, and every coupling to "
                                                 "another net times kappa and grounded at the net's own node"],
            pin_caps=True, output_caps=bool(own))),
        (Path(f"{stem}.reduced.spef"), [reduced], spef.dumps(
            [reduced], net.name, comment=comment + ["the pi model of the corner model as a small RC network; wire "
                                                    "delays come from the SDF of the same corner"],
            pin_caps=True, output_caps=bool(own))),
        (Path(f"{stem}.rnet.spef"), None, spef.rnet_dumps(
            entries, net.name, comment=comment + ["pi model, Elmore delays, poles and residues of the corner model"])),
    ]
    for path, nets, text in texts:
        if nets is None:
            spef.rnet_read_back(text, entries, str(path))
        else:
            spef.read_back(text, nets, str(path))
    return [(path, text) for path, _, text in texts]


def write(rom, points, driver, slew, liberty_path, folder, command, flat=False, warn=None):
    """Write every view of the ROM's net at each (rho, kappa) of `points` into `folder`, which must be new or
    empty (see `check_folder`); returns the corners and the report's path.

    Every SPEF view of every corner is made and read back as text, and the estimate made, before any file is
    written and before the first ngspice run, so that a net the views cannot carry is refused before any
    simulation. With `flat` the SDF writes each instance path as one escaped name, for a flat netlist.

    An input slew or a load off the driver's tables is no reason to refuse, since the SDF comes from ngspice. It
    is a warning line in the report and, before the run, a call of `warn` where one is given.
    """
    check_folder(folder)
    slew = stage.check_slew(slew)
    if not points:
        raise ViewError("no corner asked for")
    if len(set(points)) != len(points):
        raise ViewError("a corner is asked for twice")
    cell = find_cell(driver)
    library_corner = kit.liberty_corner(liberty_path)
    arc = delaycalc.tables(liberty_path, cell.name)
    net = rom.source_net()
    named = named_driver(net, cell)
    loads = rom.loads
    models = [corners.of_rom(rom, rho, kappa) for rho, kappa in points]
    # a three-state driver's own capacitance, which OpenSTA adds to the net and the tables' loads count
    own = max(arc.own_capacitance)
    warnings = delaycalc.limit_warnings(arc, slew, [(model.name(), model.admittance[0] + own) for model in models],
                                        liberty_path)
    folder = Path(folder)

    # views and estimates before any run
    prepared = []
    for model in models:
        estimated = delaycalc.estimate(model, arc, slew)
        stem = folder / f"{file_stem(net.name)}_{corner_label(model.corner)}"
        where = (f"net {net.name} at rho {model.corner[0]:g}, kappa {model.corner[1]:g}, driven by {cell.name} "
                 f"at an input slew of {slew:g} ps ({library_corner})")
        pins = "sink and driver pin capacitances" if own else "sink pin capacitances"
        comment = [f"written by {command}", where, f"{pins} included: read with -pin_cap_included"]
        # the SDF's names and header, with the delays still to come
        sdf.dumps(net.name, [sdf.Interconnect(model.driver, sink, 0.0, 0.0) for sink in model.sinks],
                  library_corner=library_corner, corner=model.corner, driver=cell.name, slew=slew, command=command,
                  named=named, flat=flat)
        prepared.append((model, estimated, stem, spef_views(net, model, loads, cell, stem, comment, own)))
    # said once nothing is left to refuse, so that a refusal stays one line
    for line in warnings if warn else ():
        warn(line)

    # The one ngspice run goes into runs/, and every view is written after it. On Ctrl-C the runs and a folder
    # made here are taken away, so the folder is as it was and the command can be given again.
    made = not folder.exists()
    folder.mkdir(exist_ok=True)
    runs = folder / RUNS
    shutil.rmtree(runs, ignore_errors=True)
    try:
        figures = stage.rom_run(models, cell, slew, library_corner, runs)
    except KeyboardInterrupt:
        shutil.rmtree(runs, ignore_errors=True)
        if made:
            folder.rmdir()
        raise

    results, outputs = [], []
    for model, estimated, stem, texts in prepared:
        simulated = {item.edge: item for item in figures if item.corner == model.corner}
        if set(simulated) != {"rise", "fall"}:
            raise ViewError(f"{model.name()}: the stage run gave edges {sorted(simulated)}, not rise and fall")
        entries = []
        for index, sink in enumerate(model.sinks):
            rise, fall = (simulated[edge].sinks[index] for edge in ("rise", "fall"))
            if rise.sink != sink or fall.sink != sink:
                raise ViewError(f"{model.name()}: the stage run's sink {rise.sink} is not the model's {sink}")
            entries.append(sdf.Interconnect(model.driver, sink, rise.wire_delay, fall.wire_delay))
        text = sdf.dumps(net.name, entries, library_corner=library_corner, corner=model.corner, driver=cell.name,
                         slew=slew, command=command, named=named, flat=flat)
        texts = [(Path(f"{stem}.sdf"), text), *texts]
        results.append(Corner(model.corner, model, simulated, estimated, tuple(path for path, _ in texts)))
        outputs += texts

    report = folder / f"{file_stem(net.name)}_report.txt"
    outputs.append((report, report_text(rom, net, cell, slew, (liberty_path, library_corner), results, command,
                                        flat, warnings, arc.own_capacitance)))
    with processes.deferred():
        for path, text in outputs:
            files.write_text(path, text)
    return results, report


@dataclass(frozen=True)
class Row:
    """One figure of the report: ngspice's value, the estimate's, and where."""

    corner: tuple
    edge: str
    pin: str
    figure: str
    simulated: float  # ps
    estimated: float  # ps

    @property
    def error(self):
        return self.estimated - self.simulated

    @property
    def share(self):
        return abs(self.error) / bound(self.simulated)


def rows(result):
    found = []
    for edge in ("rise", "fall"):
        simulated, estimated = result.simulated[edge], getattr(result.estimated, edge)
        pin = result.model.driver
        found += [Row(result.corner, edge, pin, "driver delay", simulated.driver_delay, estimated.delay),
                  Row(result.corner, edge, pin, "driver slew", simulated.driver_slew, estimated.slew)]
        for ours, theirs in zip(simulated.sinks, estimated.sinks):
            if ours.sink != theirs.name:
                raise ViewError(f"{result.model.name()}: the estimate's sink {theirs.name} is not {ours.sink}")
            found += [Row(result.corner, edge, ours.sink, "wire delay", ours.wire_delay, theirs.wire_delay),
                      Row(result.corner, edge, ours.sink, "sink slew", ours.slew, theirs.slew),
                      Row(result.corner, edge, ours.sink, "stage delay", ours.stage_delay, theirs.stage_delay)]
    return found


def worst(found, figures=None):
    """The row with the largest share of its bound, among the named figures if given; the first on a tie."""
    picked = None
    for row in found:
        if figures is not None and row.figure not in figures:
            continue
        if picked is None or row.share > picked.share:
            picked = row
    if picked is None:
        raise ViewError("no figure to pick the worst of")
    return picked


def worst_lines(found):
    """The worst driver-model error of each kind of figure."""
    lines = []
    for figures in (("wire delay",), ("stage delay",), ("driver delay",), ("sink slew", "driver slew")):
        row = worst(found, figures)
        lines.append(f"driver-model error, worst {' and '.join(figures)}: {row.error:+.4f} ps, {row.share:.3f} of "
                     f"the bound, at {row.pin}, {row.edge}, rho {row.corner[0]:g}, kappa {row.corner[1]:g}")
    lines.append("the driver-model error is reported, not a gate")
    return lines


def summary(results):
    """The report's closing lines, from the corners `write` returned."""
    return worst_lines([row for result in results for row in rows(result)])


def report_text(rom, net, cell, slew, library, results, command, flat=False, warnings=(), own=(0.0, 0.0)):
    """The report; `library` is the driver's Liberty file and its corner, `own` the driver pin's own (rise, fall)
    capacitance in fF."""
    liberty_path, library_corner = library
    kind = "not reduced, the full net" if rom.unreduced else f"ROM of order {rom.order} from {rom.size} unknowns"
    loads = sorted(set(rom.loads.values()))
    load_text = ", ".join(f"{value:.6g}" for value in loads) + " fF" if loads else "none"
    lines = [
        f"# written by {command}",
        f"net {net.name}: {kind}, Method {rom.settings.get('method')}, sink loads {load_text}",
        f"driver {cell.name} at an input slew of {slew:g} ps, {library_corner} ({liberty_path})",
        *([f"the SPEF's *D names {named_driver(net, cell)} at the driver pin {net.driver.node}; every figure here "
           f"is timed with {cell.name}"] if named_driver(net, cell) else []),
        *(["SDF instance paths written flat, each as one escaped name"] if flat else []),
        *([f"{cell.output} has a capacitance of its own, {own[0]:.6g} fF rising and {own[1]:.6g} fF falling, which "
           f"the estimate puts at the driver pin and the SPEF views carry there as {max(own):.6g} fF"]
          if any(own) else []),
        *(f"warning: {line}" for line in warnings),
        "sim: ngspice, the driving cell's netlist on the realised corner model; est: the table-based estimate "
        "(effective capacitance on that Liberty's tables, the corner model's ramp response); error = est - sim, "
        f"and its share of the bound of {ERROR_PCT:g}% or {ERROR_PS:g} ps of sim",
    ]
    everything = []
    for result in results:
        rho, kappa = result.corner
        pi = result.model.pi
        lines += ["", f"rho {rho:g}, kappa {kappa:g}: pi model c_near {pi.c_near:.5g} fF, r {pi.r:.5g} kOhm, "
                      f"c_far {pi.c_far:.5g} fF, y1 {result.model.admittance[0]:.5g} fF; Ceff "
                      f"{result.estimated.rise.effective.ceff:.5g} fF rising, "
                      f"{result.estimated.fall.effective.ceff:.5g} fF falling"]
        lines.append(f"{'edge':5} {'pin':24} {'figure':12} {'sim ps':>10} {'est ps':>10} {'error ps':>10} "
                     f"{'share':>7}")
        found = rows(result)
        everything += found
        for row in found:
            lines.append(f"{row.edge:5} {row.pin:24} {row.figure:12} {row.simulated:10.4f} {row.estimated:10.4f} "
                         f"{row.error:+10.4f} {row.share:7.3f}")
    lines += ["", *worst_lines(everything)]
    return "\n".join(lines) + "\n"
