# SALFA: 5-bit 2 GS/s flash ADC macro, IHP SG13G2.
# make setup     Python packages the scripts import (the EDA tools and the kit
#                are the machine's: ngspice, signoff, $PDK_ROOT/ihp-sg13g2)
# make netlists  regenerate the generated netlists (ladder, encoder and cml2cmos, capture bench, Vce probe)
# make check-generated  fail if a committed generated file is stale
# make layout    the drawn ladder: build/ladder.gds and build/ladder.png
# make run       the whole converter at typical: ENOB, code errors, power and
#                its spectrum (build/run/spectrum.png); signoff also runs the
#                3 GS/s and 85 C variants of the adc rows at typical
# make test      what CI runs: signoff run on every configuration in signoff/,
#                then the Python tests
# make crossed   each block's shortest bench at the crossed corners, outside
#                CI: doc/crossed_corners.md (generated)
# make model-plots  the model bench at typical, then the datasheet's INL, DNL
#                and ENOB-against-frequency plots from it (doc/model_*.png)
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(CONFIGS))
MAGIC ?= magic
MAGICRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

.PHONY: setup netlists check-generated layout run test pytest signoff crossed model-plots

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

netlists:
	$(PYTHON) scripts/gen_ladder.py
	$(PYTHON) scripts/gen_encoder.py
	$(PYTHON) scripts/gen_capture_bench.py
	$(PYTHON) scripts/gen_vce_probe.py

check-generated: netlists
	git diff --exit-code -- cells/ladder.spice layout/ladder_sizes.tcl cells/encoder.spice cells/cml2cmos.spice benches/encoder.sp benches/capture.sp benches/vce_probe.inc

layout: build/ladder.gds build/ladder.png

build/ladder.gds: layout/ladder.tcl layout/ladder_sizes.tcl layout/pcells.py
	mkdir -p build
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/ladder.tcl > build/ladder_magic.log 2>&1
	test -s $@

build/ladder.png: build/ladder.gds scripts/plot_layout.py
	$(KLAYOUT_PYTHON) scripts/plot_layout.py build/ladder.gds ladder $@ 1600

run: setup layout
	mkdir -p build/run
	$(SIGNOFF) sim signoff/salfa.toml adc --corner typ --samples 0 | tee build/run/adc.log
	$(PYTHON) scripts/plot_spectrum.py build/signoff/salfa.sim.adc/spec/adc/typ build/run/spectrum.png

signoff: layout
	@for c in $(CONFIGS); do echo "== signoff run $$c"; $(SIGNOFF) run $$c || exit 1; done

pytest:
	$(PYTHON) -m pytest -q tests

test: setup check-generated signoff pytest

crossed: setup
	$(PYTHON) scripts/crossed_corners.py -j 1

model-plots: setup layout
	$(SIGNOFF) sim signoff/salfa.toml model --corner typ --samples 0
	$(PYTHON) scripts/plot_model.py build/signoff/salfa.sim.model/spec/model/typ doc "model bench, typ"
