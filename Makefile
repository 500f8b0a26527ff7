# Headsag build, benches and sign-off

KIT_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
CONFIG := signoff/headsag.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := rtl/headsag_ctrl.sv
export TMPDIR := /tmp

.PHONY: all logic gates function flow logic-bench test lock clean

all: logic gates function

logic: build/headsag_ctrl.vvp

gates: build/gates/headsag_ctrl_gates.sp

build/headsag_ctrl.vvp: $(RTL) rtl/headsag_ctrl_cosim.sv
	mkdir -p build
	iverilog -g2012 -o $@ rtl/headsag_ctrl_cosim.sv $(RTL)

build/lib/typ.lib:
	mkdir -p build/lib
	cp $(KIT_CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib $@

build/gates/headsag_ctrl.json: $(RTL) scripts/synth.ys build/lib/typ.lib
	mkdir -p build/gates
	yosys -q -s scripts/synth.ys -l build/gates/synth.log

build/gates/headsag_ctrl_gates.sp: build/gates/headsag_ctrl.json scripts/gates2spice.py
	python3 scripts/gates2spice.py $< $(KIT_CELLS)/spice/sg13g2_stdcell.spice $@

# control logic through the stock OpenROAD flow, with its slacks and violations
flow:
	flow/run_flow.sh

# logic bench and reset test in Icarus
logic-bench:
	python3 scripts/logic_bench.py

# whole monitor at typical
function: logic gates
	signoff sim $(CONFIG) function --corner typ

test: logic gates
	python3 -m pytest -q tests
	signoff lock
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "Pending items (signoff/pending):"; cat signoff/pending; exit $$status

clean:
	rm -rf build
