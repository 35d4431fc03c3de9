# aarampcolumn build

CELLS := pixel column_load comparator ramp_core ramp_ctrl ramp_buffer bias
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLIST_DIR := build/netlist
CONFIG := signoff/aarampcolumn.toml
CROSSING := signoff/crossing.toml
CORNER ?= tt

NETLISTS := $(foreach c,$(CELLS),$(if $(wildcard xschem/$(c).sch),$(NETLIST_DIR)/$(c).spice))

.PHONY: all netlists clean signoff test crossing $(addprefix sim-,convert wakeup standby ramp psrr stability noise)

all: netlists

netlists: $(NETLISTS)

# Netlist each leaf cell as a subcircuit with its junction areas.
$(NETLIST_DIR)/%.spice: xschem/%.sch
	@mkdir -p $(NETLIST_DIR) build/xschem-home/.xschem
	@echo "netlist $*"
	@HOME=$(CURDIR)/build/xschem-home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
		--tcl 'set top_is_subckt 1; set undo_type memory' -o $(NETLIST_DIR) $< >/dev/null
	@test -s $@ || { echo "netlist of $* is missing"; exit 1; }

# Run one bench at one corner.
sim-%: netlists
	signoff sim $(CONFIG) $* --corner $(CORNER)

signoff: netlists
	signoff run $(CONFIG)

# Run the crossings of supply and passives, and keep their table.
crossing: netlists
	@mkdir -p build/crossing
	signoff run $(CROSSING)
	cp build/signoff/crossing/spec/table.md build/signoff/crossing/spec/values.csv build/crossing/

# Run the script tests, then the whole sign-off and the crossings.
test: netlists
	python3 -m pytest -q tests
	signoff run $(CONFIG)
	$(MAKE) crossing

clean:
	rm -rf build spec
