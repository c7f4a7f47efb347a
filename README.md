# arwire

arwire asks whether one parametric reduced-order model of an RC net, built once at the nominal extraction, can replace re-extraction and re-reduction at every interconnect corner. It reads nets from SPEF, reduces them in wire resistance scale rho and coupling scale kappa with Methods 2 and 3 of *Parameter independent model order reduction* (Feng, 2005), and writes the timing views that OpenSTA and Yosys read. The cells that drive and load those nets are characterised by arwire itself, from our own transistor netlists of six sky130_fd_sc_hd cells, so that every delay it reports comes from our own ngspice runs.

This release characterises all six cells (`inv_1`, `inv_4`, `nand2_1`, `nor2_1`, `a21oi_1` and the three-state buffer `ebufn_1`) at the kit's three corners, writes the Liberty of `tt_025C_1v80` and `ff_n40C_1v95` and the Verilog models, and maps a small design onto each of those Liberty files with Yosys. The `ss_100C_1v60` tables are built and agree with ngspice, but for `ebufn_1`, whose disable delay steps there by more than a table can follow, so that cell is left out of them. Their median error against the kit's own ss tables is over the limit, so that Liberty is left out until it is within it. Of the reduction flow it has the SPEF reader and writer, the MNA form of a net in rho and kappa with the Taylor expansion of 1/rho and the generated test nets, Methods 2 and 3 with the reduced model and the kept-moment proof, the corner model of a net at any (rho, kappa) with its SPICE realisation, the timing views of a net at its corners (SDF wire delays from ngspice runs of the driving cell, and three SPEF forms that OpenSTA reads), also for the nets of a routed design as an extractor writes them, the unseen-corner check of ROMs against ngspice on the full nets, and the whole-path check of OpenSTA with our reduced nets and SDF against ngspice on paths of two to four stages, with six planted faults that sign-off shows they catch. Everything else in the design, the ss Liberty and the method comparison among it, is listed with its reason in `signoff/pending`. How the cells are characterised is in `doc/characterisation.rst`, how nets are read, stamped and generated is in `doc/nets.rst`, how they are reduced and how the ROMs fare at the unseen corners is in `doc/reduction.rst`, the corner model is in `doc/corner.rst`, the views are in `doc/views.rst`, and the whole paths are in `doc/paths.rst`.

## Set-up

On a fresh machine with the tools below on PATH, from the repository's root.

Run the main job on the embedded default (characterise the six cells at tt and write `build/lib` and `build/verilog`; `--corner ss_100C_1v60` or `--corner ff_n40C_1v95` for the other corners):

    python3 -m venv .venv && .venv/bin/pip install -c constraints.txt -e . && .venv/bin/arwire characterize

Install and pass the tests (pytest, a fresh characterisation of the three corners into `build/`, sign-off, then the unseen-corner and whole-path checks):

    python3 -m venv .venv && .venv/bin/pip install -c constraints.txt -e ".[test]" && bash tests/run

CI (`.ci/run`) checks the tools, installs the package the same way and runs the second command. `constraints.txt` pins every package that install brings in, so a fresh install has the same versions on every host and `tests/test_install.py` fails on a venv that differs from it. After a change to the dependencies in `pyproject.toml`, write it afresh from a new venv:

    fresh=$(mktemp -d) && python3 -m venv "$fresh" && "$fresh/bin/pip" install -e ".[test]" && { head -n 1 constraints.txt; "$fresh/bin/pip" freeze --exclude-editable; } > "$fresh/constraints.txt" && mv "$fresh/constraints.txt" constraints.txt

## Use

`arwire characterize --corner CORNER` runs for minutes and shows its progress on stderr: a bar on a terminal, and elsewhere (a CI log, say) one line for each finished task, counting each cell arc's `max_capacitance` search, an arc's tables and each pin capacitance as one task each. It writes the corner's Liberty into `build/lib`, and at `tt_025C_1v80` the Verilog models into `build/verilog`, since one model serves every corner. With `--cells` naming fewer than the six cells, the Liberty takes a name of its own with the cells in it (`--cells nand2_1,inv_1` writes `arwire_sky130_tt_025C_1v80_inv_1_nand2_1.lib`, whose library has the same name), so that a run of a few cells never takes the place of the whole library. The Verilog models of those cells are written over the ones in `build/verilog`. ebufn_1's `three_state_disable` arcs are defined by the output stage's current, as the Liberty file's comment and `doc/characterisation.rst` say, and its `three_state_enable` tables hold for a bus held 1.5 ns before the enable (see `doc/characterisation.rst`). Its A to Z and `three_state_enable` tables are indexed by the net's whole load with Z's own capacitance in it, because OpenSTA adds that capacitance to the net it drives, and its `max_capacitance` counts it too. `-q` silences it and `-v` adds a line for every ngspice run. `arwire map DESIGN --lib LIBERTY` maps a Verilog design onto a Liberty with Yosys and prints the cell counts. Yosys's own `abc -liberty` stops with "status B" on our Liberty files, which hold no buffer cell. `arwire map` therefore runs ABC's classic `map` mapper, and a Yosys script of your own needs the same `-script` (`ABC_SCRIPT` in `arwire/cells/mapping.py`). Its run folder (`-o`) keeps the script, the log, the netlist and the Liberty merged for ABC; ABC can't read a path with a blank in it, so such a folder is refused.

`arwire cases` writes the generated test nets into `tests/cases/nets/` (`-o` for another folder): for each net a SPEF file and a reference SPICE subcircuit, from the kit's technology LEF and a fixed seed (`--seed`), and a summary table `cases.txt`. It also writes `routed/`, a small design of our cells in the form a router's extractor writes (`*NAME_MAP`, hierarchical names, `*I` pins with `*D` cells, couplings to pins and nodes of other nets) with its own netlist. Beside the nets it writes the path designs into `tests/cases/paths/` (`--paths` for another folder): for each path a Verilog netlist of two to four of our cells, each driving a case net into the next one's first input with its side inputs tied as the stage run ties them, the SPEF file of the path's nets with the path's own pin names, and each net's reference subcircuit. The committed files are its output, and a test checks that they still are.

`arwire reduce NET.spef --method 2|3 -o ROM.npz` reduces one net of a SPEF file (`--net` picks one when the file holds several) with the default counts of the net's class, or with `--moments`, `--order`, `--columns`, `--rho`, `--kappa` and `--taylor`. `--load nand2_1/A` puts that pin's capacitance from our Liberty (`--lib` for another, where a cell goes by its full name) on every sink, `--load pins` gives each sink the capacitance of its own pin of the cell that the SPEF's `*D` names, and `--load 2.5` puts 2.5 fF; without it the SPEF's own pin loads (`*L`) are used, and the command says when there are none. A router's extractor writes no `*L`, so give its nets `--load pins` with the Liberty of their cells: the views include the sink loads and are read with `-pin_cap_included`. The ROM keeps the loads and the net itself. It prints the order reached, the deflation counts, the kept-moment proof with its worst error as a share of the bound, and the slowest and fastest pole over the corners. The ROM is written only when every kept moment is within its bound and every corner has real negative poles and settles to 1; otherwise the command prints a `MISS` line for each missed moment, or refuses, and exits with status 1. A net whose basis would hold more than half of its unknowns is not reduced: the command says so, with the net's size, and writes the full net in the same file format.

`arwire corner ROM.npz --rho R --kappa K` prints the corner model of that file's net at one corner: the admittance moments and pi model at the driver pin, the Foster form, the poles, and for each sink the moments m0 to m3, the Elmore delay, the jump at t = 0+ and the 50% delay and 20% to 80% slew of its step response. `--exact` uses 1/rho itself in place of the ROM's series, and `--subckt FILE` writes the model as an ngspice subcircuit with ports `drv`, `ld1`, `ld2` and so on.

`arwire views ROM.npz --rho R --kappa K --driver inv_4 --slew 40 -o DIR` writes the net's views at that corner for that driving cell and input slew (ps): an SDF file of wire delays from an ngspice run of the cell's netlist on the realised corner model, the full `*D_NET` with rho and kappa applied, a reduced `*D_NET` of the pi model, the `*R_NET`, and a report of every figure beside the table-based estimate from our Liberty (`--lib`), whose difference is the driver-model error. `--corners 1.2:0.5,0.7:2` takes several corners in one ngspice run, and `--corners unseen` the ROM's 16 unseen corners. Give OpenSTA the reduced `*D_NET` with `read_spef -pin_cap_included` and the SDF of the same corner; `doc/views.rst` says why. Each view holds the one net, so a coupling to another net is written as a grounded capacitor at the net's own node, times kappa, as the MNA form and OpenSTA take it. A coupling between two nodes of the net stays floating. Every SPEF view of every corner is made and read back as text before the first ngspice run, so a net the views cannot carry is refused before any simulation. An input slew outside the driver's tables (10 to 1500 ps in our Liberty), or a corner that loads the driver past its `max_capacitance` or past the tables' last load, is not refused, since the SDF comes from ngspice, but each limit passed is a warning line on stderr and at the head of the report, because the table estimate beside it is then an extrapolation. A net name such as `u_core/_0007_` is written as `u_core%2F_0007_` in the file names, and the SDF keeps the SPEF's hierarchy, so it annotates the design's hierarchical netlist. For a flat netlist, where `\u_core/_103_` is one instance (as a place-and-route flow writes it, with the SPEF still saying `u_core/_103_`), `--flat` writes each instance path as one escaped SDF name, `u_core\/_103_/Y`. The command prints the worst driver-model error of each kind of figure and the report's path; every figure is in the report. A three-state driver's own output capacitance (ebufn_1's Z) is carried at the driver pin of every SPEF view as well, and the header then says `PIN_CAP INPUT_OUTPUT`. The views are timed with the `--driver` given, whatever cell the SPEF's `*D` names at the net's driver pin. Where the two differ, the command says so in a warning line on stderr, and the report and every SDF header name both cells.

`arwire reduce -o`, `arwire corner --subckt` and `arwire views -o` write only new files. The folder they write into must exist, and an existing output file is refused. `views` makes its output folder when it is missing and refuses one that holds anything but the `runs/` folder of an earlier views that failed, so that no report ever sits beside views it does not cover. Every command checks that it can write each of its output folders before its first ngspice run or report line, and names the folder when it cannot. Each output file is written under a temporary name and renamed when it is whole, so a failed or stopped command leaves either the earlier file or none. `check corners` and `check paths` delete an earlier `report.txt` from their folder before their first run.

Ctrl-C stops any command at once with one line, `arwire: interrupted`, and exit status 130. arwire starts each ngspice, OpenSTA and Yosys run in a process group of its own, kills every one still running and drops those still queued. SIGTERM and SIGHUP stop it the same way, with `arwire: stopped by SIGTERM` and status 143, or SIGHUP and 129, since the tools in their own groups would not hear of a closed terminal. The outputs of `characterize` and `views` are written together after the last run, and an interrupt while they are written waits until the set is whole. A stopped `views` removes its `runs/` folder, and the folder itself when it made it, so the same command can be given again.

`arwire check corners` builds each case net's ROM at (1, 1) with both methods, sink loads from our Liberty's nand2_1 A pin, and runs it against ngspice on the case's own reference subcircuit at the 16 unseen corners, driven by inv_1 and inv_4 at 40 ps and 300 ps. Every stage delay, driver delay and slew, wire delay, sink slew and SDF wire delay must lie within 5% or 2 ps of the full net's. It prints the worst of each figure per net, a `MISS` line for every figure outside the bound and a `FAILED` line for every figure it could not get, and exits with status 1 on either. Without options it runs the CI sample (`tree_12`, `mesh_300`, `ladder_200` and `ladder_near`); `--nets` or `--all` picks other case nets, `--methods`, `--drivers`, `--slews` and `--corners` narrow the rest, `--sample faults` is the small sample the planted faults run on, and `--draw SEED --count N` checks N random corners as a score that never fails. The report and the runs go to `build/check/corners` (`-o`).

`arwire check paths` times each path design at its corners, for both edges at the port `in`, from both sides. OpenSTA reads the path's reduced `*D_NET`s and writes its `write_path_spice` deck, whose nets are replaced by the generator's reference subcircuits at `.param rho kappa` and which ngspice runs with our cell netlists at a 1 ps step. Each net's stage runs on its realised corner model at the slew OpenSTA gives its driver's input, and one SDF file per path and corner holds every net's wire delays, naming each stage's driver and slews in its comments. A second OpenSTA session reads the reduced nets and that SDF. The path delay must lie within 10% of the deck's, each stage's wire delay within 5% or 2 ps of the deck's, every wire arc of the path must be annotated, and OpenSTA's log must hold no warning. It prints each stage's cell and wire delay from both sides, a `MISS` line for every figure or gate missed and a `FAILED` line for every figure it could not get, and exits with status 1 on either. A stage that loads its driver past the Liberty's `max_capacitance` at a corner is refused before any run. Without options it runs the CI sample (the four paths within their limits at (0.7, 0), (0.85, 0.5), (1.2, 1.5) and (1.4, 2)); `--paths`, `--corners` (`unseen` for the 16 unseen corners) and `--slew` change it, `--sample faults` is the planted fault's sample, and the report and the runs go to `build/check/paths` (`-o`).

A refusal of any command is one line on stderr starting `arwire:`, with exit status 1. Each command loads numpy, scipy and liberty-parser only when it runs, so `--help` and a refusal of the command line come at once (see Start-up time below).

## Output folders

Without `-o` the commands write under `build/` in the folder they are started from. Every ngspice run has a folder of its own, named after its cell, net, corner or settings. A run clears its own folder when it starts again and leaves those of other runs alone, so `build/` grows with every new setting. `tests/run` clears the folders it rebuilds before it writes them.

| Folder | Written by | Contents | Size after one run |
|---|---|---|---|
| `build/runs/CORNER/` | `characterize` | one folder for each ngspice run, by cell, arc and side state, with its deck, `.spiceinit`, ngspice's log and binary waveforms | 83 MB (3371 files) at tt |
| `build/char/CORNER/` | `characterize` | each cell's results as JSON | 144 KB |
| `build/lib/` | `characterize` | the corner's Liberty | 84 KB |
| `build/verilog/` | `characterize` at tt | the Verilog models | 28 KB |
| `build/models/` | `characterize` | the model header of each corner | 8 KB |
| `build/check/corners/` | `check corners` | the model header, the run of every deck in `runs/`, the SDF files in `sdf/` and `report.txt` | 112 MB for one net, one driver and one slew |
| `build/check/paths/` | `check paths` | the model header, our cells as OpenSTA reads them, and for each path and corner OpenSTA's decks and logs, the run copies, the stage runs, the SDF and the reduced nets, then `report.txt` | 97 MB for the CI sample |
| `build/map/` | `map` | the Yosys script and log, the mapped netlist and the Liberty merged for ABC | not measured |
| `build/signoff/`, `build/check/faults/`, `build/check/path_faults/` | `signoff run` and its fault runs | signoff's own runs and `report.json`, and the checks of the fault samples | not measured |

The sizes are from `du -sh` at 9c8743e, on an 8-core Intel Xeon at 2.0 GHz, after `arwire characterize -o /tmp/b -j 2` (the whole tt characterisation, 173 s on two cores), `arwire check corners -o /tmp/cc -j 2 --nets tree_12 --drivers inv_1 --slews 40` (28 s) and `arwire check paths -o /tmp/cp_ci -j 2` (69 s). The CI sample of `check corners` runs 16 such net, driver and slew sets, and signoff was not run for this table.

## Tools

| Tool | Used for |
|---|---|
| ngspice 45 | every characterisation run, the stage runs behind the SDF, and the references of both checks |
| OpenSTA (`sta`) | reading our Liberty, SPEF and SDF, its driver delays on them, and the `write_path_spice` decks of whole paths |
| Yosys | mapping a small design onto our Liberty |
| Icarus Verilog (`iverilog`) | simulating the mapped design against its RTL |
| `signoff` | the project's sign-off |
| sky130A under `$PDK_ROOT` | device models, the Liberty header of each corner, cell areas from the LEF |

`PDK_ROOT` must be set to the folder that holds `sky130A` (`/opt/pdk` on our machines). arwire reads the kit from `$PDK_ROOT/sky130A`, and every command that needs it refuses to run when the variable is unset or that folder is missing. The `PDK` variable that other flows set is not read by arwire, so it can be left as it is or unset.

Every ngspice run of arwire loads the sky130 devices from the corner's section of `libs.tech/combined/sky130.lib.spice`, written out as includes, because sign-off simulates with that library. The kit's other library, `libs.tech/ngspice/sky130.lib.spice`, is a different model set with different delays, so every ngspice figure in this repository and its documents comes from the combined one.

`signoff run signoff/arwire.toml` is the project's sign-off. It simulates our netlists again and judges the Liberty and Verilog against them and against the kit's own tables. Only a last line of `SIGNOFF PASS` is signed off. While `signoff/pending` holds rows the run ends `SIGNOFF OPEN`, and no release is cut. `signoff/arwire_ss.toml` has signoff judge the arcs and logic of the ss Liberty that `arwire.toml` leaves out; `tests/run` runs it with `--only arcs,logic`.

## Start-up time

Each command imports numpy, scipy and liberty-parser only when it runs, and `arwire reduce` only once it has read the net. `arwire reduce --help` took 2.16 to 2.42 s at 0128ab4 and takes 0.10 to 0.19 s at 567bbaf. Refusing a net that is not in the file (`arwire reduce tests/cases/nets/tree_12.spef --net nokit --method 2 -o x.npz`) took 1.85 to 2.42 s and takes 0.15 to 0.24 s. Each range is five runs under `/usr/bin/time` through the installed script, each commit in a venv of its own installed with `constraints.txt`, on an 8-core Intel Xeon at 2.0 GHz. `tests/test_cli.py` checks that `--help` of every command, and that refusal, load none of those packages.

## Layout

| Path | Contents |
|---|---|
| `arwire/` | the base of the package: `kit`, `errors`, `progress`, `processes` (the tools started and the thread pools, which Ctrl-C stops) and `files` (output checks and whole-file writes) |
| `arwire/cells/` | the cell side: `cells`, `run`, `measure`, `characterize`, `liberty`, `verilog`, `mapping`, and the SPICE deck templates in `decks/` |
| `arwire/nets/` | the net side: `net`, `spef`, `mna`, `netlist`, `cases` |
| `arwire/reduction/` | `arnoldi`, `reduce`, `rom`, `proof`, `corner`, `realize` |
| `arwire/timing/` | `stage`, `delaycalc`, `sdf`, `sta`, `views`, `check` (the unseen-corner check) and `paths` (the whole-path check) |
| `arwire/cli.py`, `arwire/entry.py` | the `arwire` command, and its entry point, which also takes a Ctrl-C during the first imports |
| `cells/` | our transistor netlists |
| `lib/`, `verilog/` | the committed Liberty and Verilog, each naming the command that wrote it |
| `sta/` | Tcl for OpenSTA |
| `signoff/` | `arwire.toml`, `arwire_ss.toml` for the ss arcs, the locked `arwire.limits.toml` and `pending` |
| `tests/` | pytest, `cases/` (inputs we write, with the generated nets in `cases/nets/`, the path designs in `cases/paths/` and the planted faults in `cases/faults/`), `fixtures/` (files from elsewhere), `run` (the test command) |
| `doc/` | characterisation notes, nets and the MNA form, the reduction, the corner model, the views, the whole paths, the design review table, the two scripts that measured the characterisation's time steps and processor time, and the trial of the kit's own netlists against its tables |

The package has one folder for each side of the data flow. A module imports only from its own folder and from the `arwire/` rows above it in this table, so `cli.py` can import from every folder and the base from none. `tests/test_layout.py` checks every module's imports against it.
