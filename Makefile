# sesame-nanoamp build and checks

SIGNOFF ?= signoff
CONFIG := signoff/nanoamp.toml
COSIM := build/cosim/nanoamp_cosim.so
RTL := rtl/nanoamp_seq.sv rtl/nanoamp_cosim.v

.PHONY: all cosim lint convert bench switch test signoff lock clean

all: cosim

cosim: $(COSIM)

# vlnggen takes the library's name from the first .v file, so the wrapper goes last
$(COSIM): $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module nanoamp_cosim -Wall \
		$(addprefix ../../,$(RTL)) > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	test -f $@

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

# route switch on-resistance and off-current at every corner
SWITCH_CORNERS := tt ss_cold ff_hot sf_cold fs_hot
switch:
	@for corner in $(SWITCH_CORNERS); do \
		$(SIGNOFF) sim $(CONFIG) switch --corner $$corner --out build/signoff/switch_$$corner || exit 1; \
	done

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
