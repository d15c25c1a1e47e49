KIT ?= sky130
PYTHON ?= .venv/bin/python
# The tree's own sources go first, so that a patched copy of the project runs its own code.
export PYTHONPATH := $(CURDIR)/src
VENV := .venv/.installed

.PHONY: demo test primitives signoff capacitors rings column_slice decision_full decision_levels decision_compare decision_converge decision_drift offset_groups offset_groups_quarter_w sample_charge vbn_kick clean

$(VENV): pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet --upgrade pip
	.venv/bin/pip install --quiet -e '.[test]'
	touch $@

primitives: $(VENV)
	$(PYTHON) -m ostprim primitives --kit $(KIT) --sweep designs/primitives_$(KIT).toml --out build/$(KIT)

signoff: primitives
	signoff run signoff/primitives_$(KIT).toml

column_slice: $(VENV)
	$(PYTHON) -m ostprim slice --kit $(KIT) --description designs/column_slice.toml --sizes designs/sizes/$(KIT).toml --out build/column_$(KIT)

# The decision bench outside CI (Primitive testbenches, section Decision levels and delay). Each
# writes the slice's netlist anew, so it reruns on whatever circuit the tree holds.
JOBS ?= 2
DECISION_BENCH = $(PYTHON) studies/decision_bench/bench.py

decision_full: column_slice
	$(DECISION_BENCH) full --kit $(KIT) -j $(JOBS)

# The full form with its delay runs at both reset levels, three samples a corner.
decision_levels: column_slice
	$(DECISION_BENCH) full --kit $(KIT) -j $(JOBS) --samples 3 --param delay_levels=2 --label full_levels

decision_compare: column_slice
	$(DECISION_BENCH) compare --kit $(KIT) -j $(JOBS)

decision_converge: column_slice
	$(DECISION_BENCH) converge --kit $(KIT) -j $(JOBS)

# Static levels at the longest time from AZ to the ramp's end and 100 us past it, nominal, at
# every corner, for the drift of the held nodes (Offset budget, section Drift).
CORNERS = tt,ss,ff,ss_85c
decision_drift: column_slice
	$(DECISION_BENCH) run --kit $(KIT) -j $(JOBS) --corners $(CORNERS) --samples 0 --param input_step=1 --label hold_12us
	$(DECISION_BENCH) run --kit $(KIT) -j $(JOBS) --corners $(CORNERS) --samples 0 --param input_step=1 --param longest_hold=112u --label hold_112us

# The offset by groups of devices at tt, and the input-W fault at every corner: all devices and
# the pmos pair alone at a quarter of its W, then the pair alone at its drawn W.
offset_groups: column_slice
	$(PYTHON) studies/offset_groups/groups.py --kit $(KIT) -j $(JOBS)

offset_groups_quarter_w: column_slice
	$(PYTHON) studies/offset_groups/groups.py --kit $(KIT) -j $(JOBS) --groups "all,pmos pair" --corners $(CORNERS) --patch tests/faults/input_pair_quarter_w.patch
	$(PYTHON) studies/offset_groups/groups.py --kit $(KIT) -j $(JOBS) --groups "pmos pair" --corners $(CORNERS)

rings: $(VENV)
	$(PYTHON) -m ostprim check rings --kit $(KIT) --sweep designs/primitives_$(KIT).toml --build build/$(KIT)

demo: $(VENV)
	$(MAKE) signoff KIT=sky130
	$(MAKE) signoff KIT=sg13g2

capacitors: $(VENV)
	$(MAKE) -C studies/capacitors -j2 PYTHON=$(abspath $(PYTHON))

test: $(VENV)
	$(PYTHON) -m pytest -q

# The kick on the bias line at a decision, at every corner, outside CI.
vbn_kick: column_slice
	signoff sim studies/vbn_kick/kick.toml vbn_kick --schematic

# The sample switch's charge on the held node at every corner and both reset levels, outside CI.
sample_charge: column_slice
	signoff sim studies/sample_charge/charge.toml sample_charge --schematic --corner $(CORNERS) -j $(JOBS)

clean:
	rm -rf build spec
