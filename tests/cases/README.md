# Test cases

This folder holds the inputs of our tests. Most are small netlists, abstracts and Liberty files written for one test. Some are the output of ngspice or OpenSTA, recorded from a run of our own decks and scripts, and some of those were edited afterwards so that a test meets a fault. The table below names, for each recorded output, the run that made it and the commit that wrote the file as it stands.

## Recorded outputs

The ngspice runs go through `vireo.characterise.run_deck`, which runs `ngspice -b deck.sp` with one thread on the kit's `.spiceinit`. Every one of them simulates the extracted `vireo_mcml_buf_1` at tt on the stand-in bias. The characteriser's decks also carry the tt bias nodeset, and the chain deck does not.

| File | Run or source | Commit | Edited after the run |
|---|---|---|---|
| ngspice_rise_point.txt | `timing_deck` for A rise, on the buffer with one table point of 10 ps and 4 fF | ec9d632 | no |
| ngspice_failed_meas.txt | the same deck with `Window(stop=0.2e-9)`, in which slew_x_n fails | ec9d632 | no |
| ngspice_garbled.txt | ngspice_rise_point.txt with a letter O in delay_x | ec9d632 | yes |
| ngspice_nan.txt | ngspice_rise_point.txt with slew_x_n set to nan | ec9d632 | yes |
| ngspice_truncated.txt | ngspice_rise_point.txt cut off after slew_x | ec9d632 | yes |
| ngspice_empty.txt | an empty file, not a run | 3564fea | written for the test |
| chain_ngspice_rise.txt | `vireo.chain.deck` of three buffers, A rise | ec9d632 | no |
| chain_ngspice_failed_meas.txt | chain_ngspice_rise.txt with the cross_x lines replaced by ngspice's failure message | ec9d632 | yes |
| chain_ngspice_stuck.txt | chain_ngspice_rise.txt with final_n1 set to the low level | ec9d632 | yes |
| chain_sta_reduced_rise.json | A_rise.json of `vireo.chain.run_sta` on vireo_mcml_tt_reduced_input_slew.lib | 3d1835d | no |
| chain_sta_no_path.json | A_N_fall.json of the same run | 3d1835d | no |
| chain_sta_garbled.json | chain_sta_reduced_rise.json cut off in its 34th line | 3d1835d | yes |
| vireo_mcml_tt_reduced_input_slew.lib | lib/tt/vireo_mcml.lib of commit 5312d80, written by `vireo.characterise` | 3d1835d | a first comment line added |
| liberty_truncated.lib | a tt Liberty of `vireo.characterise`, cut off inside pin A_N; its figures match no committed lib/tt/vireo_mcml.lib | 3564fea | yes, cut and its first comment line replaced |
| accuracy_tables.lib | written for the test, not a run; it has round figures and no writer's heading | ec9d632 | written for the test |
| chain_ngspice_swing_0v29.txt | chain_ngspice_rise.txt with start_n1 set so that n1 rises 0.290 V | added with this table | yes |
| chain_ngspice_swing_0v29_complement.txt | chain_ngspice_rise.txt with start_n2_n set so that n2_n falls 0.290 V | added with this table | yes |
| chain_ngspice_swing_0v31.txt | chain_ngspice_rise.txt with start_n1 and start_n2_n set so that each moves 0.310 V | added with this table | yes |
| chain_ngspice_wrong_way.txt | chain_ngspice_rise.txt with the two levels of n1 swapped, so that n1 falls as A rises | added with this table | yes |
| chain_ngspice_wrong_way_complement.txt | chain_ngspice_rise.txt with the two levels of n1_n swapped | added with this table | yes |
| chain_sta_stage_missing.json | chain_sta_reduced_rise.json with stage b2 taken out | added with this table | yes |
| chain_sta_stage_twice.json | chain_sta_reduced_rise.json with stage b2 listed twice | added with this table | yes |
| chain_sta_startpoint_only.json | chain_sta_reduced_rise.json with only its startpoint label changed to A_N | added with this table | yes |
| chain_sta_wrong_end.json | chain_sta_reduced_rise.json with the path ending at X_N | added with this table | yes |
| chain_sta_wrong_start.json | chain_sta_reduced_rise.json with the path starting at A_N | added with this table | yes |
| lane_ngspice_rise.txt | `vireo.lane.deck` of vireo_demo's lane for A rise at tt, on the extracted cells of the build of 45ad901 | added with vireo/lane.py | no |
| lane_ngspice_failed_meas.txt | lane_ngspice_rise.txt with the cross_x lines replaced by ngspice's failure message | added with vireo/lane.py | yes |
| lane_sta_black_box.txt | OpenSTA's output in `vireo.lane.run_sta` at tt on the Liberty of 45ad901, which has no vireo_mcml_term_1 | added with vireo/lane.py | no |
| lane_sta_not_found.txt | lane_sta_black_box.txt cut after the warning's first sentence | added with vireo/lane.py | yes |
| lane_sta_x_rise.json | X_rise.json of the same run | added with vireo/lane.py | no |
| lane_sta_no_pins.json | lane_sta_x_rise.json with its lane_buf_4/A point taken out | added with vireo/lane.py | yes |
| lane_sta_garbled.json | the first 40 lines of lane_sta_x_rise.json | added with vireo/lane.py | yes |
| lane_sta_no_path.json | written for the test in the form of OpenSTA's report without a path | added with vireo/lane.py | written for the test |

The commit is the last one that changed the file, from `git log --follow` and, for the empty file, `git log`. The ngspice files that were not edited were run again at commit 1fb2f69 on the extracted netlist of that commit's build. They gave the same figures, and only ngspice's "Reference value" progress lines differed. `run_sta` on the reduced library at 1fb2f69 wrote chain_sta_reduced_rise.json byte for byte, and chain_sta_no_path.json as its report for A_N fall and for A_N rise. A file edited from another one in this folder differs from it only in the lines named.
