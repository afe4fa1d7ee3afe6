# ramtof_ilo layout: draw, check, extract, and rerun the fine bench on the extracted core
# Include from the main Makefile in place of its 'layout' stub.

KLAYOUT_PYTHON ?= $(PYTHON_EXE)

layout:
	$(KLAYOUT_PYTHON) layout/ramtof_ilo.py
	$(KLAYOUT_PYTHON) layout/render.py
	signoff run signoff/ramtof_ilo.toml --only drc,lvs,pex
	signoff extract signoff/ramtof_ilo.toml ramtof_ilo
	python3 layout/phase_wiring.py
	signoff sim $(CONFIG) fine --corner $(CORNER) -j 2 --samples 2 --out build/sim-fine-ext
