# Routed logic extraction

drc off
crashbackups stop

# Read the routed layout
set out [file normalize $::env(LOGIC_OUT)]
gds readonly true
gds read [file normalize $::env(LOGIC_GDS)]
load column_logic

# Extract devices, junctions and wiring capacitance
# Coupling is lumped to ground, which keeps the netlist small. For power this counts every coupling
# as if the neighbour stood still.
select top cell
extract path $out
extract no coupling
extract all

# Write the netlist with every capacitance
ext2spice lvs
ext2spice cthresh 0
ext2spice -p $out -o $out/layout.spice
quit -noprompt
