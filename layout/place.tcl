# ============================================================================
# place.tcl   kit PCells placed and labelled in Magic
# ============================================================================

set layout_dir [file dirname [file normalize [info script]]]
set device_dir [file join [pwd] build layout devices]
file mkdir $device_dir

# The kit's PCell library writes fixed file names in the temporary folder, so
# each build keeps its own to avoid clashing with another run.
set env(TMPDIR) [file join [pwd] build layout tmp]
file mkdir $env(TMPDIR)
gds readonly true
gds rescale false

# ---------------------------------------------------------------- devices
# A device cell is named after its PCell and parameters, and written once by
# devices.py, because IHP's PCells must be built one at a time.
proc device_cell {pcell params} {
    global layout_dir device_dir env
    set name [string tolower [regsub -all {[^A-Za-z0-9]+} "${pcell}_[join $params _]" _]]
    set gds [file join $device_dir $name.gds]
    if {![file exists $gds]} {
        exec $env(PYTHON_EXE) [file join $layout_dir devices.py] $gds $name $pcell {*}$params
    }
    if {[lsearch [cellname list allcells] $name] < 0} {
        set edit [cellname list self]
        gds read $gds
        load $edit -silent
    }
    return $name
}

# Places device `instance` with the lower-left corner of its bounding box at
# (x, y) in um, and returns that box {llx lly urx ury} in um.
proc device {instance pcell params x y {orient 0}} {
    set cell [device_cell $pcell $params]
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell child ll parent ${x}um ${y}um $orient
    identify $instance
    select cell $instance
    move to ${x}um ${y}um
    set bbox [select bbox]
    select clear
    return $bbox
}

# ---------------------------------------------------------------- drawing
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# A port label on a square of metal painted in the edit cell, so the label
# lies on a drawn shape of the top cell.
proc pin {name layer x y {half 0.1}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make
}
