Liberty of vireo_mcml
=====================

The Liberty files in lib/ describe the MCML cells at the three corners of the specification. They are written by ``python -m vireo.characterise`` from ngspice runs of the extracted cells, with VBN and VBP from the stand-in bias on a supply of its own, so supply current, leakage and energy leave the bias out. Every pin of a cell swings over about VDD/3 below VDD, and the file's thresholds are read as shares of that swing rather than of the rails. This page says what the thresholds mean, how a path through the cells is timed, and where the tables stop.

Thresholds
----------

Each threshold is a share of the pin's own swing, at inputs and outputs alike.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Liberty attribute
     - Value
     - Meaning
   * - ``input_threshold_pct_rise``, ``_fall``
     - 65
     - delay point of an input, 65 % of the way from its low level to VDD
   * - ``output_threshold_pct_rise``, ``_fall``
     - 65
     - delay point of an output, 65 % of the way from its settled low level to its settled high level
   * - ``slew_lower_threshold_pct_rise``, ``_fall``
     - 25
     - lower slew point, on the same scale
   * - ``slew_upper_threshold_pct_rise``, ``_fall``
     - 75
     - upper slew point, on the same scale

The characteriser drives each input pair across VDD/3, from VDD - VDD/3 to VDD, because the replica holds every MCML output at that swing. A and A_N are straight ramps that cross the input delay point at the same instant, as signoff's arcs check drives them. An output's levels are taken from its own waveform, before the edge and once it has settled, and its delay and slew points follow from them. The least guaranteed swing of 0.30 V is not a threshold. It bounds the output levels instead: the characteriser stops if an output's low level is above VDD - 0.30 V or its high level below VDD - 0.03 V, and signoff's logic check holds the same bounds through ``levels`` in signoff/vireo.toml.

An output slew therefore spans the same share of a swing as the input slew of the next cell, and OpenSTA can hand it on unchanged. Before this convention the input slew spanned 15 % of a 0.30 V input swing and the output slew 15 % of VDD, so every hop read four times slower than it was.

Why 65 and 25 to 75
~~~~~~~~~~~~~~~~~~~

The rise of an MCML output is faster than its fall, because the PMOS load's resistance is several times higher at the low level. The two rails of a pair therefore meet at about two thirds of their swing, and the next stage switches as they meet. With the delay point at 65 %, both rails of a pair reach it close to the instant the pair crosses. OpenSTA then gets about the same arrival from the A arc and the A_N arc, and the later of the two, which it keeps, is not far behind the real crossing. At 50 % the slow falling rail arrives long after the crossing, and in the runs on the coarser axis below every path read 13 to 24 % slow.

We chose the shares by timing a chain of three buffers in OpenSTA and in ngspice (the chain test below) with libraries characterised at each setting. These runs used the tree of commit 3d1835d, where the buffer still had its earlier sizes, and changed only vireo/thresholds.py. They kept the same slew axis and the loads up to 3 fF, which is all that the chain puts on a cell.

.. list-table::
   :header-rows: 1

   * - Delay point
     - Slew points
     - Worst path delay error, tt and ss
     - Worst last-stage slew error, tt and ss
   * - 65 %
     - 20 and 80 %
     - +7.0 %, +9.3 %
     - +26.0 %, +13.3 %
   * - 65 %
     - 22 and 78 %
     - +6.6 %, +8.9 %
     - +22.0 %, -11.9 %
   * - 65 %
     - 25 and 75 %
     - +6.0 %, +8.7 %
     - +15.3 %, -15.4 %

Earlier runs on a coarser axis of five slews and five loads moved the delay point with slews at 20 and 80 %. The worst delay error was +24.3 % at 50 %, +14.9 % at 60 %, +9.5 % at 65 % and +20.7 % at 70 %. Slew points at 30 and 70 % brought the rising slew to +10.0 % or less but left the falling slew 17 to 18 % short, so no symmetric pair of slew points keeps both edges within 15 %. The rising last stage reads slow because OpenSTA takes its slew from the A_N arc, whose input is the slow falling rail. The falling last stage reads fast because its long tail lies outside the ramp that a table assumes.

Worked example at tt
~~~~~~~~~~~~~~~~~~~~

The point of vireo_mcml_buf_1's tables at 30 ps and 4 fF, from the tt characterisation of the build of commit 97e6fe5:

.. list-table::
   :header-rows: 1

   * - Pin
     - Levels (V)
     - Delay point (V)
     - Slew points (V)
     - Figure
   * - A, rising
     - 0.800 to 1.200
     - 1.060
     - 0.900 and 1.100
     - a 60 ps ramp, 30 ps between the slew points
   * - X, rising
     - 0.800 to 1.200
     - 1.060
     - 0.900 and 1.100
     - delay 80.7 ps, slew 73.6 ps
   * - X_N, falling
     - 1.200 to 0.801
     - 1.060
     - 1.100 and 0.901
     - delay 49.6 ps, slew 204.0 ps

The falling rail reaches the delay point sooner than the rising one, since it has only 35 % of its swing to travel, but its slew is nearly three times longer.

Arcs
----

Each output is timed from both rails of its input pair. X follows A positively and A_N negatively, and X_N the other way round. The pair switches together, so the A and A_N arcs of an output carry the same tables. A path through either rail is timed, and OpenSTA keeps the later of the two arrivals at each output.

Internal energy is booked once an edge, on the first output from A, since both outputs switch on every edge. It is the supply energy beyond leakage and beyond C VDD\ :sup:`2` of the rising output's load, the switching energy that STA adds back, and so it is negative for this swing.

Bias pins
---------

VBN and VBP are inputs with a capacitance and no arc, so no path starts or ends at them. In a netlist they are nets from vireo_mcml_rbias, and OpenSTA's ``check_setup`` then reports nothing for them. Where a design brings them out as ports, as vireo_demo does until the bias cell exists, ``check_setup`` asks for an input delay on each. Hold them constant in the design's constraints, which says what they are::

    set_case_analysis 0 [get_ports {VBN VBP}]

A test in tests/test_chain.py runs ``check_setup`` on the chain with and without that line.

Limits of the tables
--------------------

.. list-table::
   :header-rows: 1

   * - Axis
     - Points
     - Limit
   * - input transition (ps)
     - 10, 30, 50, 80, 120, 180, 270, 400, 550, 700
     - ``max_transition`` 700 on A, A_N, X and X_N
   * - output load (fF)
     - 1, 2, 3, 4, 6, 9
     - ``max_capacitance`` 9 on X and X_N

The slew axis reaches 700 ps. From a sharp input the buffer's own falling output takes up to 509 ps at 9 fF at ff, and from any input on the axis no more than 648 ps, so a chain of buffers at any load stays on the table. Points were added where bilinear interpolation between them missed ngspice by more than 5 % and 2 ps. tests/test_interpolation.py simulates the middle of every slew and load interval of the A to X arc at tt and requires the table to agree within signoff's tolerance of 5 % or 2 ps.

Paths
-----

signoff's arcs check simulates single arcs, so whole paths are tested here. tests/test_chain.py runs OpenSTA on a chain of three vireo_mcml_buf_1 with the built Liberty, 30 ps on A and A_N and 2 fF on X and X_N, and ngspice on the same chain of extracted cells on the stand-in bias, at tt and ss, for both edges and through both rails. The path delays must agree within 10 % and the last stage's slew within 15 %, and a path that OpenSTA times negative or does not find fails. ``python -m vireo.chain --corner tt`` prints both sides stage by stage.

On the build of commit 97e6fe5, after the buffer's resize, every path delay at tt agrees within +9.0 % and every last-stage slew within 14.1 %. At ss every path delay reads slow by 11.5 % falling and 11.6 % rising, over the 10 % bound, most of it in the second stage. The delay point of 65 % was chosen on the buffer's earlier sizes, where the delays agreed within +8.7 % at ss. The four ss delays stay in the test as listed misses, with the row plan:chain:ss_delay in signoff/pending.

We repeated the study on the resized buffer, with libraries characterised from the tree of commit a3b0b01 and only vireo/thresholds.py changed. No setting keeps both corners inside both bounds with room to spare.

.. list-table::
   :header-rows: 1

   * - Delay point
     - Slew points
     - Worst path delay error, tt and ss
     - Worst last-stage slew error, tt and ss
   * - 60 %
     - 25 and 75 %
     - +7.2 %, +2.3 %
     - -18.6 %, -20.4 %
   * - 62 %
     - 22 and 78 %
     - +6.4 %, +6.3 %
     - +17.5 %, -14.9 %
   * - 62 %
     - 25 and 75 %
     - +4.5 %, +6.0 %
     - -16.4 %, -17.8 %
   * - 63 %
     - 24 and 76 %
     - +5.4 %, +8.1 %
     - +13.9 %, -15.5 %
   * - 63 %
     - 25 and 75 %
     - +5.2 %, +7.9 %
     - -15.2 %, -16.4 %
   * - 64 %
     - 25 and 75 %
     - +7.1 %, +9.8 %
     - -13.7 %, -14.9 %
   * - 65 %
     - 25 and 75 %
     - +9.0 %, +11.6 %
     - +14.1 %, -13.3 %
   * - 68 %
     - 25 and 75 %
     - +14.5 %, +19.2 %
     - +17.5 %, +9.2 %

Only 64 % with 25 and 75 % passes, by 0.2 and 0.1 points. The bias cell replaces the stand-in in the next issue and will move every figure here, so we keep 65 % and repeat the study on the real bias rather than move the thresholds for so thin a pass.
