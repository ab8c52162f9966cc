# sesame-nanoamp build and checks

SIGNOFF ?= signoff
CONFIG := signoff/nanoamp.toml
COSIM := build/cosim/nanoamp_cosim.so
RTL := rtl/nanoamp_seq.sv rtl/nanoamp_cosim.v

.PHONY: all cosim lint convert bench test signoff lock clean layout layout-plot

all: cosim

cosim: $(COSIM)

# vlnggen takes the library's name from the first .v file, so the wrapper goes last
$(COSIM): $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module nanoamp_cosim -Wall \
		$(addprefix ../../,$(RTL)) > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	test -f $@

# drawn core
PDK_ROOT ?= /opt/pdk
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT := build/layout/nanoamp_core.gds

layout: $(LAYOUT)

# Magic waits at its console after a script error, so its input is closed
$(LAYOUT): layout/nanoamp_core.tcl
	rm -rf build/layout && mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/nanoamp_core.tcl < /dev/null \
		> build/layout/magic.log 2>&1 || { grep -v Diagnostic build/layout/magic.log | tail -20; exit 1; }
	test -f $@

layout-plot: doc/nanoamp_core_layout.png

doc/nanoamp_core_layout.png: $(LAYOUT) layout/plot_layout.py
	klayout -zz -r layout/plot_layout.py

lint:
	verilator --lint-only -Wall --top-module nanoamp_seq rtl/nanoamp_seq.sv

# main job: the three test currents at typical
convert: cosim
	$(SIGNOFF) sim $(CONFIG) convert --corner tt

# one bench at one corner while designing: make bench BENCH=hold CORNER=ss_cold
BENCH ?= hold
CORNER ?= tt
bench: cosim
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the project's tests, then the whole sign-off, timed, then what is still open
test: cosim lint
	tests/run
	@start=$$(date +%s); \
	$(SIGNOFF) run $(CONFIG); status=$$?; \
	echo "sign-off wall time: $$(( $$(date +%s) - start )) s"; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

signoff: cosim
	$(SIGNOFF) run $(CONFIG)

lock:
	$(SIGNOFF) lock

clean:
	rm -rf build
