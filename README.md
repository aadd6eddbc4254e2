# vireo-tail

Vireo-tail is a current-mode cell library for IHP SG13G2 at 1.2 V on the thin-oxide devices sg13_lv_nmos and sg13_lv_pmos. It holds MCML cells on a replica bias, self-timed DyCML and STCML gates, a DCVS baseline, a termination load, fill cells and a 4-bit carry look-ahead demonstrator, all on one double-height row frame. Every layout is generated from Python, characterised with ngspice on the netlist that `signoff extract` writes, and judged by `signoff`.

## Commands

| Command | What it does |
|---|---|
| `make` | Builds every cell's GDS, LEF, extracted netlist, Liberty at tt, ss and ff, and Verilog, and places and routes the block vireo_demo, into build/ |
| `make test` | Runs pytest, rebuilds every view from source and runs `signoff run signoff/vireo.toml` whole |

Both set up the Python environment in .venv from requirements.txt on first use. `make views` copies a fresh build into the committed views (lef/, lib/, verilog/). CI runs `.ci/run`, which installs what it needs, calls `make test`, prints signoff/pending and the time each step took.

## Tools the project needs

| Tool | Used for |
|---|---|
| `signoff` | DRC, abutment, LVS, extraction, LEF, originality, logic, Liberty, arcs, specification rows, rebuilt views and faults |
| ngspice 45 with the kit's OSDI models | characterisation and benches |
| OpenROAD | place and route of vireo_demo (`make block`) |
| KLayout, Magic and Netgen | run by signoff, and KLayout's Python module for the layout generators and the block's GDS |
| IHP SG13G2 in $PDK_ROOT/ihp-sg13g2 | device models, the DRC deck and the technology LEF |
| Python 3.11 | generators, characteriser and tests (packages pinned in requirements.txt) |

Only SIGNOFF PASS on the last line of `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its reason, and no release is cut while that list holds a row.

## Layout of the tree

| Folder | Contents |
|---|---|
| cells/ | schematics, written as the circuits' source |
| vireo/ | layout generators, the row frame, LEF writer, characteriser, Liberty and Verilog writers |
| block/ | the netlist generator of vireo_demo, its OpenROAD flow and the KLayout script that streams its GDS |
| benches/ | ngspice benches of the specification rows |
| lef/, lib/, verilog/ | committed views, compared with fresh builds by signoff |
| signoff/ | the locked limits, the configuration and the pending list |
| doc/ | design review table and CI budget |
| tests/ | pytest, with our own inputs in tests/cases/ |
