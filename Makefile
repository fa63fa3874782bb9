CONFIG := signoff/adaslope.toml
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
SPICEINIT := build/spiceinit
CORNERS := tt ss ff

.PHONY: all test unit signoff vco loop model logic params behav plots clean

all: test

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

vco:
	signoff sim $(CONFIG) vco --corner tt

loop:
	signoff sim $(CONFIG) loop --corner tt

model:
	signoff sim $(CONFIG) model --corner tt

logic:
	signoff sim $(CONFIG) logic --corner tt

# each corner's package is written by the model bench at that corner, right after the fit,
# so it is copied even when a later step of the bench fails
params:
	failed=""; \
	for corner in $(CORNERS); do \
	    signoff sim $(CONFIG) model --corner $$corner -j 1 --out build/params/model-$$corner || failed="$$failed $$corner"; \
	    cp build/params/model-$$corner/spec/model/$$corner/$$corner.sv model/params/$$corner.sv || exit 1; \
	done; \
	if [ -n "$$failed" ]; then echo "model bench failed at$$failed"; exit 1; fi

$(SPICEINIT)/.spiceinit:
	mkdir -p $(SPICEINIT)
	printf 'set num_threads=1\nosdi $(PDK_ROOT)/asap7/models/osdi/bsimcmg.osdi\n' > $@

behav: $(SPICEINIT)/.spiceinit
	mkdir -p build/behav
	cd build/behav && SPICE_USERINIT_DIR=$(CURDIR)/$(SPICEINIT) ngspice -b $(CURDIR)/benches/behav_loop.sp

# the noise plot runs the model bench at every corner; the others read the last vco and loop runs
plots: $(SPICEINIT)/.spiceinit
	for corner in $(CORNERS); do \
	    signoff sim $(CONFIG) model --corner $$corner -j 1 --out build/plots/model-$$corner || exit 1; \
	done
	$(PYTHON) benches/plots.py noise doc/phase_noise.png $(foreach corner,$(CORNERS),build/plots/model-$(corner)/spec/model/$(corner))
	$(PYTHON) benches/plots.py lock doc/lock_transient.png
	SPICE_USERINIT_DIR=$(CURDIR)/$(SPICEINIT) $(PYTHON) benches/plots.py tuning doc/tuning_curves.png

clean:
	rm -rf build
