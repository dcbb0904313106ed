# GIBAT: 2.4 GHz receive-channel VGA on SKY130.

PYTHON ?= python3
JOBS   ?= $(shell nproc)
export PDK_ROOT ?= /opt/pdk
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac noise stages p1db powerup wake bias_loop flat_loop func_all func trim switching model model_p1db model_drive
CROSSED := sf_cold_lo,sf_cold_hi,sf_hot_lo,sf_hot_hi,fs_cold_lo,fs_cold_hi,fs_hot_lo,fs_hot_hi,ff_hot_lo,ss_cold_hi,ss_cold_rclo,ss_hot_rclo,ff_cold_rchi,ff_hot_rchi,ss_cold_rhcl,ss_hot_rlch,ff_cold_rhcl,ff_hot_rlch,sf_cold_lo_rchi,fs_cold_lo_rchi,ss_hot_hi_rclo
# the five sign-off corners and the crossing where a range change was slowest
SWITCHING_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot,sf_cold_lo_rchi
MAGIC  := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all tt test pytest signoff corners crossed rc switching stress layout model records datasheet datasheet-check clean

all: tt

layout: build/gds/gibat_vga.gds

build/gds/gibat_vga.gds: layout/gibat_vga.tcl
	mkdir -p build/gds
	$(MAGIC) layout/gibat_vga.tcl </dev/null
	test -s $@

model: build/gibat.osdi

build/gibat.osdi: model/gibat.va
	mkdir -p build
	openvaf model/gibat.va -o $@

tt: layout
	signoff sim signoff/gibat.toml $(BENCHES) --corner tt --samples 0 -j $(JOBS) --out build/signoff/gibat.tt
	@cat build/signoff/gibat.tt/spec/table.md

# pytest runs beside the sign-off runs, then the datasheet is built from them
test: model
	$(MAKE) --no-print-directory -j2 pytest signoff
	$(MAKE) --no-print-directory datasheet-check

pytest:
	$(PYTHON) -m pytest -q tests

# the configurations run side by side, each into its own log, printed when all end
signoff: layout
	@mkdir -p build/logs; pids=""; \
	for c in $(CONFIGS); do \
	  signoff run $$c -j $(JOBS) > build/logs/$$(basename $$c .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	fail=0; for p in $$pids; do wait $$p || fail=1; done; \
	for c in $(CONFIGS); do echo "== signoff run $$c"; cat build/logs/$$(basename $$c .toml).log; done; \
	exit $$fail

# the datasheet from the last whole sign-off run (make test)
datasheet:
	$(PYTHON) -m gibat.datasheet --build build/signoff --out doc

datasheet-check:
	mkdir -p build/datasheet/plots
	cp doc/plots/gibat_vga_layout.png build/datasheet/plots/
	$(PYTHON) -m gibat.datasheet --build build/signoff --out build/datasheet

# long records on the model: benches model_p1db and model_drive at every corner (the
# check runs them at tt) and bench model at the crossings (the band code table's cards,
# about 1.7 CPU minutes a crossing), then the model's own records from their cards (a
# missed row does not stop it; records.py fails on any missing card or short log)
CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
records: layout model
	-signoff sim signoff/gibat.toml model_p1db model_drive --corner $(CORNERS) -j $(JOBS) --out build/records
	-signoff sim signoff/crossed/gibat_crossed.toml model --corner $(CROSSED) --samples 0 -j $(JOBS) --out build/records.crossed
	$(PYTHON) -m gibat.records --runs build/records/spec --crossed build/records.crossed/spec --crossings $(CROSSED) --osdi build/gibat.osdi --out doc/records.md --jobs $(JOBS)

corners: layout
	signoff sim signoff/gibat.toml $(BENCHES) -j $(JOBS) --out build/signoff/gibat.corners
	@cat build/signoff/gibat.corners/spec/table.md

# the channel's ac and noise at every corner with the core's resistance extracted
rc: layout
	signoff sim signoff/gibat.toml ac noise -D core_parasitics=rc --samples 0 -j $(JOBS) --out build/signoff/gibat.rc
	@cat build/signoff/gibat.rc/spec/table.md

# the long holds (range and code changes) at SWITCHING_CORNERS, into doc/switching.md
switching: layout
	-signoff sim signoff/crossed/gibat_crossed.toml switching --corner $(SWITCHING_CORNERS) --samples 0 -j $(JOBS) --out build/signoff/gibat.switching
	$(PYTHON) -m gibat.switching --runs build/signoff/gibat.switching/spec/switching --out doc/switching.md

# device stress against the kit's ratings (no row reads bench stress) at tt and its
# worst corners (ss_cold: high range; ss_hot: the low range's operating input), and
# its record doc/stress.md
STRESS_CORNERS := tt,ss_cold,ss_hot
stress: layout
	signoff sim signoff/gibat.toml stress --corner $(STRESS_CORNERS) --samples 0 -j $(JOBS) --out build/signoff/gibat.stress
	$(PYTHON) -m gibat.stressdoc --run build/signoff/gibat.stress --out doc/stress.md

clean:
	rm -rf build

crossed: layout
	-signoff sim signoff/crossed/gibat_crossed.toml ac powerup bias_loop flat_loop --corner $(CROSSED) --samples 0 -j $(JOBS) --out build/signoff/gibat.crossed
	-signoff sim signoff/crossed/gibat_vga_crossed.toml core --corner $(CROSSED) -j $(JOBS) --out build/signoff/gibat_vga.crossed
	@cat build/signoff/gibat.crossed/spec/table.md build/signoff/gibat_vga.crossed/spec/table.md
