# ----------------------------------------------------------------------------
# devices.tcl    draws one device cell with the kit's generators
# ----------------------------------------------------------------------------

# Run once for each cell, with the cell's name, generator and parameters in
# the environment.

set name       $env(DEVICE_CELL)
set generator  $env(DEVICE_GENERATOR)
set parameters $env(DEVICE_PARAMETERS)
set folder     $env(DEVICE_FOLDER)

# The generators name their cells with random letters, so fix the seed to
# keep the GDS the same from one build to the next.
random seed 1

# load reads NAME.mag if one is left in the folder, and a stale one names a
# generated cell that is gone: gds write then fails with "I/O error in
# writing file". No .mag is saved, and build.py deletes every .mag, .gds
# and .log of the folder first.
cd $folder
load $name
box 0 0 0 0

if {[catch {magic::gencell sg13g2::$generator x1 {*}$parameters} problem]} {
    puts stderr "$name: $generator did not draw: $problem"
    exit 1
}

gds write $name.gds
quit -noprompt
