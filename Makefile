CONFIG := signoff/rebrin.toml
BENCHES := ac intgain step thd dr

.PHONY: all typical test unit signoff ladder clean

all: typical

# the whole filter at the typical corner, no mismatch: every bench's figures
typical:
	@for bench in $(BENCHES); do \
		echo "== $$bench (schematic, tt)"; \
		signoff sim $(CONFIG) $$bench --corner tt --samples 0 | grep "^$$bench tt:" || exit 1; \
	done

test: unit signoff

unit:
	python3 -m unittest discover -s tests -v

signoff:
	signoff run $(CONFIG)

# resize the ladder capacitors at tt (writes cells/rebrin.spice)
ladder:
	python3 tools/ladder.py --write

clean:
	rm -rf build
