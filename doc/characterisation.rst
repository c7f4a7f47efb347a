Cell characterisation
=====================

arwire characterises its six cells at the kit's three corners (``tt_025C_1v80``, ``ss_100C_1v60`` and
``ff_n40C_1v95``) with ngspice, from our own netlists in ``cells/``. These use the kit cell's
topology, device sizes and port order, with ``sky130_fd_pr__pfet_01v8`` where the kit uses the hvt
PMOS, so our rise delays come out faster than the kit's. ``tests/test_netlists.py`` compares each
netlist with the kit's subcircuit of the same name, device by device. One ngspice process runs one whole table
(one arc, one side state, one corner). The deck template ``arwire/cells/decks/table.sp`` holds the cell,
its supplies, an input pulse and a load capacitor, and its ``.control`` block steps through the
table's points with ``alter`` on the load and on the pulse, writing each point's waveforms to a
binary raw file with ``write``. The models are loaded once per table. The waveforms are then read
with spicelib and measured in Python.

The device models come from a header written into ``build/models/`` at run time. It holds the
``.param`` and ``.include`` lines of the corner's section of
``libs.tech/combined/sky130.lib.spice`` with absolute paths, and ``.temp``. Loading through ``.lib``
on that file took 5.7 to 6.8 s a run where the includes took 0.26 to 0.39 s (three runs each of
``ngspice -b`` on an operating point of inv_1 with a characterisation run's ``.spiceinit``, at
9c8743e). We use the combined library because
signoff simulates our cells with it too, which puts every ngspice figure in this document on the models
that our tables are judged by.

Stimulus and measurement
------------------------

Each point is one input pulse, rising then falling, so both output edges come from one transient.
The ramp runs 0 to 100% of the swing in ``slew * derate / (upper - lower)``, with the slew thresholds
and ``slew_derate_from_library`` read from the kit's Liberty header of the corner (the text before
its first cell, parsed with liberty-parser). At tt these are 20% and 80%, 50% for delays, and a
derate of 1.

After each input edge the deck waits ``ramp + 100 ps + 6 * 20 kOhm * (load + 5 fF)``. The 20 kOhm
is an upper bound on the weakest pull of the built cells. The measurement checks that the output lies
within 1% of its rail before each edge and at the end, so a window that is too short is an error and
never a wrong number. Crossings are found by linear interpolation between the written samples. A
delay runs from the input's 50% crossing to the output's 50% crossing, and a slew is the time between
the 20% and 80% crossings divided by the derate. A run that ngspice did not finish, a missing output
file, or a crossing that is not found is an error naming the deck.

Every run has its own folder under ``build/runs/`` with a ``.spiceinit``, and runs on one thread.
Independent tables and pin capacitances run on a thread pool of one worker per core (``-j`` sets
another count). Any ``concurrent.futures.Executor`` can be passed in instead.

Time steps
----------

The table transients are stepped by ngspice's own truncation-error control, so the steps are short
where the output moves and long while it sits at a rail. The largest step is a fiftieth of the
transient. The tolerances are tighter than ngspice's defaults (``reltol=1e-4`` and ``trtol=0.3`` in
place of 1e-3 and 7), and ``chgtol`` is set to 1e-20 C. The default ``chgtol`` of 1e-14 C is more
than the whole charge of a 0.5 fF load at 1.8 V (0.9 fC), so with it the control never looks at the
output node.

``doc/step_trial.py`` runs 4 slews by 4 loads of inv_1, inv_4 and nor2_1 under several settings and
compares each with the first one named. Against the fixed step of 1 ps that the tables used before
(``python doc/step_trial.py fixed_1ps defaults chgtol chosen`` at 4aa0c25, which brought in the script
and the chosen setting), the worst differences as a share of 0.5% or 0.2 ps were these.

.. list-table::
   :header-rows: 1

   * - Setting
     - ngspice time
     - Worst difference
   * - fixed 1 ps step
     - 10.3 s
     - (the reference)
   * - defaults
     - 1.1 s
     - 210 (inv_4's fall_transition at 1.5 ns and 5.6 fF, 315.0 ps against 153.6 ps)
   * - ``chgtol`` alone
     - 1.2 s
     - 161 (nor2_1's fall_transition at 1.5 ns and 0.5 fF, 237.3 ps against 131.5 ps)
   * - chosen
     - 2.4 s
     - 0.455 (inv_4's fall_transition at 10 ps and 0.5 fF, 3.016 ps against 3.107 ps)

The worst of the chosen setting is where the fixed step itself was off. Against a fixed step of 0.1 ps
(``python doc/step_trial.py fixed_0.1ps fixed_1ps chosen`` at f1ae4b3), the fixed 1 ps step's worst was
0.459 of the bound, that same fall transition (3.015 ps at 0.1 ps), and the chosen setting's worst was
0.320, nor2_1's rise transition at 282 ps and 0.5 fF (62.780 ps against 62.680 ps). A point took 564 to
1,205 time points in a characterisation at tt at f1ae4b3, where the fixed step took up to 10,000.

Rebuilt with these settings at 4aa0c25, the tt Liberty of the five cells of that time had the same
grids as before, reached after the same rounds. Its 3184 table entries all lay within 0.5% or 0.2 ps of
the Liberty written at the fixed 1 ps step, which is kept in ``tests/cases/liberty/``, and its 32 pin
figures were unchanged. The worst entry was 0.455 of that bound, the inv_4 fall transition above. These
figures come from ``tests/test_liberty_compare.py`` at f1ae4b3, which makes this comparison. It fails
on any table or pin figure that only one file holds. The refinement has since added grid points that
the fixed-step file lacks. Between its own points that file's table is an interpolation, with up to
5% or 2 ps of error of its own, so the test judges the entries at its points. At 3ca2209 these are the
same 3216 entries as before, the worst again at 0.455. A second simulation checks one delay and
one slew of the written table. ``.meas`` in a deck of its own (``tests/cases/point_meas.sp``), stepped
at a fixed 0.1 ps, gives inv_1's cell_fall at 122.47 ps and 9.354 fF (the entry nearest 100 ps and 10
fF) as 79.711 ps against 79.704 ps in the table, and its fall_transition as 56.454 ps against 56.481
ps. These are 0.01% and 0.05% apart, and the test allows 0.2%. These figures were printed by ``pytest
tests/test_second_simulation.py -s`` at 9c8743e, as were those of the disable arcs and of Z's
capacitance below.

The pin capacitance run keeps a fixed step of 1 ps, or of a ten-thousandth of the transient where
that is longer, because its charge is a trapezoidal sum over the written samples and it is one run
per pin. Every written waveform of more than 20,000 points is refused, so a run is bounded by a count
of steps and never by wall-clock time.

Processor time
--------------

``python doc/cpu_split.py`` splits the processor time of one characterisation at tt. It runs the
characterisation in its own process, so that process's time is the Python part and the time spent
in the waveform reader is counted apart. It then runs each of the 51 decks again three ways: as
written, without its waveform writes, and without its transients. The differences give the model
loading, the stepping and the writing. Both columns were run on 8 cores of an 8-core 2.0 GHz Xeon,
8 decks at a time, the first on the code of 82cc103, the commit before the stepping changed, and the
second at 4aa0c25, which changed it.

.. list-table::
   :header-rows: 1

   * - Part
     - Fixed 1 ps step, text waveforms
     - Error control, binary waveforms
   * - ngspice model loading
     - 23.1 s (3.2%)
     - 16.3 s (14.1%)
   * - ngspice stepping
     - 623.2 s (86.5%)
     - 86.1 s (74.2%)
   * - ngspice writing waveforms
     - 51.5 s (7.2%)
     - 8.2 s (7.1%)
   * - Python reading waveforms
     - 17.1 s (2.4%)
     - 1.6 s (1.4%)
   * - Python, the rest
     - 5.6 s (0.8%)
     - 3.7 s (3.2%)
   * - The characterisation itself
     - 672.8 s
     - 133.4 s

The shares come from the second runs of the decks, which took 697.8 s and 110.7 s as written,
against 650.0 s and 128.0 s of ngspice time in the characterisations themselves. Stepping was six
sevenths of the time, so the steps were changed. The waveforms are now written in binary as well,
because the error control takes steps as short as 1e-17 s after the pulse's corners, and at 50 ns the nine
digits of ``wrdata`` write two such time points as the same number. The settle window, the grids and
the probe are as before.

The whole command, ``arwire characterize --corner tt_025C_1v80 -q``, was timed with ``/usr/bin/time``
in one session on the same machine, at 82cc103 and then at 4aa0c25, on all 8 cores and held to two with
``taskset -c 0,1``. Both wrote the same Liberty as their committed one, byte for byte.

.. list-table::
   :header-rows: 1

   * - Cores
     - Before, wall and processor
     - After, wall and processor
     - Ratio, wall and processor
   * - 8
     - 270.7 s, 734.3 s
     - 66.1 s, 165.9 s
     - 0.244, 0.226
   * - 2
     - 435.8 s, 670.2 s
     - 97.6 s, 152.3 s
     - 0.224, 0.227

An arc's rounds run one after another and there are nine arcs, so 8 cores gain less over two than
their number. The same work took more processor time on 8 cores than on two, before and after.

Side states
-----------

The sensitising side states of each arc are found from the cell's function: every assignment of the
other inputs under which the output follows the related pin. Each state is simulated, and every entry
of every table takes the largest value over the states. Delays and transitions are picked apart. We
first let the transition follow the state with the largest delay, but on a21oi_1's B1 arc (three
states: A1 and A2 at 00, 01 and 10) the slowest state changes from one entry to the next while the
transitions of the states differ, so the fall transition table jumped between entries and missed the
midpoint probe by 2.8 times the bound even at 8 by 12 points. That was a tt characterisation with the
earlier rule, made on the work that became 0e9d7de and never committed in that form. The largest
transition is continuous and bounds the transition of every state. The other combinational arcs have
one state each.

Three-state arcs
----------------

ebufn_1 drives ``Z = A`` while ``TE_B`` is low. Its A to Z arc is an ordinary combinational arc with
``TE_B`` tied low. ``TE_B`` has a ``three_state_enable`` arc (negative unate) and a
``three_state_disable`` arc (positive unate), and Z carries ``three_state : "TE_B"``. Both values
of A are side states of both arcs. Each drives Z to one rail and so gives one edge of each table
(A high gives ``cell_rise``, A low ``cell_fall``), which is then the slowest state of that table.

**Enable.** Each point is one ``TE_B`` pulse in the table deck. Its rising edge turns the output off.
A conductance of 10 mS to the other rail then holds Z there for 1.5 ns and lets go as the falling
edge starts, and that edge is measured from ``TE_B``'s 50% crossing to Z's, over the same loads as the
other arcs. Z is never held by a resistor while the stage drives it. The hold was first an initial
condition on Z, but that leaves the inner node of the output stack (between the two series
transistors) discharged. After a real disable that node keeps charge, which leaks away through the
off device while another driver holds the bus, and which reaches Z first when the stage turns on. At
ss, 1394 ps and 0.58 fF, the rise came after 23.7 ps with the initial condition and after 5.1, 15.5
and 17.8 ps with holds of 0.3, 1.5 and 2.5 ns, in trial runs of the enable deck made while 5e9b524
was written. signoff's enable runs (read from their decks in ``build/signoff``) hold Z for about
1.5 ns, and gave 15.24 ps there in the signoff run of row U11 of *Design review findings*. We take
1.5 ns. The enable tables therefore hold for a bus held 1.5 ns before the enable. A bus held long
enough for that node to discharge, as with the initial condition, enables later and falls outside the
5% or 2 ps bound: at ss, 1394 ps and 0.58 fF, 23.7 ps against 15.5 ps in the trial runs above.

**Disable.** A static pull to the other rail can't be used while the driver is on, because the driver
loses too much to it. With 10 kOhm, Z sits 27.7% (A low) and 58.7% (A high) of the swing off its rail
at tt, 47.0% and 67.4% at ss and 18.0% and 53.3% at ff, so "10% toward the pull" is passed before
the edge. Even with 100 kOhm it sits 1.8% to 9.2% off its rail, and at that strength the pull's own
RC time is most of any voltage delay. These are the operating points of
``tests/test_three_state.py::test_static_pull_holds_the_output_off_its_rail``, printed at 9c8743e,
and the same deck with 100 kOhm. Our definition uses the output stage's current, and it is
written in every Liberty file that has a three-state cell.

    The output is held at the other rail by a voltage source, as another driver on the bus would
    hold it. The delay runs from ``TE_B``'s 50% crossing to the current through that source falling
    to 10% of its value before the edge. The transition is the time that current takes from the
    upper to the lower slew threshold of that value (80% and 20%), divided by
    ``slew_derate_from_library``. Rise is 0 to Z and fall is 1 to Z.

The held output has no load to index, so the disable tables are indexed by the input slew alone
(templates ``slew_N`` with one variable). The deck is ``arwire/cells/decks/disable.sp``. The grid starts at
the same 7 slews. Each interval is probed at every eighth of it, and gains its midpoint where a probe
comes within 0.9 of the 5% or 2 ps bound against linear interpolation (see Index grids).

The 1 to Z delay can step. The current through the holding source steps up as the ``TE_B`` ramp
ends, and near the slew at which the ramp's end meets the current's 10% crossing, the crossing jumps
from after the step to before it. At ss the delay goes from 43.709 ps at 47.10 ps of slew to 39.378 ps
at 47.25 ps (``pytest tests/test_between_points.py -s``, with the characterisation code of 3ca2209). A
table that brackets a step interpolates across it, and meets the bound on both sides of it only if the
two bounds add up to the step. At ss they come to 4.19 ps against 4.33 ps, so the arc misses and
ebufn_1 is left out of the ss Liberty (``signoff/pending``). At tt and ff the disable tables meet the
bound at every probe (Results).

signoff does not simulate ``three_state_disable`` arcs (its arcs check says so
in a note), so our own second simulation stands in. ``tests/cases/disable_meas.sp`` holds Z with its
own source, ramps ``TE_B`` at a fixed 0.1 ps step and lets ngspice's ``meas`` find the crossings. At
tt and 122.47 ps it gave 44.434 ps and 15.095 ps for 0 to Z against 44.421 ps and 15.102 ps in the
table, and 25.072 ps and 61.947 ps for 1 to Z against 25.080 ps and 61.952 ps (the test allows 2%).

**Z's capacitance** is taken with the driver off (``TE_B`` high): a source drives Z through a rise and
a fall, and the charge over the swing is kept for the larger of the two A states. At tt it is
1.645 fF. An AC sweep of Z's bias with the driver off (``tests/cases/zcap_ac.sp``) gives 1.643 fF
with A high and 1.361 fF with A low. Z's ``fall_capacitance`` (1.570 fF) comes out 4.4% under the AC
figure, which we have not explained; ``capacitance`` takes the larger, rise figure.

``TE_B``'s own capacitance is taken as any input's, but the output is not checked to settle in that
run, because it floats while ``TE_B`` is high.

**Z's load.** OpenSTA adds the capacitance of every pin on a net to the net's load, Z's own among
them, and looks the tables up at that total. The A to Z and enable tables are therefore indexed by
the whole load with Z's capacitance counted. Each run puts the index less Z's ``rise_capacitance`` on
Z for a rising edge and less its ``fall_capacitance`` for a falling one, because Z's junctions are
already in the transistors. Z's capacitance is measured before any other run of the cell, and the
A to Z points take one deck for each edge, since the two capacitances differ. The loads start 0.5 fF
above Z's larger capacitance (2.145 fF at tt), and ``max_capacitance`` is a total load too. The
Liberty file's comment says the same.

``tests/test_three_state_sta.py`` times each arc with OpenSTA's ``report_dcalc`` on the committed
Liberty at a 100 ps input slew and ``set_load`` of 2 fF, against ngspice on our netlist with a 2 fF
capacitor on Z, and the chain inv_1, ebufn_1, inv_1 with no wires against the same chain in ngspice.
The worst of each at ``pytest tests/test_three_state_sta.py -s`` on 3ca2209:

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst arc figure (share of 5% or 2 ps)
     - Path, rise and fall at the input
   * - tt_025C_1v80
     - A to Z cell_fall, 92.40 ps against 93.66 ps (0.27)
     - +3.6% and +2.9%
   * - ff_n40C_1v95
     - A to Z cell_fall, 72.54 ps against 73.47 ps (0.25)
     - +4.8% and +2.2%

Index grids
-----------

The grids are our own. Slews start as 7 geometric points from 10 ps to 1.5 ns and loads as 7
geometric points from 0.5 fF (for ebufn_1, 0.5 fF above Z's own capacitance) to the cell's
``max_capacitance``. After each round the table is probed by ngspice inside every grid cell, in every
side state, and the slowest state is compared with bilinear interpolation of the picked table, against
the bound of 5% or 2 ps (the larger). Every cell is probed at its centre, where a smooth table's
interpolation misses most. A bend in the table can miss most elsewhere in the cell, so a cell whose
centre comes within half the bound is probed at the centres of its four quarters too. Over a single
bend along one axis, the centre sees at least half the largest error.

Where any of the four quantities comes within 0.9 of the bound at a probe of a cell, the slew and load
midpoints of that cell are added to the grid, and the quarters' centres become the centres of the new
cells. The split starts under the bound because a cell's largest error can lie between its probes, a
little above the largest of them. At most 4 rounds and 16 points an axis are allowed. An arc passes
when no probe of its last round misses the bound. An arc that misses is left out of the Liberty with
its cell and reported as a miss with its worst probe.

``max_capacitance`` is the load at which the largest output transition of any arc and side state,
at the slowest input slew of the tables (1.5 ns), reaches the library's ``default_max_transition`` of
1.5 ns, rounded down to 5 fF. Each characterisation finds it afresh before the tables. For each arc
(the disable arc has no load and is left out) the table deck runs 15 geometric loads from 5 fF to
3 nF at 1.5 ns, then 8 loads evenly spaced across the first interval that reaches the limit, and the
load is interpolated linearly between the two fine points around it. The cell takes the least over
its arcs. The tests check every written table against the rule. The loads found were these, from the
runs of the results below.

.. list-table::
   :header-rows: 1

   * - Cell
     - tt_025C_1v80
     - ss_100C_1v60
     - ff_n40C_1v95
   * - inv_1
     - 177.2 fF, 175 fF
     - 139.5 fF, 135 fF
     - 195.0 fF, 190 fF
   * - inv_4
     - 708.9 fF, 705 fF
     - 558.2 fF, 555 fF
     - 780.0 fF, 775 fF
   * - nand2_1
     - 176.4 fF, 175 fF
     - 123.6 fF, 120 fF
     - 194.1 fF, 190 fF
   * - nor2_1
     - 86.8 fF, 85 fF
     - 66.2 fF, 65 fF
     - 101.4 fF, 100 fF
   * - a21oi_1
     - 86.1 fF, 85 fF
     - 65.7 fF, 65 fF
     - 100.7 fF, 100 fF
   * - ebufn_1 (Z's capacitance included)
     - 89.7 fF, 85 fF (enable)
     - 68.7 fF, 65 fF (enable)
     - 104.8 fF, 100 fF (enable)

At tt the search gives the loads that a hand sweep at a fixed 1 ps step had given before, so the five
older cells' tables are unchanged. inv_1's 195.0 fF at ff lies just under 195 fF, so that cell's
``max_capacitance`` would move by a whole step with a very small change in the model.

Pin capacitance
---------------

The rise and fall capacitance of an input is the charge the input source delivers from the start of
its edge until the output has settled, divided by the swing. The deck is ``arwire/cells/decks/pincap.sp``,
with a 100 ps slew and a 5 fF load, and each sensitising state is run; the largest figure is kept.
Because the window runs until the output has settled, the Miller charge that flows after the input
ramp has ended is counted, and the rise and fall figures come out nearly equal (charge is conserved
between the two settled states). ``capacitance`` is the larger of the two.

We first took the charge over the input ramp alone. A second simulation showed that this loses the
Miller charge on the falling edge: inv_1's fall capacitance came out 1.940 fF (the Liberty of 50f35a4)
against 2.142 fF from an AC small-signal sweep of the input bias at 1 kHz, integrated over the swing
(9.4% low), while the rise figure agreed within 1.6%. With the settled window both agree within 0.1%.
The AC figure and that agreement come from the pin figures of ``tests/test_second_simulation.py``,
printed at 9c8743e.

Verilog models
--------------

Each ``verilog/<cell>.v`` holds the cell's function as a continuous assignment and a ``specify``
block with one path per arc. Each path's rise and fall delays are the ``cell_rise`` and ``cell_fall``
entries whose slew lies nearest to 100 ps and whose load lies nearest to 10 fF on a log scale. A
comment above each path names the slew and load and their index entries. One model serves every
corner, so the models are written from the tt tables only. ebufn_1's ``TE_B`` path has the six
delays of a three-state path (0-1, 1-0, 0-Z, Z-1, 1-Z, Z-0): the enable delays for Z-1 and Z-0, the
disable delays for 0-Z and 1-Z, and the enable delays again for 0-1 and 1-0, which the pin never
causes itself.

Results
-------

Made by ``arwire characterize --corner CORNER`` for each corner with the code of 3ca2209. The tt and
ff files are the committed ones. Each entry gives the grid (slews by loads) and the worst probe of the
last round, as the worst ratio of error to the 5% or 2 ps bound.

.. list-table::
   :header-rows: 1

   * - Arc
     - tt_025C_1v80
     - ss_100C_1v60
     - ff_n40C_1v95
   * - inv_1 A to Y
     - 10 by 12; cell_fall 29.1 ps low at 871.9 ps, 0.67
     - 10 by 10; cell_rise 2.3 ps low at 59.4 ps, 0.77
     - 12 by 13; cell_fall 2.6 ps low at 83.9 ps, 0.63
   * - inv_4 A to Y
     - 11 by 12; cell_fall 1.6 ps low at 42.6 ps, 0.73
     - 10 by 11; cell_rise 1.7 ps low at 42.7 ps, 0.79
     - 13 by 12; cell_fall 5.2 ps low at 158.8 ps, 0.66
   * - nand2_1 A to Y
     - 10 by 12; cell_fall 1.3 ps low at 44.6 ps, 0.56
     - 9 by 10; cell_rise 3.6 ps low at 86.9 ps, 0.83
     - 10 by 11; cell_fall 1.5 ps low at 34.4 ps, 0.77
   * - nand2_1 B to Y
     - 9 by 11; cell_fall 1.6 ps low at 49.3 ps, 0.64
     - 8 by 9; cell_rise 8.5 ps low at 200.4 ps, 0.85
     - 10 by 12; cell_fall 1.6 ps low at 34.7 ps, 0.78
   * - nor2_1 A to Y
     - 8 by 13; cell_fall 2.0 ps low at 59.0 ps, 0.67
     - 7 by 7; cell_fall 18.4 ps low at 478.5 ps, 0.77
     - 10 by 13; cell_fall 1.6 ps low at 33.9 ps, 0.78
   * - nor2_1 B to Y
     - 10 by 14; cell_fall 2.1 ps low at 63.6 ps, 0.65
     - 7 by 7; cell_rise 18.9 ps low at 452.9 ps, 0.83
     - 12 by 14; cell_fall 1.7 ps low at 13.1 ps, 0.87
   * - a21oi_1 A1 to Y
     - 7 by 7; cell_fall 20.1 ps low at 449.4 ps, 0.90
     - 7 by 7; cell_fall 22.0 ps low at 602.2 ps, 0.73
     - 9 by 13; cell_fall 3.2 ps low at 98.9 ps, 0.66
   * - a21oi_1 A2 to Y
     - 7 by 7; cell_fall 11.4 ps low at 268.1 ps, 0.85
     - 7 by 7; cell_fall 12.2 ps low at 399.9 ps, 0.61
     - 9 by 12; cell_fall 1.5 ps low at 47.0 ps, 0.65
   * - a21oi_1 B1 to Y
     - 9 by 13; cell_fall 3.2 ps low at 97.8 ps, 0.65
     - 7 by 7; cell_fall 19.1 ps low at 462.4 ps, 0.83
     - 11 by 12; cell_fall 1.7 ps low at 43.0 ps, 0.81
   * - ebufn_1 A to Z
     - 7 by 7; cell_rise 5.5 ps low at 144.1 ps, 0.76
     - 7 by 7; cell_fall 8.0 ps low at 256.7 ps, 0.62
     - 8 by 8; cell_rise 2.3 ps low at 61.6 ps, 0.74
   * - ebufn_1 TE_B to Z enable
     - 12 by 11; cell_rise 1.5 ps low at 7.9 ps, 0.76
     - 11 by 11; cell_rise 1.6 ps low at 29.9 ps, 0.78
     - 12 by 12; cell_rise 1.5 ps low at -27.0 ps, 0.75
   * - ebufn_1 TE_B to Z disable
     - 9 slews; cell_fall 1.6 ps high at 25.9 ps, 0.80
     - 10 slews; cell_fall 2.3 ps low at 43.7 ps, 1.04, missed (ebufn_1 left out)
     - 9 slews; cell_fall 1.5 ps high at 20.7 ps, 0.75

Each corner's characterisation at 3ca2209, run on two cores of its own (``taskset``, ``-j 2``) of
an 8-core host while the other two ran, took 281 s at tt, 250 s at ss and 336 s at ff. The enable
arc is the longest task of each corner, because its transients hold the bus for 1.5 ns before every
measured edge and its rounds run one after another.

``signoff run -v`` on those files at 3ca2209 (``signoff/arwire.toml``, and ``signoff/arwire_ss.toml``
with ``--only arcs,logic`` for ss) passed every arcs item outside ebufn_1's A to Z and enable tables.
Outside them its worst delay or slew at tt was a21oi_1's A1 to Y rise delay between grid points, 62.82 ps
in the table against 65.51 ps in ngspice (0.82 of the bound). At ss it was a21oi_1's A2 to Y rise
delay between grid points, 239.3 ps against 246.5 ps (0.58), and at ff a21oi_1's A2 to Y fall delay
between grid points, 42.22 ps against 43.18 ps (0.44).

signoff's arcs check puts a table's load index on Z as the whole capacitor, beside Z's own junctions,
so it counts Z's capacitance twice on ebufn_1's A to Z and enable tables. 15 of its 198 items at tt
and ff miss, most of them at small loads (at tt, 122.5 ps and an index of 2.145 fF, cell_rise
94.27 ps in its run against 73.27 ps in the table). They stand in ``signoff/pending`` as rows of the
tool, and the OpenSTA comparison under Three-state arcs stands in for them. ebufn_1 is not in the ss
Liberty, so at ss the check judges the 81 items of the other five cells.

Its reference check gave these medians of the error against the kit's tables of the same corner,
with the ss Liberty listed in a copy of ``signoff/arwire.toml`` (``signoff run --only reference -v``
at 3ca2209).

.. list-table::
   :header-rows: 1

   * - Corner
     - Median (limit 25%)
     - Entries
     - Furthest cell
   * - tt_025C_1v80
     - 11.555%
     - 4032
     - ebufn_1, 21.7%
   * - ss_100C_1v60
     - 26.316%
     - 2468
     - a21oi_1, 32.3%
   * - ff_n40C_1v95
     - 10.288%
     - 5440
     - ebufn_1, 12.5%

ebufn_1's index counts Z's own capacitance, so at a small index its entries are those of a smaller
capacitor on Z, and they sit under the kit's entries of the same index. That puts it furthest at tt
and ff. a21oi_1 comes next at tt, at 15.5%, and is furthest at ss, where ebufn_1 is left out.

ss misses, so its Liberty is left out of ``lib/`` and of ``signoff/arwire.toml`` and stands in
``signoff/pending`` with its error. ``tests/run`` still characterises it and has signoff judge its
arcs and logic with ``signoff/arwire_ss.toml``. At ss our falling delays are 24.9% under the kit's
tables and our rising delays 35.7% under them (medians of the signed error per table kind, from the
check's comparison file of that run). To see which part is ours, ``python doc/kit_netlists.py --corner CORNER``
characterises the kit's own netlists of the six cells, with their hvt PMOS, the same way and has
signoff's reference check judge them. The table below is from that command with the code of
3ca2209.

.. list-table::
   :header-rows: 1

   * - Kit netlists at
     - Median
     - cell_rise
     - cell_fall
     - rise_transition
     - fall_transition
   * - tt_025C_1v80
     - 7.22%
     - +3.3%
     - -8.6%
     - -0.7%
     - -5.8%
   * - ss_100C_1v60
     - 18.63%
     - -7.0%
     - -29.1%
     - -12.2%
     - -23.2%

So at ss the kit's tables lie far from what the combined models give for the kit's own cells, most of
all on falling edges, and our standard-threshold PMOS adds the rest on rising ones. The kit's netlists
would pass at ss, and the choice of PMOS is the architecture's.
