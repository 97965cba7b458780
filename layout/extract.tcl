# Merged extraction of the drawn oscillator, capacitance only, for the benches.
# Run from Magic with the kit's rc file (make extract).

set root [file dirname [file dirname [file normalize [info script]]]]
set gds $root/build/layout/vco.gds
set schematic $root/build/netlist/vco.spice
set folder $root/build/extracted

# PORT ORDER OF THE SCHEMATIC
set file [open $schematic]
set ports {}
set inside 0
while {[gets $file line] >= 0} {
    if {[regexp -nocase {^\.subckt\s+vco\s+(.*)$} $line -> rest]} {
        set ports $rest
        set inside 1
    } elseif {$inside && [regexp {^\+(.*)$} $line -> rest]} {
        append ports " $rest"
    } elseif {$inside} {
        break
    }
}
close $file
if {[llength $ports] == 0} { error "no .subckt vco in $schematic" }

# FLAT COPY OF THE DRAWING
# Only the top cell's labels are kept. The generator cells carry labels of their own,
# which would join unrelated nets of the same name once flattened.
drc off
gds read $gds
if {[cellname list exists vco] eq 0} { error "no cell vco in $gds" }
cellname rename vco vco_drawn
load vco_drawn
select top cell
expand
flatten -dotoplabels vco
load vco
select top cell

set index 1
foreach name $ports {
    if {[port $name index] eq ""} { error "port $name of the schematic is not drawn" }
    port $name index $index
    incr index
}

# EXTRACTION
file mkdir $folder
cd $folder
extract do local
extract no resistance
extract all

# Parallel fingers of one model, gate, bulk, drain and source pair, w and l become one
# device with M. ext2spice lvs turns coupling capacitance off, so cthresh is set after it.
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge conservative
ext2spice -o vco_magic.spice

# The same netlist one device a finger, for the junction areas of the merged one
ext2spice merge none
ext2spice -o vco_fingers.spice
quit -noprompt
