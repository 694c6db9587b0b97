# ----------------------------------------------------------------------------
# Makefile                     build, benches and sign-off of sunretainsram
# ----------------------------------------------------------------------------
ifndef PDK_ROOT
$(error PDK_ROOT is not set: it must name the folder that holds the sky130A kit)
endif

CONFIG   := signoff/sunretainsram.toml
CONFIGS  := $(CONFIG) signoff/sram8t_cell.toml
# the sign-off configuration and the own block rows that CI leaves out
SIM_CONFIG := characterise/characterise.toml
CORNER   ?= tt_27C_0v80
BENCH    ?= pattern
SAMPLES  ?= 0
PYTHON   ?= python3
# A whole-macro run takes up to 5.8 GB and a pattern run 2.1 GB, so at most
# five runs go at once to stay inside 24 GB.
JOBS     ?= $(shell n=$$(nproc); [ $$n -gt 5 ] && echo 5 || echo $$n)
# the klayout module lives in the EDA Python where there is one
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
LIBERTY  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

RTL      := rtl/sunretainsram_ctrl.sv
WRAPPER  := benches/cosim/pattern_wrap.sv
TILES    := sram8t_tile sram8t_tile8

.PHONY: all build layout loads plots sim test pytest signoff characterise generate crossings startup startup-bypass sense-step flow clean

# The first job: build everything, then read the far row at every delay
# code at the typical corner (read_path, about 3 minutes), printing each row
# as met or missed.
all: build
	signoff sim $(SIM_CONFIG) read_path --corner tt_27C_0v80 --samples 0 -j 1 --out build/signoff/first

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------
build: layout build/ctrl/sunretainsram_ctrl.spice build/cosim/pattern_reduced.vvp build/cosim/pattern_full.vvp \
       build/cosim/startup_twin.vvp

layout: $(TILES:%=build/layout/%.gds)

# one run writes the cell, the dummy and both tiles
$(TILES:%=build/layout/%.gds) &: layout/sram8t_layout.py
	$(LAYOUT_PYTHON) layout/sram8t_layout.py build/layout

# pictures of the drawn cell and tile, committed in doc/plots
plots: layout
	$(LAYOUT_PYTHON) doc/plots/plot_layout.py build/layout/sram8t_cell.gds sram8t_cell doc/plots/sram8t_cell.png 700
	$(LAYOUT_PYTHON) doc/plots/plot_layout.py build/layout/sram8t_tile.gds sram8t_tile doc/plots/sram8t_tile.png 900

build/ctrl/sunretainsram_ctrl.json: $(RTL) rtl/synth.tcl
	mkdir -p build/ctrl
	LIBERTY=$(LIBERTY) OUT=build/ctrl yosys -q -l build/ctrl/synth.log -c rtl/synth.tcl

build/ctrl/sunretainsram_ctrl.spice: build/ctrl/sunretainsram_ctrl.json rtl/ctrl_spice.py
	$(PYTHON) rtl/ctrl_spice.py $< $@

build/cosim/pattern_reduced.vvp: $(RTL) $(WRAPPER)
	mkdir -p build/cosim
	iverilog -g2012 -o $@ $(WRAPPER) $(RTL)

build/cosim/pattern_full.vvp: $(RTL) $(WRAPPER)
	mkdir -p build/cosim
	iverilog -g2012 -DFULL_ARRAY -o $@ $(WRAPPER) $(RTL)

# the controller's RTL alone, beside its kit-cell netlist in startup_calibration
build/cosim/startup_twin.vvp: $(RTL)
	mkdir -p build/cosim
	iverilog -g2012 -o $@ $(RTL)

# generated netlists and stimulus, committed beside their scripts
generate: build/loads/sram8t_load.sp
	$(PYTHON) cells/gen_levels.py
	$(PYTHON) benches/pattern_gen.py
	$(PYTHON) benches/macro_gen.py
	$(PYTHON) benches/read_path_gen.py
	$(PYTHON) benches/sense_step_gen.py
	$(PYTHON) benches/setup_hold_gen.py
	$(PYTHON) benches/startup_gen.py
	$(PYTHON) layout/tile_netlist.py
	cp build/loads/sram8t_load.sp cells/sram8t_load.sp

# Line loads of one cell from the two extracted tiles. The committed
# cells/sram8t_load.sp must equal the one written here.
loads: build/loads/sram8t_load.sp
	diff -u cells/sram8t_load.sp build/loads/sram8t_load.sp

build/extracted/%.spice: build/layout/%.gds cells/%.sp cells/sram8t_cell.sp cells/sram8t_dummy.sp
	signoff extract signoff/sram8t_cell.toml $*

build/loads/sram8t_load.sp: $(TILES:%=build/extracted/%.spice) cells/gen_loads.py
	mkdir -p build/loads
	$(PYTHON) cells/gen_loads.py $(TILES:%=build/extracted/%.spice) $@

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
# one bench at one corner while designing: make sim BENCH=pattern CORNER=ss_0C_0v80
sim: build
	signoff sim $(SIM_CONFIG) $(BENCH) --corner $(CORNER) --samples $(SAMPLES) -j $(JOBS)

# controller through the stock OpenROAD flow
flow:
	flow/run.sh build/flow

pytest: build
	$(PYTHON) -m pytest -q tests

signoff: build
	status=0; for config in $(CONFIGS); do signoff run -j $(JOBS) $$config || status=1; done; exit $$status

# ----------------------------------------------------------------------------
# Block rows outside CI
# ----------------------------------------------------------------------------
# The own rows of the read path, write path, sense amp, input latch timing and
# standby with the pins high, each bench at its rows' corners and samples,
# JOBS runs at a time (about 150 CPU minutes at the speed of the CPU record's
# sign-off run).
CHAR_BENCHES := sense_offset read_path write_path setup hold standby_high

characterise: build
	signoff sim $(SIM_CONFIG) $(CHAR_BENCHES) -j $(JOBS) --out build/characterise

# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------
# Each block's shortest bench once at the corners where the ranges cross,
# and the pattern bench at two of them. Outside CI, two runs at a time.
CROSS_CONFIG  := crossings/crossings.toml
CROSS_CORNERS := tt_27C_1v00 ss_0C_1v00 ff_70C_1v00 sf_0C_1v00 fs_70C_1v00 \
                 ss_70C_0v80 ff_0C_0v80 ss_0C_0v80_rclow ff_70C_0v80_rchigh
CROSS_BENCHES := cell_margins column_read sense_offset read_path write_path
CROSS_RUNS    := pattern/ss_0C_1v00 pattern/ff_70C_1v00 \
                 $(foreach bench,$(CROSS_BENCHES),$(addprefix $(bench)/,$(CROSS_CORNERS)))
# command of one run, from its bench and corner
cross_command  = signoff sim $(CROSS_CONFIG) $(1) --corner $(2) \
                 --samples $(if $(filter sense_offset cell_margins,$(1)),5,0) -j 1 --out build/crossings/$(1)/$(2)/run

crossings: build
	$(MAKE) -j 2 $(CROSS_RUNS:%=build/crossings/%/status)
	$(PYTHON) doc/gen_crossings.py build/crossings doc/crossings.rst \
	    $(filter-out pattern/%,$(CROSS_RUNS)) $(filter pattern/%,$(CROSS_RUNS))

# The status file holds the exit code of signoff, so a failed or timed-out
# run is written down and not repeated.
build/crossings/%/status:
	mkdir -p $(@D)
	echo '$(call cross_command,$(word 1,$(subst /, ,$*)),$(word 2,$(subst /, ,$*)))' > $(@D)/command
	/usr/bin/time -o $(@D)/time -f "%U %S %e" \
	    $(call cross_command,$(word 1,$(subst /, ,$*)),$(word 2,$(subst /, ,$*))) \
	    > $(@D)/console.log 2>&1; echo $$? > $@

# ----------------------------------------------------------------------------
# Start-up on kit cells
# ----------------------------------------------------------------------------
# The bypass start and the calibration of the macro top with its kit-cell
# controller at the start-up clock, outside CI: one calibration run takes 85
# to 113 minutes of one core.
STARTUP_CONFIG  := startup/startup.toml
STARTUP_CORNERS := tt_27C_0v80 ss_0C_0v80 ff_70C_0v80 sf_0C_0v80 fs_70C_0v80
startup_command  = signoff sim $(STARTUP_CONFIG) startup_calibration --corner $(1) --samples 0 -j 1 \
                   --out build/startup/$(1)/run

startup: startup-bypass
	$(MAKE) -j 2 $(STARTUP_CORNERS:%=build/startup/%/status)
	grep -h "startup_calibration_errors" build/startup/*/console.log

# the bypass start at every corner, JOBS runs at a time (85 CPU minutes in its
# first runs)
startup-bypass: build
	signoff sim $(STARTUP_CONFIG) startup_bypass -j $(JOBS) --out build/startup/bypass

build/startup/%/status:
	mkdir -p $(@D)
	/usr/bin/time -o $(@D)/time -f "%U %S %e" $(call startup_command,$*) > $(@D)/console.log 2>&1; \
	    echo $$? > $@

# ----------------------------------------------------------------------------
# Sense-decision time step
# ----------------------------------------------------------------------------
# The 16 calibration reads at one delay code under the pattern bench's solver
# setting and under a 1 ns step limit, two runs at a time, then their
# decisions compared: make sense-step SENSE_CODE=4. SENSE_CLOCK=_cal runs
# them at the 1.25 MHz calibration clock in place of 5 MHz.
SENSE_CONFIG  := benches/sense_step.toml
SENSE_CORNER  := sf_0C_0v80
SENSE_CODE    ?= 4
SENSE_CLOCK   ?=
SENSE_RUNS    := bypass reference
SENSE_OUT      = build/sense_step/code$(SENSE_CODE)$(SENSE_CLOCK)
sense_command  = signoff sim $(SENSE_CONFIG) sense_step_$(1)$(SENSE_CLOCK) --corner $(SENSE_CORNER) \
                 --samples 0 -j 1 --at code=$(SENSE_CODE) --out $(SENSE_OUT)/$(1)

sense-step: build
	rm -rf $(SENSE_OUT)
	$(MAKE) -j 2 $(SENSE_RUNS:%=$(SENSE_OUT)/%.done)
	$(PYTHON) benches/sense_step_compare.py --code $(SENSE_CODE) $(SENSE_OUT)/bypass $(SENSE_OUT)/reference

# signoff empties its --out folder, so the log and time sit beside it
$(SENSE_OUT)/%.done:
	mkdir -p $(@D)
	/usr/bin/time -o $(@D)/$*.time -f "%U %S %e" $(call sense_command,$*) > $(@D)/$*.log 2>&1 \
	    || { cat $(@D)/$*.log; exit 1; }
	touch $@

test: pytest loads signoff

clean:
	rm -rf build
