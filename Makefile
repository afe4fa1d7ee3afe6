# ramtof build and run targets

CONFIG  := signoff/ramtof.toml
CORNER  ?= tt_1v80_25
CORNERS := tt_1v80_25 ss_1v62_m40 ff_1v98_105
PYTHON  ?= python3

.PHONY: typ corners mc wake loop startup power pd lockrange fine model crossed gds layout logic datasheet test signoff ci setup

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

wake loop startup power pd lockrange model:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# crossed process, supply, temperature and passive corners, outside CI
CROSSED := ss_1v62_105,ff_1v98_m40,ff_1v62_105,ss_1v62_m40_lowrc,ff_1v98_105_highrc

crossed:
	signoff sim benches/crossed.toml loop lockrange pd --corner $(CROSSED) --samples 0 --out build/crossed

logic:
	signoff sim $(CONFIG) logic flow --corner tt_1v80_25

# draw the core, check it, extract it and rerun the fine bench on the extracted rings
gds:
	$(PYTHON_EXE) layout/ramtof_ilo.py
	$(PYTHON) layout/lvs_netlist.py

layout: gds
	$(PYTHON_EXE) layout/render.py
	signoff run signoff/ramtof_ilo.toml --only drc,lvs,pex
	signoff extract signoff/ramtof_ilo.toml ramtof_ilo
	$(PYTHON) layout/phase_wiring.py
	signoff sim layout/extracted.toml fine --corner $(CORNER) --samples 2 --out build/sim-fine-ext

# datasheet tables and plots from the last signoff run
datasheet:
	$(PYTHON) doc/datasheet.py build/signoff/ramtof build/signoff/ramtof_ilo

setup:
	$(PYTHON) -m pip install --no-cache-dir --quiet numpy scipy matplotlib pytest

test:
	$(PYTHON) -m pytest -q tests

# The core's short run goes alongside the macro's, on two of the cores
signoff: gds
	@echo "signoff/pending:"
	@cat signoff/pending
	@mkdir -p build
	signoff run -j 2 signoff/ramtof_ilo.toml > build/ramtof_ilo.log 2>&1 & core=$$!; \
	signoff run -j $(shell nproc) $(CONFIG); macro=$$?; \
	wait $$core; core_status=$$?; \
	cat build/ramtof_ilo.log; \
	test $$macro -eq 0 && test $$core_status -eq 0

ci: test signoff
	$(MAKE) datasheet
