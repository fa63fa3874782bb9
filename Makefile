CONFIG := signoff/adaslope.toml
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
SPICEINIT := build/spiceinit
CORNERS := tt ss ff

.PHONY: all test unit package lint signoff vco loop model logic flow params params-crossings tables behav plots wires crossings duty-settled duty-units buffer-units datasheet release clean

all: test

test: unit package lint signoff

unit:
	$(PYTHON) -m pytest -q tests

# the packaged model's own bench in Icarus at every parameter file
package:
	$(PYTHON) benches/package.py

# the packaged model's lint at every parameter file, its waivers with their reasons in model/adaslope.vlt
lint:
	$(PYTHON) benches/package.py lint

signoff:
	signoff run $(CONFIG)

vco:
	signoff sim $(CONFIG) vco --corner tt

# the bench's stage lines are shown as they start, since signoff prints a bench's output at its end
loop:
	@mkdir -p build && : > build/loop-stages.log
	@ADASLOPE_STAGES=$(CURDIR)/build/loop-stages.log signoff sim $(CONFIG) loop --corner tt & run=$$!; \
	tail -n +1 -f --pid=$$run build/loop-stages.log & show=$$!; \
	wait $$run; status=$$?; wait $$show; exit $$status

model:
	signoff sim $(CONFIG) model --corner tt

logic:
	signoff sim $(CONFIG) logic --corner tt

flow:
	signoff sim $(CONFIG) flow --corner tt

# each corner's package is written by the model bench at that corner, right after the fit,
# so it is copied even when a later step of the bench fails
params:
	failed=""; \
	for corner in $(CORNERS); do \
	    signoff sim $(CONFIG) model --corner $$corner -j 1 --out build/params/model-$$corner || failed="$$failed $$corner"; \
	    cp build/params/model-$$corner/spec/model/$$corner/$$corner.sv model/params/$$corner.sv || exit 1; \
	done; \
	if [ -n "$$failed" ]; then echo "model bench failed at$$failed"; exit 1; fi

# each crossing's package from its model run of make crossings, then the controller's tables from
# every package; a crossing whose model bench stopped before its fit has no package and is named
params-crossings:
	mkdir -p model/params/crossings
	missing=""; \
	for crossing in $(CROSSINGS); do \
	    found=$$(ls build/crossings/model-$$crossing/spec/model/*/[tsf][tsf].sv 2>/dev/null | head -1); \
	    if [ -n "$$found" ]; then cp $$found model/params/crossings/$$crossing.sv; else missing="$$missing $$crossing"; fi; \
	done; \
	$(PYTHON) model/tables.py; \
	if [ -n "$$missing" ]; then echo "no model package for$$missing"; exit 1; fi

tables:
	$(PYTHON) model/tables.py

$(SPICEINIT)/.spiceinit:
	mkdir -p $(SPICEINIT)
	printf 'set num_threads=1\nosdi $(PDK_ROOT)/asap7/models/osdi/bsimcmg.osdi\n' > $@

behav: $(SPICEINIT)/.spiceinit
	mkdir -p build/behav
	cd build/behav && SPICE_USERINIT_DIR=$(CURDIR)/$(SPICEINIT) ngspice -b $(CURDIR)/benches/behav_loop.sp

# The noise and tuning plots run the model and vco benches at every corner, and the lock plot reads
# the last loop run. The start from reset runs the model around the controller in Icarus at tt, and
# the routed logic is drawn from a flow bench run of its own (about 6 CPU-minutes).
plots: $(SPICEINIT)/.spiceinit
	for corner in $(CORNERS); do \
	    signoff sim $(CONFIG) model --corner $$corner -j 1 --out build/plots/model-$$corner || exit 1; \
	    signoff sim $(CONFIG) vco --corner $$corner -j 1 --out build/plots/vco-$$corner || exit 1; \
	done
	$(PYTHON) benches/plots.py noise doc/phase_noise.png $(foreach corner,$(CORNERS),build/plots/model-$(corner)/spec/model/$(corner))
	$(PYTHON) benches/plots.py lock doc/lock_transient.png
	SPICE_USERINIT_DIR=$(CURDIR)/$(SPICEINIT) $(PYTHON) benches/plots.py tuning doc/tuning_curves.png \
	    $(foreach corner,$(CORNERS),build/plots/vco-$(corner)/spec/vco/$(corner))
	$(PYTHON) benches/plots.py reset doc/lock_from_reset.png
	signoff sim $(CONFIG) flow --corner tt -j 1 --out build/plots/flow
	$(PYTHON) benches/plots.py layout doc/routed_logic.png build/plots/flow/spec/flow/tt

# the duty bench with every seed's corrector settled, outside CI (about 70 to 90 CPU-minutes a corner);
# JOBS=N runs N corners at a time
duty-settled:
	$(MAKE) -j $(JOBS) $(foreach corner,$(CORNERS),build/duty-settled/$(corner))

build/duty-settled/%: FORCE
	ADASLOPE_DUTY_SETTLED=1 signoff sim $(CONFIG) duty --corner $* -j 1 --out $@

# the buffer bench under mismatch with every unit device its own offset, outside CI, against the
# sign-off's run in which each unit group is one device at the mean of its units' offsets
buffer-units:
	ADASLOPE_BUFFER_UNITS=1 signoff sim $(CONFIG) buffer_mismatch --corner tt -j 1 --out build/buffer-units

# the duty bench at tt with clkbuf's unit devices each at its own offset, outside CI, against
# the sign-off's clkbuf with its unit groups lumped
duty-units:
	ADASLOPE_DUTY_UNITS=1 signoff sim $(CONFIG) duty --corner tt -j 1 --out build/duty-units

# wire-load study and corner crossings, outside CI
# Every run is a phony target of its own, so make -j JOBS runs them side by side at one core each.
# A failed run does not stop the others, and the generator exits non-zero after writing the document.
JOBS ?= 1
WIRE_BENCHES := vco buffer buffer_mismatch model loop pump duty
WIRE_CASES := base named all
WIRE_CORNERS := $(CORNERS)
CROSSING_BENCHES := vco duty preset model buffer buffer_mismatch pump pump_mismatch loop
CROSSINGS := slow_cold fast_hot passives_high passives_low

AT_base :=
AT_named := --at wire_ring=2 --at wire_vi=2 --at wire_tspc=2
AT_all := --at wire=2
AT_slow_cold := --corner ss --at vdd=0.665 --at temp=-40 --at rscale=1.2 --at cscale=1.1
AT_fast_hot := --corner ff --at vdd=0.665 --at temp=125 --at rscale=0.8 --at cscale=0.9
AT_passives_high := --corner ff --at vdd=0.735 --at temp=-40 --at rscale=1.2 --at cscale=1.1
AT_passives_low := --corner ss --at vdd=0.665 --at temp=125 --at rscale=0.8 --at cscale=0.9

WIRE_RUNS := $(foreach bench,$(WIRE_BENCHES),$(foreach case,$(WIRE_CASES),$(foreach corner,$(WIRE_CORNERS),build/wires/$(bench)-$(case)-$(corner))))
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach crossing,$(CROSSINGS),build/crossings/$(bench)-$(crossing)))
.PHONY: wire-runs crossing-runs $(WIRE_RUNS) $(CROSSING_RUNS)

part = $(word $(1),$(subst -, ,$(2)))

# the log's first line is the command, which the generated document quotes
define study_run
	@mkdir -p $(dir $@)
	@echo '$$ $(strip $(2) signoff sim $(CONFIG) $(strip $(1)) -j 1 --out $@)' > $@.log
	@echo 'run $@'
	@$(2) signoff sim $(CONFIG) $(strip $(1)) -j 1 --out $@ >> $@.log 2>&1 || echo '$@: signoff sim exited non-zero, see $@.log'
endef

$(WIRE_RUNS): build/wires/%:
	$(call study_run,$(call part,1,$*) --corner $(call part,3,$*) $(AT_$(call part,2,$*)))

# the loop bench searches on the crossing's own parameter file
$(CROSSING_RUNS): build/crossings/%:
	$(call study_run,$(call part,1,$*) $(AT_$(call part,2,$*)),ADASLOPE_PARAMS=model/params/crossings/$(call part,2,$*).sv)

wire-runs: $(WIRE_RUNS)

crossing-runs: $(CROSSING_RUNS)

wires:
	$(MAKE) -j $(JOBS) wire-runs
	$(PYTHON) benches/study.py wires doc/wire_loads.md --runs build/wires \
	    --benches $(WIRE_BENCHES) --cases $(WIRE_CASES) --corners $(WIRE_CORNERS) --causes doc/wire_load_causes.toml

crossings:
	$(MAKE) -j $(JOBS) crossing-runs
	$(PYTHON) benches/study.py crossings doc/crossings.md --runs build/crossings \
	    --benches $(CROSSING_BENCHES) --crossings $(CROSSINGS) \
	    --record doc/crossings.csv --tree $$(git rev-parse --short HEAD)

# the datasheet and the README's results from a sign-off run folder, named by RUN as the figures cite it, and
# the crossings' record; RELEASE names the folder of a signoff run --release, kept apart since every run
# empties build/signoff/adaslope
REPORT ?= build/signoff/adaslope
RUN ?= sign-off run on the tree of $(shell git rev-parse --short HEAD)
RELEASE ?=
RELEASE_RUN ?= release run on the tree of $(shell git rev-parse --short HEAD)

datasheet:
	$(PYTHON) benches/datasheet.py --report $(REPORT) --run "$(RUN)" \
	    $(if $(RELEASE),--release $(RELEASE) --release-run "$(RELEASE_RUN)")

# the release bars, then the run folder kept for make datasheet
release:
	signoff run $(CONFIG) --release; status=$$?; \
	rm -rf build/release && mkdir -p build/release && cp -r build/signoff/adaslope build/release/; exit $$status

FORCE:

clean:
	rm -rf build
