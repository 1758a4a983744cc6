# louver-front LNA

CELLS := lna_stage1 lna_stage2 lna_buffer lna_bias lna_startup lna_decap lna_decap_buffer
BENCHES := sparam noise tran twotone power startup loop vod model lowgain enable
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLIST_DIR := build/netlist

# xschem wants a writable ~/.xschem; give it its own so that CI's empty HOME works
XSCHEM_HOME := $(CURDIR)/build/xschem-home
XSCHEM := HOME=$(XSCHEM_HOME) xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	--tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all deps netlists layout lef layout-png schematic-png extracted leaf test signoff typical crossings clean

all: netlists

# leaves placed in the core, and every drawn leaf (the buffer is drawn but not in the core)
CORE_LEAVES := lna_stage1 lna_stage2 lna_bias lna_startup lna_decap
DRAWN_LEAVES := $(CORE_LEAVES) lna_buffer lna_decap_buffer

netlists: $(CELLS:%=$(NETLIST_DIR)/%.spice) $(NETLIST_DIR)/lna_core.spice $(NETLIST_DIR)/lna_die.spice

# layout: every drawn leaf's GDS, the core's and the die's under build/gds, and the die's LEF
PYTHON_EXE ?= python3
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
GDS_DIR := build/gds
LEF_DIR := build/lef
LAYOUT_SOURCES := $(wildcard layout/*.tcl) layout/extblock.py

layout: $(GDS_DIR)/lna_die.gds $(LEF_DIR)/lna_die.lef

$(GDS_DIR)/lna_core.gds: $(filter-out layout/lna_die.tcl,$(LAYOUT_SOURCES))
	@mkdir -p $(GDS_DIR)
	rm -f $(GDS_DIR)/*.gds
	cd $(GDS_DIR) && LAYOUT_DIR=$(CURDIR)/layout LAYOUT_STEP=leaves $(MAGIC) $(CURDIR)/layout/lna_core.tcl \
	    > magic-leaves.log 2>&1 || { tail -20 magic-leaves.log; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $(DRAWN_LEAVES:%=$(GDS_DIR)/%.gds)
	cd $(GDS_DIR) && LAYOUT_DIR=$(CURDIR)/layout LAYOUT_STEP=core $(MAGIC) $(CURDIR)/layout/lna_core.tcl \
	    > magic-core.log 2>&1 || { tail -20 magic-core.log; exit 1; }
	@if grep -q "Error" $(GDS_DIR)/magic-leaves.log $(GDS_DIR)/magic-core.log; then \
	    grep -h -A3 "Error" $(GDS_DIR)/magic-*.log; exit 1; fi
	$(PYTHON_EXE) layout/extblock.py $@

# the die: the core, the buffer and its decoupling read back from their GDS, with straps and
# edge pins (a third Magic run)
$(GDS_DIR)/lna_die.gds: $(GDS_DIR)/lna_core.gds layout/lna_die.tcl layout/common.tcl layout/extblock.py
	cd $(GDS_DIR) && LAYOUT_DIR=$(CURDIR)/layout LAYOUT_STEP=die $(MAGIC) $(CURDIR)/layout/lna_die.tcl \
	    > magic-die.log 2>&1 || { tail -20 magic-die.log; exit 1; }
	@if grep -q "Error" $(GDS_DIR)/magic-die.log; then grep -h -A3 "Error" $(GDS_DIR)/magic-die.log; exit 1; fi
	$(PYTHON_EXE) layout/extblock.py $@

# the die's LEF abstract, written by Magic from the die's GDS
lef: $(LEF_DIR)/lna_die.lef

$(LEF_DIR)/lna_die.lef: $(GDS_DIR)/lna_die.gds layout/lna_die.tcl
	@mkdir -p $(LEF_DIR)
	cd $(GDS_DIR) && LAYOUT_DIR=$(CURDIR)/layout LAYOUT_STEP=lef LEF_FILE=$(CURDIR)/$@ \
	    $(MAGIC) $(CURDIR)/layout/lna_die.tcl > magic-lef.log 2>&1 || { tail -20 magic-lef.log; exit 1; }
	@test -s $@ || { tail -20 $(GDS_DIR)/magic-lef.log; exit 1; }

# pictures of the core, the buffer and the die for the README, generated from the GDS by layout/plot_layout.py
layout-png: layout
	$(PYTHON_EXE) layout/plot_layout.py $(GDS_DIR)/lna_core.gds lna_core doc/lna_core_layout.png
	$(PYTHON_EXE) layout/plot_layout.py $(GDS_DIR)/lna_buffer.gds lna_buffer doc/lna_buffer_layout.png
	$(PYTHON_EXE) layout/plot_layout.py $(GDS_DIR)/lna_die.gds lna_die doc/lna_die_layout.png

# pictures of the leaf schematics for doc/design.md, exported by xschem without a display and
# rasterized by ImageMagick
schematic-png:
	$(PYTHON) benches/schematic_png.py doc/design $(CELLS:%=xschem/%.sch) xschem/lna_top.sym

# Magic's extraction of each drawn leaf (signoff extract), fingers merged into one device
# each, which is the netlist the benches simulate
MERGED_DIR := build/merged

extracted: layout netlists
	@mkdir -p $(MERGED_DIR)
	@for cell in $(DRAWN_LEAVES); do \
	    signoff extract layout/leaves.toml $$cell > /dev/null || exit 1; \
	    $(PYTHON) layout/merge_fingers.py build/extracted/$$cell.spice $(MERGED_DIR)/$$cell.spice || exit 1; \
	done

# one leaf alone while drawing: make leaf CELL=lna_bias
leaf:
	@mkdir -p $(GDS_DIR)
	cd $(GDS_DIR) && LAYOUT_DIR=$(CURDIR)/layout LAYOUT_STEP=leaves LAYOUT_CELLS=$(CELL) \
	    $(MAGIC) $(CURDIR)/layout/lna_core.tcl > magic-$(CELL).log 2>&1 \
	    || { tail -20 magic-$(CELL).log; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $(GDS_DIR)/$(CELL).gds

# the core's schematic netlist for LVS: the leaves and the level above
$(NETLIST_DIR)/lna_core.spice: $(CORE_LEAVES:%=$(NETLIST_DIR)/%.spice) spice/lna_core.spice
	cat $^ > $@

# the die's: every drawn leaf, the core and the die
$(NETLIST_DIR)/lna_die.spice: $(DRAWN_LEAVES:%=$(NETLIST_DIR)/%.spice) spice/lna_core.spice spice/lna_die.spice
	cat $^ > $@

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

$(NETLIST_DIR)/%.spice: xschem/%.sch
	@mkdir -p $(NETLIST_DIR) $(XSCHEM_HOME)/.xschem
	$(XSCHEM) -o $(NETLIST_DIR) -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem gave no subcircuit for $*"; rm -f $@; exit 1; }

test: deps netlists layout
	$(PYTHON) -m pytest -q tests

signoff: deps extracted
	signoff run signoff/lna.toml
	signoff run signoff/lna_core.toml
	signoff run signoff/lna_buffer.toml
	signoff run signoff/lna_die.toml

# every bench once at the typical corner
typical: deps extracted
	@for bench in $(BENCHES); do signoff sim signoff/lna.toml $$bench --corner tt || exit 1; done

clean:
	rm -rf build

# frozen trim target from the typical die; copy the value into lna/search.py
trim-target: deps extracted
	$(PYTHON) benches/trim_target.py

# Recorded runs outside CI. Each writes what signoff sim printed, failures too, into
# doc/runs/, headed by the command and the commit it ran on.
RUNS := doc/runs
CROSSING_CORNERS := ss_cold ss_cold_bcs ss_hot_bcs ss_hot_hv ff_hot_bcs ff_hot_wcs
CROSSING_BENCHES := sparam noise twotone startup loop vod model

# one twotone at tt, typical die alone, on the schematic leaves, on a copy of them split
# finger by finger as Magic extracts them, and on the drawn leaves as signed off
# (extracted, fingers merged)
finger-split: deps netlists extracted
	@mkdir -p $(RUNS) build/split
	@for cell in $(CORE_LEAVES); do \
	    $(PYTHON) benches/split_fingers.py $(NETLIST_DIR)/$$cell.spice build/split/$$cell.spice; done
	cp $(NETLIST_DIR)/lna_buffer.spice build/split/
	@commit=$$(git describe --always --dirty); \
	{ echo "Generated by make finger-split on commit $$commit, one thread a run."; \
	  for netlists in build/netlist build/split; do \
	    echo; echo "== twotone at tt, schematic leaves from $$netlists"; \
	    start=$$(date +%s); \
	    signoff sim signoff/lna.toml twotone --corner tt --samples 0 --schematic -D netlists=$$netlists \
	      --out build/finger-split/$$(basename $$netlists) 2>&1 | grep -v '^Not a sign-off' || true; \
	    echo "wall time $$(( $$(date +%s) - start )) s"; \
	    cat $(CORE_LEAVES:%=$$netlists/%.spice) | grep -c "sg13_lv_[np]mos" | sed 's/^/MOS lines: /'; \
	  done; \
	  echo; echo "== twotone at tt, drawn leaves extracted with fingers merged ($(MERGED_DIR))"; \
	  start=$$(date +%s); \
	  signoff sim signoff/lna.toml twotone --corner tt --samples 0 --out build/finger-split/merged 2>&1 \
	    | grep -v '^Not a sign-off' || true; \
	  echo "wall time $$(( $$(date +%s) - start )) s"; \
	  cat $(CORE_LEAVES:%=$(MERGED_DIR)/%.spice) | grep -c "sg13_lv_[np]mos" | sed 's/^/MOS lines: /'; \
	  cat $(CORE_LEAVES:%=$(MERGED_DIR)/%.spice) | grep -c "^C" | sed 's/^/wiring capacitors: /'; \
	} > $(RUNS)/finger_split_twotone.txt
	@cat $(RUNS)/finger_split_twotone.txt

# coil re-tune on the extracted leaves at tt: Lg, Ls and Ld around the frozen values
coil-retune: deps extracted
	@mkdir -p $(RUNS)
	signoff sim signoff/lna.toml sparam --corner tt --samples 0 --out build/coil-retune > /dev/null
	@commit=$$(git describe --always --dirty); \
	{ echo "Generated by make coil-retune on commit $$commit, extracted leaves, code 4, 27 C, 1.2 V."; \
	  $(PYTHON) benches/coil_retune.py build/coil-retune/spec/sparam/tt build/coil-retune/sweep \
	    6.1n,6.25n,6.4n 0.55n,0.6n,0.65n 1.88n,1.92n; } > $(RUNS)/coil_retune.txt
	@cat $(RUNS)/coil_retune.txt

.PHONY: crossings follower-room finger-split coil-retune package-cases s21-mismatch twotone-step

crossings: deps extracted
	@mkdir -p $(RUNS) build/crossings
	@git describe --always --dirty > build/crossings.commit
	@for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do \
	    echo $$bench $$corner; done; done | xargs -P 4 -n 2 sh -c \
	    'signoff sim benches/crossings.toml $$0 --corner $$1 --samples 0 --out build/crossings/$$0-$$1 \
	     > build/crossings/$$0-$$1.txt 2>&1 || true'
	@{ echo "Generated by make crossings on commit $$(cat build/crossings.commit), extracted leaves."; \
	   for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do \
	     echo; echo "== $$bench at $$corner"; grep -v '^Not a sign-off' build/crossings/$$bench-$$corner.txt; \
	   done; done; } > $(RUNS)/crossings.txt
	@grep -c "missed\|not measured\|failed" $(RUNS)/crossings.txt || true

follower-room: deps extracted
	@mkdir -p $(RUNS)
	@commit=$$(git describe --always --dirty); \
	{ echo "Generated by make follower-room on commit $$commit, extracted leaves."; \
	   signoff sim signoff/lna.toml twotone --corner ss_cold --samples 0 --at pin_dbm=-36,-30 \
	     --out build/follower-room 2>&1 || true; } > $(RUNS)/follower_room.txt
	@cat $(RUNS)/follower_room.txt

# $(call patched-copy,COPY,PATCH): a copy of the tree with the built netlists, layouts and
# extractions, and PATCH applied to it
patched-copy = rm -rf $(1) && mkdir -p $(1) \
	&& rsync -a --exclude build --exclude .git ./ $(1)/ \
	&& mkdir -p $(1)/build && cp -r $(NETLIST_DIR) $(GDS_DIR) $(MERGED_DIR) $(1)/build/ \
	&& patch -s -d $(1) -p1 < $(2)

# Package cases on patched copies of the tree: the decoupling left out (tt), and the ground.
# The ground cases sweep one bond's inductance (ground_l) at the corners with the lowest K:
# every return through it (common_ground), the die ground alone (die_ground, 0.025 ohm), or
# the die ground with the buffer's decoupling returned through it too (shared_return).
PACKAGE_CASES := no_decoupling one_pin_no_decoupling
GROUND_CASES := common_ground die_ground shared_return
GROUND_CORNERS := tt,ss_hot_bcs,ff_cold,ff_cold_wcs
GROUND_L := 0.01n,0.02n,0.03n,0.05n,0.07n,0.1n,0.2n,0.4n

package-cases: deps extracted
	@mkdir -p $(RUNS)
	@for case in $(PACKAGE_CASES) $(GROUND_CASES); do \
	    $(call patched-copy,build/package_cases/$$case,benches/package_cases/$$case.patch) || exit 1; \
	done
	@commit=$$(git describe --always --dirty); \
	{ echo "Generated by make package-cases on commit $$commit, extracted leaves, tt."; \
	   echo; echo "== the design: two supply pins, each with its decoupling"; \
	   signoff sim signoff/lna.toml sparam --corner tt --samples 0 --out build/package_cases/design 2>&1 \
	     | grep -v '^Not a sign-off' || true; \
	   for case in $(PACKAGE_CASES); do \
	     echo; echo "== $$case: $$(head -2 benches/package_cases/$$case.patch | tr '\n' ' ')"; \
	     (cd build/package_cases/$$case && signoff sim signoff/lna.toml sparam --corner tt --samples 0 \
	       --out build/run 2>&1 | grep -v '^Not a sign-off') || true; \
	   done; } > $(RUNS)/package_no_decoupling.txt
	@cat $(RUNS)/package_no_decoupling.txt
	@commit=$$(git describe --always --dirty); \
	{ echo "Generated by make package-cases on commit $$commit, extracted leaves."; \
	   for case in $(GROUND_CASES); do \
	     echo; echo "== $$case: $$(head -3 benches/package_cases/$$case.patch | tr '\n' ' ')"; \
	     (cd build/package_cases/$$case && signoff sim signoff/lna.toml sparam --corner $(GROUND_CORNERS) \
	       --samples 0 --at ground_l=$(GROUND_L) -j 4 --out build/run \
	       > build/run.txt 2>&1; $(PYTHON) $(CURDIR)/benches/ground_tolerance.py build/run/spec/values.csv) \
	       || echo "ground sweep of $$case failed"; \
	   done; } > $(RUNS)/package_ground.txt
	@cat $(RUNS)/package_ground.txt

# S21 over 20 mismatch dice at the corner with the lowest S21.
s21-mismatch: deps extracted
	@mkdir -p $(RUNS)
	@commit=$$(git describe --always --dirty); \
	{ echo "Generated by make s21-mismatch on commit $$commit, extracted leaves."; \
	   signoff sim signoff/lna.toml sparam --corner ss_hot_bcs --samples 20 --out build/s21-mismatch 2>&1 \
	     | grep -v '^Not a sign-off' || true; } > $(RUNS)/s21_mismatch_ss_hot_bcs.txt
	@cat $(RUNS)/s21_mismatch_ss_hot_bcs.txt

# Recorded runs of the cascade model, outside CI: the model bench at every code of the die
# trimmed at each corner, over temperature at tt, and the gain split
MODEL_JOBS ?= 4
MODEL_CORNERS := tt,ss_hot,ss_cold,ss_hot_bcs,ff_cold,ff_hot_wcs,ff_cold_wcs
MODEL_TEMPERATURES := -40,-15,10,27,50,85

.PHONY: model-codes model-codes-record model-temperature gain-split

model-codes: deps extracted
	@mkdir -p $(RUNS) build/model-codes
	@git describe --always --dirty > build/model-codes.commit
	signoff sim signoff/lna.toml model --corner $(MODEL_CORNERS) --at code=0,1,2,3,4,5,6,7 \
	  -j $(MODEL_JOBS) --out build/model-codes > build/model-codes.txt 2>&1 || true
	@$(MAKE) --no-print-directory model-codes-record

model-codes-record: deps
	@{ echo "Generated by make model-codes on commit $$(cat build/model-codes.commit), extracted leaves."; \
	  echo "Model and two-tone IIP3 (dBm) at every code of the die trimmed at 27 C and 1.2 V;"; \
	  echo "code is the trimmed one, measured_code the one measured, model_code the model's own pick."; \
	  $(PYTHON) benches/model_record.py build/model-codes/spec/model; } > $(RUNS)/model_iip3_by_code.txt
	@cat $(RUNS)/model_iip3_by_code.txt

model-temperature: deps extracted
	@mkdir -p $(RUNS)
	@git describe --always --dirty > build/model-temperature.commit
	signoff sim signoff/lna.toml model --corner tt --at temp=$(MODEL_TEMPERATURES) \
	  -j $(MODEL_JOBS) --out build/model-temperature > build/model-temperature.txt 2>&1 || true
	@{ echo "Generated by make model-temperature on commit $$(cat build/model-temperature.commit), extracted leaves, tt."; \
	  echo "Model and two-tone IIP3 (dBm) over temperature, code held from the trim at 27 C and 1.2 V."; \
	  $(PYTHON) benches/model_record.py build/model-temperature/spec/model; } > $(RUNS)/model_iip3_by_temperature.txt
	@cat $(RUNS)/model_iip3_by_temperature.txt

# gain split: the model's sweep on the extracted leaves at tt and at the corners that bound
# the rows, then transistor runs on the schematic with the gain moved by R_P and R_L2
SPLIT := build/gain-split
SPLIT_SHIFTS := -3 3

gain-split: deps extracted
	@mkdir -p $(RUNS) $(SPLIT)
	@commit=$$(git describe --always --dirty); \
	signoff sim signoff/lna.toml model --corner tt,ss_hot,ss_cold,ss_hot_bcs -j $(MODEL_JOBS) \
	  --out $(SPLIT)/extracted > $(SPLIT)/extracted.txt 2>&1; \
	signoff sim signoff/lna.toml model --corner tt --schematic --out $(SPLIT)/schematic \
	  > $(SPLIT)/schematic.txt 2>&1; \
	blocks=$(SPLIT)/extracted/spec/model; \
	$(PYTHON) benches/gain_split.py $$blocks/tt/blocks.json ss_hot=$$blocks/ss_hot/blocks.json \
	  ss_cold=$$blocks/ss_cold/blocks.json ss_hot_bcs=$$blocks/ss_hot_bcs/blocks.json \
	  > $(SPLIT)/model.txt 2>&1; \
	optimum=$$(sed -n 's/^optimum_shift_db = //p' $(SPLIT)/model.txt); \
	$(PYTHON) benches/split_check.py $(SPLIT)/schematic/spec/model/tt $(NETLIST_DIR) $(SPLIT)/netlists \
	  $$optimum $(SPLIT_SHIFTS) > $(SPLIT)/netlists.txt 2>&1; \
	for shift in $$optimum $(SPLIT_SHIFTS); do echo $$shift; done | xargs -P $(MODEL_JOBS) -n 1 sh -c \
	  'signoff sim signoff/lna.toml model --corner tt --schematic -D netlists=$(SPLIT)/netlists/shift_$$0 \
	     --out $(SPLIT)/shift_$$0 > $(SPLIT)/shift_$$0.txt 2>&1'; \
	{ echo "Generated by make gain-split on commit $$commit."; \
	  echo "Model on the extracted leaves at tt, ss_hot, ss_cold and ss_hot_bcs, each at its trimmed code."; \
	  echo; cat $(SPLIT)/model.txt; \
	  echo; echo "== transistor check on the schematic leaves at tt, shifts $$optimum $(SPLIT_SHIFTS) dB"; \
	  cat $(SPLIT)/netlists.txt; \
	  $(PYTHON) benches/gain_split.py --check $(SPLIT)/schematic/spec/model/tt \
	    $$(for shift in $$optimum $(SPLIT_SHIFTS); do echo $(SPLIT)/shift_$$shift/spec/model/tt; done) 2>&1; \
	} > $(RUNS)/gain_split.txt
	@cat $(RUNS)/gain_split.txt

# Datasheet plots of the extracted leaves at tt, and IIP3 against code from the model-codes record
IIP3_RECORD ?= $(RUNS)/model_iip3_by_code.txt

.PHONY: datasheet-plots

datasheet-plots: deps extracted
	@mkdir -p $(RUNS) doc/datasheet
	@commit=$$(git describe --always --dirty); \
	$(PYTHON) benches/datasheet_plots.py --commit $$commit --iip3-record $(IIP3_RECORD) --allow-failed-runs

# Touchstone files of both modes at every corner, at the trimmed code, written from the
# sparam and lowgain benches' own AC runs, and the datasheet's plot of both modes from them
TOUCHSTONE := build/touchstone
TOUCHSTONE_CORNERS := tt ss_hot ss_cold ss_hot_bcs ff_cold ff_hot_wcs ff_cold_wcs
TOUCHSTONE_JOBS ?= 2
MODES_PLOT := doc/datasheet/sparameters_modes.png

.PHONY: touchstone modes-plot

touchstone: deps extracted
	@rm -rf $(TOUCHSTONE) && mkdir -p $(TOUCHSTONE)/runs $(RUNS)
	@git describe --always --dirty > $(TOUCHSTONE)/commit
	@start=$$(date +%s); \
	for corner in $(TOUCHSTONE_CORNERS); do for bench in sparam lowgain; do \
	    echo $$bench $$corner; done; done | xargs -P $(TOUCHSTONE_JOBS) -n 2 sh -c \
	    'signoff sim signoff/lna.toml $$0 --corner $$1 --samples 0 --out $(TOUCHSTONE)/runs/$$0-$$1 \
	       > $(TOUCHSTONE)/runs/$$0-$$1.txt 2>&1 \
	     || { echo "$$0 at $$1 failed:"; tail -5 $(TOUCHSTONE)/runs/$$0-$$1.txt; exit 1; }' \
	    || exit 1; \
	echo "wall time $$(( $$(date +%s) - start )) s, $(TOUCHSTONE_JOBS) runs at once" > $(TOUCHSTONE)/time.txt
	$(PYTHON) benches/touchstone.py --runs $(TOUCHSTONE)/runs --out $(TOUCHSTONE) \
	  --commit $$(cat $(TOUCHSTONE)/commit) > $(TOUCHSTONE)/table.txt
	$(PYTHON) benches/modes_plot.py $(TOUCHSTONE) $(MODES_PLOT) > $(TOUCHSTONE)/plot.txt
	@{ echo "Generated by make touchstone on commit $$(cat $(TOUCHSTONE)/commit), extracted leaves in the package."; \
	   echo "signoff sim signoff/lna.toml sparam|lowgain --corner CORNER --samples 0, for each of"; \
	   echo "$(TOUCHSTONE_CORNERS); $$(cat $(TOUCHSTONE)/time.txt)."; \
	   echo; cat $(TOUCHSTONE)/table.txt; echo; cat $(TOUCHSTONE)/plot.txt; \
	   for corner in $(TOUCHSTONE_CORNERS); do for bench in sparam lowgain; do \
	     echo; echo "== $$bench at $$corner"; grep -v '^Not a sign-off' $(TOUCHSTONE)/runs/$$bench-$$corner.txt; \
	   done; done; } > $(RUNS)/touchstone.txt
	@cat $(RUNS)/touchstone.txt

# the plot alone, again from the files that touchstone left in build/
modes-plot:
	$(PYTHON) benches/modes_plot.py $(TOUCHSTONE) $(MODES_PLOT)

# the model bench with and without the planted buffer fault, at tt and ss_cold
MODEL_FAULT := build/model-fault
.PHONY: model-fault

model-fault: deps extracted
	@mkdir -p $(RUNS)
	@$(call patched-copy,$(MODEL_FAULT)/copy,tests/faults/buffer_sink_length.patch) \
	  && $(MAKE) -s -C $(MODEL_FAULT)/copy netlists extracted
	@commit=$$(git describe --always --dirty); \
	signoff sim signoff/lna.toml model --corner tt,ss_cold -j 2 --out $(MODEL_FAULT)/design \
	  > $(MODEL_FAULT)/design.txt 2>&1; \
	(cd $(MODEL_FAULT)/copy && signoff sim signoff/lna.toml model --corner tt,ss_cold -j 2 --out build/run \
	  > ../fault.txt 2>&1); \
	{ echo "Generated by make model-fault on commit $$commit, extracted leaves."; \
	  echo "The model bench on the design and on a copy with tests/faults/buffer_sink_length.patch."; \
	  echo; echo "== design"; $(PYTHON) benches/model_record.py $(MODEL_FAULT)/design/spec/model; \
	  echo; echo "== with the fault"; $(PYTHON) benches/model_record.py $(MODEL_FAULT)/copy/build/run/spec/model; \
	} > $(RUNS)/model_fault.txt
	@cat $(RUNS)/model_fault.txt

# Input 1 dB compression at the seven corners of signoff/lna.toml, from the bench of
# benches/records.toml, which is kept out of CI because it costs about 10 transients a corner
P1DB_CORNERS := tt,ss_hot,ss_cold,ss_hot_bcs,ff_cold,ff_hot_wcs,ff_cold_wcs
P1DB_JOBS ?= 2
P1DB_COMMAND := signoff sim benches/records.toml p1db --corner $(P1DB_CORNERS) --samples 0 -j $(P1DB_JOBS)

.PHONY: p1db

p1db: deps extracted
	@mkdir -p $(RUNS) build/p1db
	@git describe --always --dirty > build/p1db.commit
	@start=$$(date +%s); \
	$(P1DB_COMMAND) --out build/p1db/run > build/p1db/out.txt 2>&1; \
	echo "exit status $$?, wall time $$(( $$(date +%s) - start )) s" >> build/p1db/out.txt
	@{ echo "Generated by make p1db on commit $$(cat build/p1db.commit), extracted leaves."; \
	   echo "$(P1DB_COMMAND)"; echo; \
	   grep -v '^Not a sign-off' build/p1db/out.txt; } > $(RUNS)/p1db.txt
	@cat $(RUNS)/p1db.txt

# the transient benches' 4 ps step against 2 ps: the two-tone at tt and at the two corners
# that bind IIP3, each deck rerun at 2 ps by benches/step_check.py
STEP_CORNERS := tt ss_cold ff_hot_wcs
twotone-step: deps extracted
	@mkdir -p $(RUNS) build/twotone-step
	@git describe --always --dirty > build/twotone-step.commit
	@for corner in $(STEP_CORNERS); do \
	    signoff sim signoff/lna.toml twotone --corner $$corner --samples 0 \
	      --out build/twotone-step/$$corner > /dev/null || exit 1; done
	@{ echo "Generated by make twotone-step on commit $$(cat build/twotone-step.commit), extracted leaves, one thread a run."; \
	  $(PYTHON) benches/step_check.py build/twotone-step/check \
	    $(foreach corner,$(STEP_CORNERS),build/twotone-step/$(corner)/spec/twotone/$(corner)); } > $(RUNS)/twotone_step.txt
	@cat $(RUNS)/twotone_step.txt

# Largest device voltages over a low-gain step and an enable toggle, at the fast corners with
# the highest supply and the slow ones, from the bench of benches/records.toml
DEVICE_CORNERS := ff_cold,ff_cold_wcs,ss_hot,ss_cold
DEVICE_COMMAND := signoff sim benches/records.toml devices --corner $(DEVICE_CORNERS) --samples 0 -j 2

.PHONY: device-voltages

device-voltages: deps extracted
	@mkdir -p $(RUNS) build/devices
	@commit=$$(git describe --always --dirty); start=$$(date +%s); \
	$(DEVICE_COMMAND) --out build/devices/run > build/devices/out.txt 2>&1; \
	echo "exit status $$?, wall time $$(( $$(date +%s) - start )) s" >> build/devices/out.txt; \
	{ echo "Generated by make device-voltages on commit $$commit, extracted leaves."; \
	  echo "$(DEVICE_COMMAND)"; echo; \
	  grep -v '^Not a sign-off' build/devices/out.txt; echo; \
	  for corner in $$(echo $(DEVICE_CORNERS) | tr , ' '); do echo "== $$corner"; \
	    grep -h "^largest\|^over rating" build/devices/run/spec/devices/$$corner/command.log; done; \
	} > $(RUNS)/device_voltages.txt
	@cat $(RUNS)/device_voltages.txt

# Recorded runs of the enable pin: the current bounds that the enable bench holds M1, M3 and
# M5 to, calibrated on the AC bench at the seven corners, and one RF wake-up at tt with 2 ps
# steps, which takes about 0.37 s of wall time per simulated ns on the extracted leaves.
# WAKEUP_VIEW=schematic runs both on the schematic leaves.
WAKEUP_VIEW ?= extracted
WAKEUP_FLAGS := $(if $(filter schematic,$(WAKEUP_VIEW)),--schematic)
WAKEUP_BUILD := $(if $(filter schematic,$(WAKEUP_VIEW)),netlists,extracted)
WAKEUP_CORNERS := tt,ss_hot,ss_cold,ss_hot_bcs,ff_cold,ff_hot_wcs,ff_cold_wcs
CALIBRATION_COMMAND := signoff sim benches/records.toml wakeup_calibration --corner $(WAKEUP_CORNERS) \
	--samples 0 -j 2 $(WAKEUP_FLAGS)
RF_WAKEUP_COMMAND := signoff sim benches/records.toml rf_wakeup --corner tt --samples 0 -j 1 $(WAKEUP_FLAGS)

.PHONY: wakeup-calibration rf-wakeup

wakeup-calibration: deps $(WAKEUP_BUILD)
	@mkdir -p $(RUNS) build/wakeup-calibration
	@git describe --always --dirty > build/wakeup-calibration.commit
	@$(CALIBRATION_COMMAND) --out build/wakeup-calibration/run > build/wakeup-calibration/out.txt 2>&1; \
	echo "exit status $$?" >> build/wakeup-calibration/out.txt
	@{ echo "Generated by make wakeup-calibration on commit $$(cat build/wakeup-calibration.commit), $(WAKEUP_VIEW) leaves."; \
	   echo "$(CALIBRATION_COMMAND)"; echo; \
	   grep -v '^Not a sign-off' build/wakeup-calibration/out.txt; echo; \
	   echo "tightest over the corners, the bounds of lna/wakeup.py:"; \
	   for probe in m1 m3 m5; do grep -o "cal_bound_$${probe}_pct=[0-9.]*" build/wakeup-calibration/out.txt \
	     | sort -t= -k2 -g | head -1; done; } > $(RUNS)/wakeup_calibration.txt
	@cat $(RUNS)/wakeup_calibration.txt

rf-wakeup: deps $(WAKEUP_BUILD)
	@mkdir -p $(RUNS) build/rf-wakeup
	@git describe --always --dirty > build/rf-wakeup.commit
	@start=$$(date +%s); \
	$(RF_WAKEUP_COMMAND) --out build/rf-wakeup/run > build/rf-wakeup/out.txt 2>&1; \
	echo "exit status $$?, wall time $$(( $$(date +%s) - start )) s" >> build/rf-wakeup/out.txt
	@{ echo "Generated by make rf-wakeup on commit $$(cat build/rf-wakeup.commit), $(WAKEUP_VIEW) leaves."; \
	   echo "$(RF_WAKEUP_COMMAND)"; echo; \
	   grep -v '^Not a sign-off' build/rf-wakeup/out.txt; } > $(RUNS)/rf_wakeup.txt
	@cat $(RUNS)/rf_wakeup.txt
	$(MAKE) -s wakeup-plot

# the datasheet's wake-up plot, from the record that rf-wakeup left in build/
.PHONY: wakeup-plot
wakeup-plot:
	$(PYTHON) benches/wakeup_plot.py build/rf-wakeup/run/spec/rf_wakeup/tt doc/datasheet/wakeup.png \
	  "make rf-wakeup on commit $$(cat build/rf-wakeup.commit), $(WAKEUP_VIEW) leaves, tt, code held, -30 dBm"

# core-minutes of each bench in the last `signoff run signoff/lna.toml`, for CI's budget
.PHONY: ci-budget
ci-budget:
	@mkdir -p $(RUNS)
	@{ echo "Generated by make ci-budget on commit $$(git describe --always --dirty), from the run folders"; \
	  echo "of the last signoff run signoff/lna.toml in build/signoff/lna (spec stage; faults apart)."; echo; \
	  $(PYTHON) benches/core_minutes.py build/signoff/lna/spec; } > $(RUNS)/ci_budget.txt
	@cat $(RUNS)/ci_budget.txt
