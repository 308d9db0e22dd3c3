PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/gigquad.toml
, := ,

CELLS := ota_core adaptive_bias cmfb bias_tree vcm_ref tgate comparator
NETLISTS := $(CELLS:%=build/xschem/%.spice)
LOGIC := build/test_ctrl/test_ctrl.spice
PROBE := build/bench/biquad_probe.spice
LAYOUT := build/layout/ota.gds build/ota/ota.spice build/layout/ota_extracted.spice
MODEL := build/model/ota.osdi
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

FILTER_BENCHES := ac thd noise power test function cmfb powerup ac_cm thd_cm test_input test_idle cmfb_idle
CELL_BENCHES := ota ota_test tgate comparator bias_tree test_ctrl
BENCHES := $(FILTER_BENCHES) $(CELL_BENCHES)

# the test logic's RTL in Icarus around the model filter, with its reset test
BENCHES += logic

.PHONY: all views netlists logic logic_cells probe layout model typical test check plots datasheet clean crossings schematic schematic_model curves mismatch
all: views typical

views: netlists logic logic_cells probe layout model

netlists: $(NETLISTS)

logic: $(LOGIC)

probe: $(PROBE)

layout: $(LAYOUT)

model: $(MODEL)

# xschem exits 0 even where a symbol is missing, so check the subcircuit
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	@grep -qi '^\.subckt $* ' $@ || { echo "xschem gave no subcircuit $* (build/xschem/$*.log)"; rm -f $@; exit 1; }

$(LOGIC): rtl/test_ctrl.sv synth/test_ctrl.tcl
	@mkdir -p build/test_ctrl
	TMPDIR=/tmp yosys -q -l build/test_ctrl/yosys.log -c synth/test_ctrl.tcl

# Every kit cell that a transistor bench simulates needs its own [[cell]], or it
# is simulated from the kit's netlist with no capacitance.
logic_cells: $(LOGIC)
	@for cell in $$(grep -ho 'sky130_fd_sc_hd__[a-z0-9_]*' $(LOGIC) netlist/*.spice benches/*.sp* | sort -u); do \
	  grep -q "^name = \"$$cell\"" $(CONFIG) || { echo "$$cell has no [[cell]] in $(CONFIG) and would be simulated with no capacitance"; exit 1; }; \
	done

$(PROBE): netlist/biquad.spice scripts/cmfb_probe.tcl
	tclsh scripts/cmfb_probe.tcl netlist/biquad.spice $@

# magic exits 0 after an error in its script, so check that the GDS was written
build/layout/ota.gds: layout/ota.tcl build/ota/ota.spice
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ota.tcl < /dev/null > build/layout/ota.log 2>&1
	@test -s $@ || { grep -i error build/layout/ota.log; echo "magic wrote no $@ (build/layout/ota.log)"; exit 1; }

# Parallel units are merged for simulation, since the unmerged extraction
# runs the filter benches about three times slower.
build/layout/ota_extracted.spice: layout/extract.tcl build/layout/ota.gds build/ota/ota.spice
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl < /dev/null > build/layout/extract.log 2>&1
	@test -s $@ || { grep -i error build/layout/extract.log; echo "magic wrote no $@ (build/layout/extract.log)"; exit 1; }

build/model/ota.osdi: model/ota.va
	@mkdir -p build/model
	openvaf $< -o $@ > build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log; exit 1; }

# the drawn OTA's schematic, for LVS and for --schematic runs
build/ota/ota.spice: netlist/ota.spice build/xschem/ota_core.spice build/xschem/adaptive_bias.spice build/xschem/cmfb.spice
	@mkdir -p build/ota
	cat build/xschem/ota_core.spice build/xschem/adaptive_bias.spice build/xschem/cmfb.spice netlist/ota.spice > $@.part
	@mv $@.part $@

# each bench at the typical corner, in its own run folder
typical: $(BENCHES:%=build/typical/%.log)

build/typical/%.log: views
	@mkdir -p build/typical
	signoff sim $(CONFIG) $* --corner tt --samples 0 > $@.part 2>&1 || { cat $@.part; exit 1; }
	@mv $@.part $@
	@grep -v '^Not a sign-off' $@

test:
	tclsh tests/run.tcl

check: views test
	@echo 'open items, signoff/pending:'
	@cat signoff/pending
	signoff run $(CONFIG)
	signoff run signoff/ota.toml

# The whole sign-off run with the OTA's schematic in all four places, outside
# CI, for the schematic column of the results. It leaves its runs in
# build/signoff/gigquad-schematic.
SCHEMATIC_CONFIG := build/schematic/gigquad.toml
JOBS ?= 8
schematic: views
	@mkdir -p build/schematic
	{ echo 'name = "gigquad-schematic"'; sed '/^# The OTA is drawn/d; /^layout = "build\|^extracted = /d; /^\[\[fault\]\]/,/^$$/d' $(CONFIG); } > $(SCHEMATIC_CONFIG)
	signoff run $(SCHEMATIC_CONFIG) -j $(JOBS)

# the layout from its GDS, the THD curves from make curves, the rest from
# the last signoff run
RUNS := build/signoff/gigquad/spec
plots: build/layout/ota.gds
	@mkdir -p doc/plots
	klayout -zz -r scripts/plot_layout.py -rd gds=build/layout/ota.gds -rd image=doc/plots/ota_layout.png
	gnuplot -e "runs='$(RUNS)'" -e "image='doc/plots/frequency_response.png'" plots/frequency_response.gp
	gnuplot -e "runs='$(RUNS)'" -e "image='doc/plots/test_mode.png'" plots/test_mode.gp
	gnuplot -e "curves='build/curves'" -e "image='doc/plots/thd_amplitude.png'" plots/thd_amplitude.gp
	gnuplot -e "curves='build/curves'" -e "image='doc/plots/thd_frequency.png'" plots/thd_frequency.gp

# the model bench alone on the schematic OTA, after a change of the model
schematic_model: views
	signoff sim $(CONFIG) model --schematic --corner tt,ss_cold,ff_hot -j 3 --out build/signoff/gigquad-schematic-model

# The table of rows, from the last sign-off run with the extracted OTA, the
# last make schematic and make schematic_model, whose model rows replace
# those of make schematic.
datasheet:
	tclsh scripts/results_table.tcl doc/results.rst \
	  extracted=build/signoff/gigquad/spec/values.csv \
	  schematic=build/signoff/gigquad-schematic/spec/values.csv \
	  schematic=build/signoff/gigquad-schematic-model/spec/values.csv \
	  -- signoff/gigquad.limits.toml $(CONFIG)

# Runs outside CI, at the crossings of the specification's ranges. Give the
# affinity on the command line, for example taskset -c 3-5 make -j3 crossings.
CROSSING_CONFIG := crossings/gigquad.toml
CROSSING_CORNERS := $(shell sed -n 's/^name = "\(.*\)"/\1/p' crossings/corners.toml)
CROSSING_BENCHES := ac thd cmfb cmfb_idle powerup noise test ota ota_test tgate comparator bias_tree
# the worst crossing of the test bench, for the clock range
CLOCK_CORNERS := tt ss_hot_low_passives
CROSSING_SINGLE := $(foreach bench,$(CROSSING_BENCHES),$(CROSSING_CORNERS:%=build/crossings/$(bench).%.log)) \
  $(CLOCK_CORNERS:%=build/crossings/test_clock.%.log)
CROSSING_RUNS := $(CROSSING_SINGLE) build/crossings/thd_mismatch.tt.log
# The crossings simulate the extracted OTA, so a redrawn layout runs them again.
CROSSING_INPUTS := $(NETLISTS) $(LOGIC) $(PROBE) $(LAYOUT) $(wildcard benches/* netlist/* scripts/*.tcl) \
  $(CONFIG) crossings/corners.toml

# signoff sim exits 1 on any missed row, the tt-only cutoff too, so the
# target fails only on a run that printed no figure, whose post script
# failed, or whose operating point came from ngspice's transient fallback.
# Missed rows stay in the summary.
crossings: $(CROSSING_SINGLE)
	$(MAKE) build/crossings/thd_mismatch.tt.log
	@cat $(CROSSING_RUNS) | grep -v '^Not a sign-off' > build/crossings/summary.txt
	@grep -L '^[a-z_]* [a-z_]*[^:]*: [a-z_0-9]*=' $(CROSSING_RUNS) \
	  | sed 's/^/no figure: /' >> build/crossings/summary.txt || true
	@grep -h 'exited with' $(CROSSING_RUNS) | sed 's/^/failed run: /' >> build/crossings/summary.txt || true
	@grep -l 'Transient op started' build/crossings/runs/*/spec/*/*/run.log \
	  | sed 's/^/operating point from the transient fallback: /' >> build/crossings/summary.txt || true
	@cat build/crossings/summary.txt
	@! grep -q '^no figure\|^failed run\|^operating point from' build/crossings/summary.txt

# A run that fails still leaves its log, with the exit status as its last line.
run_logged = rm -rf $(2); mkdir -p $(dir $(2)); \
  signoff sim $(1) --out $(2) > $@.part 2>&1; \
  echo "exit $$?" >> $@.part; mv $@.part $@
run_crossing = $(call run_logged,$(1),build/crossings/runs/$(notdir $(basename $@)))

build/crossings/test_clock.%.log: $(CROSSING_INPUTS)
	$(call run_crossing,$(CROSSING_CONFIG) test --corner $* --samples 0 --at clock_period=2u$(,)0.25u)

# The mismatch run starts its own workers, so crossings makes it last.
build/crossings/thd_mismatch.tt.log: $(CROSSING_INPUTS)
	$(call run_crossing,$(CONFIG) thd --corner tt --samples 30 --seed 20261)

build/crossings/%.log: $(CROSSING_INPUTS)
	$(call run_crossing,$(CROSSING_CONFIG) $(firstword $(subst ., ,$*)) --corner $(lastword $(subst ., ,$*)) --samples 0)

# THD across the sign-off draw of mismatch samples at the slow and fast
# corners, outside CI, judged by the row of mismatch/gigquad.toml. The draw
# is the sign-off run's, so its first ten samples are those of the
# thd_mismatch row. Each log ends with its exit status, which is 1 where a
# sample misses, and the missed row stays in the log. The target fails only
# where a run crashed or judged fewer samples. Run it as make mismatch.
MISMATCH_CONFIG := mismatch/gigquad.toml
MISMATCH_CORNERS := ss_cold ff_hot
MISMATCH_SAMPLES := 60
MISMATCH_JOBS ?= 6
mismatch: $(MISMATCH_CORNERS:%=build/mismatch/%.log)
	@grep -h '^thd \|^row thd_mismatch_corners\|exited with\|^exit' $^
	@for log in $^; do \
	  grep -q '^row thd_mismatch_corners, \(met\|missed\).*; $(MISMATCH_SAMPLES) values ' $$log \
	    || { echo "$$log: the row judged no $(MISMATCH_SAMPLES) samples"; exit 1; }; \
	done
	@! grep -l 'exited with' $^

build/mismatch/%.log: $(CROSSING_INPUTS) $(MISMATCH_CONFIG)
	$(call run_logged,$(MISMATCH_CONFIG) thd --corner $* --samples $(MISMATCH_SAMPLES) -j $(MISMATCH_JOBS),build/mismatch/runs/$*)

# THD of the model filter against amplitude and frequency at each corner,
# fitted at that corner, and of the transistor filter with the extracted OTA
# at 5, 20, 50, 100 and 200 kHz, outside CI. A failed point stays in its
# table, and each run's log ends with its exit status. Run it as
# make -j3 curves.
CURVE_CONFIG := curves/gigquad.toml
CURVE_CORNERS := tt ss_cold ff_hot
CURVE_TONES := thd thd_20k thd_50k thd_100k thd_200k
curves: $(CURVE_CORNERS:%=build/curves/%.log) $(CURVE_CORNERS:%=build/curves/%_transistor.log)
	@cat $^

build/curves/%.log: views $(CURVE_CONFIG) scripts/model_bench.tcl scripts/model_fit.tcl
	@mkdir -p build/curves
	rm -rf build/curves/runs/$*
	signoff sim $(CURVE_CONFIG) model_curves --corner $* --out build/curves/runs/$* > $@.part 2>&1; \
	  echo "exit $$?" >> $@.part; mv $@.part $@

# signoff sim exits 1 on any missed row, so the points are judged by
# curve_points.tcl, which fails on a tone that printed no THD.
build/curves/%_transistor.log: views $(CURVE_CONFIG) $(CURVE_TONES:%=benches/%.sp) benches/thd_tone.spice scripts/post_thd.tcl scripts/curve_points.tcl
	@mkdir -p build/curves
	rm -rf build/curves/runs/transistor_$*
	signoff sim $(CURVE_CONFIG) $(CURVE_TONES) --corner $* --samples 0 -j 1 --out build/curves/runs/transistor_$* > $@.part 2>&1; \
	  tclsh scripts/curve_points.tcl build/curves/runs/transistor_$* $* build/curves/$*_transistor.txt >> $@.part 2>&1; \
	  echo "exit $$?" >> $@.part; mv $@.part $@

clean:
	rm -rf build

# test_ctrl through the kit's stock OpenROAD flow, as the bench flow runs it
.PHONY: flow
flow:
	tclsh flow/run.tcl build/flow
