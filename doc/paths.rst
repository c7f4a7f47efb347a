Whole paths
===========

``arwire check paths`` times a path of our cells and case nets from both sides. OpenSTA times it with our
Liberty, the reduced ``*D_NET`` of each net and an SDF file of our wire delays, and ngspice runs the same
path with our cell netlists and the full nets. The path delay must agree within 10%, and each stage's wire
delay within 5% or 2 ps. Every check runs at each corner asked for and for a rising and a falling edge at
the input port. Every ngspice run of the check loads the sky130 models from the kit's combined library
(``libs.tech/combined/sky130.lib.spice``), in the section for the Liberty's corner. That is the library
signoff simulates with, and taking it here means the path figures rest on the models signoff judges by.

Path designs
------------

``arwire cases`` writes each path into ``tests/cases/paths/<path>/``: a Verilog netlist with the ports
``in`` and ``out``, one SPEF file of the path's nets, and the reference subcircuit of each net. Stage k
is the cell ``uk``, whose first input is on the net before it (``in`` for ``u1``) and whose output drives
a case net. On each net the sink with the largest Elmore delay at (1, 1) is the next cell's first input,
and the last net's goes to a nand2_1 whose output is ``out``. The other sinks are nand2_1 A pins
(``loadK_J``) with their outputs open. Side inputs are tied as the stage run ties them (nand2_1 B high,
nor2_1 B low, a21oi_1 A2 high and B1 low), and ``write_path_spice`` ties them the same way from the
Liberty functions. The nets keep the generator's values and inner nodes and take the path's pin names,
and the reference subcircuits are written from the same descriptions, never through our SPEF reader.

.. list-table::
   :header-rows: 1
   :widths: 16 52 12

   * - Path
     - Stages
     - SPEF units
   * - ``path_folded``
     - inv_1 on ``ladder_folded``, nand2_1 on ``tree_05``
     - KOHM PF
   * - ``path_wires``
     - inv_4 on ``tree_12``, inv_4 on ``ladder_100``
     - KOHM FF
   * - ``path_three``
     - inv_1 on ``tree_03``, nor2_1 on ``short_3``, a21oi_1 on ``ladder_050``
     - OHM FF
   * - ``path_four``
     - inv_4 on ``tree_08``, inv_1 on ``short_5``, nand2_1 on ``ladder_near``, nor2_1 on ``short_4``
     - NS PF OHM
   * - ``path_overload``
     - inv_4 on ``mesh_300``, inv_1 on ``short_5``, nand2_1 on ``ladder_050``, nor2_1 on ``tree_08``
     - NS PF OHM

Every stage of the first four keeps within its driver's ``max_capacitance`` at rho 1.4 and kappa 2, the
slowest corner. The check refuses a stage past that limit before any run, because the tables end there
and OpenSTA would time it from an extrapolation. ``path_overload`` is the first draft of ``path_four``:
its nor2_1 drives ``tree_08`` (214 fF at kappa 2, against a limit of 85 fF) and inv_4 drives
``mesh_300`` (958 fF against 705 fF). These loads are the check's own at f2e41b3, and the mesh's came
out the same in the refusal of ``arwire check paths --paths path_overload --corners 1.4:2`` at
9c8743e. It is kept as a measured miss, below.

The reference deck
------------------

OpenSTA reads the path's reduced ``*D_NET``\ s at the corner and writes a deck for each edge with
``write_path_spice`` (``sta/path_spice.tcl``). The run copy keeps its cells, their ties, the off-path
loads and the input source, and puts the generator's reference subcircuit of each net in place of
OpenSTA's net block, with its aggressors at ground and ``.param rho kappa`` after the includes. OpenSTA
grounds a floating capacitor at both ends and writes each pin capacitance read with
``-pin_cap_included`` beside the receiving cell's own transistors, so its blocks are never used. ngspice
prints one resistor and one coupling capacitor of every net, and a run whose values are not rho and
kappa times the generator's is refused.

OpenSTA 3.1.0 scans the subcircuit file for nested calls by taking the last word of the line after each
``X`` line, and a device line of ours ends in ``l=0.15``. The check therefore writes, under its output
folder, a copy of ``cells/*.spice`` in which each device size is a small subcircuit defined first and each
cell ends with a comment line of its own name. The devices and sizes are those of ``cells/*.spice``.

OpenSTA's deck steps at 0.1 ps. The run copy steps at 1 ps (a ten-thousandth of the stop time where that
is longer), which the fourth round of *Design review of the arwire plan* measured as 0.09 ps on a
four-stage path, against a run time of 2.3 s in place of 17.2 s. The waveforms are measured in Python:
the path delay from ``in`` at 50% to the last sink at 50%, each cell delay from its input pin to its
output pin, each wire delay from the driver pin to the path's sink, and each input slew from 20% to 80%.
The Liberty's thresholds must be 50%, 20% and 80%, and every arc on the path must be negative unate;
otherwise the check refuses.

The SDF and OpenSTA
-------------------

The same OpenSTA session reports the path for both edges, and the slew at each stage's input on each
edge is taken from it. Each stage then runs in ngspice on its net's realised corner model, once at the
slew of each edge (``stage.rom_run``, with the sinks' Liberty pin capacitances inside the ROM). The SDF
entry of a net takes its rise values from the edge at ``in`` that makes the driver rise, and its fall
values from the other, and its comment lines name each net's driver and both slews. An SDF file carries
no slew, so OpenSTA still propagates its own from the reduced nets, and the stage runs use the slews it
gives. With the SDF read, a path and corner fails if a slew at a stage's input has moved by more than
0.001 ps, or if ``report_dcalc`` and ``report_checks`` give a stage's cell delay more than 0.001 ps
apart.

The second session (``sta/path_timing.tcl``) reads the reduced nets and the SDF and prints
``report_annotated_delay -net -report_unannotated``, ``report_checks`` for both edges and
``report_dcalc`` for each stage.

.. list-table::
   :header-rows: 1
   :widths: 30 60

   * - Gate
     - Bound
   * - path delay, ``in`` to the last sink
     - within 10% of the reference deck's
   * - wire delay of each stage, driver pin to the path's sink
     - within 5% or 2 ps of the reference deck's
   * - annotation
     - every wire arc of the path's nets annotated from the SDF, none listed as unannotated
   * - OpenSTA's log
     - no warning

A missed figure prints a ``MISS`` line that names its path, corner, edge, stage and pins, and a run
that failed or a crossing that was not found prints a ``FAILED`` line. Either makes the command exit
with status 1. The report gives each stage's cell delay, wire delay and input slew from both sides, so
a miss points at its stage and at the part of it that moved.

Results
-------

All four paths at the 16 unseen corners, both edges, 40 ps at ``in``, Method 3 ROMs built at (1, 1)
and the tt Liberty, were run at commit ``82a29dd`` with

::

    arwire check paths --paths path_folded,path_wires,path_three,path_four --corners unseen

It passed with 480 figures, no miss and no failed figure, in 130 s with six jobs on six cores here. The
worst figure was a wire delay at 0.809 of its bound.

.. list-table::
   :header-rows: 1
   :widths: 16 34 22 22

   * - Path
     - Worst path delay error
     - Worst wire delay, share of the bound
     - Wires' share of the path delay
   * - ``path_folded``
     - -6.24% at (1.4, 1.5), fall at ``in``
     - 0.809 (``tree_05``, (1.4, 2))
     - 2.8% to 10.3%
   * - ``path_wires``
     - -3.60% at (1.2, 2), rise
     - 0.746 (``tree_12``, (0.7, 0))
     - 15.5% to 37.1%
   * - ``path_three``
     - -3.63% at (0.7, 0), rise
     - 0.399 (``ladder_050``, (1.4, 2))
     - 1.3% to 4.3%
   * - ``path_four``
     - -2.10% at (1.2, 2), rise
     - 0.509 (``tree_08``, (0.7, 0))
     - 6.4% to 15.6%

The path delay errors come from the cell delays, which OpenSTA takes from our tables on the reduced net,
while the wire delays are those of our own stage runs. On ``path_wires`` the wires are a fifth or more of
the path delay at rho 1.2 and 1.4 on both edges and on the rising edge at rho 0.85, and down to 15.5% at
rho 0.7, so a wrong SDF shows there in the path delay as well as in the wire delays. The planted
``doubled_path_sdf`` patch, a ``[[fault]]`` of ``signoff/arwire.toml``, runs ``path_wires`` at
(1.2, 1.5). In a run of a patched copy of 82a29dd (``arwire check paths --sample faults``) every wire
delay missed by 19 to 19.9 times the bound, and the path delay by 2.27 and 2.67 times.

The four paths also passed at the ff corner, with our ff Liberty, at (1, 1) and (1.4, 2) on both edges
(``arwire check paths --lib lib/arwire_sky130_ff_n40C_1v95.lib --corners 1:1,1.4:2`` at commit
``a9d6d3d``): 60 figures, the worst a wire delay at 0.677 of its bound. The ss Liberty is left out of the
library while it misses the kit's tables, and the check has not been run with it.

``tests/run`` runs the CI sample, the four paths at (0.7, 0), (0.85, 0.5), (1.2, 1.5) and (1.4, 2), and
prints its wall time. On two cores here (``taskset -c 0,1``, at commit ``82a29dd``, while the run above
had the other six) the sample took 91 s.

Second check
------------

``tests/test_paths.py::test_path_delay_against_our_own_stage_runs`` sums the two stage delays of
``path_folded`` at (0.7, 0) from our own stage runs on the full reference nets (``stage.net_run``, with
the sinks' Liberty pin capacitances as loads), each at the input slew the deck shows, and holds the sum
within 2% of the deck's path delay on both edges. A deck timed on the wrong edge, or with the pin loads
twice, would miss it.

Misses and limits
-----------------

``path_overload`` misses. Measured with the limit check left out
(``tests/test_paths.py::test_overloaded_path_measured_past_its_limits``, a strict expected failure), its
nor2_1 stage on ``tree_08`` gives an SDF wire delay of 42.07 ps against 46.04 ps in the deck at (0.7, 0),
rising, 1.72 times the bound (that test run with ``pytest --runxfail`` at 9c8743e), and 116.67 ps against
124.00 ps at (1.4, 2). The driver's output ramp there is 2.5 ns. Our stage run on the full net gives
42.04 ps, so the ROM is not the cause. In a hand-edited copy of the deck, 2.14 fF capacitors in place of
the seven off-path nand2_1 loads moved the wire delay to 43.15 ps, so most of the gap lies in the
receivers' inputs, which the ROM can only hold as linear pin capacitances. A lone nand2_1 A pin under a
3 ns ramp takes 2.19 fF of charge to its 50% point, close to its Liberty 2.14 fF, so the charge alone does
not explain it, and we have not traced it further. The figures at (1.4, 2), of the full-net run, of the
hand-edited deck and of the lone pin come from runs at f2e41b3, where the path check came in.

The check reads flat netlists only: an instance name with a hierarchy divider is refused. Nets on a
path couple only to aggressors outside it, which the deck grounds.
