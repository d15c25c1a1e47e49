PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
BUILD ?= ../../build/capacitors
NGSPICE = OMP_NUM_THREADS=1 ngspice -b
SKY130_MODELS = $(PDK_ROOT)/sky130A/libs.tech/combined
SKY130_ORIGINAL_MODELS = $(PDK_ROOT)/sky130A/libs.tech/ngspice
SG13G2_MODELS = $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice

MAKEFLAGS += --output-sync=target
export PYTHONDONTWRITEBYTECODE = 1
.PHONY: all matching band sky130 sky130_original sg13g2

all: matching band

matching: sky130 sg13g2 sky130_original

# RUN FOLDERS
# One folder and one single-threaded ngspice process a model library.
sky130:
	rm -rf $(BUILD)/$@ && mkdir -p $(BUILD)/$@
	cp $(SKY130_MODELS)/spinit $(BUILD)/$@/.spiceinit
	echo 'setcs sourcepath = ( $$sourcepath $(SKY130_MODELS) )' >> $(BUILD)/$@/.spiceinit
	cp sky130_ratio.sp $(BUILD)/$@/
	cd $(BUILD)/$@ && $(NGSPICE) sky130_ratio.sp > ratio.log 2>&1
	$(PYTHON) matching.py $@ $(BUILD)/$@/ratio.log

# The same deck on the kit's original library, whose sections bear the same names.
sky130_original:
	rm -rf $(BUILD)/$@ && mkdir -p $(BUILD)/$@
	cp $(SKY130_ORIGINAL_MODELS)/spinit $(BUILD)/$@/.spiceinit
	echo 'setcs sourcepath = ( $$sourcepath $(SKY130_ORIGINAL_MODELS) )' >> $(BUILD)/$@/.spiceinit
	cp sky130_ratio.sp $(BUILD)/$@/
	cd $(BUILD)/$@ && $(NGSPICE) sky130_ratio.sp > ratio.log 2>&1
	$(PYTHON) matching.py $@ $(BUILD)/$@/ratio.log

sg13g2:
	rm -rf $(BUILD)/$@ && mkdir -p $(BUILD)/$@
	cp $(SG13G2_MODELS)/.spiceinit $(BUILD)/$@/.spiceinit
	cp sg13g2_ratio.sp $(BUILD)/$@/
	cd $(BUILD)/$@ && PDK_ROOT=$(PDK_ROOT) PDK=ihp-sg13g2 $(NGSPICE) sg13g2_ratio.sp > ratio.log 2>&1
	$(PYTHON) matching.py $@ $(BUILD)/$@/ratio.log

# The band table checks each unit's slot against the array's own, so it loads the project
# and the SG13G2 PCells.
band:
	PDK_ROOT=$(PDK_ROOT) PYTHONPATH=$(abspath ../../src) $(PYTHON) band.py
