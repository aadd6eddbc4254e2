Replica bias and the buffer's sizes
===================================

Every MCML cell takes its tail bias VBN and its load bias VBP from vireo_mcml_rbias, on Metal3 stripes that run through every MCML cell of a row. This page sets down the bias cell, its loop and what its bench measures, and then the buffer sizes, which were chosen on a stand-in of the bias before the cell existed. The stand-in had kit devices around an ideal amplifier, and it has been removed.

Design
------

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Part
     - Devices
     - Role
   * - Tail mirror
     - IREF into XD (sg13_lv_nmos 2 x 0.75/0.5), under XDS (0.5/0.13, gate at VDD), and XF (0.3/1.2, gate at VDD) from IREF to VBN
     - Gives VBN. XDS is a copy of the on-side input device, as the input pair sits above each cell's tail (see Tail current and headroom). XF carries no current and keeps the pin IREF apart from the stripe VBN.
   * - Reference
     - nine equal rppd units, w 0.5 um and l 10 um, three to each leg from VDD to VSS
     - Gives the low level LOW at two thirds of VDD. Only the ratio matters, so the resistors' spread does not reach the swing. IREF does, through VBP's headroom (see Tail band).
   * - Replica half-gate
     - load XRL 0.3/0.15 at VBP, on-side device XRON 0.5/0.13 with its gate at VDD, off-side device XROFF 0.5/0.13 with its gate at LOW, tail XRT 2 x 0.75/0.5 at VBN
     - Its output REP is the low level of a cell whose input has switched. The off-side device takes its share of the tail, and the common source sits where the cells' does.
   * - First stage
     - pair XA1 and XA2 0.3/0.5 on LOW and REP, PMOS mirror XA3 and XA4 1/3, tail XAT 0.3/5 at VBN
     - Compares REP with LOW and carries the loop's gain.
   * - Output stage
     - XO, nine PMOS fingers of 1/0.5 from VDD with their gate at the first stage's output V1, and the sink XS, three fingers of 0.75/0.5 at VBN
     - Drives VBP down to 0.05 V at ss.
   * - Compensation
     - XCC, twelve NMOS gates of 0.5/5 from V1 to CZ, and XRZ 0.3/1.2 with its gate at VDD from CZ to VBP
     - Miller capacitor across the output stage, and the resistor that moves its zero into the left half-plane.

The amplifier drives VBP so that REP equals LOW. A rise of REP raises XA2's current and lowers V1, so XO pulls VBP up and the replica's load passes less current, which lowers REP again. Because VBN comes from IREF directly and XAT and XS are mirrored from it, the loop has no state without current to start from.

Loop gain
---------

The loop holds the swing to VDD/3 as well as its gain allows, and the gain is least at ss and 125 C, where VBP sits at 52 mV. There the output stage XO and XS passes only a few microamperes and XS is deep in triode, so V1 moves VBP by less than one volt per volt (finding F3 of the design review). The gain therefore comes from the first stage, whose PMOS mirror is 3 um long. The table splits the loop gain at 1 kHz into the first stage (REP to V1), the output stage (V1 to VBP) and the replica (VBP to REP), at 20 uA. It is run L below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - First stage
     - Output stage
     - Replica
     - Loop gain (dB)
   * - ss
     - -40, 27, 125
     - 24.0, 21.2, 17.2
     - 1.25, 0.85, 0.71
     - 3.74, 2.93, 2.13
     - 41.0, 34.4, 28.3
   * - tt
     - -40, 27, 125
     - 23.1, 19.5, 14.4
     - 16.9, 14.2, 9.8
     - 5.26, 4.19, 3.03
     - 66.3, 61.3, 52.7
   * - ff
     - -40, 27, 125
     - 22.7, 18.2, 12.0
     - 21.6, 20.7, 19.8
     - 7.23, 5.93, 4.39
     - 71.0, 67.0, 60.4

A single stage with the output stage's gain alone would leave the loop near 12 dB at ss and 125 C, as the review found for a symmetrical amplifier. With 28.3 dB the swing at that point is 0.32 % from VDD/3.

XCC sets the dominant pole at V1 by Miller action across the output stage, and XRZ moves its zero into the left half-plane. The architecture puts the dominant pole on VBP instead. With the first stage's gain of about 23 and the replica's 7 at ff and -40 C, and an output transconductance near 0.1 mS, a capacitor on VBP would need about 90 pF to bring the loop's crossing down to 30 MHz, a hand estimate from the gains of run L, so the cell takes Miller compensation through 30 um2 of gate, about 0.46 pF at the kit's 15.4 fF/um2. The replica's gain is the hard part of the compensation. Where the replica's load nears saturation, at ff, at low temperature and most of all at 10 uA, the replica has a gain near 13 and a pole of its own at REP, and the loop crosses 0 dB ten times higher than at ss and 125 C. A smaller XCC or a faster first stage speeds the start at ss but leaves too little phase margin at 10 uA and -40 C, so XCC, XAT's length and XO's width are set between the two. REP's capacitance sets the replica's pole, so the placement keeps the replica and the amplifier together, and run H's extraction puts 0.9 fF of wiring on REP.

Bench
-----

benches/mcml_rbias.sp puts 32 vireo_mcml_buf_1 on the stripes, with the bias cell at one end and 1.24 ohm of Metal3 between cells, and their inputs at VDD and VDD - VDD/3. It prints

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - What it is
   * - swing_error_pct
     - the nearest and the farthest cell's swing against VDD/3, as a magnitude in %, from an operating point
   * - open_tail_na
     - one cell's supply current with IREF open, from a second operating point
   * - settle_ns
     - the time from the start of a 100 ns ramp of VDD, IREF and the inputs until VBN and VBP stay within 1 % of their operating point, for each of the two
   * - phase_margin_deg
     - at each 0 dB crossing of the loop gain, from benches/mcml_rbias_loop.py
   * - overshoot_pct
     - REP's overshoot on a 2 mV step at the amplifier's input, loop closed, from the same script

The loop script opens the loop at the gate of the amplifier's input device in a copy of the extracted netlist and injects a voltage in series and a current in shunt there, in two AC runs, which together give the loop gain with the gate's Miller load on REP counted (Middlebrook's double injection). A voltage injection alone leaves that load out and reads the margin too high. tests/test_mcml_rbias_bench.py compares the margin with the one that the step's overshoot implies for a two-pole loop, at ff, -40 C and 10 uA on the schematics.

Results
~~~~~~~

Figures from run H, at 20 uA. The swing error is the same for the nearest and the farthest cell to 0.01 %.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - Swing error (%)
     - Phase margin (deg)
     - Loop crossing (MHz)
     - Settle, VBN and VBP (ns)
     - Tail with IREF open (nA)
   * - tt
     - -40, 27, 125
     - 0.34, 0.61, 1.43
     - 83.2, 87.0, 91.5
     - 21.6, 13.5, 6.9
     - 190.5 and 224.2 at 27 C
     - 0.20, 0.72, 16.4
   * - ss
     - -40, 27, 125
     - 0.04, 0.11, 0.32
     - 84.4, 88.0, 91.4
     - 9.4, 4.6, 2.1
     - 282.4 and 397.8 at 125 C
     - 0.02, 0.10, 3.6
   * - ff
     - -40, 27, 125
     - 0.34, 0.56, 1.17
     - 86.1, 89.9, 94.7
     - 28.7, 18.9, 10.6
     - 154.9 and 167.1 at -40 C
     - 1.4, 4.5, 63.9

At 10 uA every swing error is at most 0.81 %, the least phase margin is 65.7 degrees at ss and -40 C, and the start takes at most 334.6 ns. At 40 uA the loads cannot carry the tail at ss and at tt from 27 C. VBP reaches 0 V, the amplifier rails and the swing error is 106 to 130 % at ss and 10.5 % at tt and 125 C, so these points stay in signoff/pending under the rbias and mcml rows with _iref. At 40 uA at ff and at tt and -40 C the error is at most 2.47 % and the margin at least 87.9 degrees.

With IREF open, XD's gate has no current to hold it. VBN falls to 1.4 to 109 mV, least when hot, and each tail passes only leakage, at most 63.9 nA at ff and 125 C against the 100 nA of the project row rbias_open_tail. The bench prints VBN as open_vbn_mv.

The cells' high level is VDD less what the off-side current drops across the other load, and their low level sits a few millivolts above REP, because their inputs swing a little less than the replica's. Both errors come from the pair's overdrive, so the swing falls a little short of VDD/3 where the pair switches least completely, at 125 C.

Runs
----

Every simulated figure on this page comes from one of the runs below. Runs A to G were taken on the stand-in bias, and a figure in the sections from Swing against VDD/3 on with no run named beside it comes from run A. Runs H and L are on vireo_mcml_rbias. The signoff commands ran from the project's root, held to two cores with ``taskset -c 2,3``. The plain ngspice runs used a copy of the folder that signoff wrote for the point, with the kit's ``.spiceinit`` beside ``run.sp``, ``PDK=ihp-sg13g2`` and one thread, and the lines given under the section that uses them in place of the deck's control section or its rate search.

.. list-table::
   :header-rows: 1
   :widths: 6 54 40

   * - Run
     - Command
     - Tree
   * - A
     - ``signoff sim signoff/vireo.toml mcml_buf --corner tt``, and the same with ``--corner ss`` and ``--corner ff``, on the extracted buffer that ``make`` built from the same tree
     - 1fb2f69, with the work tree carrying the change to benches/mcml_buf.sp that this page's commit brings (the tail probe that prints tail_margin_mv, and the delay gate on both rails), not yet committed at the run
   * - B
     - ``signoff sim signoff/vireo.toml mcml_buf --schematic --corner ss --at temp=125``, then ngspice on its deck for 20 uA with an operating point in place of the control section
     - as A
   * - C
     - ngspice on each deck that run A wrote for 20 uA, and on run F's decks of the plain-diode rows at ss, with an operating point in place of the control section
     - as A
   * - D
     - ``signoff sim signoff/vireo.toml mcml_buf`` at tt, ss and ff, on the extracted buffer built from that commit by the recipes of ``make gds extracted``, and at ss and 125 C with ``--schematic``
     - d9ab58a
   * - E
     - ``signoff sim signoff/vireo.toml mcml_buf --schematic --corner ss --at temp=125``
     - d9ab58a, with changes named under Swing against VDD/3
   * - F
     - ``signoff sim signoff/vireo.toml mcml_buf`` at tt, ss and ff, with ``--schematic`` or on the extracted buffer rebuilt by the recipes of ``make gds extracted``
     - as A, with the sizes of each row under Sizing the buffer put in cells/vireo_mcml_buf_1.spice and benches/bias_standin.spice together
   * - G
     - ngspice on the deck that run A or F wrote at ss, 125 C and 20 uA, with one run at a 1 ns period in place of the rate search
     - as A or F
   * - H
     - ``signoff run signoff/vireo.toml``, whole, on the build that ``make`` wrote from the same tree
     - cb805a3
   * - L
     - ngspice on the deck voltage.sp that run H's loop script wrote for each point at 20 uA, with ``print mag(v(xbias.v1)/v(xbias.rep_input))[0]`` and the same for V1 to VBP and VBP to REP in place of its ``wrdata`` line
     - cb805a3

Swing against VDD/3
-------------------

The least swing of the second and third buffers, against VDD/3 at each point. The earlier figures are run D, whose replica had no off-side device and whose tail drain sat elsewhere than the cells'. Its buffer had the earlier sizes too (pair 0.4/0.13, loads 0.3/0.13), and its bench drove the first buffer's inputs across 0.4 V rather than VDD/3.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - VDD/3 (V)
     - Swing at d9ab58a (V)
     - Swing now (V)
     - Error now
   * - tt
     - -40, 27, 125
     - 0.400
     - 0.398, 0.393, 0.370
     - 0.400, 0.399, 0.396
     - -0.1, -0.2, -0.9 %
   * - ss
     - -40, 27, 125
     - 0.360
     - 0.358, 0.353, 0.329
     - 0.360, 0.359, 0.354
     - 0.0, -0.2, -1.6 %
   * - ff
     - -40, 27, 125
     - 0.440
     - 0.438, 0.434, 0.412
     - 0.439, 0.439, 0.437
     - -0.3, -0.3, -0.8 %

With d9ab58a's sizes on the schematic, run D gives 0.329 V at ss and 125 C, as on its extracted layout. Run E puts the present replica in that commit's stand-in, over a plain diode and at the earlier sizes (benches/bias_standin.spice of 97e6fe5 without XDS, with XD as a diode, the on-side and off-side devices at 0.4/0.13 and the load at 0.3/0.13), and changes the bench's low input level from ``vdd - 0.4`` to ``vdd - vdd/3`` as now. The swing then reaches 0.352 V. The replica alone gives 0.355 V and the input level alone 0.327 V.

Tail current and headroom
-------------------------

The bench prints tail_margin_mv, the second buffer's tail VDS less its saturation voltage VDSAT. signoff renumbers the extracted cell's devices, so the bench reads VDSAT from a probe, a copy of the tail with its gate at VBN whose drain a controlled source holds at the tail's drain. The probe carries the tail's current and draws nothing from the cell.

The project row mcml_tail_margin in signoff/vireo.toml holds the figure at 0 mV or more at every point, and mcml_tail_margin_iref does the same at 10 and 40 uA.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - Tail drain (V)
     - Tail VDSAT (V)
     - tail_margin_mv
     - Tail (uA)
     - Against IREF
   * - tt
     - -40
     - 0.406
     - 0.178
     - 228.5
     - 20.34
     - +1.7 %
   * - tt
     - 27
     - 0.428
     - 0.210
     - 218.8
     - 20.45
     - +2.2 %
   * - tt
     - 125
     - 0.454
     - 0.266
     - 188.1
     - 20.66
     - +3.3 %
   * - ss
     - -40
     - 0.255
     - 0.182
     - 72.3
     - 20.10
     - +0.5 %
   * - ss
     - 27
     - 0.274
     - 0.214
     - 59.5
     - 20.13
     - +0.6 %
   * - ss
     - 125
     - 0.298
     - 0.271
     - 27.2
     - 20.21
     - +1.0 %
   * - ff
     - -40
     - 0.561
     - 0.176
     - 385.2
     - 21.34
     - +6.7 %
   * - ff
     - 27
     - 0.582
     - 0.207
     - 374.2
     - 21.50
     - +7.5 %
   * - ff
     - 125
     - 0.604
     - 0.264
     - 340.5
     - 21.71
     - +8.5 %

The headroom is least at ss and 125 C. With temperature the tail needs more overdrive for its current, and its VDSAT rises from 0.182 to 0.271 V at ss, while its drain rises only from 0.255 to 0.298 V. At ss and -40 C, which an earlier version of this page named as the tightest point, the tail keeps 72.3 mV.

In the sizing runs with a plain diode (the first two rows under Sizing the buffer), the tails carried 16.7 to 17.5 uA at ss, because their drains sat at 0.19 to 0.24 V while the diode's drain sits at its gate, 0.53 to 0.56 V. XDS above the diode brings the tails to within 1 % of IREF at ss. Its drain is VBN rather than a cell's low level, so at tt and ff, where VBN sits at 0.42 to 0.51 V, it is in triode. The diode's drain then sits 110 to 145 mV (tt) or 54 to 57 mV (ff) below VBN and well below the tails' drains, so the tails carry 1.7 to 3.3 % more than IREF at tt and 6.7 to 8.5 % more at ff. mcml_tail allows this. The mirror's diode itself has least headroom at ss and 125 C as well, 11.3 mV above its VDSAT, with XDS 12 mV short of its own. The table below is run C, an operating point of run A's deck at each point with these lines in place of the control section.

.. code-block:: text

   op
   print v(vbn) v(xbias.dd) v(x2.tail) i(vtail)
   print @n.xbias.xds.nsg13_lv_nmos[vds] @n.xbias.xds.nsg13_lv_nmos[vdss]
   print @n.xbias.xd.nsg13_lv_nmos[vds] @n.xbias.xd.nsg13_lv_nmos[vdss]

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - VBN (V)
     - Diode's drain (V)
     - Across XDS (mV)
     - XDS VDS less VDSAT (mV)
     - Diode VDS less VDSAT (mV)
   * - tt
     - -40
     - 0.514
     - 0.369
     - 145
     - -119
     - 191.0
   * - tt
     - 27
     - 0.499
     - 0.375
     - 124
     - -161
     - 165.3
   * - tt
     - 125
     - 0.480
     - 0.370
     - 110
     - -223
     - 104.1
   * - ss
     - -40
     - 0.579
     - 0.246
     - 333
     - 101
     - 63.7
   * - ss
     - 27
     - 0.565
     - 0.263
     - 303
     - 58
     - 48.7
   * - ss
     - 125
     - 0.548
     - 0.282
     - 266
     - -12
     - 11.3
   * - ff
     - -40
     - 0.455
     - 0.399
     - 57
     - -306
     - 223.2
   * - ff
     - 27
     - 0.441
     - 0.387
     - 54
     - -339
     - 179.2
   * - ff
     - 125
     - 0.421
     - 0.365
     - 57
     - -393
     - 101.2

For the plain diode's VBN, run C's operating point on run F's decks printed ``v(vbn) v(x2.tail)`` alone.

Hand check at ss and 125 C
~~~~~~~~~~~~~~~~~~~~~~~~~~

Run B's operating point, with the lines below, gives the tail XT of the second buffer its gate at VBN = 0.548 V, its drain at 0.298 V and a threshold of 0.274 V. For a device 0.5 um long we take VDSAT as VGS - VT, 0.274 V, which leaves 24 mV. The model's own VDSAT for XT is 0.271 V, 27.2 mV under its drain, and the probe's is the same 0.271 V, so the bench's 27.2 mV is the tail's own margin and far from a halved or doubled one (14 or 54 mV). A slope factor above one would lower the hand figure, and at this bias the model's VDSAT lies 3 mV under VGS - VT. The extracted buffer of run A gives the same drain and VDSAT to 0.1 mV.

.. code-block:: text

   op
   print v(vbn) v(x2.tail)
   print @n.x2.xt.nsg13_lv_nmos[vgs] @n.x2.xt.nsg13_lv_nmos[vth] @n.x2.xt.nsg13_lv_nmos[vdss] @n.x2.xt.nsg13_lv_nmos[vsat]
   print @n.xtp.nsg13_lv_nmos[vdss]

VBP range
---------

The bias cell must drive VBP over the whole range below at a 20 uA IREF. The least is far under the 0.4 V that a five-transistor OTA with an NMOS input pair can reach (finding R4 of the design review).

.. list-table::
   :header-rows: 1

   * - Corner
     - VBP at -40 C (V)
     - VBP at 27 C (V)
     - VBP at 125 C (V)
   * - ss
     - 0.066
     - 0.053
     - 0.052
   * - tt
     - 0.262
     - 0.257
     - 0.265
   * - ff
     - 0.456
     - 0.458
     - 0.474

Sizing the buffer
-----------------

The rows that bind are mcml_rate at ss and 125 C and mcml_delay on the falling edge. The fall is slow because the PMOS load nears saturation at the low level. A longer load needs a lower VBP for the same current, which moves it deeper into the triode region and speeds the fall, so every gain in rate costs VBP headroom. A wider pair switches more completely at the low swing of ss and 125 C and keeps the tail's drain higher, at the cost of input capacitance.

Run F puts each row's sizes in the cell and the stand-in together and runs the bench at the nine points, on the schematic or on the extracted layout of the changed cell. The tail was 2 x 0.75/0.5 throughout, and the mirror is either the stacked one of the present stand-in or a plain diode (XDS removed, XD's drain at VBN). The rate is the bench's figure, the lower end of its last bracket. "Kept" is the third buffer's least swing at 1 GHz from run G, whose lines take the place of the rate search.

.. code-block:: text

   alterparam period = 1n
   reset
   tran 20p 5n 0 20p
   meas tran x3_top max v(x3) from=3n to=5n
   meas tran x3_bottom min v(x3) from=3n to=5n
   meas tran x3n_top max v(x3_n) from=3n to=5n
   meas tran x3n_bottom min v(x3_n) from=3n to=5n
   let kept_mv = min(x3_top - x3_bottom, x3n_top - x3n_bottom) * 1e3
   print kept_mv

.. list-table::
   :header-rows: 1

   * - Mirror
     - Pair
     - Load
     - Netlist
     - Swing, ss 125 C (V)
     - Rate, ss 125 C (GHz)
     - Kept at 1 GHz (mV)
     - Worst delay (ps)
     - Least VBP (V)
     - Tail drain, ss -40 C (V)
     - Tail margin, ss -40 C (mV)
     - Tail margin, ss 125 C (mV)
   * - diode
     - 0.25/0.13
     - 0.3/0.15
     - schematic
     - 0.340
     - 0.99
     - 301
     - 77.6
     - 0.106
     - 0.194
     - 21
     - -39
   * - diode
     - 0.3/0.13
     - 0.3/0.18
     - schematic
     - 0.345
     - 1.08
     - 310
     - 78.5
     - 0.059
     - 0.211
     - 38
     - -19
   * - stacked
     - 0.3/0.13
     - 0.3/0.15
     - schematic
     - 0.336
     - 1.14
     - 314
     - 78.1
     - 0.055
     - 0.189
     - 4
     - -60
   * - stacked
     - 0.4/0.13
     - 0.3/0.15
     - schematic
     - 0.349
     - 1.17
     - 319
     - 82.8
     - 0.054
     - 0.226
     - 42
     - -9
   * - stacked
     - 0.5/0.13
     - 0.3/0.15
     - schematic
     - 0.354
     - 1.14
     - 318
     - 87.0
     - 0.052
     - 0.255
     - 72
     - 27
   * - stacked
     - 0.35/0.13
     - 0.3/0.15
     - extracted
     - 0.344
     - 0.99
     - 300
     - 92.1
     - 0.055
     - 0.208
     - 24
     - -33
   * - stacked
     - 0.4/0.13
     - 0.3/0.15
     - extracted
     - 0.349
     - 1.02
     - 303
     - 92.8
     - 0.054
     - 0.226
     - 42
     - -9
   * - stacked
     - 0.4/0.13
     - 0.3/0.16
     - extracted
     - 0.349
     - 1.02
     - 306
     - 92.3
     - 0.033
     - 0.226
     - 42
     - -10
   * - stacked
     - 0.5/0.13
     - 0.3/0.14
     - extracted
     - 0.354
     - 0.99
     - 303
     - 94.8
     - 0.068
     - 0.255
     - 72
     - 27
   * - stacked
     - 0.5/0.13
     - 0.3/0.15
     - extracted
     - 0.354
     - 1.02
     - 306
     - 94.4
     - 0.052
     - 0.255
     - 72
     - 27
   * - stacked
     - 0.6/0.13
     - 0.3/0.15
     - extracted
     - 0.357
     - 1.02
     - 306
     - 96.9
     - 0.051
     - 0.277
     - 96
     - 55

We drew the pair at 0.5/0.13 and the loads at 0.3/0.15, with the tail unchanged. A pair of 0.25 um, the starting point that finding M2 of the design review suggested, is narrower than the 0.30 um of active that one contact needs. The tail's headroom at ss and 125 C sets the least pair. Every pair narrower than 0.5 um leaves the tail in triode there, 9 to 10 mV under its VDSAT at 0.4 um and 60 mV under at 0.3 um, where it keeps 4 mV at ss and -40 C. Extraction costs 11 to 13 % of rate at ss and 125 C, so the extracted rate sits close to 1 GHz for every size we tried. Among the extracted sizes that keep the least VBP near 0.05 V, 0.5/0.13 with 0.3/0.15 keeps as much swing at 1 GHz as any, with an accurate swing and 27 mV of tail headroom, and its worst delay of 94.4 ps is inside the 100 ps row. A wider pair buys headroom with delay, 55 mV for 2.5 ps more at 0.6 um. The drawn pair fits the 5-site footprint.

Tail band
---------

The loads are sized for IREF from 10 to 20 uA, and above 20 uA VBP soon reaches 0 V at ss. One load width cannot serve the whole 10 to 40 uA band with these sizes. At 10 uA every swing and tail row holds (swing 0.347 to 0.440 V, tail 10.1 to 11.6 uA, tail headroom at least 156 mV), and the delay rises to 123 to 151 ps, which no row holds at that end. At 40 uA VBP reaches 0 V at tt from 27 C and at ss at every temperature. The loads then cannot carry the tail, the swing grows to 0.41 to 0.47 V at tt and 0.80 to 0.87 V at ss, the tail at ss falls to 29 to 31 uA as its drain drops to 0.10 to 0.12 V, 140 to 257 mV under its VDSAT, and the third buffer's fall at ss takes 107 to 112 ps. At tt and 125 C the tail sits 2 mV under its VDSAT. At ff and 40 uA the tail carries 41.1 to 41.6 uA, just over the band, for the reason given under Tail current and headroom. These stay in signoff/pending under mcml_swing_iref, mcml_tail_iref, mcml_tail_margin_iref and mcml_delay_iref.
