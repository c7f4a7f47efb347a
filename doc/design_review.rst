Design review findings
======================

The plan was read by three reviewers before any code was written. A second review later added two cases,
and three more rounds of *Design review of the arwire plan* added R13 to R26. Each finding that
holds is listed here with the fix it led to and the test or run that covers it. Most findings concern
the reduction flow, of which the first steps (SPEF, the MNA form and the test nets, the two methods, the
reduced model and the moment proof, the corner model and its realisation, the views, the
unseen-corner check with its planted faults and the whole-path check) are built; the rows say which parts are not, and each such
part has a row in ``signoff/pending``.

Every ngspice run of arwire that simulates a cell loads the sky130 models from the corner's section of the
kit's combined library (``libs.tech/combined/sky130.lib.spice``), because that is the library signoff
simulates with. The figures below from arwire's runs and from signoff's therefore come from the models
signoff judges by.

A figure in the failing case of a review row (R1 to R26) is the reviewers' own, from *Design review of
the arwire plan*, which gives the hand case, script or run behind it. The figures in the other columns,
and those of the rows found in use, come from our own runs, and each names its run or the section of
our documents that does.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 34 20

   * - Row
     - Failing case
     - Fix
     - Covered by
   * - R1
     - A ROM projected on the symmetric MNA stamp gets a right half-plane pole (+1.93/ps on a
       three-segment ladder), and with PRIMA's sign alone the poles turn complex, which one R and C
       per Foster branch can't realise.
     - PRIMA's sign on the source rows, a basis split by MNA block (``V = diag(Vv, 1)``), and the
       source current eliminated before the eigen-solve.
     - Partly. ``tests/test_mna.py`` checks every entry of ``S`` on a three-segment ladder and that
       ``E + E^T`` is positive semidefinite at the four range corners. ``reduce`` builds
       ``V = diag(Vv, 1)``, and ``CornerSystem.poles`` eliminates the current and solves the
       symmetric definite problem. ``tests/test_rom.py::test_every_corner_has_real_negative_poles_and_settles``
       checks every case net with both methods' defaults at the 16 unseen corners (the range corners
       are among them), truncated and exact: every pole is real and negative and every sink settles
       to 1. ``test_single_rc_by_hand`` checks one pole and its residues against a hand calculation.
       ``tests/test_corner.py::test_every_corner_of_every_case_net`` builds the corner model of every
       case net, short nets included, with both methods at the 16 unseen and the four range corners,
       truncated and exact, and checks real negative poles, settling to 1 and a Foster form whose
       every R and C is positive and whose capacitances add up to ``y1``.
       ``tests/test_realize.py`` runs the realisation in ngspice (AC at five frequencies, a ramp).
   * - R2
     - A check of driver pin to sink alone misses an admittance error: twice the true admittance
       moved that figure 2.4% while the stage delay was 85% off.
     - The unseen-corner check compares the stage delay from the driving cell's input, the driver
       pin's delay and slew, and each sink's slew.
     - ``arwire check corners`` compares all of these at every corner, driver, slew and edge, and
       ``tests/test_check.py`` checks each against a ``.meas`` deck of its own on ``tree_05``. The
       planted ``doubled_admittance`` patch (every Foster branch capacitance doubled in ``realize``) is
       a ``[[fault]]`` of ``signoff/arwire.toml``; on the fault sample its worst stage delay is 12 times
       the bound, while the wire delay moves 0.79 of it (the fault runs at 260cb6b in *Reduction*,
       Planted faults).
   * - R3
     - The pi model's capacitances were written into ``*C2_R1_C1`` in the wrong order, so OpenSTA
       saw a driver-pin delay 33% high.
     - ``c_near`` and ``c_far``, written as ``*C2_R1_C1 c_near r c_far``.
     - ``spef.rnet_dumps`` writes ``c_near`` first. ``tests/test_spef_views.py`` checks the field
       order on a model whose ``c_near`` and ``c_far`` differ by more than half (a swapped order fails
       eight of its tests), and that OpenSTA's ``report_dcalc`` shows our ``c_near`` as its C2 on the
       reduced ``*D_NET`` and the rising ``*R_NET`` of five case nets, within 1.1e-7.
       ``tests/test_sta_views.py`` holds inv_1's driver delay with our ``*R_NET`` within 1% of the
       full ``*D_NET`` on rising outputs of ``ladder_200`` and ``tree_05`` at (1, 1) and (1.4, 2)
       (``mesh_300`` is a listed tool miss, ``project:opensta-loops``).
   * - R4
     - A kOhm fault patch that ignores ``*R_UNIT`` either crashes the reader or changes nothing.
     - The patch parses the line and applies the Ohm factor.
     - ``tests/cases/faults/kohm_as_ohm.patch`` keeps parsing ``*R_UNIT 1 KOHM`` and takes the factor
       of OHM. It is a ``[[fault]]`` of ``signoff/arwire.toml``, and ``arwire check corners`` on the
       fault sample misses the wire delay of ``ladder_200`` (written in kOhm) by up to 20 times the
       bound in its fault run at 260cb6b.
   * - R5
     - Short nets stay under the 2 ps floor, so no scaling fault shows on them.
     - ``arwire cases`` asserts that a fixed share of nets has 10 ps or more at (0.7, 0), and the CI
       sample holds such a net written in kOhm.
     - ``arwire cases`` refuses a set in which fewer than half the nets reach 10 ps or none of those is
       in KOHM; ``tests/test_cases.py`` checks the rule just met and just missed, and that the committed
       set (seven of the eleven that count, four in KOHM) holds it. The five short nets of S2 are left
       out of the count, since they are the nets this finding says can't show a fault. The CI sample of
       ``arwire check corners`` holds ``ladder_200`` (kOhm, 19.4 ps at (0.7, 0)) and ``tree_12`` (kOhm,
       54.1 ps), as ``cases.txt`` gives them, and the kOhm fault is caught on ``ladder_200``.
   * - R6
     - Without ``netlist``, signoff simulates the kit's hvt netlists against our standard-threshold
       tables (121 ps against 109 ps at one point).
     - ``netlist = "cells/{cell}.spice"`` in ``[library]`` of ``signoff/arwire.toml``.
     - Every ``signoff run`` in CI; its logic check prints "run with the configured netlist" for
       inv_1 and nand2_1.
   * - R7
     - Deflation relative to a vector's own norm keeps rounding noise, fills the basis with NaN when
       there is no coupling, empties later Method 2 groups, and puts kept moments 5.8e-5 off when
       sequences continue from vectors orthogonalised against other groups.
     - An absolute floor, zero norm counted as deflated, structurally zero words not formed, each
       sequence continued from its own vectors and merged afterwards.
     - ``tests/test_arnoldi.py``: the rho word on a uniform ladder is exactly zero and deflates
       (``test_uniform_ladder_rho_word_is_exactly_zero``), on an unequal ladder it is noise that
       only the absolute floor deflates (``test_unequal_ladder_rho_word_is_noise_under_the_absolute_floor``),
       and each floor is tried just inside and just past. ``tests/test_reduce.py``: without coupling
       there is no NaN and the kappa word deflates (``test_no_coupling_gives_no_kappa_column_and_no_nan``),
       and on ``ladder_100`` the s and kappa groups of Method 2 each add their counts
       (``test_method2_groups_add_their_counts``). ``tests/test_proof.py::test_proof_passes_on_every_case``
       runs the moment proof on every case net with both methods, and
       ``test_proof_catches_sequences_continued_against_the_shared_basis`` applies a patch to a copy
       of the package that continues each Method 2 group from vectors orthogonalised against the
       groups before it. On ``ladder_200`` the proof then misses a kappa word at the sink by about
       1.9e4 times its bound (1.87e4 with the test's patch applied to 9c8743e).
   * - R8
     - A rho range of [0.5, 2] at K = 5 makes the truncated series zero at rho = 2.
     - A range is refused when ``|e| >= 1`` or the series is over 1% off at either end, naming the
       K that would serve.
     - ``tests/test_mna.py``: [0.5, 2.0] at K = 5 is refused (e = 1, no K serves), ranges just
       inside and just past the 1% limit at both ends are accepted and refused, and the message
       names the K that would serve (K = 6 for [0.5, 1.4]).
   * - R9
     - Counting only s operators in the moment floor fails the proof 131x at a sink next to the
       driver.
     - n counts s and kappa operators together.
     - ``tests/test_reduce.py::test_proof_passes_with_a_sink_one_via_from_the_driver`` (a sink 5 Ohm
       from the driver, with coupling on it, for both methods). The 131x miss itself did not show on
       that net: counting only s operators, its worst kappa word is 7.7e-6 (Method 2) and 3.9e-6
       (Method 3) of the bound (that test under ``pytest --runxfail`` at 9c8743e).
       ``test_floor_counting_only_s_would_miss_a_kappa_word`` stays in as an expected failure with those
       figures.
   * - R10
     - The dropped-cross-term fault passes on evenly coupled nets (2.6 ps against 3.6 ps).
     - The CI sample holds a ladder coupled only on its first fifth; each fault run prints its
       worst error over the bound.
     - ``ladder_near`` of ``arwire cases`` is coupled on its first fifth only, and
       ``tests/test_cases.py`` checks that. ``tests/cases/faults/dropped_cross_term.patch`` is a
       ``[[fault]]`` of ``signoff/arwire.toml``: on the fault sample its wire delay on ``ladder_near``
       misses by up to 13.5 times the bound (and on ``ladder_200`` by 4.25) in its fault run at
       260cb6b. Each fault run prints its worst ratio in its summary line.
   * - R11
     - Feeding the whole previous block into each Method 3 level reaches orders 33 and 49 only by
       chance.
     - A column limit per level, documented defaults, refusal over half the unknowns, and
       not-applicable rows.
     - Partly. ``tests/test_reduce.py`` checks the Method 3 vector and column counts worked out by
       hand for the ladder defaults, a column limit of one and no limit, and that a basis one column
       over half the unknowns is refused by the method while one at half is kept
       (``test_basis_over_half_the_unknowns_refused``). Since S2, ``reduce.build`` then keeps such a
       net whole (``test_build_keeps_the_net_whole_one_column_past_half``). The defaults per class and their orders are in
       ``doc/reduction.rst``. The not-applicable rows of the method comparison are not built yet
       (``project:method-comparison``).
   * - R12
     - CI came near the hour, with three fault runs each repeating the whole unseen-corner sample.
     - One deck per net, driver and slew for all 16 corners, and a smaller fixed fault sample.
     - ``.ci/run`` prints the wall time of each step, ``arwire check corners`` among them. The
       reference deck of a net, driver and slew runs its 16 corners in one ngspice process. The four
       fault runs share one small fault sample (two nets, Method 3, inv_4 at 40 ps, two corners) that
       catches each of them; signoff runs it once on a clean copy and once per fault.

Second review
-------------

Both cases were worked from the plan's own numbers, before either part was built. Each rule below
is part of the description of the part it concerns.

.. list-table::
   :header-rows: 1
   :widths: 6 40 34 20

   * - Row
     - Failing case
     - Rule
     - Covered by
   * - S1
     - The unseen-corner check never compares the wire delay itself. With the reference driver pin at
       180 ps and the sink at 200 ps, a ROM giving 180 ps and 190.5 ps is 47% off on the 20 ps that
       SDF INTERCONNECT carries, yet its stage error of 9.5 ps is inside the 10 ps bound.
     - The check also compares each sink's delay from the driver pin's 50% crossing, within 5% or
       2 ps of that delay itself, and applies the same comparison to the SDF values.
     - ``arwire views`` writes each sink's wire delay from the driver pin's 50% crossing into the SDF,
       from the stage run on the realised corner model, and ``tests/test_stage.py`` checks one of them
       on ``tree_05`` against the same run on the full net (24.226 ps against 24.225 ps rising, printed
       at 9c8743e). ``arwire check corners`` compares every sink's wire delay and the SDF value written
       for it with the reference's wire delay at every corner, driver, slew and edge of its sample, and
       ``tests/test_check.py`` checks both against a ``.meas`` deck.
   * - S2
     - A net of three resistors has five unknowns, and the smallest useful basis (the all-ones
       vector, one s moment and the current column) is three columns, over half, so the net is
       refused and gets no R_NET and no INTERCONNECT. Most nets of a placed design are that short.
     - Where the basis would exceed half the unknowns, the corner model is built from the full
       matrices, every view is written, and the net is reported as unreduced. The cases gain nets
       of one to five resistors.
     - ``reduce.build`` keeps a net whole when its basis would pass half its unknowns, and ``arwire
       reduce`` prints "not reduced" with its size and the basis it would have had. Its corner model
       takes exact 1/rho. ``arwire cases`` writes ``short_1`` to ``short_5`` (one to five resistors,
       ``short_2`` with no capacitance at the driver node); ``tests/test_reduce.py`` checks that
       every short net is kept whole with both methods' defaults, ``tests/test_corner.py`` gives each
       its corner model at every corner, ``tests/test_realize.py`` runs ``short_2``'s realisation in
       ngspice, and ``tests/test_cli.py`` prints its report through ``arwire corner``. ``arwire views``
       writes every view of a net kept whole as of a reduced one
       (``tests/test_views.py::test_views_of_a_net_kept_whole``, ``short_2`` at (1.4, 0) with inv_1).

Second round of the plan review
-------------------------------

These findings concern the corner views, the unseen-corner check and the tri-state buffer. The views
are built; the unseen-corner check and the tri-state buffer are not.

.. list-table::
   :header-rows: 1
   :widths: 6 40 34 20

   * - Row
     - Failing case
     - Fix
     - Covered by
   * - R13
     - OpenSTA 3.1.0 keeps an ``*R_NET``'s pi model under the rise transition only, so an inv_1
       falling output on a 1 mm ladder gave 25.3 ps against 277.6 ps with the full ``*D_NET``.
     - A reduced ``*D_NET`` with the pi model's admittance moments is the form given to OpenSTA. The
       ``*R_NET`` is still written and read back by our own reader.
     - ``spef.reduced_net`` writes the pi model as a ``*D_NET`` with every sink pin attached, and
       ``tests/test_spef_views.py`` checks that its stamped ``y1`` to ``y3`` equal the pi model's
       within 1e-9. ``tests/test_sta_views.py`` runs OpenSTA on the files ``arwire views`` writes for
       ``ladder_200``, ``tree_05`` and ``mesh_300`` at (1, 1) and (1.4, 2), fails on any warning, and
       holds the reduced ``*D_NET``'s driver delays within 1% of the full ``*D_NET``'s on both edges
       (within 0.05% on the ladder and the tree in its run at df40faa). The ``*R_NET`` on falling
       outputs stays as strict expected failures with the error measured there (-85% to -96%), listed as
       ``project:opensta-rnet-fall``. On ``mesh_300`` the full ``*D_NET`` itself is wrong in OpenSTA
       (``project:opensta-loops``), so that net's comparison is a listed tool miss too, and our own
       stamp of the full ``*D_NET`` stands in for it: its pi model must be within 1% of the reduced
       one's (``test_reduced_pi_as_full_net_stamped``, every net and corner of the test). At (1.4, 2)
       the reduced ``r`` is 4.1e-3 above the full net's on all three nets, from the truncated 1/rho
       series, and the capacitances agree within 1e-10 (a hand run of the same stamp on the views of
       ``arwire views --corners unseen`` at cc5664d).
       ``doc/views.rst`` says which form to give OpenSTA.
   * - R14
     - One SDF value per edge can't serve two input slews, and a ramp driver misses the
       transistor-driven wire delay by 1.86 times the bound.
     - Each SDF file names its driver and slew, and its wire delays come from ngspice runs of the
       driving cell on the realised corner model. ``delaycalc`` is reported, not gated.
     - ``arwire views`` names the driver, input slew, rho and kappa in each SDF file and takes its wire
       delays from one ngspice run of the driving cell on the realised corner models
       (``arwire/timing/stage.py``); ``tests/test_views.py`` checks that the SDF holds those figures
       edge for edge, and ``tests/test_stage.py`` checks one against the full net. ``delaycalc``'s error
       is printed in the report; on ``ladder_200`` with inv_4 at 40 ps its wire delay misses by 4.3
       times the bound (*Timing views of a net*, Driver-model error, from runs at df40faa). ``arwire
       check corners`` writes one SDF file per driver, slew and corner, reads it back, and compares each
       value with the reference wire delay of the same driver, slew and corner.
   * - R15
     - The ROM deck never sees the pi model's ``c_far``, so doubling it moved no compared figure.
     - The admittance fault doubles the Foster branch capacitances in ``realize``, and the pi model
       gets its own fault, caught by the ``report_dcalc`` comparison.
     - Both are ``[[fault]]`` entries of ``signoff/arwire.toml``. ``doubled_admittance`` is caught by
       ``arwire check corners`` through the driver and stage delays (12 times the bound on the stage
       delay). ``doubled_far_capacitance`` is caught by ``test_reduced_as_full`` of
       ``tests/test_sta_views.py``, whose miss line gives OpenSTA's driver delay on the reduced
       ``*D_NET`` against the full one (up to 88 times its 1% bound). Both figures are from the fault
       runs at 260cb6b.
   * - R16
     - A static 10 kOhm pull holds ebufn_1's output 28% to 47% of the swing off its rail, so the
       disable crossing never comes and an enable arc held by it never reaches 50%.
     - The enable arc starts from the other rail, held there by a conductance that lets go as the
       enabling edge starts. The disable arc holds the output at the other rail with a source and
       measures the output stage's current falling to 10% of its value before the edge.
     - ``tests/test_three_state.py::test_static_pull_holds_the_output_off_its_rail`` (the 10 kOhm
       pull at all three corners), the three-state tables at tt and ff in ``lib/`` and at ss in
       CI's ``build/lib``, judged by signoff's arcs check, and
       ``tests/test_second_simulation.py::test_disable_delay_by_meas`` (both edges at one point, 2%).
   * - R17
     - A rho-inverted patch written as ``at(1/rho)`` is refused as out of range at rho = 0.7, and
       the refusal stopped the check, so the fault counted as missed.
     - The patch inverts rho inside ``at`` after the range check; a refused corner is a failed
       figure and the check goes on.
     - ``tests/cases/faults/rho_inverted.patch`` evaluates the series at 1/rho inside ``at``, after the
       range check and around the truncated system's own check. It is a ``[[fault]]`` of
       ``signoff/arwire.toml``; in its fault run at 260cb6b the fault sample's wire delay at rho 0.7
       came out 2.14 and 2.15 times the reference's (15.8 times the bound on ``ladder_near``). ``arwire
       check corners`` logs a corner the ROM refuses as a ``FAILED`` figure and goes on
       (``tests/test_check.py``), and the fault's ``says`` text is the ``MISS wire delay`` line, never a
       refusal.

Third round of the plan review
------------------------------

This round read a change that put the driver node's unit vector and the net's t = 0+ response into
the basis, so that a ROM's sinks would jump at t = 0+ as the full net's do. Its findings stopped the
change.

.. list-table::
   :header-rows: 1
   :widths: 6 40 34 20

   * - Row
     - Failing case
     - Fix
     - Covered by
   * - R18
     - The t = 0+ response changes with kappa where floating capacitors form a chain
       (``ladder_folded`` with one more floating capacitor jumps 0.849 at (1, 0), where the changed
       ROMs gave 0.688 and 0.741), so one vector can't serve the range.
     - The change is not made.
     - No test of the basis is needed. The direct term is reported per case net (R20).
   * - R19
     - A realisation without a direct source from driver to sink settles at the wrong value where
       the full net jumps (0 instead of 1 at the first sink of ``tree_05``).
     - Each sink's behavioural source carries its ``d0``.
     - ``tests/test_realize.py::test_sink_source_carries_the_direct_term`` drives the realisation of
       the first sink of ``tree_05`` (d0 = 1) and of ``ladder_folded``'s sink under Method 2 at
       (0.7, 0) (d0 = 0.547) with a 1 fs ramp in ngspice, and the sink stands at the model's ``d0``
       at the end of the ramp. ``tests/test_rom.py`` checks that without ``d0`` the residues alone
       leave that sink of ``tree_05`` at 0. The ROM's own ``d0`` on ``ladder_folded`` stays 0.39 short
       of the full net's (U7).
   * - R20
     - The change gained nothing on the gated figures (``tree_12``, Method 3, at (1.4, 0): slew error
       0.0116 of the bound before and 0.0107 after) and cost an order on every net.
     - The basis stays as it is. The reduction document gives each case net's worst ``d0`` against
       the full net's.
     - ``tests/test_rom.py::test_direct_term_table`` computes the table and fails when the document
       differs; its second calculation is the transfer at s = 1e9/ps by a dense solve, to 1e-6.
   * - R21
     - The change's t = 0+ rule has no answer where the capacitance matrix of the other nodes is
       singular (two nodes joined only by a floating capacitor).
     - Moot, as the change is not made.
     - None.

Fourth round: whole paths, views of extracted designs and the package layout
----------------------------------------------------------------------------

The fourth round of *Design review of the arwire plan* read the plan for whole paths, the one-net
views of a routed design and the package layout. Its findings on whole paths are R22 to R24 and R26, and
the views of a routed design are rows U13 and U14 below.

.. list-table::
   :header-rows: 1
   :widths: 6 40 34 20

   * - Row
     - Failing case
     - Fix
     - Covered by
   * - R22
     - ``write_path_spice`` writes a sink's pin capacitance, read with ``-pin_cap_included``, as a grounded
       capacitor beside the receiving cell's own transistors, so every pin load counts twice (+7.2% on a
       four-stage path, +31% on a stage through ``short_3``).
     - The run copy of OpenSTA's deck keeps its cells, ties, loads and source, and takes each net from
       the generator's reference subcircuit with no pin capacitor.
     - ``tests/test_paths.py::test_deck_holds_the_generators_nets_and_no_pin_capacitor`` checks that
       OpenSTA's deck of ``path_folded`` grounds capacitors at ``u1/Y`` and that the run copy holds no
       capacitor and no resistor but the two port links. ``path_folded`` runs ``tree_05`` in the CI
       sample, and ``test_path_delay_against_our_own_stage_runs`` holds its deck's path delay at (0.7, 0)
       within 2% of the sum of our own two stage runs on the full nets, with the Liberty pin
       capacitances as their loads, on both edges.
   * - R23
     - OpenSTA writes a floating capacitor as a grounded one at each end (``ladder_folded`` under
       inv_1 at (1, 1): 435.5 ps against 239.5 ps), and a net written through our own reader and
       writer would move with a reader fault.
     - As for R22: the nets come from ``arwire cases`` itself, never through our SPEF reader, at
       ``.param rho kappa`` with the aggressors at ground.
     - The same deck test checks that ``ladder_folded``'s reference keeps its ``CF`` capacitors between
       two of its own nodes and that the run copy instantiates it in OpenSTA's block's place, at
       ``.param rho=0.7 kappa=0``. ngspice reads back one resistor and one coupling capacitor of every
       net in every run. ``path_folded`` at (0.7, 0) is in the CI sample.
   * - R24
     - On a path driven by inv_1 the wires are 2.3% of the delay, so a missing or fourfold SDF passes
       10%; one edge only was timed and nothing checked the annotation.
     - Each stage's wire delay is gated against its SDF value at 5% or 2 ps, every wire arc of the path
       must be annotated, both edges run, ``path_wires`` (inv_4 on ``tree_12`` and ``ladder_100``) has
       wires of 15.5% to 37.1% of its delay at the unseen corners (*Whole paths*, Results, at
       82a29dd), and the SDF names each stage's driver and slews.
     - The planted ``doubled_path_sdf`` patch is a ``[[fault]]`` of ``signoff/arwire.toml`` and misses
       every wire delay of ``path_wires`` at (1.2, 1.5), by 19 to 19.9 times the bound in a run of a
       patched copy of 82a29dd (``arwire check paths --sample faults``).
       ``test_renamed_pin_in_the_sdf_fails_the_annotation`` renames ``u3/A`` to ``u3/B`` in a written
       SDF and gets a ``MISS annotation`` line and OpenSTA's warning.
       ``test_sdf_names_each_stage_driver_and_slew`` reads the comment lines.
   * - R25
     - The layout rule said "rows below", the reverse of the table, and the path designs would have
       made ``cases`` import ``netlist`` from the timing folder. ``tests/test_proof.py`` applied a
       patch aimed at ``a/arwire/reduce.py``, which a move breaks.
     - The package has one folder for each side of the data flow under a base row of ``kit``,
       ``errors`` and ``progress``, and a module imports only from its own folder and the rows above.
       ``netlist`` sits in ``arwire/nets/``. Every patch in ``tests/cases/faults/`` was re-based onto
       the moved files in the same change.
     - ``tests/test_layout.py`` reads every module's imports with ``ast`` and checks them against the
       table, with made-up packages whose imports from a lower row, from an unlisted place or from
       above the package fail and whose imports from the same folder and the rows above pass.
       ``tests/test_proof.py`` applies its patch to a copy of the moved package, and signoff's faults
       check applies the other five.
   * - R26
     - ``write_path_spice`` writes ``.tran 1e-13``, and a four-stage path took 17.2 s against 2.3 s at a
       1 ps step.
     - The run copy steps at 1 ps, or at a ten-thousandth of the stop time where that is longer.
     - ``test_run_deck_steps_at_one_picosecond`` reads OpenSTA's ``.tran 1e-13`` and the run copy's
       ``tran`` line. ``tests/run`` prints the check's wall time.

Found in use
------------

These cases were found by running the built commands, not by reading the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 40 34 20

   * - Row
     - Failing case
     - Fix
     - Covered by
   * - U1
     - Every refusal of the ``arwire`` command, tried as a new user would on a clean clone of
       59eafc1, ended in a traceback with ``AttributeError: 'ArgumentParser' object has no attribute
       'MappingError'``. The ``map`` subparser was held in a local name ``mapping``, which hid the
       module, so the ``except`` clause of ``main()`` failed while it was being evaluated. The unit
       tests called the inner functions and never ``main()``.
     - Subparser names are kept apart from module names. Every refusal derives from one
       ``ArwireError``, and ``main()`` prints it, or an ``OSError``, as one ``arwire:`` line with exit
       status 1. Usage errors take the same form. Any other exception keeps its traceback.
     - ``tests/test_cli.py``: ``main()`` with a ``PDK_ROOT`` that holds no kit, the cell
       ``nokit_cell``, a missing and a garbage Liberty, a missing design, a missing top module, a
       folder under a file, seven usage errors and a refusal raised in a worker thread; the
       installed script in a subprocess; and a test that a program fault is not turned into a line.
   * - U2
     - Yosys kept the Liberty merged for ABC in one folder under ``/tmp`` for every run of the user,
       so two runs at once shared it. Yosys 0.69 also reused a merged file when the Liberty was
       rewritten within a second of the last run, and mapped cells the new Liberty no longer held.
     - The merged file lives in the run's own folder (``libcache -scl -dir``) and is cleared at the
       start of each run. ABC's mapper cuts a library path at a blank, so a run folder whose path
       holds one is refused.
     - ``tests/test_mapping.py``: two runs at once each keep their own merged file, a Liberty
       rewritten with its old time stamp maps without the removed cell, and a folder with a blank is
       refused.
   * - U3
     - OpenSTA 3.1.0 overstates the wire delays of a net with resistor loops and gives no warning.
       On ``mesh_300`` it reported up to 2.48 ns against our Elmore delays of under 50 ps, and on a
       hand-written net of two parallel paths 33.0 ps against an Elmore delay of 12.1 ps (both at
       4bc5e1d, as *Nets, the MNA form and the test cases* says).
     - Not ours to fix. No figure of ours comes from OpenSTA on a full ``*D_NET`` with loops; the
       reduced ``*D_NET`` that ``arwire views`` writes for OpenSTA is a tree. The same loops put
       OpenSTA's own pi model of the full mesh, and so inv_1's driver delay, far off (``doc/views.rst``).
     - ``tests/test_sta_spef.py::test_mesh_wire_delays_near_elmore`` and the ``mesh_300`` cases of
       ``tests/test_sta_views.py``, failing tests kept with their reasons, and
       ``project:opensta-loops`` in ``signoff/pending``.
   * - U4
     - OpenSTA 3.1.0 grounds a capacitor between two nodes of one net at both ends. On
       ``ladder_folded`` it sees 116.4 fF of wire capacitance where the net has 88.3 fF, and a wire
       delay of 79.8 ps against our Elmore delay of 43.2 ps (``pytest --runxfail
       tests/test_sta_spef.py`` at 9c8743e).
     - Not ours to fix. Our MNA stamps such a capacitor as floating in ``Cg``.
     - ``tests/test_sta_spef.py``, two failing tests kept with their reason, and
       ``project:opensta-floating`` in ``signoff/pending``.
   * - U5
     - ``arwire reduce tree_12.spef --method 2 --moments s=0`` wrote a ROM of order 2 with no finite
       pole and exited 0.
     - A ROM needs at least one s moment, so both methods refuse a count of 0 for s, and a Method 3
       nesting without s.
     - ``tests/test_cli.py``: s=0 refused under both methods, s=1 accepted, a nesting without s
       refused; ``tests/test_reduce.py`` for the two methods called directly.
   * - U6
     - ``--moments s=1`` set kappa and rho to 0, where the help gave the net class's counts as the
       default.
     - Groups the user does not name keep the class's counts and column limits, and the printed line
       shows every count used. An explicit 0 for kappa or rho stays allowed, and ``--columns
       rho=all`` lifts a limit.
     - ``tests/test_cli.py``: the printed counts for five settings on ``tree_03``, three column
       settings, counts just below zero, and the vector limit met and just passed through
       ``main()``.
   * - U7
     - A ROM's sink can jump at t = 0+ where the full net does not (0.132 of the step at a ``tree_12``
       sink under Method 3, from the direct-term table of *Reduction*), and less than the full net where
       it does (``ladder_folded``).
     - None to the basis (R18, R20). The direct term is a documented property of the ROM, and the
       realisation carries it (R19).
     - ``tests/test_rom.py::test_direct_term_table`` and its second calculation.
   * - U8
     - ``arwire corner`` given a SPEF file in place of a ROM answered with numpy's advice on loading
       pickled data.
     - A file that does not open as an ``.npz`` archive or a NumPy file is refused as not an arwire
       ROM before numpy reads it.
     - ``tests/test_cli.py::test_corner_refuses_a_file_that_is_not_a_rom``.
   * - U9
     - ``arwire reduce ... | head -3`` wrote no ROM. The closed pipe raised an error at a print
       before the file was written, and the command answered "Broken pipe" and exit 1.
     - Standard output is wrapped so that what is printed after the reader has gone is dropped and
       the command finishes its work.
     - ``tests/test_cli.py::test_reduce_into_a_closed_pipe_still_writes_the_rom``, which fails without
       the wrapper.
   * - U10
     - With the table transients left to ngspice's truncation-error control at its default
       tolerances, inv_4's fall transition at 1.5 ns and 5.6 fF came out 315.0 ps against 153.6 ps at
       a fixed 1 ps step. The default ``chgtol`` (1e-14 C) is more than the charge of a 0.5 fF load,
       so the control never looked at the output node, and lowering it alone still left nor2_1's fall
       transition 105.8 ps long (``python doc/step_trial.py fixed_1ps defaults chgtol chosen`` at
       4aa0c25).
     - ``reltol=1e-4``, ``trtol=0.3`` and ``chgtol=1e-20`` in the table deck. Every entry of the
       rebuilt tt Liberty at the fixed-step file's points lies within 0.5% or 0.2 ps of it.
     - ``tests/test_liberty_compare.py``, ``tests/test_second_simulation.py``
       (``test_error_control_against_fixed_step``, which fails with ``chgtol`` alone, and
       ``test_liberty_entries_by_meas`` at a fixed 0.1 ps step).
   * - U11
     - ebufn_1's enable arc with Z held at the other rail by an initial condition missed signoff at ss
       between grid points: 23.72 ps in the table against 15.24 ps (1394 ps, 0.58 fF), in a signoff run
       on the work that became 5e9b524. The initial condition leaves the inner node of the output stack
       empty, where after a real disable it keeps charge that reaches Z first when the stage turns on.
     - The enable deck disables the output first, holds Z at the other rail for 1.5 ns with a 10 mS
       conductance, and lets go as the enabling edge starts (15.46 ps at that point in the ss tables
       of 5e9b524).
     - ``tests/test_three_state.py`` (the hold's times), and ``tests/test_three_state_sta.py``, whose
       own deck holds Z for 1.5 ns before each enable at tt and ff. signoff's arcs check of the enable
       tables stands in ``signoff/pending`` as a tool row, because it counts Z twice (U27).
   * - U12
     - At ss_100C_1v60 the median error against the kit's tables is 26.316%, over the 25% limit. The
       kit's own netlists, characterised the same way, give 18.63%, with falling delays 29.1% under
       the kit's tables, and our standard-threshold PMOS puts our rising delays 35.7% under them.
       These are the runs of *Cell characterisation*, Results, with the code of 3ca2209.
     - None in our method. The ss Liberty is left out of ``lib/`` and of ``signoff/arwire.toml``
       and stands in ``signoff/pending`` with its error.
     - ``tests/run``, which characterises ss afresh and runs ``signoff/arwire_ss.toml`` on its arcs
       and logic, and ``doc/kit_netlists.py`` (its median arithmetic in ``tests/test_kit_netlists.py``).
   * - U13
     - ``arwire views`` on ``net_1`` of OpenROAD's extraction of the flow's ``gcd`` design ran ngspice,
       wrote an SDF file and then refused the net, because its coupling to ``_166_:A0``, a pin on
       ``net220``'s ``*CONN``, would read back from a file of that net alone as one to net ``_166_``.
       500 of the design's 504 nets have such a coupling, by our reader's count at 0b587f8.
       ``netlist.stage`` also refused the design's hierarchical names (``_119_/_134_``), and a
       hierarchical net name put the view files into a folder that did not exist.
     - The views of one net write each coupling to another net as a grounded capacitor at the net's
       own node, times kappa, and keep a coupling between two of its own nodes floating. Every SPEF
       view of every corner is written and read back, and the SDF's names checked, before the first
       ngspice run. File names write other characters as ``%XX``. ``netlist.stage`` writes escaped
       identifiers, and ``arwire cases`` writes a design in the extractor's form with its netlist.
     - ``tests/test_sta_views.py::test_grounded_couplings_leave_driver_delays`` (two nets at two
       corners, OpenSTA's driver delays within 1e-6); ``tests/test_views.py``, a refused net whose
       views cannot be written and one whose views do not read back, with ngspice stubbed to fail and
       no run folder made, also through the installed script; ``tests/test_routed.py``, every net of
       the routed design through ``arwire reduce`` and ``arwire views`` at two corners with every view
       read by OpenSTA into the design's netlist with no warning; ``tests/test_spef_views.py`` and
       ``tests/test_netlist.py``. The SDF of a hierarchical net is read with the flat stage netlist
       through ``arwire views --flat`` (U15).
   * - U14
     - A router's extractor writes ``*D`` cells but no ``*L`` loads, so ``arwire reduce`` without
       ``--load`` gave every sink of a ``gcd`` net 0 fF, said only "the SPEF's own pin loads", and the
       views, read with ``-pin_cap_included``, left the pins out (OpenSTA's total output capacitance
       54.5 fF against 100.9 fF from the design's SPEF on ``net197``, in a run on code before
       b90759e, which fixed it). ``--load CELL/PIN`` took only
       our six cells, even with the kit's Liberty in ``--lib``, and read the Liberty once for each sink.
     - Pins keep their ``*D`` cell. ``--load pins`` gives each sink its own cell's pin capacitance from
       ``--lib``, read once, ``--load CELL/PIN`` takes any cell of that Liberty by its full name, and
       the command says when a SPEF gives no loads.
     - ``tests/test_cli.py`` (each sink of ``u_core/_0007_`` from its own cell, a port sink, a full cell
       name, a sink with no ``*D`` refused), ``tests/test_liberty.py`` (one read for several pins, the
       list of a missing cell cut at ten) and ``tests/test_routed.py``, whose views load every sink so.
   * - U15
     - ``netlist.stage`` writes ``u_core/_103_`` as one escaped instance, as a flattened netlist does,
       and OpenSTA 3.1.0 found that instance from the SPEF but not from our SDF, which writes the name
       as hierarchy (warning 185). The test stood as a strict expected failure with no pending row.
     - ``arwire views --flat`` writes each instance path as one escaped SDF name (``u_core\/_103_/Y``).
     - ``tests/test_routed.py::test_stage_netlist_takes_the_sdf`` (every wire annotated with the SDF's
       values and no warning) and ``test_flat_sdf_escapes_the_divider``; ``tests/test_sdf.py``.
   * - U16
     - A strict expected failure could name no row and no exception, so an import or argument error
       would have counted as the listed miss.
     - Every expected failure is strict, names its exception and names its row of
       ``signoff/pending`` or, for a finding that did not reproduce (R9), its row here. This is the
       fix of R34 of the sixth round of the plan review.
     - ``tests/test_expected_failures.py``, which reads every test module, with made-up marks that
       miss each part.
   * - U17
     - ``arwire views`` into a folder of earlier views overwrote them, and a run at another corner left
       an SDF that no report covered. ``views -o`` made missing folders where ``reduce -o`` refused
       them, and ``reduce -o`` overwrote any file but its own SPEF.
     - ``reduce -o``, ``corner --subckt`` and ``views -o`` write only new files into a folder that
       exists, and ``views`` refuses a folder that holds anything.
     - ``tests/test_views.py`` and ``tests/test_cli.py``, through the installed script, with the earlier
       files unchanged.
   * - U18
     - ``arwire views --driver`` timed a net with any of our cells whatever its SPEF's ``*D`` named at
       the driver pin, and said nothing, so a net driven by the kit's buf_6 got an SDF timed with inv_1
       with no word of it.
     - A warning line on stderr when the two differ, and the report and every SDF header name both.
     - ``tests/test_views.py::test_a_driver_other_than_the_spefs_is_named`` and
       ``test_the_spefs_own_driver_is_not_remarked``; ``tests/test_sdf.py``.
   * - U19
     - ``arwire views`` printed its whole report, every figure of every corner, and ``arwire reduce
       --help`` took 2.16 to 2.42 s at 0128ab4, most of it importing numpy, scipy and liberty-parser
       (the runs of the README's *Start-up time*).
     - ``views`` prints the worst figure of each kind and the report's path. Each command imports what
       it uses when it runs.
     - ``tests/test_views.py::test_command_writes_and_prints_a_summary`` and
       ``tests/test_cli.py::test_help_and_a_refused_net_load_no_heavy_package``.
   * - U20
     - Ctrl-C did not stop ``arwire check corners``: every queued ngspice run still went ahead, and the
       command ended in a traceback after 21 to 24 s on a 33-run check (``--nets tree_12 --drivers inv_1
       --slews 40 --corners unseen -j 2``, tried through the installed script at 5b7c875). Every other
       command ended an interrupt in a traceback, and ngspice in batch mode ignores SIGINT (an ngspice 45
       run of that check's full-net deck sent SIGINT after 1 s ran on to the same waveforms, at 9c8743e).
     - Each ngspice, OpenSTA and Yosys run starts in a process group of its own through one table
       (``arwire/processes.py``). On Ctrl-C the command kills every group in it, lets no further tool
       start, drops the queued tasks of its pools, prints ``arwire: interrupted`` and exits 130. The
       installed script takes an interrupt during its first imports the same way, and SIGTERM and SIGHUP
       as Ctrl-C, since the tools in their own groups would not hear of them.
     - ``tests/test_interrupts.py``: ``characterize``, ``views``, ``check corners`` and ``check paths``
       interrupted through the installed script, each with no tool of its run left and the same
       result on the next run, ``check corners`` sent SIGTERM and SIGHUP, and an interrupt placed in the
       import of numpy and of argparse.
   * - U21
     - A stopped or failed command could leave an output cut short, ``views`` left its SPEF files and
       ``runs/`` so that the same command was then refused, and a stopped check left the earlier
       ``report.txt`` beside runs it did not cover.
     - Each output file is written under a temporary name and renamed when whole, and a set of outputs
       is written with Ctrl-C held off until it is complete. ``views`` writes after its run and clears
       its ``runs/`` when stopped. A check deletes the earlier report before its first run.
     - ``tests/test_outputs.py::test_whole_or_nothing``, the views folder tests there, and
       ``tests/test_interrupts.py``.
   * - U22
     - ``characterize`` found an output folder it could not write only after all its runs, and
       ``reduce -o`` and ``corner --subckt`` printed their whole report before they failed.
     - Every output folder is made if missing and proved writable with a probe file before the first
       simulation or report line, and a folder under a file is named as such.
     - ``tests/test_outputs.py``, through the installed script, with a folder linked to sysfs, which
       takes no new file even from root.
   * - U23
     - ``characterize --cells inv_1`` into a build that held the six-cell Liberty wrote a one-cell file
       of the same name.
     - A run of fewer than the six cells writes a Liberty named after its cells, and its library has
       the same name.
     - ``tests/test_outputs.py::test_subset_keeps_the_library`` and
       ``tests/test_interrupts.py::test_characterize``.
   * - U24
     - ``arwire views`` at a 100 ns input slew, or on a net past its driver's ``max_capacitance``,
       exited 0 with a table estimate extrapolated far off the ngspice figure and no word of it.
     - Views are still written, since the SDF comes from ngspice, but each limit passed (slew index,
       ``max_capacitance``, last load index) is a warning line on stderr and at the head of the report.
     - ``tests/test_view_limits.py``, just inside and just past each limit, with the most loaded
       corner named in either order, and through the installed script.
   * - U25
     - ``--rho -1:1`` was refused as "expected one argument", ``--rho=-1:1`` spoke of a diverging
       series, and ``--rho 1e-9:1`` ran for ever in the search for the least Taylor order.
     - A word that starts with a minus sign and a digit is a value. A rho range must lie above 0, and
       the least order comes from its closed form.
     - ``tests/test_cli.py::test_negative_ranges_through_the_script`` and
       ``test_rho_range_just_above_zero``; ``tests/test_mna.py::test_least_order_against_counting``.
   * - U26
     - A binary technology LEF ended in a traceback, an output pin or a word as a capacitance given to
       ``--load`` read as "has no capacitance", ``map -o FILE`` and ``cases -o FILE`` said "File
       exists", and ``map`` with a garbled Liberty table said only "ABC failed with status 6".
     - Each is one line that names the file and what is wrong, and ``map`` reads every table of the
       Liberty before Yosys runs.
     - ``tests/test_messages.py``, through the installed script.
   * - U27
     - OpenSTA added ebufn_1's own Z capacitance to tables indexed by the capacitor on Z alone (A to
       Z +21.9% at 2 fF, at 4e1b58d).
     - The tables are indexed by the total, Z included.
     - ``tests/test_three_state_sta.py``.
   * - U28
     - Tables missed between grid points, off the probed centres (ff nor2_1 B rise_transition
       1.16 of the bound, ebufn_1's disable 1.30, at 52dbfde).
     - Cells are probed off the centre too, and split from 0.9 of the bound.
     - ``tests/test_between_points.py``, ``tests/test_tables.py``.
   * - U29
     - The README omitted that the enable tables hold for a bus held 1.5 ns, and that Yosys's own
       ``abc -liberty`` stops with "status B" on our Liberty files.
     - The README and *Cell characterisation* say both.
     - Documents only.
