# KHOLDO build: netlists from the leaf schematics, the register for d_cosim, tests and sign-off

ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds the ihp-sg13g2 kit)
endif
PDK := ihp-sg13g2
export PDK_ROOT PDK

BUILD := build
NETLIST_DIR := $(BUILD)/netlist
XSCHEM_HOME := $(CURDIR)/$(BUILD)/home
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

SCHEMATICS := $(wildcard schematic/*.sch)
NETLISTS := $(patsubst schematic/%.sch,$(NETLIST_DIR)/%.spice,$(SCHEMATICS))

.PHONY: all netlists rtl stimulus test tcltest signoff clean

all: netlists rtl stimulus

# FULL-CHIP STIMULUS
stimulus: benches/full_chip_stimulus.inc

benches/full_chip_stimulus.inc: benches/full_chip_stimulus.tcl
	tclsh $<

# LEAF NETLISTS
netlists: $(NETLISTS)

# xschem wants a user folder, so it gets one of its own under build/ and runs with an empty HOME too
$(NETLIST_DIR)/%.spice: schematic/%.sch | $(NETLIST_DIR) $(XSCHEM_HOME)/.xschem
	cd schematic && HOME=$(XSCHEM_HOME) xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	  --tcl 'set top_is_subckt 1; set undo_type memory; set netlist_dir $(CURDIR)/$(NETLIST_DIR)' $*.sch > $(CURDIR)/$(NETLIST_DIR)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; cat $(NETLIST_DIR)/$*.log; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { grep 'IS MISSING' $@; echo "xschem could not find a symbol in $*"; rm -f $@; exit 1; }

$(NETLIST_DIR) $(XSCHEM_HOME)/.xschem:
	mkdir -p $@

# REGISTER FOR D_COSIM
RTL_DIR := $(BUILD)/rtl
REGISTER := kholdo_test_register

rtl: $(RTL_DIR)/$(REGISTER).vvp

# iverilog returns 0 after some "sorry" messages, so any output at all fails the build
$(RTL_DIR)/$(REGISTER).vvp: rtl/$(REGISTER).sv | $(RTL_DIR)
	iverilog -g2012 -Wall -s $(REGISTER) -o $@.tmp $< > $(RTL_DIR)/$(REGISTER).log 2>&1 || { cat $(RTL_DIR)/$(REGISTER).log; rm -f $@ $@.tmp; exit 1; }
	@if [ -s $(RTL_DIR)/$(REGISTER).log ]; then cat $(RTL_DIR)/$(REGISTER).log; echo "iverilog reported problems in $<"; rm -f $@ $@.tmp; exit 1; fi
	mv $@.tmp $@

$(RTL_DIR):
	mkdir -p $@

# TESTS
test: all tcltest signoff

tcltest:
	tclsh tests/all.tcl

# Every configuration runs whole, even after one fails, and the make fails if any did.
signoff: all
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$config"; signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf $(BUILD)
