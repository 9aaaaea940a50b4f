# ------------------------------------------------------------------------------
# rx_core.tcl    drawn core: front and mixer halves, joined and labelled
# ------------------------------------------------------------------------------
#
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/rx_core.tcl
# Coordinates are in um and reach Magic with the um suffix.

source layout/front.tcl
source layout/mixer.tcl

set ::pins [dict create]
set output build/gds/rx_core.gds

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc core_um {value} {
    return "[format %.3f [expr {round($value * 200.0) / 200.0}]]um"
}

proc core_paint {layer x0 y0 x1 y1} {
    box [core_um $x0] [core_um $y0] [core_um $x1] [core_um $y1]
    paint $layer
}

# a child's pad moved by the child's origin
proc core_pad {cell net dx dy} {
    lassign [dict get $::pins $cell $net] layer x0 y0 x1 y1
    return [list $layer [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}

# port label over a pad on the pad's metal, in the top cell
proc core_port {net pad} {
    lassign $pad layer x0 y0 x1 y1
    core_paint $layer $x0 $y0 $x1 $y1
    label $net c $layer
    port make
}

# ------------------------------------------------------------------------------
# Halves
# ------------------------------------------------------------------------------

draw_front
draw_mixer

load rx_core
box values 0 0 0 0
getcell front child 0 0 parent 0 0
identify xfront
select clear

# The mixer sits east of the LNA's tank, its d2 input level with the tank's
# d2 output, so the run between the two is a 3 um stub.
set front_width 193.0
set gap         3.0
set mixer_x     [expr {$front_width + $gap}]
set mixer_y     0.0
box values 0 0 0 0
getcell mixer child 0 0 parent [core_um $mixer_x] [core_um $mixer_y]
identify xmixer
select clear

# ------------------------------------------------------------------------------
# Joins between the halves
# ------------------------------------------------------------------------------

# d2 over the mixer's pad height
lassign [core_pad front d2 0 0] layer fx0 fy0 fx1 fy1
lassign [core_pad mixer d2 $mixer_x $mixer_y] layer mx0 my0 mx1 my1
core_paint metal2 [expr {$fx1 - 1.0}] $my0 [expr {$mx0 + 1.0}] $my1

# vss along the south edge, vdd at the mixer's north bus
foreach net {vss vdd} {
    lassign [core_pad front $net 0 0] layer fx0 fy0 fx1 fy1
    lassign [core_pad mixer $net $mixer_x $mixer_y] layer mx0 my0 mx1 my1
    set y0 [expr {max($fy0, $my0)}]
    set y1 [expr {min($fy1, $my1)}]
    if {$y1 - $y0 < 1.0} {
        error "rx_core: the $net pads of the two halves do not overlap in y"
    }
    core_paint metal2 [expr {$fx1 - 1.0}] $y0 [expr {$mx0 + 1.0}] $y1
}

# ------------------------------------------------------------------------------
# Ports, in the schematic's order
# ------------------------------------------------------------------------------

foreach {net cell} {
    rf_g      front
    s1        front
    d2        front
    s3        mixer
    lo_p      mixer
    lo_n      mixer
    if_p      mixer
    if_n      mixer
    test_in   front
    test_loop front
    test_mon  front
    mon       front
    vb_lna    front
    vb_cas    front
    vb_gm     mixer
    vdd       front
    vss       front
} {
    if {$cell eq "front"} {
        core_port $net [core_pad front $net 0 0]
    } else {
        core_port $net [core_pad mixer $net $mixer_x $mixer_y]
    }
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
# GDS before any DRC pass, which leaves the resistors' RPM layer out of later
# GDS in the same session.

select top cell
puts "rx_core: [box size] (internal units)"
file mkdir [file dirname $output]
gds write $output
quit -noprompt
