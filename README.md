# vireo-tail

Vireo-tail is a current-mode cell library for IHP SG13G2 at 1.2 V on the thin-oxide devices sg13_lv_nmos and sg13_lv_pmos. It is built to compare static MCML, self-timed DyCML and STCML and a DCVS baseline, in cells on one double-height row frame and in a placed and routed block. Every layout is generated from Python, characterised with ngspice on the netlist that `signoff extract` writes, and judged by `signoff`.

## What it holds today

| Item | What it is |
|---|---|
| vireo_mcml_buf_1 | MCML buffer, X = A, with its tail and loads on the bias pins VBN and VBP |
| vireo_mcml_term_1 | MCML termination, one buffer input on A and A_N with no outputs |
| vireo_mcml_rbias | replica bias, which makes VBN and VBP on the cells' stripes from a reference current IREF |
| vireo_fill_1, vireo_fill_2 | fill cells that carry the rails, the NWell band and the ties |
| Liberty vireo_mcml | at the corners tt, ss and ff, vireo_mcml_buf_1 with its arcs, vireo_mcml_term_1 with its inputs and no arcs, and vireo_mcml_rbias with its pins and no arcs |
| vireo_demo | a lane of four vireo_mcml_buf_1 ended by vireo_mcml_term_1, with vireo_mcml_rbias and fill, placed and routed by OpenROAD |

Each cell has its GDS, LEF and Verilog, and the MCML cells their extracted netlists. IREF is 20 uA nominal, within 10 to 20 uA, and comes from outside the block, on the block pin IREF in vireo_demo. The characterisation and every bench run the MCML cells on the extracted vireo_mcml_rbias, on a supply of its own.

## What is planned

| Stage | Cells and work |
|---|---|
| 3 | DyCML and STCML NAND2 (vireo_dycml_nand2_1, vireo_stcml_nand2_1) and the C1 study |
| 4 | MCML latch vireo_mcml_dlat_1 |
| 5 | vireo_mcml_xor2_1, vireo_mcml_mux2_1, the DCVS NAND2 vireo_dcvs_nand2_1 and the adder cells vireo_stcml_xor2_1 and vireo_stcml_a21o_1 |
| 6 | the 4-bit carry look-ahead adder in vireo_demo |
| 7 | the comparison of the styles against sg13g2_nand2_1 |

The rows under plan: in signoff/pending track each of these until it is built.

## Commands

| Command | What it does |
|---|---|
| `make` | Builds every cell's GDS, LEF, extracted netlist, Liberty at tt, ss and ff, and Verilog, and places and routes the block vireo_demo, into build/ |
| `make test` | Runs pytest, rebuilds every view from source, runs the tests that need the built views (the chain, lane, interpolation, settled reference and input charge tests) and runs `signoff run signoff/vireo.toml` whole |

Both set up the Python environment in .venv from requirements.txt on first use. `make views` copies a fresh build into the committed views (lef/, lib/, verilog/). CI runs `.ci/run`, which installs what it needs, calls `make test`, prints signoff/pending and the time each step took.

## Tools the project needs

| Tool | Used for |
|---|---|
| GNU make | the build and `make test` |
| Python 3.11 or later, with venv (python3-venv on Debian) | generators, characteriser and tests (packages pinned in requirements.txt) |
| `signoff` | DRC, abutment, LVS, extraction, LEF, originality, logic, Liberty, arcs, specification rows, rebuilt views and faults |
| git | signoff, which reads the list of tracked files |
| ngspice 45 with the kit's OSDI models | characterisation, benches and the tests that simulate |
| OpenVAF (`openvaf`) | the square-law probe device that the mcml_buf bench's tests compile for their ideal cells |
| OpenSTA (`sta`) | the path tests that time a chain of buffers and vireo_demo's lane against ngspice |
| Icarus Verilog (`iverilog`, `vvp`) | tests of the Verilog views |
| OpenROAD | place and route of vireo_demo (`make block`) and the block's tests |
| KLayout, Magic and Netgen | run by signoff, and KLayout's Python module for the layout generators and the block's GDS |
| IHP SG13G2 in $PDK_ROOT/ihp-sg13g2 | device models, the DRC deck and the technology LEF |

`.ci/run` installs the Debian packages among these when they are missing and stops, naming the tool, when another is not on PATH.

Only SIGNOFF PASS on the last line of `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its reason, and no release is cut while that list holds a row.

## Layout of the tree

| Folder | Contents |
|---|---|
| cells/ | schematics, written as the circuits' source |
| vireo/ | layout generators, the row frame, LEF writer, characteriser and its comparison with a settled reference, Liberty and Verilog writers |
| block/ | the netlist generator of vireo_demo, its OpenROAD flow and the KLayout script that streams its GDS |
| benches/ | ngspice benches of the specification rows |
| lef/, lib/, verilog/ | committed views, compared with fresh builds by signoff |
| signoff/ | the locked limits, the configuration and the pending list |
| doc/ | Liberty conventions, the replica bias and the buffer's sizes, the block flow, design review table and CI budget |
| tests/ | pytest, with our own inputs in tests/cases/ |
