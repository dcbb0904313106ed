# GIBAT: 2.4 GHz receive-channel VGA on SKY130.
#   make         run every bench at tt (schematic) and print the results table
#   make test    the measurement tests, then signoff run on every configuration
#   make corners every bench at every corner (long; results in build/signoff/gibat.corners)
# Needs ngspice and the project's sign-off command `signoff` on PATH, and the kit
# under PDK_ROOT (default /opt/pdk).

PYTHON ?= python3
JOBS   ?= $(shell nproc)
export PDK_ROOT ?= /opt/pdk
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac noise stages p1db powerup func_all func

.PHONY: all tt test pytest signoff corners clean

all: tt

tt:
	signoff sim signoff/gibat.toml $(BENCHES) --corner tt --samples 0 -j $(JOBS) --out build/signoff/gibat.tt
	@cat build/signoff/gibat.tt/spec/table.md

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; \
	  signoff run $$c -j $(JOBS); \
	done

corners:
	signoff sim signoff/gibat.toml $(BENCHES) -j $(JOBS) --out build/signoff/gibat.corners
	@cat build/signoff/gibat.corners/spec/table.md

clean:
	rm -rf build
