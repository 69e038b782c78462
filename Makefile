PYTHON = .venv/bin/python
DESIGN ?= designs/fine_vga.toml
TOOL = $(PYTHON) -m bohgainstepsizer.cli

.PHONY: all netlist layout check-layout signoff check-extracted test clean op-points tables pelgrom design-tables predict check-worst-step mc500 prediction-mc check-prediction size check-optimum plots

all: signoff

$(PYTHON): pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install -q --upgrade pip
	.venv/bin/pip install -q -e .
	touch $@

netlist: $(PYTHON)
	$(TOOL) netlist $(DESIGN) -o build/netlist/fine_vga.spice

layout: $(PYTHON)
	$(TOOL) layout $(DESIGN) -o build/gds

check-layout: layout
	$(TOOL) check-layout $(DESIGN) build/gds/*.gds

signoff: netlist layout tables pelgrom design-tables
	signoff run signoff/fine_vga.toml

EXTRACTED = build/signoff/fine_vga/netlists
LAID_OUT = fine_vga fine_vga_mirror fine_vga_branches fine_vga_bias

check-extracted: $(PYTHON)
	@for cell in $(LAID_OUT); do $(TOOL) check-extracted $(DESIGN) $$cell $(EXTRACTED)/$$cell.spice || exit 1; done

tables: $(PYTHON)
	$(TOOL) tables -o build/tables $(if $(PARALLEL),--parallel $(PARALLEL))

pelgrom: $(PYTHON)
	$(TOOL) pelgrom -o build/pelgrom.json $(if $(PARALLEL),--parallel $(PARALLEL))

design-tables: $(PYTHON)
	$(TOOL) design-tables $(DESIGN) -o build/tables/design $(if $(PARALLEL),--parallel $(PARALLEL))

predict: design-tables
	$(TOOL) predict $(DESIGN)

check-worst-step: design-tables
	$(TOOL) check-worst-step $(DESIGN) $(if $(PARALLEL),--parallel $(PARALLEL))

CORNER ?= tt_low_hot

mc500: $(PYTHON)
	$(TOOL) mc500 $(CORNER) $(if $(PARALLEL),--parallel $(PARALLEL)) $(if $(SEED),--seed $(SEED))

prediction-mc: $(PYTHON)
	$(TOOL) prediction-mc $(DESIGN) $(if $(PARALLEL),--parallel $(PARALLEL))

check-prediction: $(PYTHON)
	$(TOOL) check-prediction $(DESIGN)

SIZED ?= designs/fine_vga.toml

size: design-tables pelgrom
	$(TOOL) size -o $(SIZED) $(if $(PARALLEL),--parallel $(PARALLEL))

check-optimum: design-tables
	$(TOOL) check-optimum $(DESIGN) $(if $(PARALLEL),--parallel $(PARALLEL))

plots: $(PYTHON)
	$(TOOL) plots $(if $(STAMP),--stamp "$(STAMP)")

test: $(PYTHON)
	mkdir -p build
	$(PYTHON) -m pytest -q --basetemp=build/pytest

clean:
	rm -rf build

OP_CORNERS = tt:27:1.8 ss:-40:1.62 ss:125:1.62 ff:-40:1.62 ff:125:1.62

op-points:
	@mkdir -p build/op_points
	@for corner in $(OP_CORNERS); do \
	    set -- $$(echo $$corner | tr : ' '); \
	    folder=build/op_points/$$1_$$2; mkdir -p $$folder; \
	    { echo "* op points at $$1, $$2 C, $$3 V"; \
	      echo ".lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $$1"; \
	      echo ".temp $$2"; echo ".param vdd=$$3"; \
	      sed 1d doc/hand_sizing/op_points.sp; } > $$folder/run.sp; \
	    printf 'set ngbehavior=hsa\nset num_threads=1\n' > $$folder/.spiceinit; \
	    echo "ngspice -b run.sp" > $$folder/run.cmd; \
	    (cd $$folder && ngspice -b run.sp > run.log 2>&1) || { echo "op-points: ngspice failed, see $$folder/run.log" >&2; exit 1; }; \
	    echo "$$1 $$2 C $$3 V:" $$(grep -E '^[a-z_]+ += ' $$folder/run.log | sed 's/ *= */=/'); \
	done
