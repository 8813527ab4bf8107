# Magic (batch: magic -dnull -noconsole -rcfile sky130A.magicrc extract.tcl):
# extracts one kit cell's layout into two SPICE netlists in the run folder.
# Filled by js::LayoutExtractor (src/extract/LayoutExtractor.cpp).
#   {{CELL}}.lvs.spice  devices only, for Netgen LVS against the kit netlist
#   {{CELL}}.sim.spice  devices with ad/as/pd/ps, every coupling and ground
#                       capacitance (cthresh 0) and, with extresist, the
#                       resistance networks of the nets
# The .mag is read where the kit keeps it; `extract path` keeps the .ext
# files in the run folder.  `ext2spice scale off` writes w, l in um and
# ad/as in um^2, which the decks' `.option scale=1e-6` turns into SI.
drc off
load {{MAG}}
select top cell
cd {{OUT}}
extract path {{OUT}}
extract all

ext2spice lvs
ext2spice format ngspice
ext2spice scale off
ext2spice -o {{OUT}}/{{CELL}}.lvs.spice

# Resistance: ext2sim writes the .sim/.nodes files extresist reads; it adds
# each net's resistor network between the device terminals (nodes net.tN,
# net.nN) to a .res.ext that ext2spice merges with `extresist on`.
if {{EXTRESIST}} {
    ext2sim labels on
    ext2sim -o {{OUT}}/{{CELL}}.sim
    extresist tolerance 10
    extresist all
    ext2spice extresist on
}
ext2spice cthresh 0
ext2spice -o {{OUT}}/{{CELL}}.sim.spice
puts "JS_MAGIC_DONE"
quit -noprompt
