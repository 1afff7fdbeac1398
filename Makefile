# Fractia build and checks

PYTHON  ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CELLS    = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
RTL      = rtl/fractia_ctrl.sv rtl/fractia_cosim.v
export TMPDIR ?= /tmp

.PHONY: all deps cosim ctrl layout power-record records dark-record crossings stress test check logic-bench logic-gates logic-reset flow frame offset-full-length signoff clean

OUT ?= build/logic

all: cosim ctrl layout

cosim: build/cosim/fractia_cosim.so

ctrl: build/ctrl/fractia_ctrl.spice

# Draw the column, the sample-and-hold, the comparator and the dark ramp from the kit's PCells, then their pictures for the documents
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT_PYTHON) layout/column.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT_PYTHON) layout/sample_hold.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT_PYTHON) layout/comparator.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT_PYTHON) layout/dark_ramp.py
	$(KLAYOUT_PYTHON) layout/plot_layout.py column 360 1600
	$(KLAYOUT_PYTHON) layout/plot_layout.py sample_hold 800 690
	$(KLAYOUT_PYTHON) layout/plot_layout.py comparator 780 690
	$(KLAYOUT_PYTHON) layout/plot_layout.py dark_ramp 1000 160

# Compile the control for ngspice d_cosim
build/cosim/fractia_cosim.so: $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice -- vlnggen -sv --top-module fractia_cosim \
	    $(abspath rtl/fractia_ctrl.sv) $(abspath rtl/fractia_cosim.v) > vlnggen.log 2>&1
	test -s $@ || { tail -20 build/cosim/vlnggen.log; exit 1; }

# Map the control onto kit cells and write it as SPICE
build/ctrl/fractia_ctrl.spice: rtl/fractia_ctrl.sv rtl/synth.ys fractia/spice_netlist.py
	mkdir -p build/ctrl
	cp $(CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib build/ctrl/typ.lib
	yosys -q -l build/ctrl/synth.log rtl/synth.ys
	$(PYTHON) -m fractia.spice_netlist build/ctrl/fractia_ctrl.json \
	    $(CELLS)/spice/sg13g2_stdcell.spice fractia_ctrl $@

# Self-checking bench of the control, against its reference model
logic-bench:
	rm -rf $(OUT)/bench && mkdir -p $(OUT)/bench
	verilator --binary --timing --timescale 1ns/1ps -Wall -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL \
	    -Wno-ZERODLY --top-module fractia_ctrl_tb -Mdir $(OUT)/bench \
	    rtl/fractia_ctrl.sv tests/logic/fractia_ctrl_tb.sv > $(OUT)/bench/build.log 2>&1 \
	    || { tail -20 $(OUT)/bench/build.log; exit 1; }
	$(OUT)/bench/Vfractia_ctrl_tb

# The same bench on the synthesised kit-cell netlist, in Icarus
CELL_MODELS = $(CELLS)/verilog/sg13g2_udp.v $(CELLS)/verilog/sg13g2_stdcell.v
logic-gates: build/ctrl/fractia_ctrl.spice
	mkdir -p $(OUT)
	iverilog -g2012 -gno-specify -DFUNCTIONAL -o $(OUT)/gates.vvp -s fractia_ctrl_tb \
	    $(CELL_MODELS) build/ctrl/fractia_ctrl.v tests/logic/fractia_ctrl_tb.sv 2> $(OUT)/gates_build.log \
	    || { grep -v sorry $(OUT)/gates_build.log | tail -20; exit 1; }
	vvp -n $(OUT)/gates.vvp

# Reset test of the control in Icarus
logic-reset:
	mkdir -p $(OUT)
	iverilog -g2012 -o $(OUT)/reset.vvp rtl/fractia_ctrl.sv tests/logic/fractia_ctrl_reset_tb.sv
	vvp -n $(OUT)/reset.vvp

# Place and route the control with the kit's flow, then time it at both corners
FLOW_OUT  = $(abspath $(OUT))/orfs
FLOW_LOGS = $(FLOW_OUT)/logs/ihp-sg13g2/fractia_ctrl/base
FLOW_VARS = DESIGN_CONFIG=$(abspath flow/config.mk) FRACTIA_ROOT=$(CURDIR) WORK_HOME=$(FLOW_OUT) \
            NUM_CORES=$(or $(CORES),2)
flow:
	rm -rf $(FLOW_OUT) && mkdir -p $(FLOW_OUT)
	@echo "flow: place and route into $(FLOW_OUT)"
	$(MAKE) -C $(FLOW_HOME) -f Makefile $(FLOW_VARS) > $(FLOW_OUT)/flow.log 2>&1 \
	    || { tail -30 $(FLOW_OUT)/flow.log; exit 1; }
	for corner in slow fast; do \
	    echo "flow: timing at $$corner"; \
	    TIMING_CORNER=$$corner $(MAKE) -s -C $(FLOW_HOME) -f Makefile $(FLOW_VARS) \
	        RUN_SCRIPT=$(abspath flow/timing.tcl) RUN_LOG_NAME_STEM=timing_$$corner run \
	        > /dev/null 2>&1 || { tail -30 $(FLOW_LOGS)/timing_$$corner.log; exit 1; }; \
	done
	$(PYTHON) -m fractia.flow_report $(FLOW_LOGS)

# Compare the controller's power estimate with its kit cells in ngspice over the wake-up wait, outside CI
# The routed design joins the record once make flow has run with the same OUT
power-record: ctrl
	rm -rf build/power_record
	$(PYTHON) -m fractia.power --record build/power_record \
	    $(if $(wildcard $(OUT)/orfs/results/ihp-sg13g2/fractia_ctrl/base/6_final.spef),--routed $(OUT)/orfs/results/ihp-sg13g2/fractia_ctrl/base)
	cp build/power_record/controller_power.rst doc/records/controller_power.rst

# Record the model's DNL, INL and photon transfer at typical, outside CI
records:
	signoff sim signoff/fractia.toml model noise --corner tt --at temp=27 --out build/records
	$(PYTHON) -m fractia.records build/records

# Run each block's shortest benches at the crossings of the ranges, outside CI
# A missed row is recorded too, so signoff's exit status does not stop the record.
CROSSING_BENCHES = ctia_loop linearity gain sh_loop comparator bias_wake level_up power_switch
CROSSING_CORNERS = ss_cold_high,ff_hot_low,ss_passives_bcs,ff_passives_wcs
crossings: all
	-signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) -j $(or $(CORES),4) \
	    --out build/crossings > build/crossings.log 2>&1
	$(PYTHON) -m fractia.crossings build/crossings.log doc/records/crossings.md

# Tabulate every device's largest voltages at fast, in power-down, at wake-up and in operation, outside CI
# The frame bench covers wake-up and two rows with the logic in d_cosim, and the powerdown bench
# the controller as kit cells with PD high.
STRESS = build/stress
STRESS_RUNS = $(STRESS)/spec/frame/fast $(STRESS)/spec/powerdown/fast
stress: all
	signoff sim signoff/fractia.toml frame powerdown --corner fast -j 2 --out $(STRESS)
	$(PYTHON) -m fractia.stress deck $(STRESS)/spec/frame/fast/run.sp $(STRESS)/spec/frame/fast/stress.sp \
	    --window pd:0.5u:1u --window wake:1u:6u --window run:6u:103.5u
	$(PYTHON) -m fractia.stress deck $(STRESS)/spec/powerdown/fast/run.sp $(STRESS)/spec/powerdown/fast/stress.sp \
	    --window pd:0.5u:1
	for run in $(STRESS_RUNS); do \
	    (cd $$run && SPICE_USERINIT_DIR=$(abspath $(STRESS))/spice ngspice -b stress.sp > stress.log 2>&1) & \
	done; wait
	$(PYTHON) -m fractia.stress report $(STRESS)/spec/frame/fast/stress.log --window pd --window wake --window run
	$(PYTHON) -m fractia.stress report $(STRESS)/spec/powerdown/fast/stress.log --window pd

deps:
	$(PYTHON) -m pip install -q --no-cache-dir -r requirements.txt

test: all
	$(PYTHON) -m pytest -q tests

# Unit tests, then every sign-off configuration
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
check: deps test
	status=0; for config in $(CONFIGS); do \
	    echo "check: signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; exit $$status

# Run the whole-macro frame bench at typical
frame: all
	signoff sim signoff/fractia.toml frame --corner tt

# Run the offset bench with the phase table's full integration, outside CI, to compare its sigma with the short one
offset-full-length: all
	signoff sim signoff/fractia.toml offset --corner tt -j 2 --at track_start=20e-6 --out build/offset_full_length

signoff: all
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build

# Record the compensated current of every dark code at three corners, model with transistor points, outside CI
dark-record: all
	signoff sim signoff/fractia.toml dark --corner tt,slow,fast -j 3 --out build/dark_record
	$(PYTHON) -m fractia.dark_record build/dark_record/spec/dark doc/records
