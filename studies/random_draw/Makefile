ROOT := $(abspath ../..)
KIT ?= sg13g2
SEED ?= 20261224
COUNT ?= 40
PYTHON ?= $(ROOT)/.venv/bin/python
OUT := $(ROOT)/build/draw_$(KIT)

.PHONY: draw
draw:
	mkdir -p $(OUT)
	PYTHONPATH=$(ROOT)/src $(PYTHON) draw.py $(KIT) $(SEED) $(COUNT) $(OUT)
	PYTHONPATH=$(ROOT)/src $(PYTHON) -m ostprim primitives --kit $(KIT) --sweep $(OUT)/sweep.toml --out $(OUT)/cells
	$(PYTHON) configure.py $(KIT) $(OUT)
	cd $(ROOT) && signoff run build/draw_$(KIT)/draw_$(KIT).toml --only drc,lvs,pex
