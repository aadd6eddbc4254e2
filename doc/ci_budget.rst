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

The largest single simulation will be the adder bench, with about 530 devices, run once at each of the three corners. It does not exist yet, so we time a proxy of the same size, ``benches/ci_proxy.sp``: 106 vireo_mcml_buf_1 in a chain on the stand-in bias, driven by a 0.5 GHz differential clock, over 72 ns at the characteriser's maximum time step of 1 ps. Every stage switches on every edge, so the proxy is a busy circuit for its size. We write the deck with ``python benches/ci_proxy.py --out benches/ci_proxy.sp`` and do not edit it by hand.

Measurements
------------

The proxy and bench runs below used the buffer as first drawn, with 0.5 um loads; the loads are 0.3 um now, which leaves the device count and the switching of the proxy as they were. Every run was held to two cores with ``taskset`` on the development machine. Cores 0 and 1 were taken by another job during this work, so the commands name another pair, and other jobs ran on the remaining cores. The signoff commands ran from the project's root. signoff starts ngspice with one thread (``OMP_NUM_THREADS=1``), while plain ngspice uses both cores through OpenMP. The plain runs used a copy of the folder that ``signoff sim`` wrote for ci_proxy at tt, with the kit's ``.spiceinit`` beside ``run.sp`` and ``PDK=ihp-sg13g2``; for 5 and 10 ps only the ``tran`` line was changed.

.. list-table::
   :header-rows: 1
   :widths: 26 44 30

   * - Item
     - Command
     - Result
   * - Proxy, 72 ns at 1 ps, as signoff runs it
     - ``/usr/bin/time taskset -c 6,7 signoff sim signoff/vireo.toml ci_proxy --schematic --corner tt``
     - 24 min 31 s (1463 s of CPU); chain delay 6.437 ns, end swing 0.383 V
   * - Proxy, 72 ns at 1 ps, ngspice with two threads
     - ``/usr/bin/time taskset -c 6,7 ngspice -b run.sp``
     - 20 min 0 s (2036 s of CPU); chain delay 6.433 ns, end swing 0.383 V
   * - Proxy, 72 ns at 5 ps, two threads
     - the same, with ``tran 5p 72n 0 5p``
     - 5 min 6 s; chain delay 6.434 ns, end swing 0.383 V
   * - Proxy, 72 ns at 10 ps, two threads
     - the same, with ``tran 10p 72n 0 10p``
     - 2 min 18 s; chain delay 6.435 ns, end swing 0.383 V
   * - Proxy, 72 ns at 10 ps, one thread
     - ``OMP_NUM_THREADS=1 /usr/bin/time taskset -c 2 ngspice -b run.sp``
     - 3 min 34 s (209 s of CPU); same figures
   * - DRC of vireo_mcml_buf_1, 2.4 um by 7.56 um
     - ``taskset -c 4,5 signoff run signoff/vireo.toml --only drc``
     - 20 s as printed by signoff; by its logs the front end took 2 s, the back end 9 s and the extra rules 6 s
   * - mcml_buf bench at tt, 3 temperatures and the IREF study, 9 runs
     - ``/usr/bin/time taskset -c 4,5 signoff sim signoff/vireo.toml mcml_buf --corner tt``
     - 55 s (102 s of CPU, about 11 s a run)
   * - Place and route of vireo_demo, 20 cells (4 vireo_mcml_buf_1 and 16 fill) in 2 rows, three runs
     - ``/usr/bin/time taskset -c 2,3 openroad -no_splash -exit block/flow.tcl``
     - 2.1 to 2.7 s

A whole CI run
--------------

A clean clone of commit 3d1835d ran ``.ci/run`` held to two cores, with an empty HOME, as ``HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run``. It ended with SIGNOFF OPEN, and its timed steps took 369 s in all. These are the step times it printed, against the budget lines they fall under. The earlier run of 250e457 took 5 minutes 8 seconds in all. Since then the Liberty tables grew from 5 by 5 to 10 slews by 6 loads, which took characterisation from 59 s to 109 s, and the tests that need the built views were added.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Step
     - Time
     - Budget line
   * - environment (venv and pinned packages)
     - 52 s
     - Environment and pytest, 3 min
   * - pytest
     - 20 s
     - Environment and pytest, 3 min
   * - GDS, LEF and extraction
     - 17 s
     - GDS, LEF, extraction, 3 min
   * - characterisation, tt, ss and ff
     - 109 s
     - Characterisation, 12 min
   * - pytest on the built views (chain and interpolation tests)
     - 32 s
     - Characterisation, 12 min
   * - place and route of vireo_demo
     - 2 s
     - Block place and route, 4 min
   * - signoff run (DRC 59 s, abutment 52 s, routed 28 s, logic 28 s, arcs 66 s, spec 136 s, checks side by side)
     - 137 s
     - the three signoff lines, 30 min

What the figures mean
---------------------

At the characteriser's 1 ps step the adder bench does not fit. One proxy run takes 24.5 minutes as signoff runs it, so the three corners take about 49 minutes on two cores, two runs side by side and then the third. That is four times the spec step's 12 minutes and most of the whole CI. Two threads for one run do not rescue it, since the second thread saved only about a fifth of the time.

The adder bench judges errors, the least swing, a delay limit of 1500 ps and a DC leakage, none of which needs the 1 ps step that the characteriser keeps for its 2 ps arc tolerance. On the proxy a 10 ps step moves the delay through 105 stages by 0.03 % and leaves the swing unchanged, in a seventh of the time. The adder bench is therefore to bound its step at 10 ps and its vector list at 72 ns. Its three corners then take about 7 minutes on two cores, and the mcml_buf bench adds about 3 minutes for all its rows at three corners, which leaves about 2 minutes of the spec step's 12 for the later single-cell benches and the fault. That margin is thin, so each new bench states its run time when it is added.

One small cell takes 20 s of DRC, most of it the fixed cost of loading the deck three times. With the two fill cells beside the buffer, DRC of the three cells took 44 s and the abutment pairs 47 s. The routed check of vireo_demo, DRC and LVS of 20 cells, took 32 s, and its place and route 2 s. Both grow with the block, which will hold the adder and every other row cell.
