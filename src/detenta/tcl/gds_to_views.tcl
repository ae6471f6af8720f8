# GDS to .mag and LEF for one cell, driven by the environment that detenta build sets

set cell $env(CELL)
gds readonly false
gds flatten true
gds read $env(GDS)
load $cell
select top cell

# the abutment box is the site outline, not the bounding box of the rails and the nwell
snap internal
box values 0 0 $env(WIDTH) $env(HEIGHT)
property FIXED_BBOX [box values]
property LEFclass $env(CLASS)
property LEFsite $env(SITE)
property LEFsymmetry "X Y"

set inputs [split $env(INPUTS)]
set outputs [split $env(OUTPUTS)]
set clocks [split $env(CLOCKS)]
for {set i [port first]} {$i >= 0} {set i [port $i next]} {
    set name [port $i name]
    switch -- $name {
        VPWR { port $i class inout; port $i use power; port $i shape abutment }
        VGND { port $i class inout; port $i use ground; port $i shape abutment }
        VPB { port $i class inout; port $i use power }
        VNB { port $i class inout; port $i use ground }
        default {
            if {[lsearch -exact $inputs $name] >= 0} {
                port $i class input
            } elseif {[lsearch -exact $outputs $name] >= 0} {
                port $i class output
            } else {
                puts stderr "gds_to_views: port $name of $cell is neither an input nor an output"
                exit 1
            }
            if {[lsearch -exact $clocks $name] >= 0} {
                port $i use clock
            } else {
                port $i use signal
            }
        }
    }
    if {$i == [port last]} break
}

set index 1
foreach name [split $env(PORTS)] {
    if {[catch {port $name index $index} message]} {
        puts stderr "gds_to_views: $cell has no port $name: $message"
        exit 1
    }
    incr index
}
if {$index - 1 != [port last]} {
    puts stderr "gds_to_views: $cell has [port last] ports, the schematic names [expr {$index - 1}]"
    exit 1
}

cd $env(MAG_DIR)
save $cell
cd $env(LEF_DIR)
lef write $cell -toplayer
quit -noprompt
