PYTHON = .venv/bin/python
BLOCK ?= fine_vga
DESIGN ?= designs/$(BLOCK).toml
TOOL = $(PYTHON) -m bohgainstepsizer.cli
BLOCKS = fine_vga coarse_gm
# the blocks that the sizer's study holds, whose design tables sign-off builds first
STUDIED = fine_vga coarse_gm
# the blocks whose prediction check sign-off runs as a fault, which needs their design tables too
PREDICTED = coarse_gm

.PHONY: all netlist layout check-layout signoff signoff-all check-extracted test clean op-points tables pelgrom design-tables predict check-worst-step mc500 prediction-mc check-prediction size check-optimum plots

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

# the checks build a block's design tables once for its design file; make design-tables builds them again,
# and marks them built only for the block's own design file
BUILT = build/tables/design/.$(BLOCK).built

design-tables: $(PYTHON)
	$(TOOL) design-tables $(DESIGN) --block $(BLOCK) -o build/tables/design $(if $(PARALLEL),--parallel $(PARALLEL))
	$(if $(filter designs/$(BLOCK).toml,$(DESIGN)),touch $(BUILT))

build/tables/design/.%.built: designs/%.toml $(PYTHON)
	$(MAKE) --no-print-directory design-tables BLOCK=$*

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

test: $(PYTHON)
	mkdir -p build
	$(PYTHON) -m pytest -q --basetemp=build/pytest

clean:
	rm -rf build

# corners of the hand sizing's operating points, process:temperature:supply
OP_CORNERS_fine_vga = tt:27:1.8 ss:-40:1.62 ss:125:1.62 ff:-40:1.62 ff:125:1.62
OP_CORNERS_coarse_gm = tt:27:1.8 ss:125:1.62 ss:-40:1.62 ff:125:1.98
OP_CORNERS = $(OP_CORNERS_$(BLOCK))

op-points:
	@test -n "$(OP_CORNERS)" || { echo "op-points: no corners for block $(BLOCK)" >&2; exit 1; }
	@test -f doc/hand_sizing/$(BLOCK)_op_points.sp || { echo "op-points: no doc/hand_sizing/$(BLOCK)_op_points.sp" >&2; exit 1; }
	@mkdir -p build/op_points/$(BLOCK)
	@for corner in $(OP_CORNERS); do \
	    set -- $$(echo $$corner | tr : ' '); \
	    folder=build/op_points/$(BLOCK)/$$1_$$2_$$3; mkdir -p $$folder; \
	    { echo "* op points at $$1, $$2 C, $$3 V"; \
	      echo ".lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $$1"; \
	      echo ".temp $$2"; echo ".param vdd=$$3"; \
	      sed 1d doc/hand_sizing/$(BLOCK)_op_points.sp; } > $$folder/run.sp; \
	    printf 'set ngbehavior=hsa\nset num_threads=1\n' > $$folder/.spiceinit; \
	    echo "ngspice -b run.sp" > $$folder/run.cmd; \
	    (cd $$folder && ngspice -b run.sp > run.log 2>&1) || { echo "op-points: ngspice failed, see $$folder/run.log" >&2; exit 1; }; \
	    echo "$$1 $$2 C $$3 V:" $$(grep -E '^[a-z_0-9]+ += ' $$folder/run.log | sed 's/ *= */=/'); \
	done
