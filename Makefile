# Lodix build

LEAVES := bias column_sink input trim cta comparator stage_driver column_driver
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY := $(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
RTL := rtl/column_logic.sv

.PHONY: all netlists cosim synth column test reltol startup-calibration clean

all: netlists cosim synth

# Leaf netlists from xschem
netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/%.sym scripts/netlist_leaf.sh
	@mkdir -p $(@D)
	scripts/netlist_leaf.sh $* $@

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

# Synthesized logic as sky130_fd_sc_hd cells, in Verilog and in SPICE
synth: build/synth/column_logic.spice

build/synth/column_logic.json: $(RTL)
	@mkdir -p $(@D)
	yosys -q -l build/synth/yosys.log -p "read_liberty -lib $(LIBERTY); \
	  read_slang -D SYNTHESIS --top column_logic $(RTL); \
	  synth -top column_logic -flatten; \
	  dfflibmap -liberty $(LIBERTY) -dont_use *lpflow*; \
	  abc -liberty $(LIBERTY) -dont_use *lpflow*; opt_clean; \
	  hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	  splitnets -ports; opt_clean -purge; insbuf -buf sky130_fd_sc_hd__buf_1 A X; opt_clean; \
	  tee -q -o build/synth/stat.txt stat -liberty $(LIBERTY); \
	  write_verilog -noattr -noexpr build/synth/column_logic.v; write_json $@"

build/synth/column_logic.spice: build/synth/column_logic.json scripts/logic_to_spice.py
	python3 scripts/logic_to_spice.py $< $(HD)/spice/sky130_fd_sc_hd.spice $@

# Whole column at the typical corner
column: all
	signoff sim signoff/lodix.toml column --corner tt --out build/column
	grep -h "decisions at" build/column/spec/column/tt/post.log

# Trip point at code 32 with reltol ten times tighter than the sign-off setting
reltol: all
	@mkdir -p build/reltol
	sed 's/reltol=1e-5/reltol=1e-6/' signoff/lodix.toml > build/reltol/lodix_tight.toml
	signoff sim signoff/lodix.toml offset --corner tt --samples 0 --out build/reltol/normal
	signoff sim build/reltol/lodix_tight.toml offset --corner tt --samples 0 --out build/reltol/tight

# Calibration from a supply ramp, with reset released 20 us after the supply is final
startup-calibration: all
	signoff sim signoff/lodix.toml startup_calibration --corner tt --out build/startup_calibration

# Project tests
test:
	python3 -m pytest -q tests

clean:
	rm -rf build
