PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/netlists/%.spice,$(SCHEMATICS))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)
MIM_CELLS := stepic_packet
MIM_NETLISTS := $(patsubst %,build/mim/%.spice,$(MIM_CELLS))

.PHONY: all netlists layout sim crossed test pytest signoff clean

all: netlists layout controller

netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder
build/netlists/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(dir $@) $<
	@test -s $@

layout: $(LAYOUTS) $(MIM_NETLISTS)

# each script draws one cell in the current folder and saves CELL.mag and CELL.gds
build/layout/%.gds: layout/%.tcl
	@mkdir -p $(dir $@)
	cd $(dir $@) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) </dev/null >$*.log 2>&1
	@test -s $@ && test -s $(basename $@).mag

# the netlist that every bench simulates for a drawn cell with a MIM: Magic's extraction less
# the wiring capacitor that it puts beside each MIM, which the device model already holds
build/mim/%.spice: build/layout/%.gds build/netlists/%.spice signoff/%.toml stepic/mim.py
	@mkdir -p build/mim/magic
	signoff extract signoff/$*.toml $* --to build/mim/magic --out build/mim/log/$*
	$(PYTHON) -m stepic.mim build/mim/magic/$*.spice $@

# a PNG of every drawn cell under doc/, with the klayout module that $PYTHON_EXE has
PICTURE_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

.PHONY: pictures
pictures: layout
	@set -e; for script in $(wildcard layout/*.tcl); do \
	  $(PICTURE_PYTHON) doc/plots/layout_png.py $$(basename $$script .tcl); done

# the datasheet's plots under doc/, from the benches' folders of a signoff run of the main
# configuration; PLOT_RUN may name several runs, searched in order
PLOT_RUN ?= build/signoff/stepic

.PHONY: plots
plots: layout
	$(PYTHON) doc/plots/curves.py $(foreach run,$(PLOT_RUN),--run $(run)) \
	  --layout-python $(PICTURE_PYTHON)

# the main job: one transfer run at tt, nominal devices
sim: netlists layout controller
	@echo "sim: the transfer bench once at tt (21 us of channel transient, five frames from 10 nA to 1 uA)."
	@echo "sim: it takes about 4 minutes of one core."
	signoff sim signoff/stepic.toml transfer --corner tt --samples 0

# every block bench at every crossing corner, outside CI; the logs are the record
CROSSED_BENCHES := clamp buffer feedback ota_loop ota_swing vgcopy packet_charge packet_timing comparator_decision

crossed: netlists layout
	@mkdir -p build/crossed
	printf '%s\n' $(CROSSED_BENCHES) | xargs -I{} sh -c \
	  'signoff sim signoff/stepic_crossed.toml {} --samples 0 >build/crossed/{}.log 2>&1'

# surge records outside CI: each log under build/records is the record, and a target fails when
# a run gives no recovery or charge figure
RECORDS := build/records
SURGE_RECORDS := surge_mismatch surge_currents surge_twice
.PHONY: $(SURGE_RECORDS)

# five mismatch samples at ss_cold, at both rows' currents
surge_mismatch: SURGE_OPTIONS = --corner ss_cold --samples 5 --at idet=100n,500n

# recovery against background current; at 900 nA recovery outlasts the rows' 12.2 us record
surge_currents: SURGE_OPTIONS = --corner tt,ss_cold --at idet=100n,300n,500n,700n,900n \
  --at stop_time=16u

# two surges 3 us apart at 900 nA, counted over the whole record and timed after the second
surge_twice: SURGE_OPTIONS = --corner tt,ss_cold --at idet=900n --at second_surge=8.031u \
  --at stop_time=18u

$(SURGE_RECORDS): netlists layout controller
	@mkdir -p $(RECORDS)
	-signoff sim signoff/stepic.toml surge -j 2 --out $(RECORDS)/$@ $(SURGE_OPTIONS) \
	  >$(RECORDS)/$@.log 2>&1
	cat $(RECORDS)/$@.log
	@runs=$$(grep -c '^surge .*: ' $(RECORDS)/$@.log); \
	measured=$$(grep -c '^surge .*recovery_us=[0-9].*charge_error_pct=[0-9]' $(RECORDS)/$@.log); \
	test $$runs -gt 0 && test $$runs -eq $$measured

# frame controller: compiled for the transfer bench's cosimulation, the Icarus benches, and the
# OpenROAD flow with its own timing
.PHONY: controller logic flow
controller: build/cosim/stepic_frame.vvp

build/cosim/stepic_frame.vvp: rtl/stepic_frame.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

logic:
	bash tb/run.sh build/logic

flow:
	bash flow/run.sh build/flow

pytest:
	$(PYTHON) -m pytest -q tests

# the main configuration runs on every core with its log kept until it ends; the block and
# crossed configurations run one after another on two more cores beside it
MAIN_CONFIG := signoff/stepic.toml
MAIN_LOG := build/logs/$(basename $(notdir $(MAIN_CONFIG))).log

signoff: netlists layout controller
	@mkdir -p build/logs; status=0; \
	signoff run $(MAIN_CONFIG) >$(MAIN_LOG) 2>&1 & main=$$!; \
	for config in $(filter-out $(MAIN_CONFIG) $(LIMITS),$(CONFIGS)); do \
	  echo "signoff run $$config"; signoff run -j 2 $$config || status=1; done; \
	wait $$main || status=1; echo "signoff run $(MAIN_CONFIG)"; cat $(MAIN_LOG); \
	exit $$status

test: pytest signoff

clean:
	rm -rf build
