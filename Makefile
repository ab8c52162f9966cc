# sesame-nanoamp build and checks

SIGNOFF ?= signoff
CONFIG := signoff/nanoamp.toml
COSIM := build/cosim/nanoamp_cosim.so
RTL := rtl/nanoamp_seq.sv rtl/nanoamp_cosim.v
MODEL_SIM := build/model/model_bench
MODEL_SOURCES := model/model_bench.sv rtl/nanoamp_seq.sv model/nanoamp_analog.sv

.PHONY: all cosim model-sim lint convert bench transfer crossings model plots switch noise thresholds transfer-model flow layout layout-plot test signoff lock clean

all: cosim model-sim

cosim: $(COSIM)

# vlnggen takes the library's name from the first .v file, so the wrapper goes last
$(COSIM): $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module nanoamp_cosim -Wall \
		$(addprefix ../../,$(RTL)) > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	test -f $@

# the model bench that benches/model.sh runs, with the checksums of its sources
model-sim: $(MODEL_SIM)

# The bench goes first, so that its timescale covers the other two files.
$(MODEL_SIM): $(MODEL_SOURCES)
	rm -rf build/model && mkdir -p build/model
	verilator --binary --timing --sched-zero-delay -j 2 --top-module model_bench --Mdir build/model/obj \
		-o model_bench $(MODEL_SOURCES) > build/model/verilator.log 2>&1 \
		|| { tail -n 30 build/model/verilator.log; exit 1; }
	cp build/model/obj/model_bench $@
	sha256sum $(MODEL_SOURCES) > build/model/sources.sha256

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

# main job: the three test currents at typical, 509 nA both first after reset and last
# signoff sim also judges model_agreement, which convert's post script feeds from the model and which
# stays unmeasured where the model bench reads no comparator threshold, so the run is judged by the
# deck's own result lines: four codes and code_error_lsb.
CONVERT_OUT := build/signoff/convert
convert: cosim layout $(MODEL_SIM)
	@rm -rf $(CONVERT_OUT) && mkdir -p build/signoff
	@echo "converting 509, 341, 3 and 509 nA at tt, which takes several minutes (log in $(CONVERT_OUT).log)"
	@$(SIGNOFF) sim $(CONFIG) convert --corner tt --out $(CONVERT_OUT) > $(CONVERT_OUT).log 2>&1; \
	status=$$?; \
	log=$(CONVERT_OUT)/spec/convert/tt/run.log; \
	results=$$(grep -s -E '^input [0-9.]+ nA code [01]{8} \([0-9]+\) ideal [0-9]+$$' $$log); \
	if [ "$$(printf '%s\n' "$$results" | grep -c .)" -ne 4 ] || ! grep -q -s '^code_error_lsb = ' $$log; then \
		tail -n 20 $(CONVERT_OUT).log; \
		echo "convert gave no complete result (signoff sim exit status $$status)"; \
		exit 1; \
	fi; \
	printf '%s\n' "$$results"

# twenty conversions in four decks at tt and ss_cold, kept out of CI
# TRANSFER_FLAGS=--schematic runs the core's schematic in place of its extracted netlist.
TRANSFER_FLAGS ?=
transfer: cosim layout
	mkdir -p build/signoff
	for corner in tt ss_cold; do for part in 1 2 3 4; do echo $$corner $$part; done; done | \
	xargs -P 4 -n 2 sh -c '$(SIGNOFF) sim $(CONFIG) transfer_$$1 --corner $$0 $(TRANSFER_FLAGS) \
		--out build/signoff/transfer_$$0_$$1 > build/signoff/transfer_$$0_$$1.log 2>&1; \
		status=$$?; grep -h "^input" build/signoff/transfer_$$0_$$1/spec/transfer_$$1/$$0/run.log; \
		tail -n 3 build/signoff/transfer_$$0_$$1.log; exit $$status'

# transfer_4's five inputs near a decision threshold at every corner on the extracted core, with
# the model's codes from its block runs at the same corner, kept out of CI
# Each run is judged by its files, so a miss stays in the table and the target fails only where
# the transistors or the model gave no codes.
TRANSFER_MODEL_CORNERS ?= tt ss_cold ff_hot sf_cold fs_hot
transfer-model: cosim layout $(MODEL_SIM)
	@mkdir -p build/signoff
	@echo "converting transfer_4 at $(TRANSFER_MODEL_CORNERS) with the model beside, which takes about half an hour (logs in build/signoff/transfer_model_*.log)"
	@echo $(TRANSFER_MODEL_CORNERS) | tr ' ' '\n' | xargs -P 5 -I '{}' sh -c 'rm -rf build/signoff/transfer_model_{}; \
		$(SIGNOFF) sim $(CONFIG) transfer_4 --corner {} --out build/signoff/transfer_model_{} \
		> build/signoff/transfer_model_{}.log 2>&1 || true'
	@status=0; printf '%-8s %9s %11s %6s %6s %5s\n' corner input_na transistors model ideal diff; \
	for corner in $(TRANSFER_MODEL_CORNERS); do \
		folder=build/signoff/transfer_model_$$corner/spec/transfer_4/$$corner; \
		if ! grep -q -s '^transfer_error_lsb = ' $$folder/run.log; then \
			tail -n 3 build/signoff/transfer_model_$$corner.log | sed "s/^/$$corner: /"; \
			echo "$$corner: no complete set of transistor codes"; status=1; continue; \
		fi; \
		{ grep -s '^model input ' $$folder/post.log; grep '^input ' $$folder/run.log; } | awk -v corner=$$corner ' \
			$$1 == "model" { model[$$3] = $$6 + 0; next } \
			!($$2 in model) { printf "%-8s %9s %11d %6s %6d %5s\n", corner, $$2, $$5, "none", $$7, "none"; missing = 1; next } \
			{ difference = model[$$2] - $$5; printf "%-8s %9s %11d %6d %6d %5d\n", corner, $$2, $$5, model[$$2], $$7, difference; \
				if (difference < 0) difference = -difference; if (difference > worst) worst = difference } \
			END { if (missing) exit 1; printf "%-8s worst model-transistor difference %d LSB\n", corner, worst }' \
		|| { status=1; grep -s -h 'not measured' $$folder/post.log | sed "s/^/$$corner: /" \
			|| echo "$$corner: the model gave no codes, see $$folder/post.log"; }; \
	done; exit $$status

# each block's short benches once at the crossings in benches/crossings.toml, kept out of CI
CROSSINGS := ff_1v6_hot ss_2v0_cold ss_rc_low ff_rc_high
CROSSING_BENCHES := loop hold doubling bias_start switch comparator ref_sink
crossings: cosim layout
	mkdir -p build/signoff
	cat $(CONFIG) benches/crossings.toml > build/crossings.toml
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
		echo $$corner $$bench; done; done | \
	xargs -P 4 -n 2 sh -c '$(SIGNOFF) sim build/crossings.toml $$1 --corner $$0 \
		--out build/signoff/crossing_$$0_$$1 > build/signoff/crossing_$$0_$$1.log 2>&1; \
		status=$$?; tail -n 4 build/signoff/crossing_$$0_$$1.log; exit $$status'

# the model bench alone at every corner, eight mismatch draws each, as the sign-off runs it
MODEL_CORNERS := tt ss_cold ff_hot sf_cold fs_hot
model: cosim layout $(MODEL_SIM)
	@status=0; for corner in $(MODEL_CORNERS); do \
		$(SIGNOFF) sim $(CONFIG) model --corner $$corner --samples 8 -j 3 \
			--out build/signoff/model_$$corner || status=1; \
	done; exit $$status

# the datasheet's model curves, from one model bench run at each corner without mismatch
# signoff sim exits non-zero while sndr misses, so each run is judged by the files the plots read.
plots: cosim layout $(MODEL_SIM)
	mkdir -p build/signoff
	echo $(MODEL_CORNERS) | tr ' ' '\n' | xargs -P 5 -I '{}' sh -c '$(SIGNOFF) sim $(CONFIG) model \
		--corner {} --samples 0 --out build/signoff/plot_{} > build/signoff/plot_{}.log 2>&1; \
		test -s build/signoff/plot_{}/spec/model/{}/model_cells.csv || { tail -n 5 build/signoff/plot_{}.log; exit 1; }'
	python3 doc/plot_datasheet.py $(foreach corner,$(MODEL_CORNERS),build/signoff/plot_$(corner)/spec/model/$(corner))

# sampled and transferred noise of one si_cell at every corner, from .noise, and its settling
NOISE_CORNERS := tt ss_cold ff_hot sf_cold fs_hot
NOISE_BENCHES := noise_sample noise_transfer settle
noise:
	mkdir -p build/signoff
	sed -E 's/ klu([" ])/\1/' $(CONFIG) > build/noise.toml
	! grep -q klu build/noise.toml
	cat benches/noise.toml >> build/noise.toml
	@status=0; for corner in $(NOISE_CORNERS); do for bench in $(NOISE_BENCHES); do \
		$(SIGNOFF) sim build/noise.toml $$bench --corner $$corner \
			--out build/signoff/$${bench}_$$corner > build/signoff/$${bench}_$$corner.log 2>&1 || status=1; \
		echo "== $$bench $$corner"; \
		grep -E '^[a-z_]+ = ' build/signoff/$${bench}_$$corner/spec/$$bench/$$corner/run.log || status=1; \
	done; done; exit $$status

# each history's comparator threshold at every corner without mismatch, searched with a bench
# current into bus_sum, kept out of CI
# The table is printed from each run's thresholds.csv, and a history without a bracket fails the target.
THRESHOLD_CORNERS := tt ss_cold ff_hot sf_cold fs_hot
thresholds: layout
	@mkdir -p build/signoff
	@echo "searching the thresholds at $(THRESHOLD_CORNERS), which takes 20 to 45 minutes (logs in build/signoff/thresholds_*.log)"
	@status=0; echo $(THRESHOLD_CORNERS) | tr ' ' '\n' | xargs -P 5 -I '{}' sh -c '$(SIGNOFF) sim $(CONFIG) thresholds \
		--corner {} --samples 0 --out build/signoff/thresholds_{} > build/signoff/thresholds_{}.log 2>&1 || \
		{ tail -n 3 build/signoff/thresholds_{}.log; exit 1; }' || status=1; \
	printf '%-8s %-7s %12s  %s\n' corner history threshold_na bracket; \
	for corner in $(THRESHOLD_CORNERS); do \
		table=build/signoff/thresholds_$$corner/spec/thresholds/$$corner/thresholds.csv; \
		for history in 00 01 10 11; do \
			row=$$(grep -s "^$$history," $$table) || { status=1; row=$$history,none; }; \
			printf '%s\n' "$$row" | awk -F, -v corner=$$corner 'function volts(v) { return v < 5e-4 && v > -5e-4 ? 0 : v } \
				NF < 7 { printf "%-8s %-7s %12s  no bracket\n", corner, $$1, "none"; next } \
				{ printf "%-8s %-7s %12.3f  %.3f nA gave 0 (cmp %.3f V), %.3f nA gave 1 (cmp %.3f V)\n", \
					corner, $$1, $$2, $$3, volts($$4), $$5, volts($$6) }'; \
		done; \
	done; exit $$status

# the sequencer through the stock OpenROAD flow, timed at the slow and fast corners (run folder build/flow)
flow:
	benches/flow.sh

# one bench at one corner while designing: make bench BENCH=hold CORNER=ss_cold
BENCH ?= hold
CORNER ?= tt
bench: cosim layout $(MODEL_SIM)
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# route switch on-resistance and off-current at every corner
SWITCH_CORNERS := tt ss_cold ff_hot sf_cold fs_hot
switch: layout
	@for corner in $(SWITCH_CORNERS); do \
		$(SIGNOFF) sim $(CONFIG) switch --corner $$corner --out build/signoff/switch_$$corner || exit 1; \
	done

# the project's tests, then both sign-off configurations whole, timed, then what is still open
CONFIGS := signoff/nanoamp_core.toml $(CONFIG)
test: cosim lint layout $(MODEL_SIM)
	tests/run
	@status=0; start=$$(date +%s); \
	for config in $(CONFIGS); do \
		begin=$$(date +%s); \
		$(SIGNOFF) run $$config || status=1; \
		echo "sign-off wall time of $$config: $$(( $$(date +%s) - begin )) s"; \
	done; \
	echo "sign-off wall time: $$(( $$(date +%s) - start )) s"; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

signoff: cosim layout $(MODEL_SIM)
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

lock:
	$(SIGNOFF) lock

clean:
	rm -rf build
