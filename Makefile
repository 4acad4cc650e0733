# Veelock deskew channel

SIGNOFF ?= signoff
CONFIG := signoff/deskew.toml
CORNER ?= tt
RTL := rtl/deskew_ctrl_cosim.v rtl/deskew_ctrl.sv rtl/updown_counter.sv rtl/ripple_prescaler.sv rtl/clock_gate.sv
COSIM := build/cosim/deskew_ctrl_cosim.so

SYNTH_RTL := rtl/deskew_ctrl.sv rtl/updown_counter.sv rtl/ripple_prescaler.sv rtl/clock_gate.sv
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))
PYTHON_EXE ?= python3
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

.PHONY: pdk all cosim synth layout layout_png model typical_tables logic calibrate calibrate_early calibrate_mismatch \
	paths_mismatch range fine bpd paths codes flow test signoff clean \
	plots plot_coarse plot_fine plot_calibration plot_mismatch plot_tools

all: cosim synth layout

# The kit's models, generators and cells all come from PDK_ROOT
pdk:
	@test -n "$(PDK_ROOT)" && test -d "$(PDK_ROOT)/sky130A" || { \
		echo "PDK_ROOT must name the folder that holds sky130A (it is '$(PDK_ROOT)')" >&2; exit 1; }

# Verilated controller for d_cosim
cosim: $(COSIM)

$(COSIM): $(RTL)
	@echo "cosim: Verilating the controller for d_cosim, under a minute"
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen $(addprefix $(CURDIR)/,$(RTL)) > vlnggen.log 2>&1 \
		|| { tail -40 vlnggen.log; exit 1; }
	@# ngspice exits 0 when Verilator fails, so read the log too
	@if grep -q '%Error' build/cosim/vlnggen.log || [ ! -f $(COSIM) ]; then \
		tail -40 build/cosim/vlnggen.log; rm -f $(COSIM); exit 1; fi

# Mapped to sky130_fd_sc_hd with no latch; the lpflow isolation cells are
# kept out because abc would use them as plain gates
synth: build/synth/deskew_ctrl.v

build/synth/deskew_ctrl.v: $(SYNTH_RTL) | pdk
	mkdir -p build/synth
	TMPDIR=/tmp yosys -q -l build/synth/yosys.log -p "read_liberty -lib $(LIBERTY); \
		read_slang -D SYNTHESIS $(SYNTH_RTL); synth -top deskew_ctrl; \
		select -assert-none t:\$$dlatch t:\$$adlatch t:\$$_DLATCH*; \
		dfflibmap -liberty $(LIBERTY) -dont_use *lpflow*; abc -liberty $(LIBERTY) -dont_use *lpflow*; \
		opt_clean; check -assert; select -assert-none t:*__dl* t:*__dlclkp_1 %d; stat -liberty $(LIBERTY); \
		write_verilog -noattr $@"

# Drawn blocks: each layout/CELL.tcl draws CELL with the kit's device
# generators and writes build/layout/CELL.gds
layout: $(LAYOUTS)

# Magic exits 0 after a Tcl error and keeps an old GDS, so the old one goes first
build/layout/%.gds: layout/%.tcl spice/%.spice | pdk
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 < /dev/null \
		|| { tail -40 build/layout/$*.log; exit 1; }
	@test -f $@ || { tail -40 build/layout/$*.log; echo "layout: $< wrote no $@"; exit 1; }

# Committed pictures of the drawn blocks
layout_png: $(LAYOUTS)
	for gds in $(LAYOUTS); do \
		$(PYTHON_EXE) layout/render_png.py $$gds doc/layout_$$(basename $$gds .gds).png || exit 1; done

BENCH_CPU_range := 7
BENCH_ABOUT_range := tile path stepped through every code, about $(BENCH_CPU_range) CPU minutes
BENCH_ABOUT_fine := fine line alone through every code, about a CPU minute
BENCH_ABOUT_bpd := detector bisection with the real edges, under a CPU minute
BENCH_ABOUT_paths := tile path against the replica at mid-code, under a CPU minute

# One bench at one corner, nominal sample only, while designing
calibrate calibrate_early: $(COSIM) $(LAYOUTS)
	@echo "$@: whole channel on transistors at $(CORNER), nominal sample, about 4 CPU minutes"
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER) --samples 0

# Reset after lock at one corner. benches/long.toml holds this bench, so CI
# does not run it
.PHONY: reset_after_lock hold carry_mismatch
reset_after_lock: $(COSIM) $(LAYOUTS)
	@echo "$@: whole channel on transistors at $(CORNER), nominal sample, about 5 CPU minutes"
	$(SIGNOFF) sim benches/long.toml $@ --corner $(CORNER) --samples 0

# Skew after lock under a 50 mV tile supply droop and a 10 % IBIAS step,
# also kept out of CI by benches/long.toml
hold: $(COSIM) $(LAYOUTS)
	@echo "$@: whole channel on transistors at $(CORNER), nominal sample, about 5 CPU minutes"
	$(SIGNOFF) sim benches/long.toml $@ --corner $(CORNER) --samples 0

# Tracking through a tile supply droop after lock, N = 16. CI runs it at tt;
# each corner keeps its own run folder
.PHONY: track
track: $(COSIM) $(LAYOUTS)
	@echo "$@: whole channel on transistors at $(CORNER), lock and four to eight wakes, 7 to 17 CPU minutes"
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER) --samples 0 --out build/track/$(CORNER)

range fine bpd paths: $(LAYOUTS)
	@echo "$@: $(BENCH_ABOUT_$@) at $(CORNER), nominal sample"
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER) --samples 0

# Model tables from block runs, the model's lock against the transistors',
# its drift and the planted-skew sweep on the model
model: $(COSIM) $(LAYOUTS)
	@echo "$@: tables, model and transistor lock, drift and sweep at $(CORNER), about 15 CPU minutes"
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) --samples 0

# Typical tables that the logic bench reads, from a model run at tt
typical_tables: $(COSIM) $(LAYOUTS)
	$(SIGNOFF) sim $(CONFIG) model --corner tt --samples 0 --out build/typical_tables
	{ echo "# Typical tables of the logic bench, copied by make typical_tables from the model bench at tt"; \
	  cat build/typical_tables/spec/model/tt/tables.txt; } > tests/cases/model_tables_typical.txt

# Controller around the model, and the reset test on the RTL and the mapped netlist
logic: synth
	@echo "logic: controller bench around the model and the reset test, in Icarus, about a CPU minute"
	tclsh benches/logic.tcl

# Range bench over eight mismatch samples at ff_hot, for the coarse DAC's
# 15 to 16 carry; the row is in benches/long.toml, outside CI
carry_mismatch: $(LAYOUTS)
	@echo "$@: range bench at ff_hot, nominal and eight mismatch samples, about $(BENCH_CPU_range) CPU minutes each"
	$(SIGNOFF) sim benches/long.toml range --corner ff_hot --samples 8

# Tile path against replica path at mid-code over 100 fixed-seed samples
paths_mismatch: $(LAYOUTS)
	@echo "$@: 100 mismatch samples of the paths bench at tt, about 30 CPU minutes"
	$(SIGNOFF) sim $(CONFIG) paths --corner tt --samples 100

# The eight fixed-seed mismatch samples of calibrate at typical, side by side
calibrate_mismatch: $(COSIM) $(LAYOUTS)
	@echo "$@: eight mismatch samples at tt, about 30 CPU minutes"
	$(SIGNOFF) sim $(CONFIG) calibrate --corner tt --samples 8

codes:
	tclsh benches/make_codes.tcl

# Stock OpenROAD flow of the controller on sky130hd, about 3 minutes on two
# threads; work area in build/flow
flow:
	@echo "flow: the controller through the OpenROAD flow, about 3 minutes on two threads"
	tclsh flow/run.tcl

test:
	@echo "test: measurement code and controller sequences, about a CPU minute"
	tclsh tests/run_tests.tcl

# Datasheet curves in doc/, from their own runs in build/plots. Each plot_*
# redraws from the runs it finds, and a run is made again only when its deck
# or a block has changed, or after its folder has been removed. Each run
# already takes two cores, so call these without make -j.
PLOTS := build/plots
PLOT_CORNERS := tt,ss_cold,ff_hot
PLOT_SAMPLES := 100
PLOT_SIM = $(SIGNOFF) sim $(CONFIG) $(1) --out $(PLOTS)/$(1) -j 2 $(2) || { rm -rf $(PLOTS)/$(1); exit 1; }
PLOT_DRAW = tclsh doc/plots/plots.tcl $(1) $(PLOTS) $(PLOTS)/data $(2) && gnuplot doc/plots/$(3).gp

plots: plot_coarse plot_fine plot_calibration plot_mismatch
	@echo "plots: doc/coarse_delay.png doc/fine_delay.png doc/calibration_skew.png doc/path_mismatch.png"

plot_coarse: $(PLOTS)/range/spec/values.csv | plot_tools
	$(call PLOT_DRAW,coarse,,coarse_delay)

plot_fine: $(PLOTS)/fine/spec/values.csv | plot_tools
	$(call PLOT_DRAW,fine,,fine_delay)

plot_calibration: $(PLOTS)/calibrate/spec/values.csv | plot_tools
	$(call PLOT_DRAW,calibration,,calibration_skew)

plot_mismatch: $(PLOTS)/paths/spec/values.csv | plot_tools
	$(call PLOT_DRAW,mismatch,$(PLOT_SAMPLES),path_mismatch)

$(PLOTS)/range/spec/values.csv: benches/range.sp benches/range.codes benches/tile_net.spice spice/*.spice $(LAYOUTS)
	$(call PLOT_SIM,range,--corner $(PLOT_CORNERS) --samples 0)

$(PLOTS)/fine/spec/values.csv: benches/fine.sp benches/fine.codes benches/tile_net.spice spice/*.spice $(LAYOUTS)
	$(call PLOT_SIM,fine,--corner $(PLOT_CORNERS) --samples 0)

$(PLOTS)/calibrate/spec/values.csv: benches/calibrate.sp benches/calibrate_channel.spice benches/tile_net.spice spice/*.spice $(LAYOUTS) $(COSIM)
	@echo "calibrate at tt for the skew curve, about 5 CPU minutes"
	$(call PLOT_SIM,calibrate,--corner tt --samples 0)

$(PLOTS)/paths/spec/values.csv: benches/paths.sp benches/tile_net.spice spice/*.spice $(LAYOUTS)
	@echo "paths at tt over $(PLOT_SAMPLES) mismatch samples, about 30 CPU minutes"
	$(call PLOT_SIM,paths,--corner tt --samples $(PLOT_SAMPLES))

# gnuplot from Debian's packages when the machine has none
plot_tools:
	@command -v gnuplot > /dev/null || apt-get install -y gnuplot-nox \
		|| { apt-get update && apt-get install -y gnuplot-nox; }

signoff: $(COSIM) $(LAYOUTS)
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
