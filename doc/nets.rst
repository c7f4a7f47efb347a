Nets, the MNA form and the test cases
=====================================

A net enters arwire as a SPEF ``*D_NET``, becomes a ``Net`` (``arwire/nets/net.py``) in kOhm and fF, and
is stamped into the MNA matrices of ``arwire/nets/mna.py``. ``mna.expand`` then turns the system, which
is nonlinear in the resistance scale rho, into the linear multi-parameter system that Methods 2 and
3 of *Parameter independent model order reduction* reduce (Section 4.1 of that paper). The test
nets are written by ``arwire cases`` from descriptions of our own, so the reference subcircuit of
each net never passes through our SPEF reader.

Reading SPEF
------------

``spef.read`` takes the header, ``*NAME_MAP``, ``*PORTS`` and each ``*D_NET`` with its ``*CONN``,
``*CAP`` and ``*RES`` sections, one element a line, as extractors write them. Values are converted
from the file's ``*T_UNIT``, ``*C_UNIT`` and ``*R_UNIT`` (PS or NS, FF or PF, OHM or KOHM, each with
its number) to ps, fF and kOhm. Where a value is a triple (``best:typical:worst``), the middle value
is taken. A pin's ``*L`` is kept as that pin's load, and a port's ``*L`` under ``*PORTS`` stands
when its ``*CONN`` line gives none. A coupling capacitor's far node belongs to the
net itself when it is one of the net's pins or numbered nodes, so the capacitor is floating; else
it belongs to the net whose ``*CONN`` lists it, or failing that to the name before the delimiter.

Anything the reader does not understand is refused with the file name, the line number and the
net's name: a missing or unknown unit line, an unknown keyword (``*R_NET``, ``*D_PNET`` and
``*INDUC`` among them, since we do not model them), a value that is not a number, a resistor or
capacitor on a node that is not the net's, a net with no driver or with two, a node that no resistor
path joins to the driver, a resistor that is zero, negative or joins a node to itself, and a
capacitance that is negative. A driver is an output pin of an instance or an input port of the
design. A bidirectional pin never drives, so it is taken as a sink.

``spef.write`` writes ``*D_NET`` in the units it is asked for, with each value as the shortest text
that reads back to the same float, so a written net reads back equal. OpenSTA 3.1.0 rejects a file
without ``*DATE`` or ``*DESIGN_FLOW``, so both are written: ``*DATE "none"`` keeps committed files
the same from run to run, and ``*DESIGN_FLOW "PIN_CAP NONE"`` states that the ``*D_NET`` total
leaves out pin capacitance. Generated files start with ``//`` comment lines naming the command that
wrote them. OpenSTA reads these silently.

The MNA form
------------

The net is driven by an ideal voltage source at its driver pin. The unknowns are the node voltages,
driver first, and the current that flows from the driver node into the source. ``assemble`` gives
the matrices below as scipy sparse matrices, so the full system is
``(S + Gw/rho + s (Cg + kappa Cc)) x = b`` with s in 1/ps.

.. list-table::
   :header-rows: 1
   :widths: 12 58 30

   * - Matrix
     - Contents
     - Scales with
   * - ``Gw``
     - resistor stamps, in 1/kOhm
     - 1/rho
   * - ``S``
     - +1 in the driver's row of the current column, and the constraint row ``-v_drv = -u``
       (PRIMA's sign), so ``S + S^T = 0``
     - constant
   * - ``Cg``
     - grounded capacitors, the sinks' load pin capacitances, and capacitors between two nodes of
       the net stamped as floating capacitors
     - constant
   * - ``Cc``
     - capacitors to other nets, grounded at the victim node (the aggressors are held at AC ground)
     - kappa
   * - ``b``
     - -1 in the constraint row
     - constant
   * - ``L``
     - one unit column for each sink's voltage, and a last one for the source current
     - constant

A sink's load comes from its ``*L`` unless the caller gives ``loads``. The driver pin's own load is
not stamped, because the driving cell's Liberty carries it.

``expand`` writes ``1/rho`` as ``(1/rho0) sum (-e)^k`` for k = 0 to K, with
``e = (rho - rho0)/rho0``, so the system becomes

``E0 + e E1 + ... + e^K EK + s Es + s (kappa - kappa0) Ek``

with ``E0 = S + Gw/rho0``, ``Ej = (-1)^j Gw/rho0``, ``Es = Cg + kappa0 Cc`` and ``Ek = Cc``. The
system keeps its parameters as a list of groups (``s``, ``kappa`` and ``rho``), and each group reads
its own keyword from the corner, as in ``system.matrix(s, rho=1.2, kappa=0.5)``. A metal width
group can therefore be added without touching the callers. ``exact=True`` evaluates ``Gw/rho``
itself and accepts any rho > 0 and kappa >= 0. The truncated system refuses a corner outside its
ranges.

The defaults are rho0 = 1, kappa0 = 1, K = 5, rho in [0.7, 1.4] and kappa in [0, 2]. The truncated
series is off from ``1/rho`` by ``|e|^(K+1)`` relative, 0.41% at rho = 1.4 and 0.07% at 0.7. A range
is refused when ``|e| >= 1`` at either end, where no K can serve, or when the series is more than 1%
off at either end, a fifth of the 5% delay bound. The message then names the least K that would
serve: [0.5, 1.4] needs K = 6, while [0.5, 2.0] is refused outright because e = 1 at rho = 2.

The test cases
--------------

``arwire cases --seed 1`` writes ``tests/cases/nets/``: for each net a SPEF file and a reference
subcircuit in ohm and farad, with ``{...*rho}`` on every resistor and ``{...*kappa}`` on every
capacitor to an aggressor, and the summary table ``cases.txt``. The subcircuit's ports are the
driver pin, the sinks in order and the two aggressor nets. A test runs the command into a scratch
folder and compares every file with the committed one.

Resistance and capacitance per micron are read from the kit's technology LEF,
``sky130_fd_sc_hd__nom.tlef``, each time the command runs. A wire is taken at the layer's minimum
width. Its bottom face (``CAPACITANCE CPERSQDIST`` times the width) always goes to ground. Each of its
two edges (``EDGECAPACITANCE``) goes to ground where nothing runs beside it, to an aggressor where
one does (scaled by kappa), or, where another part of the same net runs beside it, into a floating
capacitor between the two parts. Each piece of wire is one resistor with its capacitance split
evenly between its ends. The values in use are:

.. list-table::
   :header-rows: 1
   :widths: 14 22 22 22 20

   * - Layer
     - Resistance
     - Bottom face
     - Each edge
     - Used for
   * - met1
     - 0.8929 ohm/um
     - 0.003609 fF/um
     - 0.04057 fF/um
     - ladders, tree branches, mesh rows, short nets
   * - met2
     - 0.8929 ohm/um
     - 0.002372 fF/um
     - 0.03776 fF/um
     - the folded ladder, tree trunks, mesh columns, short nets
   * - via
     - 4.5 ohm a cut
     -
     -
     - each branch's joint to its trunk, each mesh column piece, the sink next to the driver, each
       change of layer in a short net

The aggressor nets of a net are named ``<net>_agg1`` and ``<net>_agg2``, and every net but the
short ones couples to both. A ladder other than ``ladder_near`` runs beside each aggressor for a
stretch of 40% to 60% of its length, a tree's trunk runs beside the first for such a stretch and
some of its branches beside the second, and the mesh has the first along its first row and the
second along its first column. The set is:

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Net
     - Layout
     - Units
   * - ``ladder_uniform``
     - 20 equal pieces, 200 um of met1; the exact zeros of the vanishing words show on it
     - OHM, FF
   * - ``ladder_050``, ``ladder_100``, ``ladder_200``
     - 50, 100 and 200 pieces of unequal length (0.5 to 1.5 of the mean), 0.5 mm, 1 mm and 1 mm of
       met1; rounding noise in the vanishing words shows on these
     - OHM PF, KOHM FF, KOHM FF
   * - ``ladder_near``
     - 200 unequal pieces, 1 mm of met1, coupled on its first fifth only, next to the driver; the
       dropped cross term of Method 3 can only be caught on such a net
     - OHM, FF
   * - ``ladder_folded``
     - 150 pieces, 1.5 mm of met2 running out and back beside itself, so about a third of its
       capacitance is floating between its two halves
     - KOHM, PF
   * - ``tree_03`` to ``tree_12``
     - a met2 trunk with a met1 branch to each of 3, 5, 8 and 12 sinks, 60 to 300 nodes;
       ``tree_05``'s first sink sits one via from the driver
     - OHM FF, KOHM PF, OHM PF, KOHM FF
   * - ``mesh_300``
     - 15 met1 rows by 20 met2 columns at a 20 um pitch, driven at one corner, six sinks
     - OHM, PF
   * - ``short_1`` to ``short_5``
     - local routing of one to five resistors (the digit), 2 to 68 um pieces of met1 and met2 with
       vias, one or two sinks; ``short_2``'s driver pin reaches its wire through a via
     - OHM FF, KOHM PF, OHM PF, KOHM FF, OHM FF

Only nets whose delay is well over the 2 ps floor can show a scaling fault, so ``arwire cases``
refuses to write a set in which fewer than half the nets reach an Elmore delay of 10 ps at the
fastest corner (rho = 0.7, kappa = 0, wire alone), or in which no such net is written in KOHM. The
short nets are not counted, slow or not, because they stay under the 2 ps floor and the default
counts keep them whole (tiny counts by hand can still reduce one: ``--moments s=1,kappa=0,rho=0``
gives ``short_5`` an order of 3). The committed set has seven such nets among the eleven that
count, four of them in KOHM (``cases.txt`` as ``arwire cases --seed 1`` writes it at 9c8743e, where
``tests/test_cases.py`` finds every committed file the same as its output). The command writes all
sixteen nets in 0.3 to 0.4 s by its own count, and in 0.92 to 0.96 s with Python's start (``time
arwire cases -o /tmp/cases_t --paths /tmp/cases_tp``, three runs at 9c8743e). Reading, assembling and
expanding the largest net (``mesh_300``, 300 nodes and 565 resistors) takes 31 ms, the mean of 20 runs
of ``python -m timeit -n 20 -r 1 -s "from arwire.nets import spef, mna"
"mna.expand(mna.assemble(spef.read('tests/cases/nets/mesh_300.spef').nets['mesh_300']))"`` at 9c8743e
(31 to 33 ms over three such runs). Both were timed on an 8-core Intel Xeon at 2.0 GHz.

The short nets are there for the path that does not reduce. A net of three resistors has five
unknowns, and the smallest useful basis of three columns is over half of them, so such a net gets
its corner model from the full matrices and is reported as unreduced (finding S2 of the second
review in *Design review of the arwire plan*). ``short_2`` has no capacitance at all at its driver
node, neither to ground nor to an aggressor. On such a net the direct capacitance of the Foster form
is zero in exact arithmetic and comes out as rounding noise of either sign (*arwire architecture*,
From a ROM to timing figures), so the realisation's test for that zero can be tried on it.
``short_4`` couples to one aggressor, ``short_5`` to both and the other three to none. Their Elmore
delays are all under 1 ps, the largest being 0.59 ps on ``short_5`` at the slowest corner
(``cases.txt``).

The reference subcircuit of ``ladder_100``, driven by an ideal step in ngspice at rho = 1.2 and
kappa = 0.5, reaches 50% at its sink at 26.149 ps, and the eigen-solution of our assembled matrices
gives 26.149 ps. The short nets settle far too fast for a transient, so
their subcircuits are compared in AC instead, at three frequencies around 1/(2 pi tau) for the
slowest sink's Elmore delay tau, at the same corner. Every sink voltage agrees with a dense solve of
our assembled system within 1e-6 relative, and the largest difference was 1.1e-9 (on ``short_1``).
Both comparisons were printed by ``pytest tests/test_cases.py -s`` at 9c8743e.

The routed design
~~~~~~~~~~~~~~~~~

A net from a placed and routed design looks different from the nets above, so ``arwire cases`` also
writes one small design into ``tests/cases/nets/routed/``: ``routed.spef`` in the form OpenROAD's
extractor writes, and ``routed.v``, the design's own netlist. We took the form from a file that
OpenROAD 26Q2 extracted here from the flow's ``gcd`` design (504 nets by our reader at 0b587f8), which
is not committed.

The design has six instances of our cells, eight nets and four ports. Four instances sit in
``u_core`` (module ``routed_core``), so their names are hierarchical (``u_core/_103_``), and so are
the names of the two nets that stay inside it (``u_core/_0007_``). The file gives its values in NS,
PF and OHM to six digits, maps every net and instance name through ``*NAME_MAP`` and leaves the
ports under their own names, lists instance pins as ``*I *11:A I *D sky130_fd_sc_hd__nor2_1`` with no
``*L``, and writes each coupling in both nets' ``*CAP`` sections. The far end of a coupling is a
numbered node of the other net, a pin on the other net's ``*CONN`` (``u_core/_104_:A1`` as seen from
``net12``, which the text before the colon does not name), or a port (``out2`` as seen from
``out1``), and a coupling at a port names the far node first, as extractors may.

The nets are laid out as the others are, from the technology LEF. Where two pieces of different nets
run beside each other, the edge of each that faces the other gives its fringe capacitance to a
coupling capacitor instead of ground, half at each end. Facing pieces must be on the same layer.
``u_core/_0007_`` has a met2 trunk of 24 pieces and three met1 branches of five, 43 resistors in
all, so it is reduced (order 13 under Method 2 and 18 under Method 3 with the class counts, from
``arwire reduce tests/cases/nets/routed/routed.spef --net u_core/_0007_ --method 2 --load nand2_1/A``
and the same with ``--method 3``, at 9c8743e). The
other seven nets have two to eight resistors and are kept whole. The design draws from a generator
of its own, seeded from the same seed, so the other nets keep their draws, and ``cases.txt`` lists
its nets below the others. No reference subcircuit is written for it, so it is not in the
unseen-corner check.

``tests/test_routed.py`` checks the file's form, the three kinds of far end, that each net's total
capacitance equals its pieces' area and two edges from the LEF, and one coupling by hand. It proves
the kept moments of the reduced net under both methods, has OpenSTA read the whole file into
``routed.v`` (no driver unannotated) and Yosys read the netlist, and runs every net through ``arwire
reduce`` and ``arwire views`` (see *Timing views of a net*).

OpenSTA and our SPEF
--------------------

``sta/read_spef.tcl`` reads a Liberty, a netlist and a SPEF, reports the annotation and each named
net, and prints the wire delay OpenSTA gives from each net's driver to each load.
``tests/test_sta_spef.py`` reads five case nets with our reader, writes them into one file in NS,
PF and KOHM, and runs the script on ``tests/cases/sta_nets.v``, where an inv_1 drives each net and
a nand2_1 A pin is each sink. The log must hold no warning and no error, no case net's driver may be
unannotated, OpenSTA's wire capacitance must equal ours, and on the ladders and the tree its wire
delays must be within 5% of our Elmore delays with the Liberty's pin capacitance at the sinks.

Every aggressor net of a SPEF must exist in the netlist, or OpenSTA warns that it is not found
(it still grounds the capacitor at the victim). Two things OpenSTA 3.1.0 does with our files differ
from our own model, and both stand as failing tests with their reasons and as rows of
``signoff/pending``:

- It grounds a capacitor between two nodes of the same net at both ends. On ``ladder_folded`` it
  reports 116.4 fF of wire capacitance where the net has 88.3 fF, and a wire delay of 79.8 ps against
  our Elmore delay of 43.2 ps, since a floating capacitor adds nothing to the first moment (``pytest
  --runxfail tests/test_sta_spef.py`` at 9c8743e). In ngspice, driven by inv_1 at 40 ps at (1, 1),
  the full net's wire delay is 44.35 ps on the rising edge, near the Elmore delay (``arwire check
  corners --nets ladder_folded --methods 2 --drivers inv_1 --slews 40 --corners 1:1`` at 9c8743e).
  That run reads inv_1's devices from the tt section of the kit's combined model library
  (``libs.tech/combined/sky130.lib.spice``). signoff simulates with the same library, so the figure
  comes from the models signoff judges by.
- It overstates the wire delays of a net with resistor loops, with no warning: on ``mesh_300`` up to
  2.48 ns against our Elmore delays of under 50 ps. In a trial with a hand-written SPEF of two
  parallel paths of 2 kOhm to one load, with 10 fF at each midpoint and 2.14 fF at the load, it gave
  33.0 ps where the Elmore delay is 12.1 ps. The mesh figure is from ``tests/test_sta_spef.py`` at
  4bc5e1d, where our reader and that test came in, and the trial was run by hand while that commit
  was made.
  The reduced ``*D_NET`` that later views write is a tree, so this does not reach the flow's own
  timing, but a full ``*D_NET`` of a mesh must not be timed by OpenSTA.
