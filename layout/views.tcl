# ------------------------------------------------------------------------------
# views.tcl   LEF abstract of a drawn macro
# ------------------------------------------------------------------------------

# Run in the folder of the LEF, with CELL, GDS and SCHEMATIC set. Pins take the
# schematic's port order, and everything else becomes obstruction.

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
lef write $cell.lef -hide
quit -noprompt
