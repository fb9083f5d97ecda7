# BRING-UP LOGIC
# Lint, synthesis check, the Icarus reset test, the Verilator bench and training.
LOGIC_RTL := $(addprefix rtl/,dael_pkg.sv prbs7_gen.sv prbs7_chk.sv scan_track.sv lane.sv zcal_ctl.sv seq.sv regs.sv d2d.sv)
LANES ?= 16

.PHONY: logic-lint logic-verilator logic-yosys logic reset train

test: logic-lint

logic-lint: logic-verilator logic-yosys

logic-verilator:
	verilator --lint-only -Wall --top-module d2d $(LOGIC_RTL)

# Yosys and slang print warnings without failing, so the log is searched for them.
logic-yosys: build/logic/yosys.log

build/logic/yosys.log: $(LOGIC_RTL)
	@mkdir -p build/logic
	yosys -q -l $@.part -p "read_slang $(LOGIC_RTL) --top d2d; synth -top d2d; check -assert; stat" > /dev/null
	@if grep -E "^Warning|^ERROR|: warning:|: error:" $@.part; then echo "yosys: the synthesis of d2d is not clean"; exit 1; fi
	@mv $@.part $@

# The sign-off benches logic and reset, outside sign-off.
logic: netlists channel $(PACKAGES)
	$(PYTHON) -m dael.logic_bench --out build/logic

reset:
	$(PYTHON) -m dael.reset_bench --out build/reset

# TRAINING
# The corner's characterisation is made once into build/model/CORNER, then LANES lanes are trained.
train: $(PACKAGES)
	$(PYTHON) -m dael.train --corner $(CORNER) --lanes $(LANES) --check
	$(MAKE) netlists channel
	@test -s build/model/$(CORNER)/params.json || { mkdir -p build/model/$(CORNER) && \
	  $(PYTHON) -m dael.characterise --corner $(CORNER) --json build/model/$(CORNER)/params.json.part && \
	  mv build/model/$(CORNER)/params.json.part build/model/$(CORNER)/params.json; }
	$(PYTHON) -m dael.train --corner $(CORNER) --lanes $(LANES) --params build/model/$(CORNER)/params.json \
	  --json build/train/$(CORNER)/codes.json --plot build/train/$(CORNER)/trace.png
