# aarampcolumn build

CELLS := pixel column_load comparator ramp_core ramp_ctrl ramp_buffer bias
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLIST_DIR := build/netlist
CONFIG := signoff/aarampcolumn.toml
CROSSING := signoff/crossing.toml
CORNER ?= tt

NETLISTS := $(foreach c,$(CELLS),$(if $(wildcard xschem/$(c).sch),$(NETLIST_DIR)/$(c).spice))

.PHONY: all netlists clean signoff test crossing knee $(addprefix sim-,convert wakeup standby ramp psrr stability noise comparator)

all: netlists

LOGIC_SOURCES := benches/convert_logic.sv rtl/row_sequencer.sv rtl/column_counter.sv

netlists: $(NETLISTS) build/logic/convert_logic

# Netlist each leaf cell as a subcircuit with its junction areas.
$(NETLIST_DIR)/%.spice: xschem/%.sch
	@mkdir -p $(NETLIST_DIR) build/xschem-home/.xschem
	@echo "netlist $*"
	@HOME=$(CURDIR)/build/xschem-home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
		--tcl 'set top_is_subckt 1; set undo_type memory' -o $(NETLIST_DIR) $< >/dev/null
	@test -s $@ || { echo "netlist of $* is missing"; exit 1; }

# Compile the convert bench's logic for d_cosim.
build/logic/convert_logic: $(LOGIC_SOURCES)
	@mkdir -p build/logic
	@echo "compile convert_logic"
	@iverilog -g2012 -o $@ $(LOGIC_SOURCES)

# Print the knee pin to hold in benches/convert.sp, from the coarse-segment code
# error of the convert bench's levels at k = 0 and tt.
knee: netlists
	signoff sim $(CONFIG) convert --corner tt --at knee=0
	@awk '/^knee_error_lsb/ { value = $$NF } END { if (value == "") { print "knee: no knee_error_lsb in the run"; exit 1 } \
		k = (value < 0) ? -int(-value + 0.5) : int(value + 0.5); \
		printf "knee: coarse codes %s LSB above the law at k = 0, so hold .param knee = %d in benches/convert.sp\n", value, k }' \
		build/signoff/*.sim.convert/spec/convert/tt_knee*/post.log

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
