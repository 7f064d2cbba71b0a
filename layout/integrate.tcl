# ------------------------------------------------------------------------------
# integrate.tcl   Macro placed and powered by the stock flow
# ------------------------------------------------------------------------------

# Run by openroad with PLATFORM (the sky130hd platform folder), MACRO, LEF,
# ORIENT and OUT (a folder of its own) set. Any failed step or figure out of
# place exits 1.

set platform $env(PLATFORM)
set macro    $env(MACRO)
set orient   $env(ORIENT)
set out      $env(OUT)
set case     "$macro $orient"
set margin   60.0
set_thread_count 1

proc fail {message} {
    puts "integrate $::case: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# Design: the macro alone, each signal pin on a die pin of its own name
# ------------------------------------------------------------------------------

read_lef $platform/lef/sky130_fd_sc_hd.tlef
read_lef $platform/lef/sky130_fd_sc_hd_merged.lef
read_lef $env(LEF)

set master [[ord::get_db] findMaster $macro]
if {$master eq "NULL"} { fail "no macro $macro in $env(LEF)" }
set signals {}
set supplies {}
foreach mterm [$master getMTerms] {
    switch [$mterm getSigType] {
        POWER - GROUND { lappend supplies [$mterm getName] }
        default        { lappend signals [$mterm getName] }
    }
}
if {[llength $supplies] != 2} { fail "LEF gives [llength $supplies] supply pins, not 2" }

set handle [open $out/top.v w]
puts $handle "module top ([join $signals {, }]);"
foreach name $signals {
    set io [expr {[string match OUTPUT [[$master findMTerm $name] getIoType]] ? "output" : "input"}]
    puts $handle "  $io $name;"
}
set connections {}
foreach name $signals { lappend connections ".$name\($name\)" }
puts $handle "  $macro block ([join $connections {, }]);"
puts $handle "endmodule"
close $handle
read_verilog $out/top.v
link_design top

# ------------------------------------------------------------------------------
# Floorplan: the macro in the middle of its die
# ------------------------------------------------------------------------------

set dbu    [[ord::get_db_tech] getDbUnitsPerMicron]
set width  [expr {[$master getWidth] / double($dbu)}]
set height [expr {[$master getHeight] / double($dbu)}]
set die_x  [expr {ceil(($width + 2 * $margin) / 10.0) * 10.0}]
set die_y  [expr {ceil(($height + 2 * $margin) / 10.0) * 10.0}]
initialize_floorplan -die_area "0 0 $die_x $die_y" -core_area "10 10 [expr {$die_x - 10}] [expr {$die_y - 10}]" \
    -site unithd
source $platform/make_tracks.tcl

set x [expr {round(($die_x - $width) / 2.0 / 0.46) * 0.46}]
set y [expr {round(($die_y - $height) / 2.0 / 2.72) * 2.72}]
place_macro -macro_name block -location "$x $y" -orientation $orient -exact
cut_rows -halo_width_x 2 -halo_width_y 2
place_pins -hor_layers met3 -ver_layers met2

# ------------------------------------------------------------------------------
# Power grid: the platform's own, after the two connections it can't infer
# ------------------------------------------------------------------------------

add_global_connection -net VDD -inst_pattern {.*} -pin_pattern {^vdd$} -power
add_global_connection -net VSS -inst_pattern {.*} -pin_pattern {^vss$} -ground
source $platform/pdn.tcl

set errors 0
if {[catch pdngen message]} {
    puts "integrate $case: pdngen: $message"
    incr errors
}
foreach net {VDD VSS} {
    if {[catch {check_power_grid -net $net -error_file $out/$net.rpt} message]} {
        puts "integrate $case: check_power_grid $net: $message"
        incr errors
    }
}

# supply pins on the two nets, and the via4 cuts on each pin's metal 4
set block [ord::get_db_block]
set inst  [$block findInst block]
set joined 0
set cuts {}
foreach name $supplies {
    set iterm [$inst findITerm $name]
    set want [expr {[[$iterm getMTerm] getSigType] eq "POWER" ? "VDD" : "VSS"}]
    set net [$iterm getNet]
    if {$net ne "NULL" && [$net getName] eq $want} { incr joined }

    set shapes {}
    foreach shape [$iterm getGeometries] {
        lassign $shape layer rect
        if {[$layer getName] eq "met4"} { lappend shapes $rect }
    }
    set count 0
    if {[set grid [$block findNet $want]] ne "NULL"} {
        foreach swire [$grid getSWires] {
            foreach sbox [$swire getWires] {
                if {![$sbox isVia]} { continue }
                set via [$sbox getTechVia]
                if {$via eq "NULL"} { set via [$sbox getBlockVia] }
                lassign [$sbox getViaXY] via_x via_y
                foreach cut [$via getBoxes] {
                    if {[[$cut getTechLayer] getName] ne "via4"} { continue }
                    set cx [expr {$via_x + ([$cut xMin] + [$cut xMax]) / 2}]
                    set cy [expr {$via_y + ([$cut yMin] + [$cut yMax]) / 2}]
                    foreach rect $shapes {
                        if {[$rect xMin] <= $cx && $cx <= [$rect xMax] && [$rect yMin] <= $cy && $cy <= [$rect yMax]} {
                            incr count
                            break
                        }
                    }
                }
            }
        }
    }
    lappend cuts $name $count
}

# ------------------------------------------------------------------------------
# Signal routes: the stock global and detailed router
# ------------------------------------------------------------------------------

set ::env(MIN_ROUTING_LAYER) met1
set ::env(MAX_ROUTING_LAYER) met5
set ::env(MIN_CLK_ROUTING_LAYER) met1
source $platform/fastroute.tcl
if {[catch {global_route} message]} { fail "global_route: $message" }
if {[catch {detailed_route -output_drc $out/drc.rpt -verbose 0} message]} { fail "detailed_route: $message" }
set violations [detailed_route_num_drvs]
set routed 0
foreach name $signals {
    if {[[$block findNet $name] getWire] ne "NULL"} { incr routed }
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

puts [format "integrate %s: die %.0f by %.0f um, macro at (%.2f, %.2f)" $case $die_x $die_y $x $y]
puts "integrate $case: supply pins joined $joined of [llength $supplies]"
puts "integrate $case: grid errors $errors"
foreach {name count} $cuts { puts "integrate $case: via4 cuts on $name $count" }
puts "integrate $case: signal nets routed $routed of [llength $signals]"
puts "integrate $case: router violations $violations"

set bad [expr {$joined != [llength $supplies] || $errors || $routed != [llength $signals] || $violations}]
foreach {name count} $cuts { if {$count == 0} { set bad 1 } }
if {$bad} { fail "FAIL" }
puts "integrate $case: PASS"
exit 0
