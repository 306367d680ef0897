XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LEAVES := gabrine_ladder gabrine_comparator gabrine_srlatch gabrine_clock
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

REPLAY := build/rtl/gabrine_encoder_replay.vvp
MODEL := build/model/gabrine_model_bench
VENV := .venv
PYTHON := $(VENV)/bin/python
# benches' post scripts call python3, which must be the project's environment
RUN := env PATH=$(CURDIR)/$(VENV)/bin:$$PATH
JOBS ?= 3

.PHONY: all netlist rtl model layout flow venv test signoff check demo checks crossings fine-ramp clean

all: netlist rtl model layout flow

rtl: $(REPLAY)

netlist: $(NETLISTS)

model: $(MODEL)

# xschem exits 0 on a missing symbol, so the subckt line is checked too
build/netlist/%.spice: analog/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subckt line"; rm -f $@; exit 1; }
	@! grep -qi 'symbol not found\|^\*\*\*\* *error' $@ || { echo "netlist of $* is broken"; rm -f $@; exit 1; }

layout: build/layout/gabrine_slice.gds

# magic reports a script error on its log and still exits 0, so the GDS is removed first and checked after
build/layout/gabrine_slice.gds: layout/gabrine_slice.tcl
	@mkdir -p build/layout
	rm -f build/layout/*.mag $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/gabrine_slice.tcl \
		< /dev/null > magic.log 2>&1
	@! grep -q '^Error' build/layout/magic.log || { cat build/layout/magic.log; rm -f $@; exit 1; }
	@test -s $@ || { tail -20 build/layout/magic.log; echo "magic wrote no layout"; exit 1; }

# logic bench around the model, and the encoder's reset test
LOGIC := build/logic/obj/Vgabrine_logic_tb
RESET := build/logic/gabrine_encoder_reset.vvp
MODEL_SOURCE ?= model/gabrine_model.sv

.PHONY: logic
all: logic
logic: $(LOGIC) $(RESET)

# verilator's own make runs on one job, so the build stays in the logic bench's share of the machine
$(LOGIC): model/gabrine_logic_tb.sv $(MODEL_SOURCE) rtl/gabrine_encoder.sv
	@mkdir -p build/logic
	verilator --binary --timing -j 1 -Wno-fatal --top-module gabrine_logic_tb \
		-Mdir build/logic/obj -o Vgabrine_logic_tb $^ > build/logic/verilator.log 2>&1 \
		|| { tail -30 build/logic/verilator.log; exit 1; }

$(RESET): rtl/gabrine_encoder_reset_tb.sv rtl/gabrine_encoder.sv
	@mkdir -p build/logic
	iverilog -g2012 -Wall -o $@ $^

# the ramp benches' post replays their printed encoder inputs through this image
$(REPLAY): rtl/gabrine_encoder_replay.sv rtl/gabrine_encoder.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

# the encoder through the stock OpenROAD flow, then on the kit's cell transistors for the benches
CELLS_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
ENCODER_SPICE := build/flow/gabrine_encoder.spice

flow: $(ENCODER_SPICE)

$(ENCODER_SPICE): flow/run.sh flow/config.mk flow/gabrine_encoder.sdc flow/report.tcl rtl/gabrine_encoder.sv \
		gabrine/flowreport.py gabrine/cellnetlist.py
	rm -f $@
	flow/run.sh build/flow
	python3 -m gabrine.cellnetlist build/flow/gabrine_encoder_routed.v $(CELLS_SPICE) $@ \
		--ports clk pd 'therm[0:14]' 'code[0:3]' valid VDD VSS

# the model's benches run this image with their own parameter files
$(MODEL): model/gabrine_model_bench.sv model/gabrine_model.sv rtl/gabrine_encoder.sv
	@mkdir -p build/model
	verilator --binary --timing -Wall -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL -Wno-BLKSEQ -Wno-PROCASSINIT -O2 \
		--top-module gabrine_model_bench --Mdir build/model/obj -o gabrine_model_bench $^ > build/model/verilator.log 2>&1 \
		|| { cat build/model/verilator.log; exit 1; }
	cp build/model/obj/gabrine_model_bench $@

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

test: venv rtl model
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole; a failing one fails the target after the rest have run
signoff: all venv
	@status=0; configs=; \
	$(PYTHON) -m gabrine.cputime watch build/signoff build/cputime.tsv & meter=$$!; \
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		$(RUN) signoff run $$config || status=1; \
		configs="$$configs $$(basename $$config .toml)"; \
	done; \
	kill -TERM $$meter; wait $$meter || status=1; \
	$(PYTHON) -m gabrine.cputime report build/cputime.tsv build/signoff $$configs || status=1; \
	times > build/times.txt; echo "CPU of every process of this target, user and system: $$(tail -n 1 build/times.txt)"; \
	echo "signoff/pending:"; sed 's/^/  /' signoff/pending; \
	exit $$status

check: test signoff

# the converter at tt over the code-centre staircase, with its codes
demo: all venv
	$(RUN) signoff sim signoff/gabrine.toml adc_function --corner tt
	$(RUN) python3 -m gabrine.post adc_function --codes build/signoff/gabrine.sim.adc_function/spec/adc_function/tt

# block checks behind the datasheet's timing figures at every corner, and the slice's energy, outside CI
checks: all venv
	$(RUN) signoff sim benches/checks.toml chk_clock chk_ladder --corner tt,ss_hot,ss_cold,ff_hot -j $(JOBS)
	$(RUN) signoff sim benches/checks.toml cmp_energy --corner tt -j $(JOBS)

# each block's shortest bench at the crossings of the ranges that the corners leave out, outside CI
CROSSINGS := ss_cold_1v98,ff_hot_1v62,ss_hot_rc_low,ff_cold_rc_high
crossings: all venv
	$(RUN) signoff sim benches/checks.toml chk_ladder chk_clock cmp_delay adc_transitions --corner $(CROSSINGS) -j $(JOBS)

# 100 conversions per LSB at tt and ss_cold over the dnl row's four mismatch samples,
# outside CI: about an hour of one core per run, eight runs
fine-ramp: all venv
	$(RUN) signoff sim benches/fine_ramp.toml adc_ramp_fine -j $(JOBS)

clean:
	rm -rf build $(VENV)
