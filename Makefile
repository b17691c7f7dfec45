# Mbarel

BENCHES := regulate load_step loop_ac startup bias_start iq psr disabled
BLOCKS := ea_fc_block nlc_block bias_bm_block
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
JOBS ?= 4

.PHONY: sim blocks test check-measure check-cells signoff pending crossings layout layout-image model burst overload plots clean

# every bench at the typical corner, one table
sim: layout model
	@mkdir -p build/sim
	@rm -f $(BENCHES:%=build/sim/%.log)
	@echo "running $(words $(BENCHES)) benches at tt, $(JOBS) at a time"
	@printf '%s\n' $(BENCHES) | xargs -P $(JOBS) -I{} sh -c \
	  'signoff sim signoff/mbarel.toml {} --corner tt --samples 0 > build/sim/{}.log 2>&1; echo "  {} done, signoff sim exit $$?"'
	@$(PYTHON) tools/sim_table.py build/sim $(BENCHES)

# block benches at one corner
CORNER ?= tt
blocks:
	@mkdir -p build/sim
	@for bench in $(BLOCKS); do \
	  signoff sim signoff/mbarel.toml $$bench --corner $(CORNER) --samples 0 | tee build/sim/$$bench.log; done

test: check-measure check-cells signoff pending

check-measure:
	$(PYTHON) -m pytest -q tests

# every MOSFET of the cells carries its junction areas (filled by tools/junctions.py)
check-cells:
	$(PYTHON) tools/junctions.py --check cells/*.spice

signoff: layout model
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; done

# block and regulator benches at the crossings of the ranges, outside CI
crossings: layout
	$(PYTHON) tools/crossings.py $(if $(CROSSINGS),--corners $(CROSSINGS)) $(if $(CROSSING_BENCHES),--benches $(CROSSING_BENCHES)) $(if $(REPORT),--report)

# drawn blocks
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

layout: build/gds/ea_fc.gds build/gds/nlc.gds

# Give each layout run a temporary folder of its own, because the kit's PCell
# library writes fixed file names there and two runs at once collide.
build/gds/ea_fc.gds: layout/ea_fc.py layout/drawing.py
	@mkdir -p build/tmp/ea_fc
	TMPDIR=$(CURDIR)/build/tmp/ea_fc klayout -zz -r layout/ea_fc.py

build/gds/nlc.gds: layout/nlc.py layout/drawing.py
	@mkdir -p build/tmp/nlc
	TMPDIR=$(CURDIR)/build/tmp/nlc klayout -zz -r layout/nlc.py

layout-image: build/gds/ea_fc.gds build/gds/nlc.gds
	$(PYTHON_EXE) layout/image.py build/gds/ea_fc.gds ea_fc doc/ea_fc_layout.png
	$(PYTHON_EXE) layout/image.py build/gds/nlc.gds nlc doc/nlc_layout.png

# loop model
model: build/model/mbarel.osdi

build/model/mbarel.osdi: model/mbarel.va
	@mkdir -p build/model
	openvaf $< -o $@

# Long burst record on the model, fitted at tt, outside CI. The fit is kept
# even where a model row misses, so signoff's exit code is not used here.
# overload of 100 us at 5 mA and its release, at OVERLOAD_CORNERS
OVERLOAD_CORNERS ?= tt slow
overload: layout model
	@for corner in $(OVERLOAD_CORNERS); do \
	  signoff sim runs/overload.toml overload --corner $$corner --samples 0 --out build/signoff/overload.$$corner || exit 1; \
	done

burst: model
	-signoff sim signoff/mbarel.toml model --corner tt --samples 0
	$(PYTHON) model/burst.py build/signoff/mbarel.sim.model/spec/model/tt/params.spice

# Datasheet curves and results table, from the records of a signoff run. The
# captions name PLOT_COMMIT as the commit of the run, so give it when the
# records come from another checkout than this one.
PLOT_RUNS ?= build/signoff/mbarel
PLOT_COMMIT ?= $(shell git rev-parse --short=7 HEAD)
plots:
	$(PYTHON) tools/plots.py --commit $(PLOT_COMMIT) $(PLOT_RUNS)
	@mkdir -p build
	$(PYTHON) tools/results_table.py --rst --config signoff/mbarel.toml build/signoff/mbarel/report.json > build/datasheet_table.rst
	mv build/datasheet_table.rst doc/datasheet_table.rst

pending:
	@echo "open items (signoff/pending):"
	@sed -e '/^#/d' -e '/^$$/d' -e 's/^/  /' signoff/pending

clean:
	rm -rf build
