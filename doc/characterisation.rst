Cell characterisation
=====================

arwire characterises its cells with ngspice from our own netlists in ``cells/``. These use the kit
cell's topology, device sizes and port order, with ``sky130_fd_pr__pfet_01v8`` where the kit uses the
hvt PMOS, so our rise delays come out faster than the kit's. One ngspice process runs one whole table
(one arc, one side state, one corner). The deck template ``arwire/decks/table.sp`` holds the cell,
its supplies, an input pulse and a load capacitor, and its ``.control`` block steps through the
table's points with ``alter`` on the load and on the pulse, writing each point's waveforms to a
binary raw file with ``write``. The models are loaded once per table. The waveforms are then read
with spicelib and measured in Python.

The device models come from a header written into ``build/models/`` at run time. It holds the
``.param`` and ``.include`` lines of the corner's section of
``libs.tech/combined/sky130.lib.spice`` with absolute paths, and ``.temp``. Loading through ``.lib``
on that file costs about 6 s a run where the includes cost 0.4 s.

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
(``python doc/step_trial.py fixed_1ps defaults chgtol chosen``), the worst differences as a share of
0.5% or 0.2 ps were these.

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

The worst of the chosen setting is where the fixed step itself was off. Against a fixed step of
0.1 ps (``python doc/step_trial.py fixed_0.1ps fixed_1ps chosen``), the fixed 1 ps step's worst was
0.459 of the bound, that same fall transition (3.015 ps at 0.1 ps), and the chosen setting's worst
was 0.320, nor2_1's rise transition at 282 ps and 0.5 fF (62.780 ps against 62.680 ps). A point now
takes 564 to 1,205 time points in a characterisation at tt where the fixed step took up to 10,000.

Rebuilt with these settings, the tt Liberty has the same grids as before, reached after the same
rounds. Its 3184 table entries all lie within 0.5% or 0.2 ps of the Liberty written at the fixed
1 ps step, which is kept in ``tests/cases/liberty/``, and its 32 pin figures are unchanged. The worst
entry is 0.455 of that bound, the inv_4 fall transition above. ``tests/test_liberty_compare.py``
makes this comparison. Where two files have different grids it reads the older table at the newer
points by bilinear interpolation, and it fails on any table or pin figure that only one file holds.
A second simulation checks one delay and one slew of the written table. ``.meas`` in a deck of its
own (``tests/cases/point_meas.sp``), stepped at a fixed 0.1 ps, gives inv_1's cell_fall at
122.47 ps and 9.354 fF (the entry nearest 100 ps and 10 fF) as 79.711 ps against 79.704 ps in the
table, and its fall_transition as 56.454 ps against 56.481 ps. These are 0.01% and 0.05% apart, and
the test allows 0.2%.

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
loading, the stepping and the writing. Both columns were run on 8 cores of this machine (an 8-core
2.0 GHz Xeon), 8 decks at a time, the first on the commit before the stepping changed.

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

The whole command, ``arwire characterize --corner tt_025C_1v80 -q``, was timed with
``/usr/bin/time`` in one session on this machine, the commit before the stepping changed and the
commit that changed it one after the other, on all 8 cores and held to two with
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
other inputs under which the output follows the related pin. Each state is simulated, and every
entry of every table takes the largest value over the states. Delays and transitions are picked
apart. We first let the transition follow the state with the largest delay, but on a21oi_1's B1 arc
(three states: A1 and A2 at 00, 01 and 10) the slowest state changes from one entry to the next
while the transitions of the states differ, so the fall transition table jumped between entries and
missed the midpoint probe by 2.8 times the bound even at 8 by 12 points. The largest transition is
continuous and bounds the transition of every state. The other built arcs have one state each.

Index grids
-----------

The grids are our own. Slews start as 7 geometric points from 10 ps to 1.5 ns and loads as 7
geometric points from 0.5 fF to the cell's ``max_capacitance``. After each round the table is probed
by ngspice at the centre of every grid cell, in every side state, and the slowest state is compared
with bilinear interpolation of the picked table. Where any of the four quantities misses by more than
5% or 2 ps (the larger), the slew and load midpoints of that cell are added to the grid. At most 4
rounds and 16 points an axis are allowed. An arc still missing after that is left out of the Liberty
with its cell and reported as a miss with its worst probe.

``max_capacitance`` is the load at which the largest output transition of any arc and side state,
at the slowest input slew of the tables (1.5 ns), reaches the library's ``default_max_transition`` of
1.5 ns, rounded down to 5 fF. A load sweep of the table deck at 1.5 ns, made when the deck still
stepped at a fixed 1 ps, gave the loads below, and the tests check every written table against the
rule.

.. list-table::
   :header-rows: 1

   * - Cell
     - Load at 1.5 ns transition
     - ``max_capacitance``
   * - inv_1
     - 177.4 fF
     - 175 fF
   * - inv_4
     - 709.7 fF
     - 705 fF
   * - nand2_1
     - 176.5 fF
     - 175 fF
   * - nor2_1
     - 86.9 fF
     - 85 fF
   * - a21oi_1
     - 86.2 fF
     - 85 fF

Pin capacitance
---------------

The rise and fall capacitance of an input is the charge the input source delivers from the start of
its edge until the output has settled, divided by the swing. The deck is ``arwire/decks/pincap.sp``,
with a 100 ps slew and a 5 fF load, and each sensitising state is run; the largest figure is kept.
Because the window runs until the output has settled, the Miller charge that flows after the input
ramp has ended is counted, and the rise and fall figures come out nearly equal (charge is conserved
between the two settled states). ``capacitance`` is the larger of the two.

We first took the charge over the input ramp alone. A second simulation showed that this loses the
Miller charge on the falling edge: inv_1's fall capacitance came out 1.940 fF against 2.142 fF from
an AC small-signal sweep of the input bias at 1 kHz, integrated over the swing (9.4% low), while the
rise figure agreed within 1.6%. With the settled window both agree within 0.1%
(``tests/test_second_simulation.py``).

Verilog models
--------------

Each ``verilog/<cell>.v`` holds the cell's function as a continuous assignment and a ``specify``
block with one path per arc. Each path's rise and fall delays are the ``cell_rise`` and ``cell_fall``
entries whose slew lies nearest to 100 ps and whose load lies nearest to 10 fF on a log scale. A
comment above each path names the slew and load and their index entries.

Results at tt_025C_1v80
-----------------------

Made by ``arwire characterize --corner tt_025C_1v80`` (timed under "Processor time" above) and
``signoff run signoff/arwire.toml -v`` (47.8 s with its five fault runs, on 8 cores), both on the
commit that moved the tables to error-controlled steps. The midpoint probe is the worst ratio of
error to the 5% or 2 ps bound over the centres of every grid cell in the last round.

.. list-table::
   :header-rows: 1

   * - Arc
     - Grid (slews by loads)
     - Worst midpoint probe
   * - inv_1 A to Y
     - 10 by 12
     - cell_fall 29.1 ps low at 871.9 ps, 0.67
   * - inv_4 A to Y
     - 11 by 12
     - cell_fall 2.2 ps low at 59.5 ps, 0.73
   * - nand2_1 A to Y
     - 9 by 11
     - cell_fall 3.0 ps low at 92.8 ps, 0.65
   * - nand2_1 B to Y
     - 8 by 9
     - cell_fall 3.7 ps low at 86.2 ps, 0.86
   * - nor2_1 A to Y
     - 7 by 7
     - cell_fall 17.0 ps low at 352.3 ps, 0.97
   * - nor2_1 B to Y
     - 10 by 13
     - cell_fall 16.7 ps low at 503.9 ps, 0.66
   * - a21oi_1 A1 to Y
     - 7 by 7
     - cell_fall 20.1 ps low at 449.4 ps, 0.90
   * - a21oi_1 A2 to Y
     - 7 by 7
     - cell_fall 11.4 ps low at 268.1 ps, 0.85
   * - a21oi_1 B1 to Y
     - 8 by 12
     - cell_fall 2.0 ps low at 50.5 ps, 0.81

signoff's arcs check passed all 81 items. Its worst delay or slew was a21oi_1's A1 to Y rise delay
between grid points: 62.82 ps in the table against 65.51 ps in ngspice, 4.1% low and 0.82 of the
bound. That margin is thin, because our probe looks only at cell centres and its own worst is 0.97
of the bound. Its reference check gave a median error against the kit's tables of 10.8% over 2984
entries (the limit is 25%), with a21oi_1 furthest at 16.2%.
