# louver-front LNA

CELLS := lna_stage1 lna_stage2 lna_buffer lna_bias lna_startup
BENCHES := sparam noise tran twotone power startup loop
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLIST_DIR := build/netlist

# xschem wants a writable ~/.xschem; give it its own so that CI's empty HOME works
XSCHEM_HOME := $(CURDIR)/build/xschem-home
XSCHEM := HOME=$(XSCHEM_HOME) xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	--tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all netlists test signoff typical crossings clean

all: netlists

netlists: $(CELLS:%=$(NETLIST_DIR)/%.spice)

$(NETLIST_DIR)/%.spice: xschem/%.sch
	@mkdir -p $(NETLIST_DIR) $(XSCHEM_HOME)/.xschem
	$(XSCHEM) -o $(NETLIST_DIR) -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem gave no subcircuit for $*"; rm -f $@; exit 1; }

test: netlists
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run signoff/lna.toml

# every bench once at the typical corner
typical: netlists
	@for bench in $(BENCHES); do signoff sim signoff/lna.toml $$bench --corner tt || exit 1; done

clean:
	rm -rf build

# frozen trim target from the typical die; copy the value into lna/search.py
trim-target: netlists
	$(PYTHON) benches/trim_target.py
