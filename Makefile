# Lodix build

LEAVES := bias column_sink input trim trim_driver cta comparator stage_driver column_driver
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY := $(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
RTL := rtl/column_logic.sv

.DELETE_ON_ERROR:

.PHONY: all netlists layout logic-layout layout-plot datasheet-plots calibration-spread cosim synth column test reltol crossings startup-calibration clean

all: netlists layout cosim synth logic-layout

# Leaf netlists from xschem
netlists: $(NETLISTS) build/netlist/strip.spice

build/netlist/%.spice: xschem/%.sch xschem/%.sym scripts/netlist_leaf.sh
	@mkdir -p $(@D)
	scripts/netlist_leaf.sh $* $@

# The strip's schematic for LVS and simulation, with the cascade it holds
build/netlist/strip.spice: spice/strip.spice spice/cascade.spice
	@mkdir -p $(@D)
	{ echo "* strip, joined by make from spice/cascade.spice and spice/strip.spice"; \
	  cat spice/cascade.spice spice/strip.spice; } > $@

# Strip layout from Magic Tcl
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/strip.gds

build/layout/strip.gds: layout/strip.tcl layout/trim.tcl layout/cta.tcl layout/comparator.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/strip.tcl < /dev/null > build/layout/magic.log 2>&1 \
	  || { tail -40 build/layout/magic.log; exit 1; }
	test -s $@ || { tail -40 build/layout/magic.log; exit 1; }

# Strip layout picture for the datasheet, committed as doc/strip_layout.png
layout-plot: build/layout/strip.gds
	python3 scripts/layout_plot.py build/layout/strip.gds doc/strip_layout.png \
	  --layers $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

# Datasheet curves from the last sign-off run of signoff/lodix.toml, committed in doc/
datasheet-plots:
	PYTHONPATH=scripts python3 scripts/datasheet_plots.py build/signoff/lodix/spec doc

# Verilator library for d_cosim
# vlnggen names its library after a .v source, so the .sv build is renamed afterwards.
cosim: build/cosim/column_logic.so

build/cosim/column_logic.so: $(RTL) rtl/column_logic_cosim.sv
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module column_logic_cosim \
	  $(abspath rtl/column_logic_cosim.sv) $(abspath $(RTL)) > vlnggen.log 2>&1 \
	  || { cat vlnggen.log; exit 1; }
	test -s build/cosim/.so || { cat build/cosim/vlnggen.log; exit 1; }
	mv build/cosim/.so $@

# Synthesized logic as sky130_fd_sc_hd cells
# Yosys's own ABC pass is skipped and ABC only maps the structure that it is given, so every phase
# keeps the form in which it reads each count register once.
synth: build/synth/column_logic.v

build/synth/column_logic.v: $(RTL)
	@mkdir -p $(@D)
	yosys -q -l build/synth/yosys.log -p "read_liberty -lib $(LIBERTY); \
	  read_slang -D SYNTHESIS --top column_logic $(RTL); \
	  synth -top column_logic -flatten -noabc; \
	  dfflibmap -liberty $(LIBERTY) -dont_use *lpflow*; \
	  abc -liberty $(LIBERTY) -dont_use *lpflow* -script +strash;dch;map; opt_clean; \
	  hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	  insbuf -buf sky130_fd_sc_hd__buf_1 A X; opt_clean -purge; \
	  tee -q -o build/synth/stat.txt stat -liberty $(LIBERTY); \
	  write_json build/synth/column_logic.json; write_verilog -noattr -noexpr $@"

# Routed logic from the stock flow, and its extraction for the power bench
# The phases of the routed netlist are checked to read each count register along one path through
# cells that read each input once, so that none can glitch.
FLOW_RESULTS := build/flow/results/sky130hd/column_logic/base
PHASES := stage_reset stage_precharge stage_release stage_freeze stage_short strobe input_hold trim_step

logic-layout: build/logic/column_logic.spice

$(FLOW_RESULTS)/6_final.gds: build/synth/column_logic.v flow/config.mk flow/column_logic.sdc \
  flow/post_cts.tcl flow/timing.tcl scripts/flow.sh
	scripts/flow.sh build/flow

build/logic/routed.json: $(FLOW_RESULTS)/6_final.gds scripts/glitch_check.py
	@mkdir -p $(@D)
	yosys -q -p "read_liberty -lib $(LIBERTY); read_verilog $(FLOW_RESULTS)/6_final.v; \
	  hierarchy -top column_logic; write_json $@"
	python3 scripts/glitch_check.py $@ --clock clk --outputs $(PHASES)

build/logic/layout.spice: $(FLOW_RESULTS)/6_final.gds scripts/extract_logic.tcl
	@mkdir -p $(@D)
	LOGIC_GDS=$(FLOW_RESULTS)/6_final.gds LOGIC_OUT=build/logic \
	  magic -dnull -noconsole -rcfile $(MAGICRC) scripts/extract_logic.tcl < /dev/null \
	  > build/logic/magic.log 2>&1 || { tail -40 build/logic/magic.log; exit 1; }
	test -s $@ || { tail -40 build/logic/magic.log; exit 1; }

build/logic/column_logic.spice: build/logic/layout.spice build/logic/routed.json scripts/logic_to_spice.py
	python3 scripts/logic_to_spice.py build/synth/column_logic.json build/logic/layout.spice $@

# Whole column at the typical corner
column: all
	signoff sim signoff/lodix.toml column --corner tt --out build/column
	grep -h "decisions at" build/column/spec/column/tt/post.log

# Trip point at code 32 and cascade gain with reltol ten times tighter than the sign-off setting
RELTOL_RUNS := $(foreach corner,tt ss_cold,$(foreach bench,offset gain,$(foreach tol,normal tight,build/reltol/$(bench)_$(corner)_$(tol).log)))

reltol: all
	@mkdir -p build/reltol
	rm -f $(RELTOL_RUNS)
	sed 's/reltol=1e-4/reltol=1e-5/' signoff/lodix.toml > build/reltol/lodix_tight.toml
	grep -q 'reltol=1e-5' build/reltol/lodix_tight.toml
	$(MAKE) -j4 $(RELTOL_RUNS)
	grep -H -o -E '(offset_uv|gain_vv)=[-0-9.e+]+|exited non-zero' $(RELTOL_RUNS)

build/reltol/%.log:
	bench=$$(echo $* | cut -d_ -f1); corner=$$(echo $* | sed 's/^[a-z]*_//; s/_[a-z]*$$//'); \
	config=signoff/lodix.toml; case $* in *_tight) config=build/reltol/lodix_tight.toml ;; esac; \
	echo "reltol run $* with $$config" > $@; \
	signoff sim $$config $$bench --corner $$corner --samples 0 --out build/reltol/$* >> $@ 2>&1 \
	  || echo "reltol run $*: signoff sim exited non-zero, a row missed or the run failed" >> $@; \
	grep -q -E '(offset_uv|gain_vv)=' $@ || { cat $@; exit 1; }

# Block benches at the crossings of the supply, temperature and passive ranges
# The corners go into a copy of the configuration under build/, so that no row of the sign-off runs
# at them.
# Each crossing is: name, process, supply, temperature, passives
CROSSING_TABLE := ff_low_supply:ff:1.62:85:low ss_high_supply:ss:1.98:-40:high \
  ss_low_passives:ss:1.62:-40:low ff_high_passives:ff:1.98:85:high
CROSSINGS := $(foreach crossing,$(CROSSING_TABLE),$(firstword $(subst :, ,$(crossing))))
CROSSING_BENCHES := bias startup comparator drivers trim cascade offset gain
CROSSING_RUNS := $(foreach corner,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),build/crossings/$(bench)@$(corner).log))

crossings: all
	@mkdir -p build/crossings
	rm -f $(CROSSING_RUNS)
	{ cat signoff/lodix.toml; \
	  for crossing in $(CROSSING_TABLE); do \
	    set -- $$(echo "$$crossing" | tr : ' '); \
	    printf '\n[[corner]]\nname = "%s"\nprocess = "%s"\nvdd = %s\ntemp = %s\nres = "%s"\ncap = "%s"\nparams = { vpix = %s }\n' \
	      "$$1" "$$2" "$$3" "$$4" "$$5" "$$5" "$$3"; \
	  done; \
	} > build/crossings/lodix_crossings.toml
	signoff validate build/crossings/lodix_crossings.toml
	$(MAKE) -k -j6 $(CROSSING_RUNS); status=$$?; \
	grep -H -E '^[a-z_]+ [a-z_]+: ' $(CROSSING_RUNS) | cut -c1-400; exit $$status

build/crossings/%.log:
	stem=$*; bench=$${stem%@*}; corner=$${stem#*@}; \
	echo "crossing run of $$bench at $$corner" > $@; \
	signoff sim build/crossings/lodix_crossings.toml $$bench --corner $$corner --samples 0 \
	  --out build/crossings/$$bench@$$corner >> $@ 2>&1 \
	  || echo "crossing run of $$bench at $$corner: signoff sim exited non-zero, a row missed or the run failed" >> $@; \
	grep -q -E "^$$bench $$corner: " $@ || { cat $@; exit 1; }

# Calibration from a supply ramp, with reset released 20 us after the supply is final
startup-calibration: all
	signoff sim signoff/lodix.toml startup_calibration --corner tt --out build/startup_calibration

# Spread of the trimmed trip over 1000 seeded calibrations of the model at each corner, with the
# parameters that the model bench reads from the transistors there
SPREAD_CORNERS := tt ff_hot ss_cold

calibration-spread: all
	status=0; for corner in $(SPREAD_CORNERS); do \
	  signoff sim signoff/lodix.toml model --corner $$corner --out build/calibration_spread/$$corner \
	    > build/calibration_spread_$$corner.log 2>&1 || { tail -5 build/calibration_spread_$$corner.log; status=1; }; \
	done; \
	python3 scripts/calibration_spread.py 'build/calibration_spread/{corner}/spec/model/{corner}/command.log' \
	  && exit $$status

# Project tests
test:
	python3 -m pytest -q tests

clean:
	rm -rf build
