Reduction
=========

``arwire reduce`` builds one reduced model (ROM) of a net from its parametric system, with Method 2
or Method 3 of *Parameter independent model order reduction* (Sections 3.2 and 3.3, applied to the
Taylor-expanded system as in Section 4.2). Both methods build a projection basis ``V`` from Krylov
sequences of the operators ``M_g = -E0^-1 E_g`` of the parameter groups, starting from ``E0^-1 b``.
The ROM is the congruence ``V^T E V`` of every matrix of the system, so it keeps the paper's
parameter groups and can be evaluated at any corner in its ranges.

The operators
-------------

There is one operator per group. ``M_s`` uses ``Es = Cg + kappa0 Cc``, ``M_kappa`` uses ``Cc`` and
``M_rho`` uses ``E1 = -Gw/rho0``. The matrices ``E2`` to ``EK`` of the rho group are ``E1`` up to
sign, so they span nothing new and no operator is made for them. ``E0`` is factorised once by
``splu`` and every operator application is one solve with that factor.

``E0^-1 b`` is the all-ones node vector with zero source current, so ``M_rho E0^-1 b`` is zero, and
on any vector whose driver voltage is zero (every Krylov vector after the first) ``M_rho`` only
drops the source current. The rho group therefore never adds a direction of its own. Words that
apply ``M_rho`` to ``E0^-1 b`` directly are not formed, and are counted as vanishing by structure.
The rho dependence is kept exactly anyway, because scaling every resistor by rho scales every time
constant by rho, and the split basis below preserves that. What is left of rho is the truncation of
the 1/rho series, which ``at(..., exact=True)`` removes.

Arnoldi and deflation
---------------------

``arwire/reduction/arnoldi.py`` has an explicit Arnoldi process and a block Arnoldi process. Every Krylov
sequence, and every block of a Method 3 level, keeps its own orthonormal vectors. A new vector is
orthogonalised against the earlier vectors of its own sequence by modified Gram-Schmidt, twice. It
is deflated, counted and left out when what is left is exactly zero, below 1e-10 of its norm
before, or below ``1e-12 ||M|| ||v||``, where ``||M||`` is estimated by five power steps from a fixed
random vector. The absolute floor catches words that are zero in exact arithmetic but come out as
rounding noise. A sequence whose new vectors all deflate stops.

The sequences are merged afterwards into one basis of the node voltages, again by modified
Gram-Schmidt twice, dropping a vector below 1e-10 of its norm before. The merged basis ``Vv`` must
be orthonormal to 1e-12 (``||Vv^T Vv - I||``, checked at every build). The source current keeps its
own unit column, so ``V = diag(Vv, 1)``. A sequence is never continued from vectors that had other
groups removed, because the operator would then act on those parts too and their images would not
be in the basis.

Every vector carries the word of operators that made it (``("s", "kappa")`` is
``M_kappa M_s E0^-1 b``). In the Arnoldi process the span of a sequence's first ``j`` vectors is the
span of their words, so the word list of the ROM states what the basis holds. A word whose vector
deflated in its own sequence is kept in a second list, since its vector is in the span too.

Method 2
--------

Method 2 puts ``E0^-1 b`` in the basis and runs one sequence per group, ``M_g E0^-1 b`` then
``q_g - 1`` further Arnoldi steps, which spans ``K_{q+1}(M_g, E0^-1 b)`` with the first vector. The
counts are given per group (``--moments s=6,kappa=2,rho=1``). Without coupling the kappa sequence
deflates at once, and the rho sequence is never formed.

Method 3
--------

Method 3 nests the groups in a given order, outer first (``--order s,rho,kappa`` by default). The
innermost group gets a block Krylov space of ``q`` steps on a start block. A group further out has
``q`` levels: level 0 is the nested space on the start block, and level ``i`` feeds the next nested
space with the cross term, ``M_outer`` applied to the first ``n`` vectors of level ``i - 1``, in
the order they were made. ``n`` is the column limit of that group (``--columns s=2,rho=1``); without
a limit the whole previous level is fed, which about triples the vector count per level. Each
level's block is its own Arnoldi block, and only the merge compares it with the other levels, so
the rho levels, which only repeat earlier directions, are dropped there.

A basis of more than half the net's unknowns (node voltages and the source current) is no longer a
reduction. Each method refuses it, and ``reduce.build`` (and so ``arwire reduce``) then keeps the net
whole: the file holds the net's own parametric system, is marked unreduced with the basis it would
have had, and its corners always take exact 1/rho. Most nets of a placed design are that short, and
the cases ``short_1`` to ``short_5`` (one to five resistors) are kept whole with both methods'
defaults. A construction that forms more than 20 times the net's unknowns
in vectors is refused before the merge, to stop a setting without column limits from running away.

Defaults
--------

Counts and limits left out come from the net's class, group by group: a ladder is a chain to one
sink, a tree has no resistor loop, and a mesh has at least one. So ``--moments s=4`` on a tree keeps
kappa 3 and rho 1 under Method 2, and the printed settings line shows every count used. A count of 0
for kappa or rho is allowed, but s needs at least 1, because a basis of ``E0^-1 b`` alone gives a ROM
with no finite pole. ``--columns rho=all`` lifts the class's limit of one group.

.. list-table::
   :header-rows: 1

   * - Class
     - Method 2 counts
     - Method 3 counts
     - Method 3 column limits
   * - ladder
     - s 6, kappa 2, rho 1
     - s 2, rho 1, kappa 1
     - s 2, rho 1
   * - tree, mesh
     - s 8, kappa 3, rho 1
     - s 3, rho 1, kappa 2
     - s 2, rho 1

The orders they give on the case nets, from ``arwire reduce tests/cases/nets/NAME.spef --method M -o
NAME.npz`` on each net at 9c8743e, are below. Order counts ``Vv``'s columns and the current column.
Merged counts the vectors dropped when the sequences were joined. No vector deflated inside its own
sequence with these settings, and every net had one word vanish by structure (``M_rho E0^-1 b``).

.. list-table::
   :header-rows: 1

   * - Net
     - Unknowns
     - Method 2 order
     - Method 3 order (merged)
   * - ladder_uniform
     - 22
     - 10
     - 11 (4)
   * - ladder_050, ladder_100, ladder_200
     - 52, 102, 202
     - 10
     - 11 (4)
   * - ladder_folded
     - 152
     - 9 (1 merged)
     - 8 (7)
   * - ladder_near
     - 202
     - 10
     - 10 (5)
   * - tree_03, tree_08, tree_12
     - 61, 201, 301
     - 13
     - 22 (9)
   * - tree_05
     - 121
     - 13
     - 21 (10)
   * - mesh_300
     - 301
     - 13
     - 22 (9)

The ladder defaults are small enough that the 20-segment ``ladder_uniform`` (22 unknowns) is still
reduced. The short nets (3 to 7 unknowns) are not. Building any of these ROMs took 5 to 18 ms by the
command's own count, on an 8-core Intel Xeon at 2.0 GHz.

The ROM and its corners
-----------------------

A ``ReducedModel`` holds ``Ê0``, the projection of every matrix of every group, ``b̂``, ``L̂``, the
group definitions with their expansion points and ranges, the word lists, the settings and the
deflation counts. ``save`` writes it as ``.npz`` with a JSON header, and ``rom.load`` refuses a file
that is cut short, of another format, or holds a value that is not finite.

``at(rho, kappa)`` evaluates the truncated series exactly as the paper's system does, and
``at(rho, kappa, exact=True)`` uses 1/rho itself. A corner outside the ROM's ranges is refused.
Both give a ``CornerSystem`` of small dense matrices whose last unknown is the source current.

Poles and residues come from eliminating that current through the constraint. The node voltages
are written as the DC solution plus the null space ``N`` of the constraint row, which leaves
``(N^T A N + s N^T C N) y = -s N^T C z0`` with ``N^T A N`` positive definite. The symmetric definite
eigenproblem ``N^T C N w = mu N^T A N w`` gives the poles ``-1/mu``, and each output is written as
``d0 + d1 s + sum of r_k / (s - p_k)``. An eigenvalue below -1e-12 of the largest would be a pole
that is not negative and is refused, naming the net and corner; one within 1e-12 is a pole at
infinity and carries no residue. A sink's step response must settle within 1e-9 of 1.

The kept-moment proof
---------------------

``arwire/reduction/proof.py`` checks every word in the ROM's lists at every output (each sink voltage and the
source current) against the full system, solved densely in ``numpy.longdouble`` by our own
Gaussian elimination with partial pivoting. A word's moment passes when
``|m_rom - m_full| <= 1e-9 max(|m_full|, tau^n)``, where ``n`` counts the word's s and kappa
operators and ``tau`` is the net's largest Elmore delay at the expansion point, in ps. The word list
comes from the construction, so a word the basis does not hold would show as a miss.

``arwire reduce`` runs the proof on every ROM it writes, and ``tests/test_proof.py`` runs it on
every case net with both methods' defaults in CI. In the ``arwire reduce`` runs of the table above,
the worst error on any net was 1.2e-3 of its bound (``ladder_200``, Method 2, the fourth s moment of
the source current). The same runs found only real negative poles at the 16 unseen corners of the
truncated system, from -0.0071/ps (``tree_12``) to -4582/ps (``ladder_near``), and every sink
settled to 1. ``tests/test_rom.py`` repeats the pole and settling check with ``exact=True``.

The direct term at the sinks
----------------------------

Each sink's transfer in pole and residue form has a direct term ``d0``, the jump of its step response
at t = 0+ when the driver pin steps. In the full net a sink jumps only where it is reached from the
driver through nodes with no capacitance to ground, as the first sink of ``tree_05`` is (it jumps to
1), or through floating capacitors, as on ``ladder_folded`` (0.94, 0.64, 0.39 and 0.33 at kappa 0,
0.5, 1.5 and 2). The ROM matches moments at s = 0 and not the response at t = 0+, so its ``d0`` can
differ from the full net's in either direction, and it is a property of the ROM that users of the
corner model must carry.

The table gives, for each reduced case net and method at the default counts, the sink and kappa where the
ROM's ``d0`` lies furthest from the full net's over the 16 unseen corners. The full net's ``d0``
comes from its own poles and residues, on the same truncated 1/rho series. ``d0`` does not move with
rho (by under 1e-11 in the same test), because rho scales every resistor alike, so no rho is
given.

.. direct-term-table

==============  ======  =====  ====  =====  ======  ======  =====
Net             Method  Order  Sink  Kappa  ROM     Full    Gap
==============  ======  =====  ====  =====  ======  ======  =====
ladder_050      2       10     ld1   0      -0.025  0.000   0.025
ladder_050      3       11     ld1   2      -0.026  0.000   0.026
ladder_100      2       10     ld1   0.5    0.005   0.000   0.005
ladder_100      3       11     ld1   0.5    -0.010  0.000   0.010
ladder_200      2       10     ld1   1.5    -0.006  0.000   0.006
ladder_200      3       11     ld1   0.5    -0.003  0.000   0.003
ladder_folded   2       9      ld1   0      0.547   0.941   0.393
ladder_folded   3       8      ld1   0.5    0.253   0.640   0.387
ladder_near     2       10     ld1   2      0.017   0.000   0.017
ladder_near     3       10     ld1   2      0.003   0.000   0.003
ladder_uniform  2       10     ld1   2      -0.011  0.000   0.011
ladder_uniform  3       11     ld1   2      0.011   0.000   0.011
mesh_300        2       13     ld3   2      0.015   0.000   0.015
mesh_300        3       22     ld3   2      -0.005  0.000   0.005
tree_03         2       13     ld1   0      -0.019  0.000   0.019
tree_03         3       22     ld2   0      -0.022  0.000   0.022
tree_05         2       13     ld4   2      0.043   0.000   0.043
tree_05         3       21     ld4   2      -0.069  0.000   0.069
tree_08         2       13     ld4   0      -0.037  0.000   0.037
tree_08         3       22     ld2   2      -0.089  0.000   0.089
tree_12         2       13     ld8   2      0.092   0.000   0.092
tree_12         3       22     ld4   0      0.132   0.000   0.132
==============  ======  =====  ====  =====  ======  ======  =====

The table is checked by ``tests/test_rom.py::test_direct_term_table``, which computes every row and
fails when the table is off by more than its last digit. ``pytest tests/test_rom.py`` passed at
9c8743e, and its tests hold the table and the other figures of this section but the trial below. In
that run the ROMs of every net but ``ladder_folded`` jump by at most 0.132 of the step in either
direction (``tree_12``, Method 3) where the full net jumps 0, and both ROMs of ``tree_05`` give its
first sink the full net's jump to 1. On ``ladder_folded`` the ROM's jump falls up to 0.39 short of the
full net's under both methods. As a second calculation, the tests compare ``d0`` with the transfer at s
= 1e9/ps from a dense solve of the corner system, to 1e-6, on ``tree_12``'s sink ld4 under Method 3 and
``ladder_folded``'s sink under Method 2. The full net's ``d0`` is checked the same way on ``tree_05``'s
first sink and on ``ladder_folded`` at s = 1e10/ps, since that net's poles reach -6.6e4/ps.

Putting the driver node's unit vector and the t = 0+ response into the basis was tried in the third
round of *Design review of the arwire plan*, and the figures of this paragraph are that review's. It
made the jumps agree at the corners tried, but it gained nothing on the figures the unseen-corner check
gates (``tree_12`` under Method 3 at (1.4, 0): 20-80% slew error 0.0116 of the bound before, 0.0107
after), it cost an order on every net, and the t = 0+ response changes with kappa where floating
capacitors form a chain, so one vector can't serve the range. The basis is left as it is and the direct
term is carried instead: the realisation gives each sink's source its ``d0``, without which the first
sink of ``tree_05`` would settle at 0. A short net is kept whole, so its ``d0`` is the full net's own.

The unseen-corner check
-----------------------

``arwire check corners`` is the accuracy proof of the reduction. Each net's ROM is built once at
(1, 1) with each method's default counts and every sink loaded by our Liberty's nand2_1 A pin
(2.14248 fF). It is then driven in ngspice by the transistor netlists of inv_1 and inv_4 from
``cells/``, at input slews of 40 ps and 300 ps, at the 16 unseen corners (rho 0.7, 0.85, 1.2 and
1.4 by kappa 0, 0.5, 1.5 and 2). The reference is the same stage on the case's own reference
subcircuit, which the generator writes in ohm and farad from its own description of the net, so a
fault of our SPEF reader shows up as a delay difference. Both stages take their sky130 devices from
``libs.tech/combined/sky130.lib.spice``, the kit's combined library, at our Liberty's corner. We take
it because signoff simulates with that library, and the figures below then come from the models
signoff judges by.

Both decks come from ``arwire/cells/decks/corners.sp``. The reference deck of a net, driver and slew runs
all 16 corners in one ngspice process: for each corner it sets rho and kappa with ``alterparam`` and
``reset``, sets the input ramp, runs the transient, and prints one resistor and one coupling
capacitor, which must show that corner's values or the deck is refused. Each corner of a ROM runs in
a deck of the same template with the realised corner model in place of the net, the sink loads being
inside the ROM. At a given corner both decks have the same input ramp, window and time step. The
window is that of a stage run on the full net (``doc/views.rst``): 100 ps plus six times the longer of
the net's total resistance times its total capacitance at that corner and 20 kOhm times that
capacitance plus 5 fF. The waveforms are measured as the stage run measures them.

Putting all 16 realised models into one deck costs more than it saves. On ``tree_12`` with inv_4 at
40 ps and Method 3, the 16-corner deck of ``stage.rom_run`` took 130 s on one core, where one-corner decks
took 2.4 s each (four corners timed, so about 38 s for 16), and one deck holding all 16 models behind
selection resistors, run a corner at a time, took 7 min 46 s. These were trials on the code of 260cb6b.
The ROM corners therefore run one to a deck, side by side in a pool of ``-j`` workers.

These figures are compared at every corner, driver, slew and edge (edges are named by the driver
pin's transition):

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - From
   * - stage delay
     - Driver input 50% to each sink's 50%
   * - driver delay, driver slew
     - Driver input 50% to driver pin 50%, and the driver pin's 20% to 80% time
   * - wire delay
     - Driver pin 50% to each sink's 50%
   * - sink slew
     - Each sink's 20% to 80% time
   * - SDF wire delay
     - The ``INTERCONNECT`` value of the SDF file written from the ROM deck for that driver, slew and
       corner, read back from the file and compared with the reference's wire delay

Each must lie within 5% or 2 ps, the larger, of the reference's own figure. A figure outside prints
a line starting ``MISS`` and naming the figure. A corner that the ROM refuses, a deck that ngspice
did not finish, a read-back value that is not the corner's, a crossing that is not found or an SDF
file that can't be written or read back prints a ``FAILED`` line, and the check goes on with the
other corners. Either makes the command exit with status 1. ``--draw SEED --count N`` replaces the
16 corners by N drawn evenly in the ranges and ends with a score line instead; it is for review and
never runs in CI. ``--exact`` evaluates the ROMs with 1/rho itself, which separates the truncated
series from the projection.

Samples
~~~~~~~

The CI sample (``--sample ci``, the default) is ``tree_12`` (a tree of 12 sinks, kOhm), ``mesh_300``,
``ladder_200`` (the long ladder in kOhm, 19.4 ps at (0.7, 0) in ``cases.txt``, review finding R5) and
``ladder_near`` (coupled on its first fifth only, review finding R10), with both methods, both drivers,
both slews and all 16 corners: 22528 figures. ``tests/run`` runs it after sign-off, and a miss or a
failed figure fails CI. The fault sample (``--sample faults``) is ``ladder_near`` and ``ladder_200``
under Method 3, inv_4 at 40 ps, at (0.7, 0) and (1.4, 2): 48 figures, enough to catch each of the four
planted faults below.

Results
~~~~~~~

Worst ratio of error to bound per figure and net class, made at commit 260cb6b with
``arwire check corners -q -j 7`` (the CI sample) and ``arwire check corners --all -j 6`` (every
case net). Neither run had a miss or a failed figure.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Class (nets)
     - Stage delay
     - Driver delay
     - Driver slew
     - Wire delay
     - Sink slew
     - SDF wire delay
   * - CI: ladder (2)
     - 0.0206
     - 0.0556
     - 0.0307
     - 0.0888
     - 0.0381
     - 0.0888
   * - CI: tree (1)
     - 0.0384
     - 0.0414
     - 0.0143
     - 0.0880
     - 0.0252
     - 0.0880
   * - CI: mesh (1)
     - 0.0131
     - 0.0126
     - 0.00186
     - 0.0883
     - 0.00159
     - 0.0883
   * - all: ladder (6)
     - 0.0315
     - 0.0556
     - 0.0335
     - 0.0888
     - 0.0568
     - 0.0888
   * - all: tree (4)
     - 0.0384
     - 0.0520
     - 0.0170
     - 0.0880
     - 0.0252
     - 0.0880
   * - all: mesh (1)
     - 0.0131
     - 0.0126
     - 0.00186
     - 0.0883
     - 0.00159
     - 0.0883
   * - all: kept whole (5)
     - 0.000737
     - 0.000788
     - 0.00503
     - 0.000671
     - 0.00282
     - 0.000671

The CI sample gave 22528 figures in 249 s on 7 workers (25.5 min of processor time), and every net gave
56320 in 639 s on 6 workers (59 min). In ``.ci/run`` on a clean clone of commit 868982d, held to two
cores with ``taskset -c 0,1``, the check on the CI sample took 568 s, signoff with its five fault runs
91 s, and the whole run 1244 s. Nearly every worst figure sits at rho 1.4, where the truncated series
is 0.41% below 1/rho. That truncation is the whole of the worst error: ``ladder_near``'s rising wire
delay at (1.4, 0) with inv_4 at 40 ps is 0.0888 of the bound with the ROM's series, and with
``--exact`` no wire delay of that net and corner is over 0.0017 of it (``arwire check corners --nets
ladder_near --methods 3 --drivers inv_4 --slews 40 --corners 1.4:0``, with and without ``--exact``, at
9c8743e). ``tests/test_check.py`` holds the first above 0.08 and the second under 0.002.
``ladder_folded``, whose ROMs jump up to 0.39 less than the full net at t = 0+, stays within 0.085 of
the bound on every figure. The short nets are kept whole, so what is left there is the difference
between two ngspice runs of the same network, one as resistors and capacitors and one in Foster form.

``tests/test_check.py`` checks the check's figures on ``tree_05`` at (1.2, 0.5) with inv_1 at 40 ps
against a deck of its own (``tests/cases/corner_meas.sp``) in which ngspice measures them with
``.meas`` at a quarter of the time step: the reference deck's figures agreed within 0.016 ps and the
ROM deck's within 0.017 ps, on a wire delay of 20.6 ps and driver delays of 330 ps and 567 ps, in the
run of that test at 868982d.

Planted faults
~~~~~~~~~~~~~~

Each fault is a patch in ``tests/cases/faults/`` and a ``[[fault]]`` entry of
``signoff/arwire.toml``. signoff applies it to a copy of the project, runs the entry's command
there and on a clean copy, and counts the fault as caught only when the clean copy passes and the
patched one exits non-zero with the entry's miss line. The first four run ``arwire check corners
--sample faults``. The worst ratios below come from that command in patched copies of commit
260cb6b, and the pi-model fault from ``pytest tests/test_sta_views.py -k reduced_as_full`` in its
copy.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Fault
     - Patch
     - Worst error over the bound
   * - ``dropped_cross_term``
     - Method 3 feeds each nested space the previous level itself, not ``M_outer`` applied to it
     - 13.5, ``ladder_near``'s wire delay at (1.4, 2); 4.25 on ``ladder_200``
   * - ``kohm_as_ohm``
     - The SPEF reader takes ``*R_UNIT 1 KOHM`` with the factor of OHM
     - 20, ``ladder_200``'s wire delay (0.07 ps against 73.3 ps); ``ladder_near``, in OHM, passes
   * - ``rho_inverted``
     - ``at`` evaluates the series at 1/rho after its range check
     - 15.8, ``ladder_near``'s wire delay at (0.7, 0), 2.14 times the reference's
   * - ``doubled_admittance``
     - ``realize`` doubles every Foster branch capacitance
     - 20 on the driver slew and 12.2 on the stage delay; the wire delay moves 0.79 of the bound
   * - ``doubled_far_capacitance``
     - The pi model's ``c_far`` is doubled
     - 88 times the 1% bound of OpenSTA's ``report_dcalc`` driver delay on the reduced ``*D_NET``
       against the full one (``tree_05`` at (1.4, 2), rising)
