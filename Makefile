# ramtof build and run targets

CONFIG  := signoff/ramtof.toml
CORNER  ?= tt_1v80_25
CORNERS := tt_1v80_25 ss_1v62_m40 ff_1v98_105
PYTHON  ?= python3

.PHONY: typ corners mc wake loop startup power pd lockrange fine crossed layout model logic datasheet test signoff ci setup

typ:
	signoff sim $(CONFIG) macro --corner tt_1v80_25

corners:
ifeq ($(CORNER),all)
	for corner in $(CORNERS); do signoff sim $(CONFIG) macro --corner $$corner || exit 1; done
else
	signoff sim $(CONFIG) macro --corner $(CORNER)
endif

mc fine:
	signoff sim $(CONFIG) fine --corner $(CORNER)

wake loop startup power pd lockrange:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# crossed process, supply, temperature and passive corners, outside CI
CROSSED := ss_1v62_105,ff_1v98_m40,ff_1v62_105,ss_1v62_m40_lowrc,ff_1v98_105_highrc

crossed:
	signoff sim benches/crossed.toml loop lockrange fine pd wake --corner $(CROSSED) --samples 1 --out build/crossed

layout model logic datasheet:
	@echo "make $@: not built yet, see signoff/pending" >&2; exit 1


setup:
	$(PYTHON) -m pip install --no-cache-dir --quiet numpy pytest

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "signoff/pending:"
	@cat signoff/pending
	signoff run -j $(shell nproc) $(CONFIG)

ci: test signoff
