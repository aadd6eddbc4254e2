Liberty of vireo_mcml
=====================

The Liberty files in lib/ hold three cells at each of the three corners of the specification. The buffer vireo_mcml_buf_1 has its arcs, leakage and pin capacitances. The termination vireo_mcml_term_1 has its area, leakage and the capacitance of A, A_N, VBN and VBP, and no arcs, since it has no outputs. The bias cell vireo_mcml_rbias has its area and pins, is marked dont_use and has no arcs. The files are written by ``python -m vireo.characterise`` from ngspice runs of the extracted cells, with VBN and VBP from the extracted vireo_mcml_rbias on a supply of its own, so supply current, leakage and energy leave the bias out. Every pin of a cell swings over about VDD/3 below VDD, and the file's thresholds are read as shares of that swing rather than of the rails. This page says what the thresholds mean, how a path through the cells is timed, and where the tables stop.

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

The characteriser drives each input pair across VDD/3, from VDD - VDD/3 to VDD, because the replica holds every MCML output at that swing at the process corners. A and A_N are straight ramps that cross the input delay point at the same instant, as signoff's arcs check drives them. An output's levels are the DC operating points of the input's two states, with its load and bias, and its delay and slew points follow from them. The least swing of 0.30 V, stated for the process corners with nominal devices, is not a threshold. It bounds the output levels instead: the characteriser stops if an output's low level is above VDD - 0.30 V or its high level below VDD - 0.03 V, and signoff's logic check holds the same bounds through ``levels`` in signoff/vireo.toml. Under the kit's mismatch models single buffers fall below 0.30 V and above 0.50 V, and no row bounds the swing under mismatch before the Monte Carlo run of the next release.

An output slew therefore spans the same share of a swing as the input slew of the next cell, and OpenSTA can hand it on unchanged. Before this convention the input slew spanned 15 % of a 0.30 V input swing and the output slew 15 % of VDD, so every hop read four times slower than it was, 15 % of VDD being four times 15 % of 0.30 V.

Why 65 and 25 to 75
~~~~~~~~~~~~~~~~~~~

The rise of an MCML output is faster than its fall, because the PMOS load's resistance is several times higher at the low level. The two rails of a pair therefore meet above the middle of their swing, and the next stage switches as they meet. With the delay point at 65 %, both rails of a pair reach it close to the instant the pair crosses. OpenSTA then gets about the same arrival from the A arc and the A_N arc, and the later of the two, which it keeps, is not far behind the real crossing. At 50 % the slow falling rail arrives long after the crossing, and in the runs below every path read 13 to 26 % slow.

We chose the shares by timing a chain of three buffers in OpenSTA and in ngspice (the chain test below) with libraries characterised at each setting. The runs used the tree of commit 3d1835d, where the buffer still had its earlier sizes, with ``DELAY_SHARE``, ``SLEW_LOWER`` and ``SLEW_UPPER`` set in vireo/thresholds.py and nothing else changed. They kept that commit's slew axis and loads, of which the chain uses those up to 3 fF. At each setting, here 65 % with 25 and 75 %, the commands were these, and the same with ss in place of tt::

    python -m vireo.characterise --corner tt --out build/study/d65_s25_75/tt.lib vireo_mcml_buf_1
    python -m vireo.chain --corner tt --liberty build/study/d65_s25_75/tt.lib

The table gives the worst delay and slew errors that the chain prints.

.. list-table::
   :header-rows: 1

   * - Delay point
     - Slew points
     - Worst path delay error, tt and ss
     - Worst last-stage slew error, tt and ss
   * - 50 %
     - 20 and 80 %
     - +25.5 %, +16.3 %
     - -28.1 %, -29.3 %
   * - 60 %
     - 20 and 80 %
     - +15.0 %, +4.1 %
     - +20.5 %, -17.7 %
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
   * - 65 %
     - 30 and 70 %
     - +5.2 %, +7.2 %
     - -18.3 %, -20.4 %
   * - 70 %
     - 20 and 80 %
     - +17.3 %, +20.8 %
     - +34.4 %, +21.0 %

With the slew points at 20 and 80 %, the worst delay error over both corners is least at 65 %. Slew points at 30 and 70 % bring the rising slew within +7.5 % but leave the falling slew 18 to 20 % short, and at 25 and 75 % both edges miss 15 % by less than half a point, so none of these pairs keeps both edges within 15 %. The rising last stage reads slow because OpenSTA takes its slew from the A_N arc, whose input is the slow falling rail. The falling last stage reads fast because its long tail lies outside the ramp that a table assumes.

Worked example at tt
~~~~~~~~~~~~~~~~~~~~

The point of vireo_mcml_buf_1's tables at 30 ps and 4 fF, from ``make lib`` on commit ec9d632, whose tables equal the committed lib/tt/vireo_mcml.lib. The output levels are the operating points that its rising deck prints.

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
     - delay 80.8 ps, slew 73.6 ps
   * - X_N, falling
     - 1.200 to 0.800
     - 1.060
     - 1.100 and 0.900
     - delay 49.7 ps, slew 204.5 ps

The falling rail reaches the delay point sooner than the rising one, since it has only 35 % of its swing to travel, but its slew is nearly three times longer.

Characterisation
----------------

Each table point is one transient inside a deck that covers one input edge of one cell at one corner, so the models load once a deck. The deck first solves the operating points of the input's final and start states. Those give every output's settled levels, from which its thresholds follow, and the supply current of each state. The points then follow one another with ``alter`` of the input sources and the loads, without ``reset``, so ngspice neither parses the deck again nor solves a fresh operating point from nothing.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Item
     - Setting
   * - Levels
     - operating points of the input's two states, with the point's bias
   * - End of a point's transient
     - 0.3 ns plus 1e5 s/F times the load after the later rail of the input ramp ends
   * - Maximum step
     - the input slew over 25, held between 2 and 8 ps
   * - Bias
     - ``.nodeset`` of VBN and VBP from one operating point of the bias a corner
   * - Runs
     - one queue for every cell and corner, one ngspice a run, as many at once as there are cores

The window only has to hold the delay and slew points, since the levels do not come from it. A slow fall whose lower slew point lies outside the window fails its measurement and stops the cell, so a window that is too short cannot pass unseen.

Energy needs the whole settling tail, which the window cuts. Each energy entry therefore adds the charge the supply has still to give after the window, each output's load times its distance from its settled level. In ``make lib`` on commit ec9d632 this term adds -0.58 fJ to the edge's -15.5 fJ at ff, 10 ps and 9 fF, the point with the longest tail. The comparison below holds every energy entry against the reference's 6 ns window.

The static deck solves the leakage of each state, the charge into each input over its swing at the middle slew with a window of 1.5 ns plus the load term, which the Miller tail of the output needs, and the bias pins' capacitance from a small-signal probe. The termination has no outputs and so runs the static deck alone, at the buffer's middle slew, with nothing on its inner rails but their wiring.

Accuracy against a settled reference
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The reference is the same characterisation with a 1 ps step and every point's window running to 6 ns. We compared every table entry of the build of commit ec9d632 with it::

    python -m vireo.characterise --reference --runs build/reference/runs --corner tt ss ff \
        --out 'build/reference/{corner}/vireo_mcml.lib' vireo_mcml_buf_1
    python -m vireo.accuracy --corner tt ss ff

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst delay or slew
     - Largest share
     - Worst energy
   * - tt
     - +0.26 ps (+0.19 %), X rise slew at 180 ps and 6 fF
     - +10.6 % of a 0.37 ps delay (+0.04 ps), X rise at 400 ps and 1 fF
     - +0.028 fJ (+0.33 %), largest share +1.1 % (0.016 fJ) at 1 fF
   * - ss
     - -0.15 ps (-0.15 %), X fall slew at 120 ps and 1 fF
     - +0.24 % (+0.08 ps), X rise at 180 ps and 1 fF
     - +0.012 fJ (+0.18 %), largest share +0.6 % (0.007 fJ) at 1 fF
   * - ff
     - +0.33 ps (+0.31 %), X rise slew at 180 ps and 4 fF
     - +5.1 % of a 2.9 ps delay (+0.15 ps), X rise at 270 ps and 1 fF
     - +0.053 fJ (+0.77 %), largest share +2.0 % (0.035 fJ) at 1 fF

Every one of the 2880 delay and slew entries lies within 0.5 ps or 0.5 % of the reference. The committed tables of commit 807cf31, which read the final level at the end of a fixed window with a 1 ps step, missed that bound in 80 entries at tt, 44 at ss and 188 at ff, compared with the same reference by ``python -m vireo.accuracy --corner tt ss ff`` with ``--tables`` naming them. Their worst was the ff fall of X at 10 ps and 9 fF, where the output had not settled by the window's end:

.. list-table::
   :header-rows: 1

   * - X fall at ff, 10 ps, 9 fF
     - Reference
     - Commit 807cf31
     - Commit ec9d632
   * - delay (ps)
     - 118.28
     - 113.63
     - 118.37
   * - transition (ps)
     - 552.71
     - 508.71
     - 552.79

tests/test_characterise.py simulates three entries again with the reference's step and window on every CI run, among them this one, and holds the built Liberty to 0.5 ps or 0.5 % of them. tests/test_accuracy.py tests the comparison itself.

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

The slew axis reaches 700 ps. In the tables of commit ec9d632 the buffer's own falling output takes up to 553 ps from a sharp input, at 9 fF and ff, and no more than 657 ps from any input on the axis at any corner, so a chain of buffers at any load stays on the table. Points go where bilinear interpolation between their neighbours would otherwise miss ngspice by more than 5 % and 2 ps. tests/test_interpolation.py holds this at tt. It simulates the middle of every slew and load interval of the A to X arc and requires the table to agree within signoff's tolerance of 5 % or 2 ps.

Paths
-----

signoff's arcs check simulates single arcs, so whole paths are tested here. tests/test_chain.py runs OpenSTA on a chain of three vireo_mcml_buf_1 with the built Liberty, 30 ps on A and A_N and 2 fF on X and X_N, and ngspice on the same chain of extracted cells on the extracted bias cell, at tt, ss and ff, for both edges and through both rails. The ngspice side takes each net's levels from the operating points of the two input states, as the characteriser does. The path delays must agree within 10 % and the last stage's slew within 15 %, and a path that OpenSTA times negative or does not find fails. ``python -m vireo.chain --corner tt`` prints both sides stage by stage.

The table gives the worst errors of OpenSTA against ngspice that ``python -m vireo.chain --corner tt`` prints, and the same at ss and ff. The first three rows are on the build of commit cb805a3, with the bias cell, and the next three on the build of commit ec9d632, with the stand-in bias that came before it. The last row is the same run at ff with ``--liberty`` naming the committed ff Liberty of commit 807cf31, whose fixed window left the slow falls short.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rising path delay
     - Falling path delay
     - Last rising slew
     - Last falling slew
   * - tt
     - +8.8 %
     - +7.7 %
     - +13.6 %
     - -11.5 %
   * - ss
     - +11.6 %
     - +11.7 %
     - +6.9 %
     - -12.6 %
   * - ff
     - +6.6 %
     - +9.3 %
     - +23.4 %
     - -9.4 %
   * - tt, commit ec9d632
     - +9.1 %
     - +7.5 %
     - +14.2 %
     - -12.0 %
   * - ss, commit ec9d632
     - +11.7 %
     - +11.6 %
     - +6.1 %
     - -13.5 %
   * - ff, commit ec9d632
     - +7.1 %
     - +10.7 %
     - +23.1 %
     - -10.1 %
   * - ff, commit 807cf31
     - +7.0 %
     - +10.6 %
     - +22.9 %
     - -10.3 %

The settled tables hardly move the chain, whose 2 fF loads settle within the old window too. At ss every path delay reads slow by more than the 10 % bound, most of it in the second stage. The delay point of 65 % was chosen on the buffer's earlier sizes, where the delays agreed within +8.7 % at ss. At ff the falling path reads 10.7 % slow, and the last rising slew 23.1 % slow, because OpenSTA takes it from the A_N arc, whose input is the slow falling rail, and that rail is slowest at ff. These misses stay in the test as strict xfails, with the rows plan:chain:ss_delay and plan:chain:ff_slew in signoff/pending.

The first stage of every path already reads slow in OpenSTA, so we checked the pin capacitance against a second measure. tests/test_input_charge.py drives the A and A_N of one buffer from a second buffer through zero-volt sources and divides the charge each rail delivers over the edge by that rail's own swing, with levels from the operating points and a window of 4 ns. We ran the test's ``simulate`` at tt, ss and ff on the build of commit ec9d632 and read the capacitances with its ``liberty_capacitance``. The result lies within 0.1 % of the Liberty capacitance on both edges at every corner, and the mean of the two edges against the Liberty's ``capacitance`` is 1.2031 fF against 1.2033 fF at tt, 1.1829 against 1.1823 at ss and 1.2294 against 1.2293 at ff. The test holds it within 2 % at tt and ff. The whole charge is therefore right, and we read the first stage's error as a matter of when it arrives. Part of it is Miller charge that follows the slow fall of the receiver's X_N, after the driver has passed its delay point, while a single capacitance loads the driver with all of it from the start.

We repeated the study on the resized buffer, on the tree of commit a3b0b01 with the same two commands at tt and ss and only vireo/thresholds.py changed. No setting keeps both corners inside both bounds with room to spare.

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

Only 64 % with 25 and 75 % passes, by 0.2 and 0.1 points. These figures were taken on the stand-in bias that came before vireo_mcml_rbias, so we kept 65 % rather than move the thresholds for so thin a pass. The study has not been run again on the bias cell.

The lane of vireo_demo
~~~~~~~~~~~~~~~~~~~~~~

tests/test_lane.py times the block's own netlist. OpenSTA reads the built Liberty and build/block/vireo_demo.v, and a cell that it has to link as a black box fails the test, since its nets would carry no load. ngspice runs the same instances on the extracted cells, the bias cell among them, with IREF from an ideal 20 uA source and A and A_N driven by one more vireo_mcml_buf_1. OpenSTA is given the arrival and slew that ngspice measures on A and A_N. The test compares lane_buf_4's delay on each rail, from lane_3 to X and from lane_3_N to X_N, at both edges and at tt, ss and ff. OpenSTA must not be early by more than 5 % of ngspice's delay or 2 ps, whichever is larger. A late delay is printed and passes, since it errs on the safe side. OpenSTA's JSON report gives arrivals to four significant figures, so each delay carries up to 0.1 ps of rounding. ``python -m vireo.lane --corner tt`` prints the comparison.

The table gives what ``python -m vireo.lane`` prints at each corner on the build of commit 05baa72. The lane is symmetric, so the two input edges give the same figures rail for rail.

.. list-table::
   :header-rows: 1

   * - Corner
     - Output of lane_buf_4
     - ngspice (ps)
     - OpenSTA (ps)
     - Error (ps)
   * - tt
     - rising
     - 35.3
     - 36.0
     - +0.7
   * - tt
     - falling
     - 36.9
     - 35.4
     - -1.5
   * - ss
     - rising
     - 36.4
     - 39.8
     - +3.4
   * - ss
     - falling
     - 37.4
     - 31.1
     - -6.3
   * - ff
     - rising
     - 35.1
     - 34.0
     - -1.1
   * - ff
     - falling
     - 37.4
     - 41.0
     - +3.6

At ss the falling outputs read 6.3 ps early. There a falling input rail passes its delay point 7 ps before its complement rises through its own, and the stage does not switch until the pair has crossed, so a delay taken from the falling rail includes that wait. The tables are taken with both input rails crossing together and leave it out. OpenSTA's arrival at X on the falling edge is still 9.2 ps later than ngspice's, because the earlier stages read late. The two cases stay in the test as strict xfails, with the row plan:lane:ss_fall in signoff/pending.
