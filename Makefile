PYTHON = .venv/bin/python
BLOCK ?= fine_vga
DESIGN ?= designs/$(BLOCK).toml
TOOL = $(PYTHON) -m bohgainstepsizer.cli
BLOCKS = fine_vga coarse_gm tia
# the blocks that the sizer's study holds, whose design tables sign-off builds first
STUDIED = fine_vga coarse_gm
# the blocks whose prediction check sign-off runs as a fault, which needs their design tables too
PREDICTED = coarse_gm
# the design tables of the block's own design, its prediction copies and its neighbours, which the checks need
BUILT = build/tables/design/.$(BLOCK).built

.PHONY: all netlist layout check-layout signoff signoff-all check-extracted test clean op-points tables pelgrom design-tables neighbour-tables predict check-worst-step mc500 prediction-mc check-prediction size check-optimum plots

all: signoff-all

$(PYTHON): pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install -q --upgrade pip
	.venv/bin/pip install -q -e .
	touch $@

netlist: $(PYTHON)
	$(TOOL) netlist $(DESIGN) -o build/netlist/$(BLOCK).spice

layout: $(PYTHON)
	$(TOOL) layout $(DESIGN) -o build/gds

check-layout: layout
	$(TOOL) check-layout $(DESIGN) build/gds/$(BLOCK)*.gds

signoff: netlist layout tables pelgrom $(if $(filter $(BLOCK),$(STUDIED) $(PREDICTED)),$(BUILT))
	signoff run signoff/$(BLOCK).toml

signoff-all: tables pelgrom
	@status=0; for block in $(BLOCKS); do $(MAKE) --no-print-directory signoff BLOCK=$$block || status=1; done; exit $$status

check-extracted: $(PYTHON)
	$(TOOL) check-extracted $(DESIGN)

tables: $(PYTHON)
	$(TOOL) tables -o build/tables $(if $(PARALLEL),--parallel $(PARALLEL))

pelgrom: $(PYTHON)
	$(TOOL) pelgrom -o build/pelgrom.json $(if $(PARALLEL),--parallel $(PARALLEL))

# neighbour-tables builds them once for each design file; design-tables builds the whole search space for make size,
# which holds them too, and marks them built only for the block's own design file
design-tables: $(PYTHON)
	$(TOOL) design-tables $(DESIGN) --block $(BLOCK) -o build/tables/design $(if $(PARALLEL),--parallel $(PARALLEL))
	$(if $(filter designs/$(BLOCK).toml,$(DESIGN)),touch $(BUILT))

neighbour-tables: $(BUILT)

build/tables/design/.%.built: designs/%.toml $(PYTHON)
	$(TOOL) design-tables designs/$*.toml --block $* --neighbours -o build/tables/design $(if $(PARALLEL),--parallel $(PARALLEL))
	touch $@

predict: $(BUILT)
	$(TOOL) predict $(DESIGN)

check-worst-step: $(BUILT)
	$(TOOL) check-worst-step $(DESIGN) $(if $(PARALLEL),--parallel $(PARALLEL))

CORNER ?= tt_low_hot

mc500: $(PYTHON)
	$(TOOL) mc500 $(CORNER) --block $(BLOCK) $(if $(PARALLEL),--parallel $(PARALLEL)) $(if $(SEED),--seed $(SEED))

prediction-mc: $(PYTHON)
	$(TOOL) prediction-mc $(DESIGN) --block $(BLOCK) $(if $(PARALLEL),--parallel $(PARALLEL))

check-prediction: $(PYTHON)
	$(TOOL) check-prediction $(DESIGN) --block $(BLOCK)

SIZED ?= $(DESIGN)

size: design-tables pelgrom
	$(TOOL) size --block $(BLOCK) -o $(SIZED) --work build/size/$(BLOCK) $(if $(PARALLEL),--parallel $(PARALLEL))

check-optimum: $(BUILT)
	$(TOOL) check-optimum $(DESIGN) $(if $(PARALLEL),--parallel $(PARALLEL))

plots: $(PYTHON)
	$(TOOL) plots --block $(BLOCK) $(if $(STAMP),--stamp "$(STAMP)")

# the tests run side by side, one worker a core, each test in a folder of its own
TEST_JOBS ?= $(shell nproc)

test: $(PYTHON)
	mkdir -p build
	$(PYTHON) -m pytest -q -n $(TEST_JOBS) --dist worksteal --basetemp=build/pytest

clean:
	rm -rf build

op-points: $(PYTHON)
	$(TOOL) op-points --block $(BLOCK)
