PYTHON := .venv/bin/python
MCML_CELLS := vireo_mcml_buf_1 vireo_mcml_term_1 vireo_mcml_rbias
TIMED_CELLS := vireo_mcml_buf_1
LIBERTY_CELLS := $(TIMED_CELLS) vireo_mcml_term_1
FILL_CELLS := vireo_fill_1 vireo_fill_2
CELLS := $(MCML_CELLS) $(FILL_CELLS)
CORNERS := tt ss ff
CONFIG := signoff/vireo.toml

GDS := $(CELLS:%=build/gds/%.gds)
LEF := build/lef/vireo_dh.lef $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(MCML_CELLS:%=build/extracted/%.spice)
LIBERTY := $(CORNERS:%=build/lib/%/vireo_mcml.lib)
VERILOG := $(CELLS:%=build/verilog/%.v)
SOURCES := $(wildcard vireo/*.py vireo/*/*.py)
BLOCK := build/block/vireo_demo

.PHONY: all env gds lef extracted lib verilog block views test signoff clean

all: gds lef extracted lib verilog block

# python environment
env: .venv/requirements.stamp
.venv/requirements.stamp: requirements.txt
	python3 -m venv .venv
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	cp requirements.txt $@

# layout
gds: $(GDS)
build/gds/%.gds: cells/%.spice $(SOURCES) | env
	$(PYTHON) -m vireo.layout $* --out $@

# abstracts
lef: $(LEF)
build/lef/vireo_dh.lef: $(SOURCES) | env
	$(PYTHON) -m vireo.lef --site --out $@
build/lef/%.lef: build/gds/%.gds cells/%.spice $(SOURCES) | env
	$(PYTHON) -m vireo.lef $* --gds $< --out $@

# extraction by signoff
extracted: $(EXTRACTED)
build/extracted/%.spice: build/gds/%.gds cells/%.spice
	signoff extract $(CONFIG) $*
	test -s $@ || { echo "$*: signoff extract wrote no netlist" >&2; exit 1; }

# Rules that write several files are pattern rules, because every GNU make runs a pattern rule
# once for all its targets, while grouped targets (&:) need make 4.3.

# characterisation, every corner from one queue of runs
lib: $(LIBERTY)
$(addprefix build/%/,$(CORNERS:=/vireo_mcml.lib)): $(EXTRACTED) $(MCML_CELLS:%=build/lef/%.lef) signoff/vireo.limits.toml $(SOURCES) | env
	$(PYTHON) -m vireo.characterise --corner $(CORNERS) --out 'build/$*/{corner}/vireo_mcml.lib' $(LIBERTY_CELLS)

# one run writes every model
verilog: $(VERILOG)
$(addprefix build/%/,$(CELLS:=.v)): build/lib/tt/vireo_mcml.lib $(SOURCES) | env
	$(PYTHON) -m vireo.verilog --lib $< --out build/$* --fill $(FILL_CELLS) --no-logic $(filter-out $(TIMED_CELLS),$(MCML_CELLS))

# demonstrator block
block: $(BLOCK).odb $(BLOCK).def $(BLOCK).gds

$(BLOCK).v: block/vireo_demo.py $(SOURCES) $(CELLS:%=cells/%.spice) $(LEF) | env
	$(PYTHON) -m block.vireo_demo --lef-dir build/lef --out $@

build/block/%.odb build/block/%.def: build/block/%.v $(LEF) block/flow.tcl
	scripts/timed place-and-route openroad -no_splash -exit block/flow.tcl

$(BLOCK).gds: $(BLOCK).def $(GDS) $(LEF) block/stream.py | env
	$(PYTHON) block/stream.py $< --out $@

# committed views from a fresh build
views: all
	cp build/lef/*.lef lef/
	for corner in $(CORNERS); do cp build/lib/$$corner/*.lib lib/$$corner/; done
	cp build/verilog/*.v verilog/

# tests and sign-off
test: env
	scripts/timed pytest $(PYTHON) -m pytest -q -m "not built" tests
	rm -rf build/gds build/lef build/extracted build/lib build/verilog build/block build/chain
	scripts/timed gds-lef-extraction $(MAKE) gds lef extracted
	scripts/timed characterisation $(MAKE) lib verilog
	$(MAKE) block
	scripts/timed pytest-built $(PYTHON) -m pytest -q -m built tests
	scripts/timed signoff-run signoff run $(CONFIG)

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
