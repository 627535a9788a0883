# kernelsteer build
PYTHON   ?= python3
PDK_ROOT ?= /opt/pdk
SLOW_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib
CONFIG   := signoff/kernelsteer.toml

RTL       := rtl/efb_modulator.sv
HOST_SO   := build/cosim/tone_host.so
WORDS_SVH := build/cosim/tone_words.svh

PIP_PACKAGES := pytest numpy matplotlib

.PHONY: all setup cosim rtl-bench reset-bench sta-loop flow unit-tests signoff tone crossings test clean

all: cosim

# Python packages that the benches, tests and plots import
setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check $(PIP_PACKAGES)

# Modulator and tone host for ngspice's d_cosim
cosim: $(HOST_SO)

$(WORDS_SVH): benches/tone_words.py model/reference.py
	$(PYTHON) benches/tone_words.py $@

# vlnggen names its library after the last .v argument, so a .sv build lands in .so
$(HOST_SO): benches/tone_host.sv $(RTL) $(WORDS_SVH)
	rm -rf build/cosim/_obj_dir build/cosim/.so
	cd build/cosim && ngspice vlnggen ../../benches/tone_host.sv ../../$(RTL) > vlnggen.log 2>&1
	@test -f build/cosim/.so || { tail -30 build/cosim/vlnggen.log; echo "vlnggen failed"; exit 1; }
	mv build/cosim/.so $@

rtl-bench:
	$(PYTHON) benches/rtl/run.py

reset-bench:
	$(PYTHON) benches/reset/run.py

# Loop timing: Yosys on the slow Liberty, then OpenSTA at 10 ns with a 5% derate
sta-loop:
	mkdir -p build/sta
	ln -sf $(SLOW_LIB) build/sta/slow.lib
	TMPDIR=/tmp yosys -q -l build/sta/yosys.log flow/sta_loop.ys
	sta -no_splash -exit flow/sta_loop.tcl | tee build/sta/sta.log

# Modulator through the stock OpenROAD flow into build/flow
flow:
	flow/orfs/run.sh

unit-tests: setup
	$(PYTHON) -m pytest -q tests

# Unit array layout, drawn by klayout -zz, which loads the kit's SG13_dev PCells (the Python module alone does not).
# The script also writes the rail drops that switch_margin reads, and its tables. The PCells write
# preprocessed code to a fixed name in the temporary folder, so each build gets a folder of its own
# to keep two builds from racing (faults build in parallel copies).
.PHONY: layout
layout: build/layout/unit_array.gds build/layout/unit_array_drops.spice

build/layout/unit_array.gds build/layout/unit_array_drops.spice &: layout/unit_array.py
	mkdir -p build/layout/tmp
	rm -f build/layout/unit_array_drops.spice
	TMPDIR=$$PWD/build/layout/tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
	  klayout -zz -r layout/unit_array.py > build/layout/unit_array_tables.txt; \
	  status=$$?; cat build/layout/unit_array_tables.txt; exit $$status
	@test -s build/layout/unit_array_drops.spice || { echo "layout/unit_array.py wrote no drops"; exit 1; }

# Extracted array for the converter's benches, each device's fingers merged
.PHONY: extract
extract: build/extracted/unit_array_merged.spice

build/extracted/unit_array_merged.spice: build/layout/unit_array.gds flow/merge_fingers.py circuit/unit_array.spice
	signoff extract signoff/unit_array.toml unit_array
	$(PYTHON) flow/merge_fingers.py build/extracted/unit_array.spice $@

# Sign-off of every configuration; prints the pending list first
signoff: cosim layout extract
	@echo "Pending items (signoff/pending):"; cat signoff/pending; echo
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; signoff run $$config || exit 1; \
	done

# Main job: the tone through the whole circuit at typical, with its spectrum
tone: setup cosim extract
	signoff sim $(CONFIG) tone --corner tt
	$(PYTHON) doc/plot_spectrum.py build/signoff/kernelsteer.sim.tone/spec/tone/tt doc/tone_spectrum_tt.png

# Shortest bench of each block at the crossings of the supply, temperature and
# passive ranges, outside CI; misses are printed and recorded, not fatal
CROSSINGS     := benches/crossings.toml
CROSS_BENCHES := array_match step unit_toggle digital switch_margin
CROSS_CASES   := ss_cold: ss_hot:vdd=1.32,vddd=1.32 ff_hot:vdd=1.08,vddd=1.08 ff_hot:temp=-40 \
                 ss_bcs_cold: ss_bcs_cold:vdd=1.32,vddd=1.32 ff_wcs_hot: ff_wcs_hot:vdd=1.32,vddd=1.32 \
                 ss_hot:vdd=1.08,vddd=1.32 ss_hot:vdd=1.32,vddd=1.08 ff_hot:vdd=1.08,vddd=1.32 ff_hot:vdd=1.32,vddd=1.08

crossings: setup extract
	mkdir -p build/crossings
	rm -f build/crossings/*.txt
	@for case in $(CROSS_CASES); do echo $$case; done | xargs -P 4 -I CASE sh -c '\
	  case=CASE; corner=$${case%%:*}; at=$${case#*:}; flags=""; name=$$corner; \
	  for setting in $$(echo $$at | tr , " "); do flags="$$flags --at $$setting"; name="$${name}_$$setting"; done; \
	  echo "crossing $$corner $$at"; \
	  signoff sim $(CROSSINGS) $(CROSS_BENCHES) --corner $$corner --samples 0 $$flags --out build/crossings/$$name \
	    > build/crossings/$$name.txt 2>&1'
	@cat build/crossings/*.txt | grep -v '^Not a sign-off'

test: unit-tests signoff

clean:
	rm -rf build obj_dir
