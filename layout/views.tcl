# ------------------------------------------------------------------------------
# views.tcl   LEF abstract of a drawn macro
# ------------------------------------------------------------------------------

# Run in the folder of the LEF, with CELL, GDS, SCHEMATIC and ABSTRACT set. Pins
# take the schematic's port order, and everything else becomes obstruction.

# port order from the subcircuit line and its continuations
set cell $env(CELL)
set handle [open $env(SCHEMATIC)]
set ports {}
set inside 0
foreach line [split [read $handle] "\n"] {
    if {[string match -nocase ".subckt $cell *" $line]} {
        set inside 1
        set ports [lrange $line 2 end]
    } elseif {$inside && [string match "+*" $line]} {
        set ports [concat $ports [lrange [string range $line 1 end] 0 end]]
    } elseif {$inside} {
        break
    }
}
close $handle
if {![llength $ports]} {
    puts stderr "views: no .subckt $cell in $env(SCHEMATIC)"
    exit 1
}

# direction and use by port name
set kinds {
    vin*  {input analog}
    vout* {output analog}
    ibias {input analog}
    clk   {input clock}
    pd    {input signal}
    sleep {input signal}
    vdd   {inout power}
    vss   {inout ground}
}

gds read $env(GDS)
load $cell
select top cell
box 0 0 1 1
set index 0
foreach port $ports {
    set kind {}
    foreach {pattern value} $kinds {
        if {[string match $pattern $port]} { set kind $value; break }
    }
    if {![llength $kind] || [port $port index] eq ""} {
        puts stderr "views: $cell has no pin $port, or no kind for it"
        exit 1
    }
    port $port index [incr index]
    port $port class [lindex $kind 0]
    port $port use [lindex $kind 1]
}
# ring sides and obstructions from the layout script
set handle [open $env(ABSTRACT)]
set rings {}
set obstructions [dict create]
foreach line [split [string trim [read $handle]] "\n"] {
    switch -- "[lindex $line 0] [llength $line]" {
        "ring 6"     { lappend rings [lrange $line 2 5] }
        "obstruct 6" { dict lappend obstructions [lindex $line 1] [lrange $line 2 5] }
        default {
            puts stderr "views: unparsed line '$line' in $env(ABSTRACT)"
            exit 1
        }
    }
}
close $handle
if {![llength $rings] || [lsort [dict keys $obstructions]] ne {met4 met5}} {
    puts stderr "views: $env(ABSTRACT) lacks the rings or the met4 and met5 obstructions"
    exit 1
}

# Under -hide a pin is the largest metal 4 rectangle around its text, so a via
# onto a ring side would end the pin there. The vias under each side are
# painted over as metal 4 in this copy alone, which the abstract does not keep.
foreach side $rings {
    box values {*}[lmap value $side { format %.3fum $value }]
    erase v3
    erase v4
    paint m4
}
lef write $cell.lef -hide

# Magic obstructs each layer over its whole extent less the pins. On metal 4
# that leaves the ring sides as pins and the inside obstructed, and on metal 5
# only the keep-outs are obstructed, so a chip's grid straps may cross the rest.
set handle [open $cell.lef]
set text [read $handle]
close $handle
set start [string first "\n  OBS\n" $text]
if {$start < 0} {
    puts stderr "views: no obstruction section in $cell.lef"
    exit 1
}
set obstruction [string range $text $start end]
dict for {layer boxes} $obstructions {
    set rects ""
    foreach box $boxes {
        append rects [format "        RECT %.3f %.3f %.3f %.3f ;\n" {*}$box]
    }
    if {![regsub "(\n      LAYER $layer ;\n)(        RECT \[^\n\]*\n)+" $obstruction "\\1$rects" obstruction]} {
        puts stderr "views: no $layer obstruction in $cell.lef"
        exit 1
    }
}
set handle [open $cell.lef w]
puts -nonewline $handle "[string range $text 0 [expr {$start - 1}]]$obstruction"
close $handle
quit -noprompt
