CI budget
=========

Design
------

CI runs ``.ci/run`` on a machine with two cores and must end within 60 minutes. The script builds every view from source, runs pytest and a whole ``signoff run``, and prints the wall time of each step. The kit's DRC deck runs its extra rules on one core. The budget below shares the 60 minutes between the steps and keeps 5 minutes in hand.

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Step
     - Budget on 2 cores
   * - Environment and pytest
     - 3 min
   * - GDS, LEF, extraction
     - 3 min
   * - Characterisation, 3 corners
     - 12 min
   * - Block place and route
     - 4 min
   * - signoff run: DRC of cells, abutment and block
     - 8 min
   * - signoff run: LVS, logic, Liberty, arcs
     - 10 min
   * - signoff run: spec rows and the fault
     - 12 min
   * - Kit reference check of the characteriser
     - 3 min

The largest single simulation will be the adder bench, with about 530 devices, run once at each of the three corners. It does not exist yet, so we time a proxy of the same size, ``benches/ci_proxy.sp``: 106 vireo_mcml_buf_1 in a chain on the bias, driven by a 0.5 GHz differential clock, over 72 ns at a maximum time step of 1 ps. Every stage switches on every edge, so the proxy is a busy circuit for its size. We write the deck with ``python benches/ci_proxy.py --out benches/ci_proxy.sp`` and do not edit it by hand. The times below were taken when the proxy ran on the stand-in bias, kit devices around an ideal amplifier; it now runs on vireo_mcml_rbias, about 22 devices more, and has not been timed again.

Measurements
------------

The runs below used the tree of commit 1fb2f69, built by ``make`` in a clone of the project. Each run was held to one or two cores with ``taskset`` on the development machine, and other jobs ran on its remaining cores. They spread repeated runs of one command by up to 60 %, and a time from a single run carries that uncertainty. The signoff commands ran from the clone's root. signoff starts ngspice with one thread (``OMP_NUM_THREADS=1``), while plain ngspice uses both cores through OpenMP. The plain runs used a copy of the folder that ``signoff sim`` wrote for ci_proxy at tt, with the kit's ``.spiceinit`` beside ``run.sp`` and ``PDK=ihp-sg13g2``. For 5 and 10 ps only the ``tran`` line was changed.

.. list-table::
   :header-rows: 1
   :widths: 26 44 30

   * - Item
     - Command
     - Result
   * - Proxy, 72 ns at 1 ps, as signoff runs it
     - ``/usr/bin/time taskset -c 7 signoff sim signoff/vireo.toml ci_proxy --schematic --corner tt``
     - 23 min 20 s (1396 s of CPU); chain delay 5.942 ns, end swing 0.401 V
   * - Proxy, 72 ns at 1 ps, ngspice with two threads
     - ``/usr/bin/time taskset -c 6,7 ngspice -b run.sp``
     - 15 min 15 s (1818 s of CPU); chain delay 5.942 ns, end swing 0.401 V
   * - Proxy, 72 ns at 5 ps, two threads
     - the same, with ``tran 5p 72n 0 5p``
     - 3 min 32 s; chain delay 5.943 ns, end swing 0.401 V
   * - Proxy, 72 ns at 10 ps, two threads
     - the same, with ``tran 10p 72n 0 10p``
     - 2 min 2 s; chain delay 5.945 ns, end swing 0.401 V
   * - Proxy, 72 ns at 10 ps, one thread
     - ``OMP_NUM_THREADS=1 /usr/bin/time taskset -c 7 ngspice -b run.sp``
     - 3 min 11 s (191 s of CPU); same figures
   * - DRC of vireo_mcml_buf_1, vireo_fill_1 and vireo_fill_2
     - ``taskset -c 6,7 signoff run signoff/vireo.toml --only drc``
     - 14 and 16 s as printed by signoff in two runs. By the logs of the second, the front end took 5 s and the extra rules 7 s side by side, then the back end 10 s, and their rule tables ran for 0.9, 3.5 and 7.8 s of that
   * - Abutment pairs of the same three cells
     - ``taskset -c 6,7 signoff run signoff/vireo.toml --only abutment``
     - 14 s as printed by signoff
   * - Routed check of vireo_demo, DRC and LVS of 20 cells
     - ``taskset -c 6,7 signoff run signoff/vireo.toml --only routed``
     - 17 s as printed by signoff
   * - mcml_buf bench at tt, 3 temperatures and the IREF study, 9 runs
     - ``/usr/bin/time taskset -c 6,7 signoff sim signoff/vireo.toml mcml_buf --corner tt``
     - 41 and 53 s in two runs (78 and 97 s of CPU, 9 to 11 s a run)
   * - Place and route of vireo_demo, 20 cells (4 vireo_mcml_buf_1 and 16 fill) in 2 rows, three runs
     - ``/usr/bin/time taskset -c 6,7 openroad -no_splash -exit block/flow.tcl``
     - 2.9 to 3.4 s

A whole CI run
--------------

A clean clone of commit 94650d2 ran ``.ci/run`` held to two cores, with an empty HOME, as ``HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run``. It ended with SIGNOFF OPEN, and its timed steps took 1252 s in all. These are the step times it printed, against the budget lines they fall under.

Since the bias cell came in, every MCML deck carries vireo_mcml_rbias, about 40 devices and 170 wiring capacitors, where the stand-in had six devices and ideal parts. Characterisation of the three corners took 133 s, against 30 s in the clean-clone run of commit ec9d632. In signoff's run the spec and logic checks ran side by side for 827 s, over the 12-minute line of the spec rows. Summed over their runs, with two runs side by side, the mcml_buf bench took 840 s for 27 runs, the new mcml_rbias bench 1358 s for 36 runs and the mcml_term bench 176 s for 9 runs. The whole run still ends in 21 minutes, well inside the hour, but the spec line has no room left for the later benches.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Step
     - Time
     - Budget line
   * - environment (venv and pinned packages)
     - 66 s
     - Environment and pytest, 3 min
   * - pytest
     - 80 s
     - Environment and pytest, 3 min
   * - GDS, LEF and extraction
     - 40 s
     - GDS, LEF, extraction, 3 min
   * - characterisation, tt, ss and ff
     - 133 s
     - Characterisation, 12 min
   * - pytest on the built views (chain, interpolation, settled reference and input charge tests)
     - 100 s
     - Characterisation, 12 min
   * - place and route of vireo_demo
     - 4 s
     - Block place and route, 4 min
   * - signoff run (DRC 57 s, abutment 56 s, routed 34 s, arcs 141 s, logic and spec 827 s, checks side by side)
     - 829 s
     - the three signoff lines, 30 min

Characterisation cost
---------------------

doc/liberty.rst describes how a table point runs now. Each point starts from the settled state of its deck, with ``alter`` in place of ``reset``, and its window and step follow its slew and load.

Old and new side by side
~~~~~~~~~~~~~~~~~~~~~~~~

We characterised one corner of vireo_mcml_buf_1 with the characteriser of commit 807cf31, which reset and re-solved every point and ran it at a 1 ps step to a fixed window, and with that of commit ec9d632, one after the other on the same two cores, twice. Each run was ``/usr/bin/time taskset -c 4,5 python -m vireo.characterise --corner tt --out ... vireo_mcml_buf_1`` in a work tree of its commit, with two workers. The CPU is the user and system time of the process and its ngspice children. Other jobs ran on the machine's remaining cores.

.. list-table::
   :header-rows: 1

   * - Round
     - Commit 807cf31, wall and CPU
     - Commit ec9d632, wall and CPU
     - CPU ratio
   * - 1
     - 68.1 s, 133.2 s
     - 9.2 s, 17.3 s
     - 7.7
   * - 2
     - 65.8 s, 130.0 s
     - 9.5 s, 18.4 s
     - 7.1

Cost a point
~~~~~~~~~~~~

We ran each deck that ``make lib`` leaves under build/characterise/tt on commit 1fb2f69 five times, alone on one core, as ``OMP_NUM_THREADS=1 PDK=ihp-sg13g2 /usr/bin/time taskset -c 7 ngspice -b deck.sp`` in its folder. These decks are the same, byte for byte, as those of commit ec9d632. The rising edge of vireo_mcml_buf_1 took 6.4 to 9.2 s of CPU and the falling one 6.5 to 10.5 s. Other jobs on the machine spread each figure, so we take the least of each, 12.9 s for both edges, or 0.107 s a point over 120 points with the models' load included. The static deck took 0.45 to 0.59 s and the bias operating point 0.16 to 0.34 s. A corner of the buffer is therefore about 14 s of ngspice CPU. A buffer deck simulates 12 devices, the cell's six and the stand-in's six, so a point costs about 9 ms a device.

None of our clocked cells exists yet, so ``python -m benches.cost_probe`` measures the preamble on the kit's latch sg13g2_dlhq_1 with the same step and window rule and the axes of vireo_mcml. We ran ``taskset -c 7 python -m benches.cost_probe --runs 5`` on commit 1fb2f69, and before it the same command with its default of two runs. Over the seven runs a point of GATE to Q that first writes the old state and closes the latch cost 1.28 to 1.72 times a point of D to Q on the same cell, and 1.52 times on the least of each arc's five runs. On the least of their five runs the kit's inverter, NAND2, XOR2, A21O and latch cost 8 to 10 ms a device a point, close to the buffer's 9 ms.

Projection of the planned library
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The projection below takes 9 ms a device a point, a preamble factor of 1.7 on every point of a clocked cell, constraint tables of 3 by 3 found by bisection of 8 steps, and 0.9 s a cell and corner for its static deck and the bias point. The factor of 1.7 lies near the top of the runs above, and 0.9 s is about the most that the static deck and the bias point took together. Device counts of the planned cells are our estimates from their circuits in the architecture, with the stand-in's six devices on every MCML deck. The bias cell that replaced the stand-in brings about 40 devices to every deck, so the projection reads low for the MCML cells until it is taken again. Tables are 10 slews by 6 loads. A point is one input edge of one side state, with every output of the cell measured in the same transient.

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices in a deck
     - Static points
     - Clocked points
     - Bisections
     - CPU a corner
   * - vireo_mcml_buf_1
     - 12
     - 120
     - 0
     - 0
     - 14 s
   * - vireo_mcml_xor2_1
     - 16
     - 480
     - 0
     - 0
     - 69 s
   * - vireo_mcml_mux2_1
     - 16
     - 1440
     - 0
     - 0
     - 206 s
   * - vireo_mcml_dlat_1
     - 16
     - 120
     - 120
     - 36
     - 117 s
   * - vireo_mcml_term_1
     - none
     - 0
     - 0
     - 0
     - 1 s
   * - vireo_dcvs_nand2_1
     - 6
     - 480
     - 0
     - 0
     - 27 s
   * - vireo_dycml_nand2_1
     - 15
     - 0
     - 480
     - 72
     - 241 s
   * - vireo_stcml_nand2_1
     - 26
     - 0
     - 480
     - 72
     - 417 s
   * - vireo_stcml_xor2_1
     - 28
     - 0
     - 480
     - 72
     - 449 s
   * - vireo_stcml_a21o_1
     - 29
     - 0
     - 960
     - 108
     - 803 s

The three corners take 117 minutes of CPU, 58.6 minutes on two cores, almost five times the line of 12 minutes. The self-timed cells are three quarters of it. Three means that the architecture names bring it down, each estimated on the table above.

.. list-table::
   :header-rows: 1

   * - Means
     - Where it applies
     - Saving on two cores, three corners
   * - Skip side states in which the output does not toggle
     - half the side states of vireo_mcml_mux2_1 and vireo_dcvs_nand2_1
     - 2.9 min
   * - Stop each setup and hold bisection after 5 of its 8 steps, once the bracket is inside the arcs tolerance
     - every bisection
     - 9.9 min
   * - Take 3 loads in place of 6 over the self-timed cells' 2 to 1 band
     - the clocked points of the four self-timed cells
     - 11.6 min

With all three the projection is 34.3 minutes on two cores, 2.9 times the 12-minute line, and the line is not met. Of what remains, the static cells take 5.4 minutes, the clocked arcs 12.3 and the constraints 16.4, 15.3 of them on the self-timed cells' data pins. The projection rests on estimated device counts and on a preamble measured on a kit latch, so the first clocked deck of our own is timed before the line is taken as met, as the architecture asks.

What the figures mean
---------------------

At a 1 ps step the adder bench does not fit. One proxy run takes 23.3 minutes as signoff runs it, so the three corners take about 47 minutes on two cores, two runs side by side and then the third. That is four times the spec step's 12 minutes and most of the whole CI. Two threads for one run do not rescue it. The second thread brought one run down to 15.3 minutes, so the three corners one after the other would still take 46 minutes.

The adder bench judges errors, the least swing, a delay limit of 1500 ps and a DC leakage, none of which needs a 1 ps step. On the proxy a 10 ps step moves the delay through 105 stages by 0.05 % and leaves the swing unchanged, in a seventh of the time. The adder bench is therefore to bound its step at 10 ps and its vector list at 72 ns. Its three corners then take about 6.5 minutes on two cores, and the mcml_buf bench adds 2 to 2.7 minutes for all its rows at three corners, which leaves about 3 minutes of the spec step's 12 for the later single-cell benches and the fault. That margin is thin, so each new bench states its run time when it is added.

Alone on two cores, DRC of the three cells took 14 to 16 s, and the three runs of the kit's deck spent nearly half of their time outside their rule tables. The abutment pairs took 14 s. The routed check of vireo_demo, DRC and LVS of 20 cells, took 17 s, and its place and route about 3 s. In the whole CI run of commit ec9d632, with the checks side by side, DRC took 60 s, the abutment pairs 89 s and the routed check 69 s, and in that of commit 94650d2 above, with five cells and the bias cell in the block, 57 s, 56 s and 34 s. The routed check and the place and route grow with the block, which will hold the adder and every other row cell.
