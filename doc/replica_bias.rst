Replica bias and the buffer's sizes
===================================

Every MCML cell takes its tail bias VBN and its load bias VBP from the replica bias. Until vireo_mcml_rbias exists, benches/bias_standin.spice stands in for it in the benches and the characterisation, with an ideal amplifier and ideal resistors around kit devices. This page sets down the replica that the stand-in now uses, the buffer sizes chosen on it, and the VBP range that the bias cell must cover. vireo_mcml_rbias takes the same replica and mirror.

Unless a section names another run, figures come from ``signoff sim signoff/vireo.toml mcml_buf`` on the extracted buffer at commit 97e6fe5, and the whole ``signoff run`` of that commit gave the same mcml rows.

Design
------

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Part
     - Devices
     - Role
   * - Tail mirror
     - IREF into XD (sg13_lv_nmos 2 x 0.75/0.5), under XDS (0.5/0.13, gate at VDD)
     - Gives VBN. XDS is a copy of the on-side input device, so XD's drain sits where the tails' drains sit and each tail carries IREF.
   * - Reference
     - three equal resistors from VDD to VSS
     - Gives the low level LOW at two thirds of VDD. Only the ratio matters, so the resistors' spread and IREF's tolerance do not reach the swing.
   * - Replica half-gate
     - load 0.3/0.15 at VBP, on-side device 0.5/0.13 with its gate at VDD, off-side device 0.5/0.13 with its gate at LOW, tail 2 x 0.75/0.5 at VBN
     - Its output REP is the low level of a cell whose input has switched. The off-side device takes its share of the tail, and the common source sits where the cells' does.
   * - Amplifier
     - ideal in the stand-in
     - Drives VBP so that REP equals LOW.

The cells' high level is VDD less what the off-side current drops across the other load, and their low level sits a few millivolts above REP, because their inputs swing a little less than the replica's. Both errors come from the pair's overdrive, so the swing falls a little short of VDD/3 where the pair switches least completely, at 125 C.

Swing against VDD/3
-------------------

The least swing of the second and third buffers, against VDD/3 at each point. The earlier figures are the run of d9ab58a, whose replica had no off-side device and whose tail drain sat elsewhere than the cells'. Its buffer had the earlier sizes too. On the schematic with those earlier sizes, the new replica alone, over a plain diode, moves the swing at ss and 125 C from 0.329 to 0.352 V.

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

Tail current
------------

In the schematic runs below with a plain diode, the tails carried 16.7 to 17.5 uA at ss, because their drains sat near 0.2 V while the diode's drain sits at its gate, about 0.57 V. With XDS above the diode the tails carry 20.1 to 20.2 uA at ss and 20.3 to 20.7 uA at tt. At ff the tails' drains sit above VBN, where XD's drain cannot follow, so the tails carry 21.3 to 21.7 uA.

At ss and -40 C the tail's drain sits at 0.255 V. An operating point of the tail device alone at 20 uA, made for this page and not kept as a bench, gives the model's saturation voltage there as 0.182 V, so the tail stays saturated with 72 mV to spare.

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

We ran benches/mcml_buf.sp at the nine points on copies of 97e6fe5 with the sizes below changed in the cell and the stand-in together, on the schematic with ``--schematic`` and on the extracted layout. The tail was 2 x 0.75/0.5 throughout. The rate is the bench's figure, the lower end of its last bracket, and "kept" is the third buffer's swing in a separate run at 1 GHz.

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
   * - diode
     - 0.25/0.13
     - 0.3/0.15
     - schematic
     - 0.340
     - 0.99
     -
     - 77.9
     - 0.106
     - 0.194
   * - diode
     - 0.3/0.13
     - 0.3/0.18
     - schematic
     - 0.345
     - 1.08
     -
     - 78.8
     - 0.059
     - 0.211
   * - stacked
     - 0.3/0.13
     - 0.3/0.15
     - schematic
     - 0.336
     - 1.14
     -
     - 78.3
     - 0.055
     - 0.189
   * - stacked
     - 0.4/0.13
     - 0.3/0.15
     - schematic
     - 0.349
     - 1.17
     -
     - 83.0
     - 0.054
     - 0.226
   * - stacked
     - 0.5/0.13
     - 0.3/0.15
     - schematic
     - 0.354
     - 1.14
     -
     - 87.3
     - 0.052
     - 0.255
   * - stacked
     - 0.35/0.13
     - 0.3/0.15
     - extracted
     - 0.344
     - 0.99
     - 300
     - 92.3
     - 0.055
     - 0.208
   * - stacked
     - 0.4/0.13
     - 0.3/0.15
     - extracted
     - 0.349
     - 0.99
     - 303
     - 93.1
     - 0.054
     - 0.226
   * - stacked
     - 0.4/0.13
     - 0.3/0.16
     - extracted
     - 0.349
     - 1.02
     - 305
     - 92.7
     - 0.033
     - 0.226
   * - stacked
     - 0.5/0.13
     - 0.3/0.14
     - extracted
     - 0.354
     - 0.99
     - 303
     - 95.2
     - 0.068
     - 0.255
   * - stacked
     - 0.5/0.13
     - 0.3/0.15
     - extracted
     - 0.354
     - 1.02
     - 305
     - 94.7
     - 0.052
     - 0.255
   * - stacked
     - 0.6/0.13
     - 0.3/0.15
     - extracted
     - 0.357
     - 1.02
     - 306
     - 97.4
     - 0.051
     - 0.277

We drew the pair at 0.5/0.13 and the loads at 0.3/0.15, with the tail unchanged. A pair of 0.25 um, the starting point that the review's deck suggested, is narrower than the 0.30 um of active that one contact needs, and at 0.3 um the pair leaves the tail 4 mV above its saturation voltage at ss and -40 C. Extraction costs 10 to 15 % of rate, against about 5 % in the review's deck, so the extracted rate sits close to 1 GHz for every size we tried. Among the sizes that keep the least VBP near 0.05 V, 0.5/0.13 with 0.3/0.15 keeps as much swing at 1 GHz as any, with an accurate swing and 72 mV of tail headroom, and its worst delay of 94.7 ps is inside the 100 ps row. A wider pair adds only delay. It fits the 5-site footprint.

Tail band
---------

One load width cannot serve the whole 10 to 40 uA band with these sizes. At 10 uA every swing and tail row holds (swing 0.347 to 0.440 V, tail 10.1 to 11.6 uA), and the delay rises to 123 to 152 ps, which no row holds at that end. At 40 uA VBP reaches 0 V at tt from 27 C and at ss at every temperature. The loads then cannot carry the tail, the swing grows to 0.41 to 0.47 V at tt and 0.80 to 0.87 V at ss, the tail at ss falls to 29 to 31 uA as its drain drops to 0.10 to 0.12 V, and the third buffer's fall at ss takes 107 to 112 ps. At ff and 40 uA the tail carries 41.1 to 41.6 uA, just over the band, for the reason given under Tail current. These stay in signoff/pending under mcml_swing_iref, mcml_tail_iref and mcml_delay_iref.
