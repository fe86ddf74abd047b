# cesint build

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

BUILD := build
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

.PHONY: all netlists logic layout png datasheet sim test clean

all: netlists logic layout

# leaf cells from xschem
netlists: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(BUILD)/xschem $(HOME)/.xschem
	@echo "netlist $*"
	@xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(BUILD)/xschem -N $*.spice $< >$(BUILD)/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt $*"; rm -f $@; exit 1; }

include rtl/logic.mk
include benches/crossings.mk

# core layout, and the schematic that LVS holds it to
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
CORE_LEAVES = $(shell awk '/^\+/ {next} tolower($$1) ~ /^x/ {print $$NF}' spice/cesint_core.spice | sort -u)

layout: $(BUILD)/layout/cesint_core.gds $(BUILD)/layout/cesint_core.spice

$(BUILD)/layout/cesint_core.gds: layout/cesint_core.tcl
	@mkdir -p $(BUILD)/layout
	@echo "magic cesint_core"
	@rm -f $@
	@cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/cesint_core.tcl \
	  </dev/null >cesint_core.log 2>&1
	@test -s $@ || { echo "magic wrote no $@ (see $(BUILD)/layout/cesint_core.log)"; exit 1; }
	@test -s $(BUILD)/layout/setpoint.gds || { echo "magic wrote no setpoint.gds"; rm -f $@; exit 1; }

# leaf netlists and the core level, for LVS
$(BUILD)/layout/cesint_core.spice: spice/cesint_core.spice $(NETLISTS)
	@mkdir -p $(BUILD)/layout
	@echo "schematic cesint_core: $(CORE_LEAVES)"
	@{ echo "* cesint_core for LVS, written by make from spice/cesint_core.spice and build/xschem"; \
	  for cell in $(CORE_LEAVES); do \
	    test -f $(BUILD)/xschem/$$cell.spice || { echo "no netlist of $$cell" >&2; exit 1; }; \
	    cat $(BUILD)/xschem/$$cell.spice; \
	  done; \
	  grep -v '^\*' spice/cesint_core.spice; } >$@.tmp && mv $@.tmp $@

# layout snapshot for the documents
png: doc/cesint_core.png

doc/cesint_core.png: $(BUILD)/layout/cesint_core.gds scripts/layout_png.py
	@echo "klayout snapshot $@"
	@klayout -zz -r scripts/layout_png.py -rd gds=$< -rd png=$@ \
	  -rd lyp=$(PDK_ROOT)/$(PDK)/libs.tech/klayout/tech/$(PDK).lyp

# datasheet curves: whole, core trim and model at the three corners, the trip at
# two more set-point voltages, outside CI
DATASHEET_RUNS := signoff sim signoff/cesint.toml whole core_trim model --corner tt,slow,fast --samples 0 -j 8 \
  --out $(BUILD)/datasheet
DATASHEET_VSP := signoff sim signoff/cesint.toml trip_vsp --corner tt,slow,fast --at vsp=0.3,0.6,1.2,1.5 --samples 0 -j 8 \
  --out $(BUILD)/datasheet_vsp

# the plotting packages are installed here rather than in CI, which draws nothing;
# a row that misses does not stop the curves, while a run that left no data
# stops the plots
datasheet: all
	python3 -m pip install --quiet --disable-pip-version-check matplotlib scipy
	-$(DATASHEET_RUNS)
	-$(DATASHEET_VSP)
	python3 scripts/datasheet_plots.py --runs $(BUILD)/datasheet/spec --vsp $(BUILD)/datasheet_vsp/spec -o doc

# whole bench at typical
sim: all
	signoff sim signoff/cesint.toml whole --corner tt --samples 0 -j 1

# measurement tests, then every sign-off configuration
test: all
	python3 -m pytest -q tests
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config | tee $(BUILD)/signoff-$$(basename $$config .toml).log || status=1; \
	  tail -n 1 $(BUILD)/signoff-$$(basename $$config .toml).log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; \
	echo "open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf $(BUILD)
