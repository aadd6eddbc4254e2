Design review table
===================

The design review of the architecture found eleven cases, R1 to R11. This table records, for each, the case that fails, how severe it is, what the design does about it and which test or run covers it. Figures for the buffer come from the spec/values.csv of a whole ``signoff run signoff/vireo.toml`` of commit 97e6fe5 on the extracted layout, after the buffer was resized. Where the part is not built yet, the last column names the stage of the architecture's order of work that adds the cover, and signoff/pending holds a row for it.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - C1 sized by the paper's equation (2), 2.5 fF for a 5 fF load, gives 0.15 to 0.30 V of swing instead of 0.40 V.
     - high
     - The equation with the kit's Cox is reported as the paper's figure only. The drawn C1 is sized by simulating the extracted cell over its load band, and the C1 study sets the equation, an extended charge balance and the simulation side by side.
     - Stage 3: rows dycml_swing and stcml_swing at three temperatures, and a pytest comparison of the extended balance with a second simulation.
   * - R2
     - The self-timed swing falls with load. A 10 fF load leaves 0.17 to 0.22 V, so a fixed delay threshold is never crossed, and the adder's C0 and P nets are heavy.
     - high
     - Each self-timed cell is characterised over the load band in which its swing stays between 0.30 and 0.60 V. Liberty max_capacitance is the top of the band, thresholds come from its least swing, and the adder duplicates the drivers of heavy nets.
     - Stage 3: liberty and arcs of the self-timed cells. Stage 6: row cla_swing.
   * - R3
     - After standby or power-up VG of an STCML gate floats to 0.3 to 0.6 V, the first evaluation swings about 0.10 V and CLKO fires early.
     - high
     - Wake-up rule: after power-up or a long precharge the first evaluation is discarded and its precharge resets VG. The block's clock source issues that cycle.
     - Stage 3: row stcml_wake, and the DC start without a wake-up cycle kept as a listed miss. Stage 6: cla_errors after a wake-up cycle.
   * - R4
     - A five-transistor replica OTA with an NMOS pair at 0.8 V cannot pull VBP below about 0.4 V, so the replica swing ends 17 to 34 % high.
     - high
     - vireo_mcml_rbias has two stages, an NMOS pair on a PMOS mirror ahead of a PMOS output stage with an NMOS sink, so that VBP reaches 0.051 V at ss and 125 C (doc/replica_bias.rst).
     - Rows rbias_swing, rbias_pm and rbias_start, and mcml_swing on the bias cell. In run H of doc/replica_bias.rst the swing error is at most 1.43 % and the phase margin at least 83.2 degrees at the nine points, and the least swing of the buffers is 0.357 V.
   * - R5
     - The first plan did not fit 60 minutes of CI on 2 cores.
     - high
     - The block bench runs at the three corners only, latch constraint tables are 3 by 3, time steps are bounded, and CI prints the time of each step. The first issue measured a DRC run and a 530-device transient before the adder exists.
     - doc/ci_budget.rst, and the step times that .ci/run prints. A 530-device proxy takes 24.5 minutes at a 1 ps step and 3.6 minutes at 10 ps with the same result, so the adder bench bounds its step at 10 ps.
   * - R6
     - Three buffers at 20 uA keep 0.30 V only to about 2 GHz, so a 3 GHz rate row is out of reach.
     - medium
     - mcml_rate and dlat_rate bind at 1.0 GHz with 3 GHz as stretch rows. The tail band is 10 to 40 uA, so rate is bought with current. The buffer's pair (0.5/0.13) and loads (0.3/0.15) were sized at the nine points on a replica that sees what the cells see (doc/replica_bias.rst). With 1.7 fF of wiring on each rail the extracted buffer keeps 0.30 V up to 1.02 GHz at ss and 125 C, its least, in the whole signoff run of commit 97e6fe5.
     - Rows mcml_rate and mcml_rate_stretch on benches/mcml_buf.sp. Stage 4: dlat_rate.
   * - R7
     - Leakage 100 ns into precharge cannot show the stack effect, and gate tunnelling sets the floor at -40 and 27 C.
     - medium
     - Leakage is the settled DC operating point with CLK and DP low and VG free. leak_ratio binds at 125 C only, with stretch rows at -40 and 27 C.
     - Stage 3: rows dycml_leak, stcml_leak and leak_ratio.
   * - R8
     - Limits of 150 ps, 1000 nA and 20 uA would not catch a factor of 2.
     - medium
     - The locked limits are about 1.5 to 2 times the hand estimates. In the whole signoff run of commit 97e6fe5 the extracted buffer takes 69 to 95 ps, the falling edge being the slower one, so mcml_delay holds with 5 ps to spare.
     - The locked limits. Row mcml_delay on benches/mcml_buf.sp.
   * - R9
     - A DP-cut fault with a floating Q2 gate may be missed, and the fault had no build step.
     - medium
     - The patch ties Q2's gate to VSS in the schematic and the generator, and its build step regenerates the cell's layout, extraction and views.
     - Stage 3: the faults check with tests/faults/stcml_dp_cut.patch.
   * - R10
     - Two-level MCML tails leave saturation at ss, 1.08 V and -40 C, and the swing drops to about 0.32 V.
     - medium
     - Tails are sized to stay saturated there, and logic levels are set at the least stated swing of 0.30 V. The buffer's levels in signoff/vireo.toml already use 0.30 V.
     - Logic check at ss for the buffer, now on vireo_mcml_rbias, and mcml_tail_margin, whose least figure is 27.0 mV at ss and 125 C in run H of doc/replica_bias.rst. Stages 4 and 5: the latch, XOR2 and MUX2 benches.
   * - R11
     - Q7 as a lone NMOS, the keeper pair below threshold, the choice of CLKO, and the bias cell's current in the fixture's supply.
     - low
     - Q7 is a transmission gate, the keeper is noted in the design, CLKO is chosen by simulation, and vireo_mcml_rbias sits on a supply of its own, VDDB, in every MCML fixture, in the characteriser's decks and in the benches.
     - The fixture of vireo_mcml_buf_1 and vireo.characterise, whose leakage and energy pass the arcs check on the bias cell. Stages 3 and 6: stcml_swing, cla_errors and the arcs leakage and energy comparisons.

Second review of the plan
-------------------------

A second reading of the plan and the specification raised five more cases. Four concern cells that are not built yet, so each sets a rule for that cell and stands in signoff/pending under its plan:case key until the cell and its test exist. The fifth concerns the MCML buffer and was simulated.

.. list-table::
   :header-rows: 1
   :widths: 5 30 40 25

   * - Case
     - Failing case
     - Rule or fix
     - Status
   * - 1
     - At 125 C and ff the STCML virtual ground can float up in well under 1 us, so a pause just short of the 1 us wake-up limit leaves the first evaluation with almost no swing.
     - The wake-up limit is set from VG's rise at ff, 1.32 V and 125 C with margin, and the stcml bench adds an evaluation after a precharge just short of that limit with no wake-up cycle.
     - Not built yet (stage 3).
   * - 2
     - A self-timed output loaded below its band lets VG stop under the buffer's trip point, so CLKO never rises and the next level never evaluates.
     - Self-timed outputs carry min_capacitance as well as max_capacitance. The block flow fails on any extracted output rail outside either end of the band and pads light nets with dummy input loads.
     - Not built yet (stages 3 and 6).
   * - 3
     - Primary inputs that follow the written rule arrive at or after CLK rises, when both sides of the tree already conduct.
     - Primary inputs are valid a setup time before CLK rises and hold until it falls. Both times are characterised in Liberty and the benches drive at them.
     - Not built yet (stages 3 and 6).
   * - 4
     - A fixed CLKO per level can finish before a slow data gate of the same level, so the next level evaluates a partial difference.
     - Each clock choice is checked with the clocking gate's fastest data against every other gate's slowest data at every corner with a stated margin, and those vectors join the adder bench.
     - Not built yet (stage 6).
   * - 5
     - The tail may be set to 40 uA, but the cells were sized and tested at 20 uA.
     - The mcml_buf bench takes IREF as a parameter and project rows hold the locked limits at 10 and 40 uA. With the resized buffer every row holds at 10 uA. At 40 uA VBP stays at 0 V at tt from 27 C and at ss at every temperature, so the swing grows to 0.80 to 0.87 V at ss and the fall there takes 107 to 112 ps, and at ff the tail carries 41.1 to 41.6 uA. A triode PMOS load sized so that the 20 uA rows hold at ss cannot span a 4 to 1 current range, so we sized the loads for the binding rows at 20 uA. doc/replica_bias.rst gives the figures of the run of commit 97e6fe5.
     - Still open, listed as mcml_swing_iref, mcml_tail_iref and mcml_delay_iref, and plan:case:rbias_40ua for the bias benches.

Second design review
--------------------

The second design review read the change that brought the first cell, with its measurements, a second simulation of the buffer outside the project and a probe of its Liberty in OpenSTA. This table holds its findings on the buffer and its bias, M1, M2, M3 and S1, and on the Liberty of vireo_mcml, M4 and S2. Their failing cases give the review's own figures. signoff times single arcs only, so whole paths are ours to test, and a project test of a chain covers M4 and S2. Figures in the last column come from the whole ``signoff run signoff/vireo.toml`` of commit 97e6fe5.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - M1
     - At ss and 125 C the stand-in's replica, with no off-side input device and its tail drain elsewhere than the cells', left the cells at 0.33 V on 18 uA where VDD/3 is 0.36 V. Keeping 0.30 V was then 90 % of the swing, and the rate fell to 0.74 to 0.76 GHz.
     - high
     - The replica has the off-side device with its gate at the low level and the cells' tail, so its common source sits where theirs does. A copy of the on-side device above the mirror's diode puts the diode's drain where the tails' drains sit, so each tail carries IREF. doc/replica_bias.rst sets out the design, which vireo_mcml_rbias takes.
     - Row mcml_swing, 0.354 to 0.440 V and within 1.6 % of VDD/3 at every point, and mcml_tail, 20.1 to 21.7 uA. Row rbias_swing on the real bias comes with vireo_mcml_rbias.
   * - M2
     - The PMOS load's resistance is 54 to 65 kOhm at the low level against 9 to 10 kOhm at the high level, so the fall settles about seven times slower than the rise (fall 100 to 111 ps, rise 62 ps).
     - high
     - Loads of 0.3/0.15 need a lower VBP, which keeps them further into the triode region at the low level. A pair of 0.5/0.13 switches more completely at the low swing of ss and 125 C and keeps the tail saturated at ss and -40 C. The review's pair of 0.25/0.13 is narrower than one contact needs. doc/replica_bias.rst gives the sizes we tried.
     - Rows mcml_delay, 69 to 95 ps, and mcml_rate, 1.02 to 1.30 GHz.
   * - M3
     - X1 is driven by a 20 ps source, so timing X1 to X2 judges a stage whose input is no MCML waveform.
     - medium
     - benches/mcml_buf.sp judges only the third buffer, whose input has two buffers in front, on both edges, single-ended at mid-swing. The second buffer's delay is printed as delay_x2_ps and no row reads it. rate_ghz still means the highest clock at which the third buffer keeps 0.30 V.
     - Row mcml_delay. tests/test_mcml_buf_bench.py checks on ideal models that a chain with a 0.36 V swing keeps 0.30 V up to within 10 % of 1/(4τ·atanh(0.30/0.36)).
   * - S1
     - rppd is 234 to 286 ohm/sq with 170 ppm/K, so a swing set by IREF·R moves by -10.7 to +12.1 % before IREF's own tolerance, and it ties the swing to the tail setting.
     - high
     - The low level is two thirds of VDD from three equal resistors, a ratio that neither the resistors' spread nor IREF reaches. The stand-in's resistors are ideal, and vireo_mcml_rbias draws them matched in rppd.
     - Rows mcml_swing and mcml_swing_iref: at 10 uA the swing stays 0.347 to 0.440 V. Row rbias_swing comes with vireo_mcml_rbias.
   * - M4
     - An input slew spanned 15 % of the input's own 0.30 V swing (45 mV) and an output slew 15 % of VDD (180 mV). OpenSTA hands each output slew unchanged to the next cell's input, so every stage read about four times slower than it is. On three vireo_mcml_buf_1 in a chain OpenSTA gave path delays of -108 ps rising and 419 ps falling, where ngspice on the same extracted cells gave 111 and 119 ps.
     - high
     - Delay and slew thresholds of vireo_mcml are percentages of each pin's own swing, at inputs and outputs alike. With the input swing of S2, an output slew then spans the same voltages as the slew of the input it drives. doc/liberty.rst gives the thresholds. signoff's arcs check accepts output figures taken this way for outputs with stated levels.
     - tests/test_chain.py times a chain of three vireo_mcml_buf_1 in OpenSTA with the built Liberty and simulates the same chain of extracted cells in ngspice at tt and ss, on both edges. The path delays must agree within 10 % and the last stage's slew within 15 %.
   * - S2
     - The tables drove each input across 0.30 V while the buffer's outputs swing 0.36 to 0.44 V, so a percentage threshold falls at one voltage on an output and at another on the input it drives. Moving the delay threshold by 50 mV moved the buffer's fall delay by 36 of 68 ps.
     - high
     - Each input of vireo_mcml is characterised across the swing that the replica holds on MCML outputs at every corner and load, so a threshold on an output and on the input it drives is the same voltage. The least stated swing stays the bound on output levels in the logic check, as under R10. doc/liberty.rst states the input swing.
     - tests/test_chain.py, as for M4.

Review of the characteriser
---------------------------

The review after the fills, the chainable Liberty and the resized buffer measured the characteriser's cost and accuracy outside the project. This table holds its findings on the characteriser, L1, L2, L3 and F4. Its other findings are in the next table. Figures in the last column come from the build of commit ec9d632 (doc/liberty.rst and doc/ci_budget.rst).

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L1
     - Each point read the output's final level at the end of a fixed window. At ff, 10 ps and 9 fF the falling X had not settled by then, so its transition entry was 44 ps and its delay entry 4.7 ps short.
     - high
     - A point's start and final levels are the operating points of the input's two states. The window only has to hold the thresholds.
     - Every entry at tt, ss and ff lies within 0.33 ps of a settled 1 ps reference. A built test in tests/test_characterise.py holds three entries, the ff fall of X at 10 ps and 9 fF among them, to 0.5 ps or 0.5 %.
   * - L2
     - One point cost about 1 s of CPU, mostly a re-parse, a fresh operating point and a 1 ps transient long after the last threshold.
     - high
     - ``alter`` in place of ``reset``, ``.nodeset`` of the bias a corner, a window of 0.3 ns plus a load term after the ramp, a step of slew/25 between 2 and 8 ps, and one queue of runs for every cell and corner.
     - One corner of vireo_mcml_buf_1 takes 7.1 to 7.7 times less CPU. doc/ci_budget.rst gives the runs and projects the planned library.
   * - L3
     - OpenSTA read held-out chains up to 11.7 % slow, and the first stage was already slow, which pointed at the pin capacitance and at L1.
     - medium
     - The pin capacitance was checked against the charge a driving buffer delivers, and agrees within 0.1 %. The chain test runs at ff too. Its misses stay listed.
     - tests/test_chain.py at tt, ss and ff, and tests/test_input_charge.py. Rows plan:chain:ss_delay, plan:chain:ff_delay and plan:chain:ff_slew.
   * - F4
     - The other budget lines sum to 43 minutes, so CI fails once characterisation passes 17 minutes, and the clocked cells hold most of the arcs and need a preamble at every point.
     - medium
     - The characteriser that takes every shape of cell, in the next issues, is to skip side states in which the output does not toggle, stop its setup and hold bisection early, and give the self-timed cells 3 loads over their 2 to 1 band. One deck of our own clocked cells with its preamble is timed before the line is taken as met.
     - The projection in doc/ci_budget.rst, which still exceeds the 12-minute line.

Review of the bias, the tests and the clocked cells
---------------------------------------------------

The same review simulated the buffer's tail and mirror and a replica-bias amplifier, and ran 35 planted changes through pytest. One reviewer then read the requirements and the plan that followed, and found F1 to F3 beside F4. This table holds those findings. Where the part is not built yet, the last column names the stage that adds the cover.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - E1
     - The tail's headroom is least at ss and 125 C, where the tail's VDS exceeds its VDSAT by 27 mV and the mirror's diode by 11 mV, not at ss and -40 C. At ff and 125 C the on-side input device sits 19 mV below its VDSAT.
     - medium
     - benches/mcml_buf.sp prints the second buffer's tail VDS less its VDSAT as tail_margin_mv at every point. Two-level trees are sized against ss and 125 C as well as -40 C.
     - Project row mcml_tail_margin, 0 mV or more at the nine points, and mcml_tail_margin_iref at 10 and 40 uA, whose 40 uA points are listed. tail_margin_mv is least, 27.2 mV, at ss and 125 C in run A of doc/replica_bias.rst, where a hand estimate and the cell's own tail device on the schematic give the same figure. No bench prints the on-side input device's margin at ff and 125 C yet. Stage 4: the latch's bench.
   * - E2
     - The copy of the on-side device above the mirror's diode is in triode with 54 to 57 mV across it, so the diode's drain sits below VBN while the tails' drains sit 0.43 to 0.60 V up. At ff the tails carry 6.7 to 8.5 % more than IREF.
     - low
     - doc/replica_bias.rst and the bias cell's schematic say where the diode's drain sits. The row mcml_tail allows the difference, and vireo_mcml_rbias keeps the mirror.
     - Row mcml_tail at the nine points of ``signoff run``.
   * - E3
     - A five-transistor amplifier with an NMOS pair stalls at 0.10 to 0.12 V at ss where VBP must reach 0.052 V. A single-stage symmetrical amplifier reaches about 0.06 V, but with 12 dB of loop gain at ss and 125 C it leaves 8.8 % of swing error against the 10 % row.
     - high
     - vireo_mcml_rbias takes its gain from a stage ahead of the output stage, with 3 points of margin on rbias_swing at every point. The 40 uA rows stay listed until the loads come in segments.
     - Rows rbias_swing, rbias_pm and rbias_start at 20 uA, and the project rows rbias_swing_iref, rbias_pm_iref and rbias_start_iref at 10 and 40 uA. In run H of doc/replica_bias.rst the loop gain at ss and 125 C is 28.3 dB and the swing error 0.32 %, and the largest error at 20 uA is 1.43 %, 8.6 points inside the row. At 10 uA the error is at most 0.81 %. At 40 uA at ss and at tt from 27 C VBP reaches 0 V and the amplifier rails, listed in signoff/pending.
   * - T1
     - 13 of 35 planted bugs passed every test, among them swapped measure lines of the bench's second and third buffers, crossing levels taken from the wrong net in the chain deck, a rail moving the wrong way, a loosened report reader, unswapped complement edges in the static states, and removed placement, routing and stream checks.
     - medium
     - A test that fails on each kind, in the file that tests that code.
     - A new test for each kind in tests/test_mcml_buf_bench.py, tests/test_bias_standin.py (removed with the stand-in), tests/test_chain.py, tests/test_characterise.py and tests/test_block.py. Each of the twelve kinds, applied to a copy of the tree that holds these tests, failed at least one of them. One form of the chain deck's crossing level passes the built tests, because at tt every net settles within about 0.5 mV of the input's levels, and only the deck's text catches it.
   * - F1
     - A latch's operating point in hold is not its stored state. A latch of the buffer's sizes in hold with D = 1 gives Q = D at tt and the opposite at ff, so a clock-to-Q arc taken from the operating point would exist at one corner only.
     - high
     - Sequential cells write their old state inside each point's transient and read the start level just before the measured edge.
     - Stage 3, the characteriser for every shape of cell, and stage 4, the latch's arcs.
   * - F2
     - With CLK low an STCML gate sits in its wake-up state, so a point started from that operating point is a wake-up evaluation of about 0.10 V.
     - high
     - Each clocked point runs one evaluation and one DP-firing precharge before its measured edge.
     - Stage 3: the STCML cell's characterisation and row stcml_wake.
   * - F3
     - At ss and 125 C the device that pulls VBP to 52 mV has an intrinsic gain of at most 2.5, and a cascode halves each device's VDS, so a cascoded output adds no gain.
     - medium
     - The cascode is dropped. The gain comes from a first stage, budgeted with the output stage counted at no more than 2.5.
     - rbias_swing at ss and 125 C. In run L of doc/replica_bias.rst the output stage gives 0.71 there and the first stage 17.2.
