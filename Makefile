RTL := rtl/trim_sar_cosim.v rtl/trim_sar.sv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup layout channel logic flow whole-runs model-run level-record shared-records plots datasheet linearity calibration calibration-level shared-rules shared-offset test check clean

all: build/trim_sar.so

# vlnggen names the library after the first .v source and works in the current folder
build/trim_sar.so: $(RTL)
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module trim_sar_cosim $(addprefix ../../,$(RTL))
	test -f build/cosim/trim_sar_cosim.so
	cp build/cosim/trim_sar_cosim.so $@

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

BLOCKS := core cmp_preamp cmp_latch bias demux
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(filter-out layout/draw.tcl,$(wildcard layout/*.tcl)))

# The GDS files that a configuration simulates, as named by its layout keys
layouts_of = $(shell sed -n 's/^layout *= *"\(build\/layout\/[a-z_0-9]*\.gds\)".*/\1/p' $(1))

layout: $(LAYOUTS)

# Each script draws one block and prints its size as "BLOCK: W x H um"
build/layout/%.gds: layout/%.tcl layout/draw.tcl
	mkdir -p build/layout
	GDS_OUT=$@ magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 \
		|| { tail -20 build/layout/$*.log; exit 1; }
	grep "^$*:" build/layout/$*.log
	test -f $@

# Python packages pinned for the measurement code and its tests
setup:
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt

channel: all $(call layouts_of,signoff/column.toml)
	signoff sim signoff/column.toml channel --corner tt

# Icarus bench and reset test of trim_sar, and its place and route, each held to its rows
logic:
	signoff sim signoff/column.toml logic --corner tt --out build/sim_logic
	signoff sim signoff/column.toml reset --corner tt --out build/sim_reset

flow:
	signoff sim signoff/column.toml flow --corner tt --out build/sim_flow

# DATASHEET
# Plots and figure tables from the whole runs of the last `make check`, and the 256-code record from the
# model parameters of the same run
RUNS := build/signoff
WHOLE_RUNS := $(patsubst signoff/%.toml,$(RUNS)/%/report.json,$(CONFIGS))

# Targets that read the whole runs stop at once when there are none
whole-runs:
	@for report in $(WHOLE_RUNS); do \
		test -f $$report || { echo "no whole run $$report: run 'make setup check' first"; exit 1; }; \
	done

plots: whole-runs $(addprefix build/layout/,$(addsuffix .gds,$(BLOCKS)))
	$(MAKE) linearity calibration MODEL_RUN=$(RUNS)/column
	python3 doc/plots.py --channel $(RUNS)/column --corners $(RUNS)/column --model $(RUNS)/column \
		--shared $(RUNS)/shared --linearity build/records --out doc
	python3 doc/plot_layout.py doc/layout.png $(addprefix build/layout/,$(addsuffix .gds,$(BLOCKS)))

level-record:
	@test -f build/records/calibration_level/report.json \
		|| { echo "no record in build/records/calibration_level: run 'make calibration-level' first"; exit 1; }

shared-records:
	@test -f build/records/shared_offset/spec/values.csv \
		|| { echo "no record in build/records/shared_offset: run 'make shared-offset' first"; exit 1; }
	@test -f build/records/shared_rules/spec/shared_rules/tt/run.log \
		|| { echo "no record in build/records/shared_rules: run 'make shared-rules' first"; exit 1; }

datasheet: whole-runs level-record shared-records plots
	python3 doc/datasheet.py $(RUNS)

# RECORDS FROM THE MODEL
# Both records take the model bench's parameters, and the mismatch of the offset and threshold rows,
# from the whole column run of the last `make check`. A failed corner is recorded as such.
MODEL_RUN ?= build/signoff/column

model-run:
	@test -f $(MODEL_RUN)/report.json \
		|| { echo "no whole column run in $(MODEL_RUN): run 'make setup check' first"; exit 1; }

linearity: model-run
	python3 model/records.py linearity $(MODEL_RUN)

calibration: model-run
	python3 model/records.py calibration $(MODEL_RUN)

# The channel calibrated at 0.5 V and at 2.5 V, then the channel bench's steps, at every corner. A verdict
# of FAIL is recorded like a pass; only a run that could not be judged stops make.
calibration-level: all $(call layouts_of,benches/calibration_level.toml)
	status=0; signoff run benches/calibration_level.toml --out build/records/calibration_level || status=$$?; \
	if [ $$status -gt 1 ]; then exit $$status; fi

# The shared channel with two select lines high in one slot and none in another, at tt. No row judges
# its figures, which describe the failure for the datasheet.
shared-rules: all $(call layouts_of,benches/shared_rules.toml)
	signoff sim benches/shared_rules.toml shared_rules --corner tt --out build/records/shared_rules

# The shared channel's offset bench with 24 mismatch samples at the typical corner, a draw apart from the
# 8 of CI. A missed row is recorded like a met one. A sample that gave no value leaves its row unmeasured,
# which stops make, as does a run that could not start.
shared-offset: all $(call layouts_of,signoff/shared.toml)
	status=0; signoff sim signoff/shared.toml shared_offset --corner tt --samples 24 --seed 1 -j $$(nproc) \
		--out build/records/shared_offset || status=$$?; \
	if [ $$status -gt 1 ]; then exit $$status; fi; \
	if [ ! -f build/records/shared_offset/spec/table.md ] \
		|| grep -q "| not measured" build/records/shared_offset/spec/table.md; then \
		echo "build/records/shared_offset: a row was not measured"; exit 1; \
	fi

# pytest exits 5 when it collects nothing, which is reported and not taken as a pass of any test
test:
	status=0; python3 -m pytest -q tests || status=$$?; \
	if [ $$status -eq 5 ]; then echo "pytest collected no test"; exit 1; fi; exit $$status

check: all layout test
	status=0; for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build/cosim build/trim_sar.so build/layout build/logic build/flow
