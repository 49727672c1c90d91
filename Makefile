CONFIG := signoff/rebrin.toml
CONFIGS := signoff/rebrin.toml signoff/int2.toml
BENCHES := ac intgain step thd dr model dac master
PYTHON_EXE ?= python3

.PHONY: all typical schematic test unit signoff ladder ladder-extracted layout layout-png clean

all: typical

# the whole filter at the typical corner, no mismatch: every bench's figures
typical: layout
	@for bench in $(BENCHES); do \
		echo "== $$bench (extracted nrl_int and int2, tt)"; \
		signoff sim $(CONFIG) $$bench --corner tt --samples 0 | grep "^$$bench tt:" || exit 1; \
	done

test: unit signoff

unit:
	python3 -m unittest discover -s tests -v

# every configuration runs, and a failure of any fails the target
signoff: layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# resize the ladder capacitors at tt (writes cells/rebrin.spice and cells/int2.spice)
ladder:
	python3 tools/ladder.py --write

# the same on the extracted nrl_int and int2; run make layout again afterwards
ladder-extracted: layout
	signoff extract signoff/int2.toml nrl_int int2
	python3 tools/ladder.py --extracted build/extracted --write

# nrl_int and int2 from the kit's PCells (writes build/gds)
# outside CI: every bench on the schematic (nrl_int and int2 undrawn) at the five locked corners, no
# mismatch, for the schematic column of the results; signoff run judges the extracted cells
schematic:
	@status=0; \
	signoff sim $(CONFIG) $(BENCHES) --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic --samples 0 -j 4 --out build/schematic || status=1; \
	signoff sim signoff/int2.toml int2gain --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic --samples 0 -j 4 --out build/schematic_int2 || status=1; \
	exit $$status

layout:
	$(PYTHON_EXE) tools/layout.py

layout-png: layout
	$(PYTHON_EXE) tools/layout.py --png doc/int2_layout.png

# outside CI: each block's shortest benches at the crossings in crossings/rebrin.toml, the nrl
# loads' operating point there and at the locked corners (schematic, for the device names), and
# the filter powered without its reference at the high supply
CROSSINGS := ss_cold_3v6,ff_hot_3v0,ff_cold_wcs,ff_hot_wcs,ss_cold_bcs,ss_hot_bcs,tt_3v0,tt_3v6
.PHONY: crossings intgain-spread model-records datasheet
crossings: layout
	@status=0; \
	signoff sim crossings/rebrin.toml ac intgain step --corner $(CROSSINGS) --samples 0 -j 3 --out build/crossings/benches || status=1; \
	signoff sim crossings/rebrin.toml nrl --corner tt,ss_cold,ss_hot,ff_cold,ff_hot,$(CROSSINGS) --schematic --samples 0 -j 3 --out build/crossings/nrl || status=1; \
	signoff sim crossings/rebrin.toml iref_off --corner tt,ff_cold,ff_hot,tt_3v6 --samples 0 -j 3 --out build/crossings/iref_off || status=1; \
	exit $$status

# outside CI: one integrator alone over 40 fixed-seed mismatch samples at tt
intgain-spread: layout
	signoff sim crossings/rebrin.toml intgain --corner tt --samples 40 -j 3 --out build/intgain_spread
	python3 benches/post.py intgain_spread build/intgain_spread/spec/intgain

# outside CI: the master bench at tt over 20 fixed-seed mismatch samples, the product from the whole
# period and from the half-periods for each (doc/master_spread.md, failed samples listed)
MASTER_SPREAD_JOBS ?= 4
.PHONY: master-spread
master-spread: layout
	@status=0; \
	signoff sim signoff/rebrin.toml master --corner tt --samples 20 -j $(MASTER_SPREAD_JOBS) --out build/master_spread || status=1; \
	python3 tools/master_spread.py --runs build/master_spread/spec/master --doc doc/master_spread.md || exit 1; \
	exit $$status

# outside CI: the model over a dense grid in both ranges at every corner, with the parameters that
# the model bench of the last make test measured (doc/model_records.md)
model-records:
	python3 tools/model_records.py --runs build/signoff/rebrin/spec/model --out build/model_records --doc doc/model_records.md

# the datasheet's tables and plots from the last make test, make schematic, make model-records and
# make intgain-spread
datasheet:
	python3 tools/datasheet.py

clean:
	rm -rf build
