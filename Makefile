# makfrac build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlists rtl layout extracted deps test pytest signoff pending lock logic flow clean

all: netlists rtl layout extracted

# Install the Python packages that the benches and tests import
deps: build/deps.stamp

build/deps.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	touch $@

# Netlist each leaf as a subcircuit
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch | build/xschem
	@mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

build/xschem:
	mkdir -p $@

# Draw the detector and pump in Magic
# Each script draws its block from the kit's devices and writes
# build/layout/NAME.gds from the project's root.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := $(basename $(notdir $(wildcard layout/*.tcl)))

layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/extblock.py | build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1 \
	  || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "layout/$*.tcl wrote no $@"; tail -20 build/layout/$*.log; exit 1; }

build/layout:
	mkdir -p $@

# Extract the drawn blocks and merge their parallel transistors
# The configurations simulate the merged netlists, so extraction clears their
# reduced variable to read Magic's own netlist.
extracted: $(DRAWN:%=build/extracted/%_reduced.spice)

build/extracted/%_reduced.spice: build/layout/%.gds build/xschem/%.spice signoff/%.toml layout/reduce.py
	signoff extract signoff/$*.toml $* -D reduced=
	$(PYTHON) layout/reduce.py build/extracted/$*.spice $@

# Modulator and the divider and restart benches' plan counters for d_cosim
MASH_SOURCES := rtl/mash111.sv tb/mash111_cosim.sv

rtl: build/rtl/mash111.vvp build/rtl/divider_plan.vvp build/rtl/restart_plan.vvp

build/rtl/mash111.vvp: $(MASH_SOURCES) | build/rtl
	iverilog -g2012 -Wall -s mash111_cosim -o $@ $(MASH_SOURCES)

build/rtl/divider_plan.vvp: tb/divider_plan.sv | build/rtl
	iverilog -g2012 -Wall -s divider_plan -o $@ $<

build/rtl/restart_plan.vvp: tb/restart_plan.sv | build/rtl
	iverilog -g2012 -Wall -s restart_plan -o $@ $<

build/rtl:
	mkdir -p $@

# Run the modulator demonstration deck in build/rtl
.PHONY: mash-cosim
mash-cosim: build/rtl/mash111.vvp
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/rtl/
	cd build/rtl && ngspice -b $(CURDIR)/benches/mash_cosim.sp -o mash_cosim.log

# Simulate the loop at the typical corner
lock: all deps
	signoff sim signoff/makfrac.toml lock --corner tt

# Run the logic bench: reset test and cocotb cases around the sampled model
logic: all deps
	signoff sim signoff/makfrac.toml logic

# Run the logic through the kit's stock OpenROAD flow into build/flow
# The flow runs on two cores and takes about half an hour.
flow:
	rm -rf build/flow
	sh flow/run.sh

# Every test that CI runs
# The open items are printed first. The whole loop's sign-off, the longest
# run by far, starts at once with its output kept in build/test; pytest and
# the drawn blocks' own configurations run beside it, and its output then
# follows, so that the verdict of signoff is the last line.
test: all deps
	@echo "signoff/pending:"
	@cat signoff/pending
	@mkdir -p build/test; \
	signoff run -j $(LOOP_JOBS) signoff/makfrac.toml > build/test/makfrac.log 2>&1 & loop=$$!; \
	status=0; \
	$(PYTHON) -m pytest -q tests || status=1; \
	$(DRAWN_SIGNOFF); \
	tail -n +1 --pid=$$loop -f build/test/makfrac.log; \
	wait $$loop || status=1; \
	exit $$status

pytest: deps
	$(PYTHON) -m pytest -q tests

# Each drawn block's own configuration first, the whole loop last
# makfrac runs twelve jobs at a time. signoff starts the runs in the order of
# the rows, and the lock bench, the longest, comes after the oscillator,
# model, spur and pump runs; with twelve jobs its three corners and the flow
# start as soon as the short pump runs end. The four faults then get three
# jobs each, so each reruns its bench at the three corners at once (with
# eleven, the divider's fault ran its third corner after the other two).
# The machine has eight cores, so the jobs share them (runs/ci_load.txt).
DRAWN_CONFIGS := $(filter $(DRAWN),$(basename $(notdir $(wildcard signoff/*.toml))))
# Each drawn block's own configuration, one after another, setting status on a failure
DRAWN_SIGNOFF = for config in $(DRAWN_CONFIGS); do signoff run signoff/$$config.toml || status=1; done
LOOP_JOBS := 12

signoff:
	@status=0; \
	$(DRAWN_SIGNOFF); \
	signoff run -j $(LOOP_JOBS) signoff/makfrac.toml || status=1; \
	exit $$status

# Run each block's shortest bench at the crossings of the specification's ranges
# slow-cold is ss at 1.14 V and -40 C, fast-hot ff at 1.14 V and 125 C. The
# runs go one at a time, each with at most two ngspice processes (-j 2), except
# lock, which runs three. A finished run is kept in build/crossings, so the
# target resumes where it stopped. It is not part of CI: expect about two and
# a half hours.
CROSSING_slow-cold := --corner slow --at vdd=1.14 --at temp=-40
CROSSING_fast-hot := --corner fast --at vdd=1.14 --at temp=125
CROSSING_CONFIG_pfd := signoff/pfd.toml
CROSSING_CONFIG_pump := signoff/cp.toml
CROSSING_RUNS := $(foreach bench,pfd pump vwin div2,slow-cold/$(bench) fast-hot/$(bench)) fast-hot/leak \
  $(foreach bench,divider vco model lock,slow-cold/$(bench) fast-hot/$(bench))
crossing_config = $(or $(CROSSING_CONFIG_$(1)),signoff/makfrac.toml)

.PHONY: crossings
crossings: $(CROSSING_RUNS:%=build/crossings/%.log)
	$(PYTHON) -m makfrac.crossings runs/crossings.txt \
	  $(foreach run,$(CROSSING_RUNS),build/crossings/$(run):$(call crossing_config,$(notdir $(run))))

# Record the commit, the CPU and the output of one run
# A missed row makes signoff exit 1, so the status is left to the table.
build/crossings/%.log: | all deps
	@mkdir -p $(@D)
	git describe --always --dirty > build/crossings/$*.commit
	-/usr/bin/time -f '%U %S' -o build/crossings/$*.cpu \
	  signoff sim $(call crossing_config,$(*F)) $(*F) -j 2 $(CROSSING_$(*D)) --out build/crossings/$* \
	  > build/crossings/$*.part 2>&1
	mv build/crossings/$*.part $@

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
