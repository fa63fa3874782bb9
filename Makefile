CONFIG := signoff/adaslope.toml
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
SPICEINIT := build/spiceinit

.PHONY: all test unit signoff vco loop behav plots clean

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

$(SPICEINIT)/.spiceinit:
	mkdir -p $(SPICEINIT)
	printf 'set num_threads=1\nosdi $(PDK_ROOT)/asap7/models/osdi/bsimcmg.osdi\n' > $@

behav: $(SPICEINIT)/.spiceinit
	mkdir -p build/behav
	cd build/behav && SPICE_USERINIT_DIR=$(CURDIR)/$(SPICEINIT) ngspice -b $(CURDIR)/benches/behav_loop.sp

clean:
	rm -rf build

plots: $(SPICEINIT)/.spiceinit
	$(PYTHON) benches/plots.py lock doc/lock_transient.png
	SPICE_USERINIT_DIR=$(CURDIR)/$(SPICEINIT) $(PYTHON) benches/plots.py tuning doc/tuning_curves.png
