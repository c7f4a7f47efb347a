Timing views of a net
=====================

``arwire views`` turns a ROM into the files a timing flow reads: SDF ``INTERCONNECT`` delays and three
SPEF forms of the net, one set per corner, written for one driving cell and one input slew. The wire
delays in the SDF come from ngspice runs of the driving cell's own transistor netlist on the realised
corner model. Beside them, ``arwire/timing/delaycalc.py`` makes the table-based estimate that OpenSTA itself
would make, and the report gives its difference from the ngspice figures as the driver-model error.
That error is reported and never gated. The stage runs load the sky130 models of the Liberty's corner
from the kit's combined library (``libs.tech/combined/sky130.lib.spice``), which signoff also simulates
with. An SDF value or any other ngspice figure here is therefore made with the models signoff judges by.

Sink loads
----------

The realisation drives its sinks from voltage sources, so a sink pin's capacitance must be inside
the ROM. ``arwire reduce --load nand2_1/A`` reads the pin's ``capacitance`` from our Liberty (2.14248
fF) and puts it on every sink before the reduction; ``--load 2.5`` gives it in fF, and without
``--load`` the SPEF's own ``*L`` values are used. ``--load pins`` gives each sink the capacitance of
its own pin of the cell that the SPEF's ``*D`` names, from our Liberty or from the one ``--lib`` names
(a kit's Liberty, for a design of the kit's cells), and a port sink keeps its own ``*L``. A router's
extractor writes ``*D`` but no ``*L``. Without ``--load`` such a net's sinks carry 0 fF, the command
says so, and the views, read with ``-pin_cap_included``, would leave the pins out.

A view carries one capacitance per sink pin, the Liberty's ``capacitance``, where the kit's Liberty
also gives a ``rise_capacitance`` and a ``fall_capacitance`` for each edge. In a run at 5ad409a on
``net197`` of the ``gcd`` design (``arwire reduce gcd.spef --net net197 --method 2 --load pins
--lib`` the kit's tt Liberty, then ``arwire views`` at (1, 1)), OpenSTA's ``report_dcalc`` for its
driver ``place181`` gave total output capacitances of 99.11 fF and 94.60 fF on its two arcs with our
full or reduced ``*D_NET``, against 100.92 fF and 92.92 fF from the design's own SPEF read without
``-pin_cap_included``, and delays of 217.80 ps and 184.53 ps against 220.52 ps and 183.32 ps. We
have not traced the 2% between them further than that difference in the pin capacitances. The ROM file records each sink's load and carries
the net it was built from, which is what the full ``*D_NET`` at a corner is written from.

Every SPEF form below therefore includes the sink pin capacitances. Each file says so in its
header (``*DESIGN_FLOW "PIN_CAP INPUT_ONLY"``) and must be read with ``read_spef -pin_cap_included``.
With that flag OpenSTA adds no Liberty pin capacitance to a ``*D_NET``; without it the pins are
counted twice (in a hand run of OpenSTA at df40faa on ``ladder_200`` at (1, 1) with inv_1, 282.6 ps
falling against 276.9 ps). For an ``*R_NET``
the flag makes no difference, since OpenSTA takes its pi model as holding the pin capacitances.

A three-state driver has a capacitance of its own on its output pin, which OpenSTA adds to the net
like any other pin's, and our ebufn_1 tables are indexed by the load with it (see
``doc/characterisation.rst``). Its views therefore carry Z's ``capacitance`` at the driver pin too,
as a capacitor of its own in both ``*D_NET`` forms and inside ``c_near`` and the total of the
``*R_NET``, and the header says ``*DESIGN_FLOW "PIN_CAP INPUT_OUTPUT"``. The table estimate adds Z's
``rise_capacitance`` or ``fall_capacitance`` to ``c_near`` for each edge, and the limit warnings
count it in the load. The stage runs need nothing, since the transistors carry Z's junctions. On a
three-segment net from ebufn_1 to one nand2_1 pin at (1, 1) and a 100 ps slew, OpenSTA's driver
delay with the reduced ``*D_NET`` was 101.09 ps rising and 99.99 ps falling against 101.99 ps and
100.69 ps from the views' own ngspice run (``pytest tests/test_three_state_sta.py -s`` on e8854f3).

Files
-----

For a net ``NET`` at ``rho R``, ``kappa K`` the command writes:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - File
     - Contents
   * - ``NET_rhoR_kappaK.sdf``
     - SDF 3.0, one ``INTERCONNECT`` per driver and sink pin with rise and fall wire delays in ps.
       Comment lines name the driving cell, the input slew, rho and kappa, and the library corner
       is in ``PROCESS``.
   * - ``NET_rhoR_kappaK.full.spef``
     - The full ``*D_NET`` with every resistor times rho, and every coupling to another net times
       kappa as a grounded capacitor at the net's own node. A capacitor between two nodes of the net
       itself stays floating and is not scaled, as in the MNA form.
   * - ``NET_rhoR_kappaK.reduced.spef``
     - The pi model as a ``*D_NET``: ``c_near`` at the driver pin, ``r`` to an internal node
       ``NET:1``, ``c_far`` there, and each sink pin joined to ``NET:1`` by 1e-6 kOhm. The sink
       nodes carry no capacitance, so those links leave ``y1``, ``y2`` and ``y3`` exactly those of
       the pi model.
   * - ``NET_rhoR_kappaK.rnet.spef``
     - The ``*R_NET``: ``*DRIVER``, ``*CELL``, ``*C2_R1_C1 c_near r c_far`` with the driver-side
       capacitance first, and under ``*LOADS`` each sink's ``*RC`` Elmore delay with its poles
       (``*Q``) and residues (``*K``) in 1/ps. A sink's direct term ``d0`` has no place in this
       form and is left out.
   * - ``NET_report.txt``
     - Every figure of every corner from ngspice and from the estimate, and the worst driver-model
       error of each kind.

The report and SPEF files name the command that wrote them. The ngspice run folders go under
``runs/`` in the output folder. In a file name, a character of the net's name other than a letter,
a digit, ``_``, ``-``, ``.`` or a bracket is written as ``%XX``, so ``u_core/_0007_`` gives
``u_core%2F_0007__rho1_kappa1.sdf`` in the output folder itself.

The output folder must be new or empty, and the folder it sits in must exist. A second run into the
same folder at another corner or with another driver would otherwise leave views that no report
covers. The one exception is a folder that holds nothing but the ``runs/`` of an earlier views whose
run failed, which is cleared. The command prints the worst driver-model error of each kind and the
report's path, and leaves every other figure to the report. Every file is written after the ngspice
run, each under a temporary name that is renamed when the file is whole. A views stopped by Ctrl-C
removes its ``runs/`` and the folder itself when it made it, so the same command can be given again.

An input slew outside the driver arc's slew index, or a corner at which the net loads the driver past
its output pin's ``max_capacitance`` or past the last load index of its tables, is not refused. The
SDF comes from ngspice on the cell's own netlist, which holds at any slew and load, and STA flags such
a pin as a ``max_capacitance`` violation of its own. Only the table-based estimate of the report is an
extrapolation there. On ``tree_05`` at (1, 1), driven by inv_1 at a 100 ns input slew, the estimate of
the falling driver delay is 28.25 ns against 1.18 ns from ngspice (``arwire reduce
tests/cases/nets/tree_05.spef --method 2 --load nand2_1/A -o tree_05.npz`` and ``arwire views tree_05.npz
--rho 1 --kappa 1 --driver inv_1 --slew 100000 -o OUT`` at 1361eac). So the command says so in one warning line on
stderr for each limit passed, naming the limit, its value and the Liberty, how many corners pass it
and the most loaded one, and the report carries the same lines at its head. The load is the whole
capacitance the driver sees at the corner, the corner model's ``y1`` (which equals ``c_near + c_far``),
so it covers the wire, the couplings times kappa and the sink pins held in the ROM. Our tt and ff
Liberty files end every table at ``max_capacitance``, but the kit's tt Liberty ends the tables of
nor2_1 and a21oi_1 up to 0.5 fF short of it, so the last load index is checked as well.

The views are timed with the cell given as ``--driver``. A SPEF from a routed design names the cell
of the driver pin in ``*D``, and where that is another cell the command says so on stderr, and the
report and every SDF header name both cells. The wire delays then belong to the given cell, not to
the design's own driver.

Every SPEF view of every corner asked for is written and read back as text, and the SDF's names and
the table-based estimate are made, before any file is written and before the first ngspice run. A net that the views cannot carry is
therefore refused before any simulation, and the output folder gets no ``runs/``. A view is read
back with our own readers (``spef.read`` and ``spef.rnet_reads``) and must give the same pins and
elements, nodes and far nets as were written, each value within 1e-12 relative.

Nets of a routed design
-----------------------

A SPEF file from a router's extractor names the far end of many couplings by a pin of another net's
instance (``*657:A0``, where ``*657`` sits on another net's ``*CONN``). A file that holds one net alone
cannot say which net that pin is on, so our reader would take the text before the colon as the net,
and OpenSTA would warn that the net is not found. The views of one net at a corner therefore write
each coupling to another net as a capacitor from the net's own node to ground, times kappa. That is
the net the MNA form stamps, with aggressors at AC ground, and OpenSTA without crosstalk analysis
grounds couplings in the same way when it reduces a net. A coupling between two nodes of the net
itself stays floating.

Before this, the views were written after the ngspice run and kept such couplings. Run here at
b80c49b on ``net_1`` of OpenROAD's extraction of the flow's ``gcd`` design, ``arwire views
net_1.npz --corners 1:1,1.4:2 --driver inv_1 --slew 40`` ran ngspice, wrote the first corner's SDF,
and after 9.7 s refused the net because its coupling to ``_166_:A0`` would read back as one to net
``_166_``, not ``net220``. By our reader's count at 0b587f8, 500 of that design's 504 nets have a
coupling to a pin of another net's instance.

OpenSTA's driver delays do not move. ``tests/test_sta_views.py`` writes the full ``*D_NET`` of
``ladder_near`` and ``tree_05`` at (1, 1) and (1.4, 2) in both forms, with the couplings kept on the
aggressors' nodes and with them grounded, and holds inv_1's ``report_dcalc`` delay and slew within
1e-6 relative on both edges. In a run of the same script at 0b587f8 on ``tree_05`` at (1, 2), both forms
gave 421.930581 ps falling and 727.081358 ps rising, against 303.319365 ps and 517.928243 ps with
the couplings left out.

Names in such a design are hierarchical (``u_core/_103_``), with ``/`` as the SPEF's divider. The
SDF writes them with ``/`` as its own divider, so it annotates the design's hierarchical netlist:
``tests/test_routed.py`` reads every view of every net of the routed design (see *Nets, the MNA
form and the test cases*) into ``routed.v`` with OpenSTA, with no warning, and every SDF wire delay
comes back as written. In a run at 0b587f8, the SDF of ``gcd``'s net ``_119_/_005_`` annotated its
five wire arcs in OpenROAD's own netlist of that design with no warning.

``netlist.stage``, which builds a flat netlist of our cells around one net, writes such a name as a
Verilog escaped identifier (``\u_core/_103_``). OpenSTA 3.1.0's SPEF reader finds that flat instance
from the SPEF's ``u_core/_103_:Y``, so the SPEF views of a hierarchical net read into the stage
netlist with no warning. Its SDF reader takes the ``/`` of ``u_core/_103_/Y`` as hierarchy only and
warns that the pin is not found (warning 185). For a flat netlist like this one, ``arwire views
--flat`` writes each instance path as one escaped SDF name (``u_core\/_103_/Y``), and a comment line
of the SDF says so. ``tests/test_routed.py`` reads the flat SDF of ``u_core/_0009_`` and ``_0031_``
into the stage netlist with no warning, and every wire delay comes back as written.

A character that SPEF escapes stands for itself: ``d\[3\]`` is a net named ``d[3]``, and
``x\/u1`` is one instance of a flat netlist. The stage netlist writes them as ``\d[3]`` and
``\x/u1``, and the SDF as ``d\[3\]`` and ``x\/u1``. SDF cannot tell an instance ``ld\[2\]`` from
``ld[2]``, so our SDF reader gives such a name back without SPEF's escapes.

Which SPEF to give OpenSTA
--------------------------

Give OpenSTA the reduced ``*D_NET`` with the SDF of the same corner, driver and slew. The SDF carries
the wire delays; the reduced net gives the driver the load it sees. Read without the SDF, the reduced
net gives every sink the same wire delay (``r c_far``), so the two go together.

The ``*R_NET`` is for our own reader and for tools other than OpenSTA. OpenSTA 3.1.0 stores an
``*R_NET``'s pi model under the rise transition only (``SpefReader::rspfDrvrBegin``), so a falling
output sees the pin capacitances alone, with no warning. The full ``*D_NET`` is right for trees, but
OpenSTA leaves out every resistor that closes a loop when it reduces a ``*D_NET`` to a pi model, so
on ``mesh_300`` its pi model is far from the net's.

OpenSTA's ``report_dcalc`` driver delays for inv_1 at a 40 ps input slew, with the views that
``arwire views`` writes, in ps. They were measured at df40faa with ``sta/dcalc.tcl`` as
``tests/test_sta_views.py`` runs it; that test holds the reduced net within 1% of the full one on both
edges and the ``*R_NET`` within 1% on rising outputs, and keeps the ``*R_NET``'s falling outputs and
the mesh as strict expected failures marked ``tool:``, with these figures in their reasons.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Net, (rho, kappa)
     - Full, rise
     - Reduced, rise
     - R_NET, rise
     - Full, fall
     - Reduced, fall
     - R_NET, fall
   * - ``ladder_200`` (1, 1)
     - 483.332
     - 483.332
     - 483.332
     - 276.852
     - 276.852
     - 25.287
   * - ``ladder_200`` (1.4, 2)
     - 658.151
     - 658.011
     - 658.011
     - 369.756
     - 369.589
     - 25.287
   * - ``tree_05`` (1, 1)
     - 622.174
     - 622.174
     - 622.174
     - 362.497
     - 362.497
     - 55.295
   * - ``tree_05`` (1.4, 2)
     - 720.510
     - 720.428
     - 720.428
     - 414.828
     - 414.730
     - 55.295
   * - ``mesh_300`` (1, 1)
     - 3790.258
     - 5131.167
     - 5131.167
     - 1496.040
     - 2987.185
     - 62.225
   * - ``mesh_300`` (1.4, 2)
     - 3397.338
     - 5264.432
     - 5264.432
     - 1209.970
     - 3059.151
     - 62.225

At (1.4, 2) the reduced net is 0.05% below the full one because the ROM's pi model comes from the
truncated 1/rho series. On ``mesh_300`` OpenSTA's pi model of the full net at (1, 1) is C2 147.2 fF,
Rpi 2.573 kOhm, C1 784.9 fF, where a dense solve of the net gives 18.81 fF, 0.0344 kOhm and 913.3 fF
and our ROM agrees with the dense solve (runs at df40faa, as for the table). For that reason the test
also stamps the full ``*D_NET`` it wrote with our own MNA form and holds its pi model within the same
1% of the reduced one's, on every net and corner. The mesh's load of about 950 fF is also far past
inv_1's ``max_capacitance`` of 175 fF, so every mesh driver delay here is a table extrapolation, and
``arwire views`` warns of it for each of these runs.

The stage run
-------------

``arwire/timing/stage.py`` fills ``arwire/cells/decks/stage.sp`` with one copy of the stage per corner: the driving
cell from ``cells/`` with its side inputs tied to the first state that sensitises its first input,
its output pin on ``drv_k``, and the corner's realised model on that pin. One input source drives
every copy, so a single transient runs every corner asked for. The input ramp is built as in
characterisation, from the Liberty slew over the 20% to 80% thresholds, and the input rises, then
falls. The window is long enough for the slowest corner to settle (six times the larger of its
slowest time constant and 20 kOhm times ``y1`` plus 5 fF, plus 100 ps), and the driver pin and every sink
are checked to have settled before each edge and at the end, or the run is refused.

Edges are named by the driver pin's transition, so for an inverter a rising input gives the falling
figures. A sink follows the driver pin's edge, so the SDF's rise value is the wire delay of the
driver pin's rising edge. The figures are:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - From
   * - Driver delay and slew
     - Input 50% to driver pin 50%; the driver pin's 20% to 80% time over the slew derate
   * - Wire delay (the SDF value)
     - Driver pin 50% to sink 50%
   * - Sink slew
     - The sink's 20% to 80% time over the slew derate
   * - Stage delay
     - Input 50% to sink 50%

A deck of 16 corners costs about as much as 16 decks of one corner: ngspice's time goes into evaluating
the transistors at every time point, and the copies add up. For ``tree_05`` with inv_4 at 40 ps it took
22 to 27 s on one core, against 22 s for the 16 one-corner decks (a script timing ``stage.rom_run``
under ``taskset -c 0``, three runs at df40faa). The deck saves only the nodes it writes; run twice each
with ``ngspice -b`` on the same 16-corner deck at 2718944, that took 33.3 s down to 29.8 s and 31.1 s.

The table-based estimate
------------------------

``delaycalc`` reads the driving cell's ``cell_rise``, ``cell_fall``, ``rise_transition`` and
``fall_transition`` from our Liberty and looks them up with the package's one bilinear function
(``characterize.bilinear``: bilinear inside the grid, linear from the last interval outside it). For
each output edge it iterates the single effective capacitance of Qian, Pullela and Pillage on the pi
model. The driver pin is a saturated ramp over ``T``, the table transition at ``Ceff`` times the slew
derate over the distance between the slew thresholds. Up to the ramp's 50% point, ``t = T/2``, the pi
load takes the charge of

    ``Ceff = c_near + c_far (1 - (tau / t) (1 - exp(-t / tau)))``, with ``tau = r c_far``.

It starts from ``c_near + c_far`` and stops when ``Ceff`` moves by less than 1e-6 of itself, and is
refused after 100 rounds. The driver delay and slew are the tables' at ``Ceff``, and each sink's wire
delay and slew come from the corner model's closed-form response to the ramp over ``T``. OpenSTA's own
calculator (``dmp_ceff_elmore``) fits a ramp behind a drive resistance instead, so our estimate is
the textbook form and not a copy of OpenSTA's. The estimate assumes the 20%, 50% and 80% thresholds
of the sky130_fd_sc_hd header and refuses a Liberty with others.

Driver-model error
------------------

The worst driver-model error per net over the 16 unseen corners, as a share of 5% or 2 ps of the
ngspice figure, from ``arwire reduce tests/cases/nets/NET.spef --method 2 --load nand2_1/A -o
NET.npz`` and ``arwire views NET.npz --corners unseen --driver D --slew S -o OUT`` at df40faa:

.. list-table::
   :header-rows: 1
   :widths: 16 12 9 14 14 14 21

   * - Net
     - Driver
     - Slew ps
     - Wire delay
     - Stage delay
     - Driver delay
     - Slews (sink or driver pin)
   * - ``ladder_200``
     - inv_1
     - 40
     - 0.415
     - 0.713
     - 0.790
     - 4.73
   * - ``ladder_200``
     - inv_1
     - 300
     - 0.391
     - 0.271
     - 0.268
     - 3.55
   * - ``ladder_200``
     - inv_4
     - 40
     - 4.34
     - 3.50
     - 3.49
     - 11.0
   * - ``ladder_200``
     - inv_4
     - 300
     - 0.857
     - 1.05
     - 1.63
     - 5.33
   * - ``tree_05``
     - inv_1
     - 40
     - 0.117
     - 0.118
     - 0.117
     - 1.68
   * - ``tree_05``
     - inv_1
     - 300
     - 0.116
     - 0.081
     - 0.079
     - 1.55
   * - ``tree_05``
     - inv_4
     - 40
     - 0.835
     - 1.84
     - 1.84
     - 7.21
   * - ``tree_05``
     - inv_4
     - 300
     - 0.654
     - 0.927
     - 0.928
     - 3.64
   * - ``mesh_300``
     - inv_1
     - 40
     - 0.031
     - 0.005
     - 0.004
     - 0.354
   * - ``mesh_300``
     - inv_1
     - 300
     - 0.030
     - 0.025
     - 0.025
     - 0.595
   * - ``mesh_300``
     - inv_4
     - 40
     - 0.122
     - 0.085
     - 0.084
     - 1.46
   * - ``mesh_300``
     - inv_4
     - 300
     - 0.123
     - 0.082
     - 0.082
     - 1.47

Every worst case sits at rho 1.4. The estimate's slews are the tables' at
``Ceff``, taken with a lumped load, and the driver pin's real waveform has the long tail of a resistive
load, so slews are the weakest part. On ``ladder_200`` driven by inv_4 at 40 ps the estimate misses
the wire delay by 4.3 times the bound, the kind of case (review finding R14) that made the SDF come
from ngspice.

Checks
------

Every row below passed again at 9c8743e (``pytest tests/test_stage.py tests/test_delaycalc.py
tests/test_spef_views.py tests/test_sdf.py -s``). The figures printed there, and the effective
capacitances of the test's own iteration, were those given below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Check
     - Expected
     - Got
   * - Stage run on the ROM against the same run on the full net (``tree_05``, nand2_1 A loads,
       Method 2 at (1.2, 0.5), inv_4, 40 ps, sink ld5), ``pytest tests/test_stage.py -s``
     - Full net: wire delay 24.225 ps rising, 24.122 ps falling; sink slew 223.953 ps and
       117.424 ps
     - ROM: 24.226 and 24.123 ps; 223.953 and 117.425 ps
   * - One effective capacitance by hand (made-up 2 by 2 tables whose corners all differ),
       ``pytest tests/test_delaycalc.py``
     - 12.98563162612704 fF after 9 rounds, from the iteration written out in the test
     - The same within 1e-9; tau doubled gives 11.403, T doubled 16.603, ``c_near`` and ``c_far``
       swapped 34.778
   * - Reduced ``*D_NET`` read back and stamped
     - ``y1`` to ``y3`` of the pi model
     - Within 1e-9
   * - OpenSTA's pi model of our reduced ``*D_NET`` and rising ``*R_NET``, five case nets at
       (1.2, 0.5), ``pytest tests/test_spef_views.py``
     - Our pi model
     - Within 1.1e-7 (OpenSTA keeps 32-bit floats)
   * - SDF read back by OpenSTA
     - The values written
     - The same to the six decimals of a nanosecond it prints
