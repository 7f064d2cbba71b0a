# ------------------------------------------------------------------------------
# crosh_devices.tcl   Kit device generators for the core layout
# ------------------------------------------------------------------------------

# one device a line of devices.txt: cell, kit device, then its parameters
set handle [open devices.txt]
set lines [split [read $handle] "\n"]
close $handle

foreach line $lines {
    if {[llength $line] < 2} continue
    set cell [lindex $line 0]
    set device [lindex $line 1]
    load $cell -silent
    sky130::${device}_draw [dict merge [sky130::${device}_defaults] [lrange $line 2 end]]
    gds write $cell.gds
}

quit -noprompt
