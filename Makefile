# KRIVT read-data receiver

PYTHON := .venv/bin/python
CORNER ?= typical
LEAVES := rx_term vref_gen bias dqs_amp dqs_delay phase_gen vtc ramp trim_delay \
          time_comparator dfe_mux deserializer

.PHONY: setup test unit signoff lane channel channel-levels benches word-order crossed layout layout-png flow ami rows

setup: .venv/installed

.venv/installed: requirements.txt
	python3 -m venv .venv
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

test: unit signoff

unit: setup
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, the locked limits aside
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# The configurations run side by side, each into its own log, printed in turn.
signoff: setup layout ami
	@mkdir -p build
	@jobs=""; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config > build/signoff_$$name.log 2>&1 & jobs="$$jobs $$!:$$name"; \
	done; \
	status=0; for job in $$jobs; do \
	  wait $${job%%:*} || status=1; \
	  echo "=== signoff run signoff/$${job#*:}.toml"; cat build/signoff_$${job#*:}.log; \
	done; exit $$status

# drawn slicer core: GDS from the Magic script, and its plot in doc/
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout:
	mkdir -p build/layout
	rm -f build/layout/slicer_core.gds
	cd build/layout && PDK=ihp-sg13g2 magic -dnull -noconsole -rcfile $(MAGICRC) \
		../../layout/slicer_core.tcl < /dev/null > magic.log 2>&1 || (cat magic.log; exit 1)
	test -s build/layout/slicer_core.gds

layout-png: layout
	$${PYTHON_EXE:-python3} layout/render.py build/layout/slicer_core.gds doc/slicer_core_layout.png

# PRBS7 lane at one corner, with the pad eye
lane: setup
	mkdir -p build/lane
	$(PYTHON) -m krivt.lane --corner $(CORNER) --run-dir build/lane/$(CORNER) --eye build/lane/eye_$(CORNER).png

# regenerates benches/channel.sp, doc/channel_loss.png and benches/channel_levels.sp
channel: setup
	$(PYTHON) -m krivt.channel write
	$(PYTHON) -m krivt.channel_levels write

# regenerates benches/channel_levels.sp, the channel's (1, 1) and (1, 0) levels for the h1 bench
channel-levels: setup
	$(PYTHON) -m krivt.channel_levels write

bench-%: setup
	$(PYTHON) -m krivt.deck benches/$*_tb.sp --corner $(CORNER) --run-dir build/bench/$*/$(CORNER)

benches: $(addprefix bench-,$(LEAVES))

# word bit order at the two ends of the strobe line (DQ launch moved to centre each code)
word-order: setup
	$(PYTHON) -m krivt.lane --corner $(CORNER) --run-dir build/word_order/code0 --dqs-code 0
	$(PYTHON) -m krivt.lane --corner $(CORNER) --run-dir build/word_order/code31 --dqs-code 31

# block benches at the crossed corners and the lane at three of them, outside CI; writes
# doc/crossed_corners.rst
# NETLIST=build/signoff/krivt/spec/lane/typical/cells.spice (left by make signoff) runs them with
# the drawn core's extraction
crossed: setup
	$(PYTHON) -m krivt.crossed --jobs 4 --lane vdd_low_vddq_high --lane vdd_high_vddq_low --lane slow_cold \
		$(if $(NETLIST),--netlist $(NETLIST))

# block runs and the statistical eye at one corner, with its plot
model: setup ami
	mkdir -p build/model
	$(PYTHON) -m krivt.model_bench --corner $(CORNER) --run-dir build/model/$(CORNER) --plot build/model/eye_$(CORNER).png

# regenerates tests/cases/model_typical.json, the logic bench's model parameters, and doc/model_eye.png
model-params: setup ami
	mkdir -p build/model tests/cases
	$(PYTHON) -m krivt.model_bench --corner typical --run-dir build/model/params \
		--params tests/cases/model_typical.json --plot doc/model_eye.png

# byte-lane logic: training cases on the model lane, reset test, and the training trace plot
.PHONY: logic reset training-trace

logic: setup
	$(PYTHON) -m krivt.logic_bench --run-dir build/logic

reset: setup
	$(PYTHON) -m krivt.reset_bench --run-dir build/reset

# regenerates doc/training_trace.png
training-trace: setup
	$(PYTHON) -m krivt.training --run-dir build/training --trace doc/training_trace.png

# byte-lane logic through the stock OpenROAD flow, timed at slow and fast
flow: setup
	$(PYTHON) -m krivt.flow_bench --run-dir build/flow

# IBIS-AMI receiver model, built with g++
ami:
	$(MAKE) -C ami

# regenerates doc/rows.rst from the last sign-off run's figures; RUN names that run
rows: setup
	test -n "$(RUN)" || (echo "make rows needs RUN=..., the run that made the figures"; exit 1)
	$(PYTHON) -m krivt.rows --run "$(RUN)" \
		--config signoff/krivt.toml=build/signoff/krivt/spec/values.csv \
		--config signoff/slicer_core.toml=build/signoff/slicer_core/spec/values.csv
