PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

CROSSED_CORNERS := ff_hot_low,ss_cold_high,sf_hot_low,sf_cold_high,fs_hot_low,fs_cold_high,ss_passives_low,ff_passives_high
CROSSED_BENCHES := startup loop1 loop2 cmfb settling comparator clocks noise

LAYOUT_CELLS := ota1 sc1

.PHONY: all deps test layout gds plots check clean crossed spectrum characteristics offsets

all: deps layout
	signoff sim signoff/biesd2.toml dc --corner tt

deps:
	@$(PYTHON) -c 'import numpy, pytest' 2>/dev/null || $(PYTHON) -m pip install --no-cache-dir -q numpy pytest

test: deps
	$(PYTHON) -m pytest -q tests

# the drawn cells' GDS, and the netlists that the benches simulate: signoff's extraction of
# each (it refuses a layout that does not match its schematic) with its parallel transistors
# merged by layout/merge.tcl
layout: gds $(LAYOUT_CELLS:%=build/extracted/%_merged.spice)

gds: $(LAYOUT_CELLS:%=build/gds/%.gds)

# signoff extract names the nets and orders the ports from the schematic
build/extracted/%_merged.spice: build/gds/%.gds analog/%.spice layout/extract.toml layout/merge.tcl
	signoff extract layout/extract.toml $*
	tclsh layout/merge.tcl build/extracted/$*.spice > $@.tmp
	mv $@.tmp $@

# magic exits 0 when the kit's start-up file fails, so the gds is checked for
build/gds/%.gds: layout/%.tcl
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	mkdir -p build/gds
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< < /dev/null > build/gds/$*.log 2>&1 || { cat build/gds/$*.log; exit 1; }
	@test -s $@ || { cat build/gds/$*.log; echo "$@ was not written" >&2; exit 1; }

# the datasheet's pictures, committed: layouts from the GDS with KLayout, curves from one
# run each of the model, the wake-up and the extracted first integrator
plots: deps layout
	@$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install --no-cache-dir -q matplotlib
	$(PYTHON_EXE) doc/plots/layout_png.py build/gds/ota1.gds doc/layout_ota1.png
	$(PYTHON_EXE) doc/plots/layout_png.py build/gds/sc1.gds doc/layout_sc1.png
	signoff sim signoff/biesd2.toml wakeup model --corner tt --samples 0 -j 2 --out build/plots > build/plots.log 2>&1 || { cat build/plots.log; exit 1; }
	signoff sim signoff/integrator1.toml settling --corner ss_cold --out build/plots_settling >> build/plots.log 2>&1 || { cat build/plots.log; exit 1; }
	PYTHONPATH=. $(PYTHON) doc/plots/curves.py spectrum build/plots/spec/model/tt/bits.txt doc/spectrum_model_tt.png \
		"model at tt, -6 dBFS, 65,536 cycles, commit $$(git rev-parse --short HEAD)"
	PYTHONPATH=. $(PYTHON) doc/plots/curves.py wakeup build/plots/spec/wakeup/tt/wakeup.dat doc/wakeup_tt.png \
		"wake-up on transistors at tt, commit $$(git rev-parse --short HEAD)"
	PYTHONPATH=. $(PYTHON) doc/plots/curves.py settling build/plots_settling/spec/settling/ss_cold/settle.dat doc/settling_ss_cold.png \
		"first integrator, extracted, ss_cold, commit $$(git rev-parse --short HEAD)"

check: test layout
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build

crossed: deps
	mkdir -p build
	-signoff sim crossed/crossed.toml $(CROSSED_BENCHES) --schematic --corner $(CROSSED_CORNERS) -j 4 --out build/crossed > build/crossed.log 2>&1
	tclsh crossed/table.tcl build/crossed/spec/values.csv $$(git rev-parse --short HEAD) $(CROSSED_BENCHES) > doc/crossed.rst

# 4,096 counted cycles of a -6 dBFS tone on transistors at tt and ff_hot (hours each on one core),
# beside the model's spread over 50 such records with its noise off; the figures land in
# build/spectrum.log, and the transistors' spectra in doc/spectrum_transistors_CORNER.png
spectrum: deps layout
	mkdir -p build
	signoff sim spectrum/spectrum.toml tone tone_model --corner tt,ff_hot -j 4 --out build/spectrum > build/spectrum.log 2>&1; status=$$?; cat build/spectrum.log; exit $$status
	@$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install --no-cache-dir -q matplotlib
	for corner in tt ff_hot; do \
		PYTHONPATH=. $(PYTHON) doc/plots/curves.py spectrum build/spectrum/spec/tone/$$corner/tone.bits doc/spectrum_transistors_$$corner.png \
			"transistors at $$corner, -6 dBFS, 4,096 cycles, commit $$(git rev-parse --short HEAD)" || exit 1; \
	done

# the datasheet's table of every row at every corner, from the last whole signoff run
characteristics:
	@test -s build/signoff/biesd2/spec/values.csv || { echo "run make check first" >&2; exit 1; }
	tclsh doc/characteristics.tcl build/signoff/biesd2/spec/values.csv $$(git rev-parse --short HEAD) > doc/characteristics.rst

# OTA1's offset in both modes over the ten mismatch samples at tt, from the whole circuit at 0 of
# full scale (about 20 transistor runs of 10 to 15 CPU-minutes each); the table lands in
# doc/offsets.rst, failures too
offsets: deps layout
	mkdir -p build
	-signoff sim offsets/offsets.toml offset --corner tt --samples 10 -j 4 --out build/offsets > build/offsets.log 2>&1
	tclsh offsets/table.tcl build/offsets/spec/offset $$(git rev-parse --short HEAD) 10 > doc/offsets.rst
