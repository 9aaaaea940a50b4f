# ------------------------------------------------------------------------------
# mixer.tcl    transconductor and switching pair, Magic layout
# ------------------------------------------------------------------------------

# Every coordinate below is in um. mixer_um snaps it to the 5 nm grid and hands
# it to Magic with the um suffix, so the script never depends on Magic's units.

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc mixer_snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc mixer_um {value} {
    return "[mixer_snap $value]um"
}

proc mixer_box {x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box values [mixer_um $x0] [mixer_um $y0] [mixer_um $x1] [mixer_um $y1]
}

proc mixer_paint {layer x0 y0 x1 y1} {
    mixer_box $x0 $y0 $x1 $y1
    paint $layer
}

# A via with its two metals grown by margin around it
proc mixer_via {via x0 y0 x1 y1 {margin 0.06}} {
    set metals [dict create mcon {li m1} via1 {m1 m2} via2 {m2 m3} via3 {m3 m4}]
    foreach metal [dict get $metals $via] {
        mixer_paint $metal [expr {$x0 - $margin}] [expr {$y0 - $margin}] \
            [expr {$x1 + $margin}] [expr {$y1 + $margin}]
    }
    mixer_paint $via $x0 $y0 $x1 $y1
}

# Generates a kit device once and returns its cell name
proc mixer_generate {generator args} {
    box values 0 0 0 0
    magic::gencell $generator mixer_scratch {*}$args
    select cell mixer_scratch
    set cell [lindex [lindex [lindex [what -list] 2] 0] 1]
    delete
    select clear
    return $cell
}

# Places a cell with its own origin at (x, y)
proc mixer_place {cell name x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [mixer_um $x] [mixer_um $y]
    identify $name
    select clear
}

# A p+ tap ring 0.17 um wide with local interconnect all round
proc mixer_tap_ring {x0 y0 x1 y1} {
    set t 0.17
    foreach side [list [list $x0 $y0 $x1 [expr {$y0 + $t}]] \
                       [list $x0 [expr {$y1 - $t}] $x1 $y1] \
                       [list $x0 $y0 [expr {$x0 + $t}] $y1] \
                       [list [expr {$x1 - $t}] $y0 $x1 $y1]] {
        mixer_paint psd {*}$side
        mixer_paint li {*}$side
    }
    mixer_paint psc [expr {$x0 + 0.3}] $y0 [expr {$x1 - 0.3}] [expr {$y0 + $t}]
    mixer_paint psc [expr {$x0 + 0.3}] [expr {$y1 - $t}] [expr {$x1 - 0.3}] $y1
    mixer_paint psc $x0 [expr {$y0 + 0.3}] [expr {$x0 + $t}] [expr {$y1 - 0.3}]
    mixer_paint psc [expr {$x1 - $t}] [expr {$y0 + 0.3}] $x1 [expr {$y1 - 0.3}]
}

# Metal 1 over one side of a 0.17 um tap ring, from a to b along the side
proc mixer_ring_metal {side position a b} {
    if {$side eq "x"} {
        mixer_paint m1 [expr {$a - 0.06}] [expr {$position - 0.03}] \
            [expr {$b + 0.06}] [expr {$position + 0.2}]
        mixer_paint mcon $a $position $b [expr {$position + 0.17}]
    } else {
        mixer_paint m1 [expr {$position - 0.03}] [expr {$a - 0.06}] \
            [expr {$position + 0.2}] [expr {$b + 0.06}]
        mixer_paint mcon $position $a [expr {$position + 0.17}] $b
    }
}

proc mixer_port {net x0 y0 x1 y1} {
    mixer_paint m2 $x0 $y0 $x1 $y1
    mixer_box $x0 $y0 $x1 $y1
    label $net c metal2
    port make
    set pad [list met2]
    foreach value [list $x0 $y0 $x1 $y1] {
        lappend pad [expr {[mixer_snap $value] + 0.0}]
    }
    dict set ::pins mixer $net $pad
}

# ------------------------------------------------------------------------------
# mixer: gm_stage and switch_pair
# ------------------------------------------------------------------------------

proc draw_mixer {} {
    load mixer

    # floorplan
    set east      97.5
    set axis      73.0
    set gm_x      64.4
    set gm_y       9.2
    set rg_x      66.0
    set rg_y       4.6
    set sw_y      16.7
    set ring_h     3.72
    set load_y    25.6
    set filter_y  44.3
    set north     58.1
    set spine     50.4

    # ---------------------------------------------------------------------------
    # Devices
    # ---------------------------------------------------------------------------

    set cc_unit [mixer_generate sky130::sky130_fd_pr__cap_mim_m3_1 w 22.5 l 22.5]
    set cf_unit [mixer_generate sky130::sky130_fd_pr__cap_mim_m3_1 w 20 l 20]
    set rg_cell [mixer_generate sky130::sky130_fd_pr__res_high_po_0p35 w 0.35 l 24]
    set m3_cell [mixer_generate sky130::sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 50 guard 1]
    set sw_cell [mixer_generate sky130::sky130_fd_pr__nfet_01v8 w 4 l 0.3 nf 16 guard 0]
    set dm_cell [mixer_generate sky130::sky130_fd_pr__nfet_01v8 w 4 l 0.3 nf 1 guard 0]
    set rl_cell [mixer_generate sky130::sky130_fd_pr__res_high_po_2p85 w 2.85 l 4 nx 10]

    # Offsets into these cells below (finger pitch 0.48 um in M3 and 0.59 um in
    # the switches, gate pads, tap rings, resistor heads) are the ones the kit's
    # generators draw for these sizes.

    # Cc units turn their bottom-plate via strips outward, so the top plates
    # can be bridged on metal 4 across both gaps.
    mixer_place $cc_unit xcc1 12.45 15.68 90
    mixer_place $cc_unit xcc2 36.35 15.68 90
    mixer_place $cc_unit xcc3 12.45 41.04 270
    mixer_place $cc_unit xcc4 36.35 41.04 270

    mixer_place $rg_cell xrg  $rg_x $rg_y 90
    mixer_place $m3_cell xm3  $gm_x $gm_y
    mixer_place $sw_cell xsw  $axis $sw_y
    mixer_place $dm_cell xdw  [expr {$axis - 5.6}] $sw_y
    mixer_place $dm_cell xde  [expr {$axis + 5.6}] $sw_y
    mixer_place $rl_cell xrl  $axis $load_y

    mixer_place $cf_unit xcf1 [expr {$axis - 12.93}] $filter_y 0
    mixer_place $cf_unit xcf2 [expr {$axis + 12.93}] $filter_y 0

    # ---------------------------------------------------------------------------
    # vss: south bus with taps, rings chained on metal 1
    # ---------------------------------------------------------------------------

    mixer_paint psd  0.5 1.25 [expr {$east - 0.5}] 1.75
    mixer_paint li   0.5 1.25 [expr {$east - 0.5}] 1.75
    mixer_paint psc  0.8 1.415 [expr {$east - 0.8}] 1.585
    mixer_paint m1   0 0 $east 3.0
    mixer_paint mcon 0.8 1.415 [expr {$east - 0.8}] 1.585
    mixer_paint m2   0 0 $east 3.0
    mixer_via   via1 0.3 0.2 [expr {$east - 0.3}] 0.8 0
    mixer_via   via1 0.3 2.2 [expr {$east - 0.3}] 2.8 0

    # Rg ring
    mixer_ring_metal x [expr {$rg_y - 0.825}] [expr {$rg_x - 14.2}] [expr {$rg_x + 14.2}]
    mixer_ring_metal x [expr {$rg_y + 0.655}] [expr {$rg_x - 14.2}] [expr {$rg_x + 14.2}]
    mixer_paint m1 [expr {$rg_x - 14.26}] 2.9 [expr {$rg_x + 14.26}] [expr {$rg_y - 0.8}]

    # M3 ring, open on the west where the gate bars leave
    mixer_ring_metal x [expr {$gm_y - 3.37}] [expr {$gm_x - 12.1}] [expr {$gm_x + 12.1}]
    mixer_ring_metal x [expr {$gm_y + 3.2}]  [expr {$gm_x - 12.1}] [expr {$gm_x + 12.1}]
    mixer_ring_metal y [expr {$gm_x + 12.485}] [expr {$gm_y - 2.85}] [expr {$gm_y + 2.85}]
    mixer_paint m1 [expr {$gm_x + 12.1}] [expr {$gm_y - 3.4}] [expr {$gm_x + 12.685}] [expr {$gm_y - 2.85}]
    mixer_paint m1 [expr {$gm_x + 12.1}] [expr {$gm_y + 2.85}] [expr {$gm_x + 12.685}] [expr {$gm_y + 3.4}]
    mixer_paint m1 52.0 [expr {$rg_y + 0.625}] [expr {$gm_x + 12.1}] [expr {$gm_y - 3.17}]

    # switch ring, open on the east where the LO bars leave. It stands 0.5 um
    # off the LO bars to keep their coupling to vss low.
    set ring_w [expr {$axis - 6.57}]
    set ring_e [expr {$axis + 6.57}]
    set ring_s [expr {$sw_y - $ring_h}]
    set ring_n [expr {$sw_y + $ring_h}]
    mixer_tap_ring $ring_w $ring_s $ring_e $ring_n
    mixer_ring_metal x $ring_s [expr {$ring_w + 0.3}] [expr {$ring_e - 0.3}]
    mixer_ring_metal x [expr {$ring_n - 0.17}] [expr {$ring_w + 0.3}] [expr {$ring_e - 0.3}]
    mixer_ring_metal y $ring_w [expr {$ring_s + 0.5}] [expr {$ring_n - 0.5}]
    mixer_ring_metal y [expr {$ring_e - 0.17}] [expr {$sw_y - 2.14}] [expr {$sw_y + 2.14}]
    mixer_paint m1 [expr {$ring_w - 0.03}] [expr {$ring_s - 0.03}] [expr {$ring_w + 0.3}] [expr {$ring_n + 0.03}]
    mixer_paint m1 [expr {$axis - 6.5}] [expr {$gm_y + 3.17}] [expr {$axis + 6.5}] [expr {$ring_s + 0.2}]

    # load ring
    mixer_ring_metal x [expr {$load_y - 4.73}] [expr {$axis - 16.5}] [expr {$axis + 16.5}]
    mixer_ring_metal x [expr {$load_y + 4.56}] [expr {$axis - 16.5}] [expr {$axis + 16.5}]
    mixer_ring_metal y [expr {$axis - 17.06}] [expr {$load_y - 4.2}] [expr {$load_y + 4.2}]
    mixer_ring_metal y [expr {$axis + 16.89}] [expr {$load_y - 4.2}] [expr {$load_y + 4.2}]
    mixer_paint m1 [expr {$axis - 6.5}] [expr {$ring_n - 0.2}] [expr {$axis + 6.5}] [expr {$load_y - 4.7}]

    # ---------------------------------------------------------------------------
    # Cc: d2 on the bottom plates, g3 on the top plates
    # ---------------------------------------------------------------------------

    mixer_paint m3 1.0 3.5 47.8 53.22
    mixer_paint m4 22.45 11.68 26.35 19.68
    mixer_paint m4 22.45 37.04 26.35 45.04
    mixer_paint m4 8.45 26.5 16.45 30.2
    mixer_paint m4 32.35 26.5 40.35 30.2

    # d2 pad: its via stays clear of the capacitor layer above (capm.8)
    mixer_paint m3   0 14.68 2.0 16.68
    mixer_via   via2 0.15 14.78 1.0 16.58 0

    # ---------------------------------------------------------------------------
    # g3: top plates to the M3 gate bars and Rg
    # ---------------------------------------------------------------------------

    # The metal 3 landing keeps 1.34 um from the Cc capacitor layer (capm.11).
    mixer_paint m4   36.35 8.4 49.9 10.0
    mixer_paint m3   49.0 8.4 51.15 10.0
    mixer_via   via3 49.1 8.5 49.75 9.9 0
    mixer_via   via2 50.45 8.5 51.05 9.9 0
    mixer_paint m1   $spine 4.35 51.15 [expr {$gm_y + 2.995}]
    mixer_via   via1 50.5 10.3 51.05 11.2 0

    # gate bars, doubled on metal 2
    set top_end    [expr {$gm_x + 11.905}]
    set bottom_end [expr {$gm_x + 11.425}]
    mixer_paint m1 $spine [expr {$gm_y + 2.655}] $top_end [expr {$gm_y + 2.995}]
    mixer_paint m1 $spine [expr {$gm_y - 2.995}] $bottom_end [expr {$gm_y - 2.655}]
    mixer_paint m2 $spine [expr {$gm_y + 2.6}] [expr {$axis - 1.8}] [expr {$gm_y + 3.5}]
    mixer_paint m2 $spine [expr {$gm_y - 3.5}] $bottom_end [expr {$gm_y - 2.6}]
    mixer_paint m2 $spine [expr {$gm_y - 3.5}] 51.15 [expr {$gm_y + 3.5}]
    mixer_via   via1 52.0 [expr {$gm_y + 2.695}] [expr {$axis - 2.0}] [expr {$gm_y + 2.955}] 0
    mixer_via   via1 52.0 [expr {$gm_y - 2.955}] [expr {$bottom_end - 0.2}] [expr {$gm_y - 2.695}] 0

    # Rg: g3 end west, vb_gm end east
    mixer_paint m1 $spine [expr {$rg_y - 0.125}] [expr {$rg_x - 11.945}] [expr {$rg_y + 0.125}]
    mixer_paint m1 [expr {$rg_x + 11.945}] [expr {$rg_y - 0.125}] [expr {$rg_x + 15.0}] [expr {$rg_y + 0.125}]
    mixer_paint m1 [expr {$rg_x + 15.0}] [expr {$rg_y - 0.6}] [expr {$rg_x + 16.0}] [expr {$rg_y + 0.6}]
    mixer_via   via1 [expr {$rg_x + 15.1}] [expr {$rg_y - 0.5}] [expr {$rg_x + 15.9}] [expr {$rg_y + 0.5}] 0
    mixer_paint m2 [expr {$rg_x + 15.0}] [expr {$rg_y - 0.6}] $east [expr {$rg_y + 0.6}]

    # ---------------------------------------------------------------------------
    # M3 drains (tail) and sources (s3), metal 2 with metal 3 over it
    # ---------------------------------------------------------------------------

    set strap_w [expr {$gm_x - 12.2}]
    set strap_e [expr {$gm_x + 12.2}]
    mixer_paint m2 $strap_w [expr {$gm_y + 0.25}] $strap_e [expr {$gm_y + 2.4}]
    mixer_paint m3 $strap_w [expr {$gm_y + 0.25}] $strap_e [expr {$gm_y + 2.4}]
    mixer_paint m2 $strap_w [expr {$gm_y - 2.4}] $east [expr {$gm_y - 0.25}]
    mixer_paint m3 $strap_w [expr {$gm_y - 2.4}] $east [expr {$gm_y - 0.25}]
    for {set k 0} {$k <= 50} {incr k} {
        set x [expr {$gm_x + ($k - 25) * 0.48}]
        if {$k % 2} {
            mixer_via via1 [expr {$x - 0.13}] [expr {$gm_y + 0.35}] [expr {$x + 0.13}] [expr {$gm_y + 2.3}]
            mixer_via via2 [expr {$x - 0.14}] [expr {$gm_y - 2.3}] [expr {$x + 0.14}] [expr {$gm_y - 0.35}] 0
        } else {
            mixer_via via1 [expr {$x - 0.13}] [expr {$gm_y - 2.3}] [expr {$x + 0.13}] [expr {$gm_y - 0.35}]
            mixer_via via2 [expr {$x - 0.14}] [expr {$gm_y + 0.35}] [expr {$x + 0.14}] [expr {$gm_y + 2.3}] 0
        }
    }

    # tail riser, straight up the switch axis
    mixer_paint m2 [expr {$axis - 1.5}] [expr {$gm_y + 0.25}] [expr {$axis + 1.5}] [expr {$sw_y - 0.75}]
    mixer_paint m3 [expr {$axis - 1.5}] [expr {$gm_y + 0.25}] [expr {$axis + 1.5}] [expr {$sw_y - 2.2}]
    mixer_via   via2 [expr {$axis - 1.4}] [expr {$gm_y + 3.2}] [expr {$axis + 1.4}] [expr {$sw_y - 2.3}] 0

    # ---------------------------------------------------------------------------
    # Switching pair, ABBA by drain, M4 (A) and M5 (B)
    # ---------------------------------------------------------------------------

    set units {A B B A A B B A}
    set strap_w [expr {$axis - 4.85}]
    set strap_e [expr {$axis + 4.85}]
    mixer_paint m2 $strap_w [expr {$sw_y - 1.95}] $strap_e [expr {$sw_y - 0.75}]
    mixer_paint m2 $strap_w [expr {$sw_y - 0.45}] $strap_e [expr {$sw_y + 0.6}]
    mixer_paint m2 $strap_w [expr {$sw_y + 0.9}]  $strap_e [expr {$sw_y + 1.95}]
    for {set k 0} {$k <= 16} {incr k} {
        set x [expr {$axis + ($k - 8) * 0.59}]
        if {$k % 2 == 0} {
            mixer_via via1 [expr {$x - 0.13}] [expr {$sw_y - 1.85}] [expr {$x + 0.13}] [expr {$sw_y - 0.85}]
        } elseif {[lindex $units [expr {$k / 2}]] eq "A"} {
            mixer_via via1 [expr {$x - 0.13}] [expr {$sw_y + 1.0}] [expr {$x + 0.13}] [expr {$sw_y + 1.85}]
        } else {
            mixer_via via1 [expr {$x - 0.13}] [expr {$sw_y - 0.35}] [expr {$x + 0.13}] [expr {$sw_y + 0.5}]
        }
    }

    # gate pads joined per unit pair; lo_p takes A from the top, lo_n B from the bottom
    set groups {{0 1 A} {2 5 B} {6 9 A} {10 13 B} {14 15 A}}
    foreach group $groups {
        lassign $group first last unit
        set x0 [expr {$axis - 4.425 + 0.59 * $first - 0.145}]
        set x1 [expr {$axis - 4.425 + 0.59 * $last + 0.145}]
        if {$unit eq "A"} {
            mixer_paint m1 $x0 [expr {$sw_y + 2.16}] $x1 [expr {$sw_y + 2.6}]
            mixer_paint m1 $x0 [expr {$sw_y - 2.39}] $x1 [expr {$sw_y - 2.16}]
        } else {
            mixer_paint m1 $x0 [expr {$sw_y + 2.16}] $x1 [expr {$sw_y + 2.39}]
            mixer_paint m1 $x0 [expr {$sw_y - 2.6}] $x1 [expr {$sw_y - 2.16}]
        }
    }
    mixer_paint m1 [expr {$axis - 4.57}]  [expr {$sw_y + 2.55}] $east [expr {$sw_y + 3.05}]
    mixer_paint m1 [expr {$axis - 3.395}] [expr {$sw_y - 3.05}] $east [expr {$sw_y - 2.55}]

    # dummies: gate, source and drain on vss through the ring
    foreach side {-1 1} {
        set x [expr {$axis + 5.6 * $side}]
        mixer_paint m1 [expr {$x - 0.41}] [expr {$sw_y - 2.39}] [expr {$x + 0.41}] [expr {$sw_y + 2.39}]
        mixer_paint m1 [expr {$axis + 6.0 * $side}] [expr {$sw_y - 1.0}] [expr {$axis + 6.4 * $side}] [expr {$sw_y + 1.0}]
    }

    # drains to the loads: if_n on metal 2, if_p on metal 3
    mixer_paint m2   [expr {$axis - 4.6}] [expr {$sw_y + 0.9}] [expr {$axis - 3.2}] [expr {$load_y - 3.08}]
    mixer_paint m3   [expr {$axis + 3.2}] [expr {$sw_y - 0.45}] [expr {$axis + 4.6}] [expr {$filter_y - 10.1}]
    mixer_via   via2 [expr {$axis + 3.25}] [expr {$sw_y - 0.35}] [expr {$axis + 4.4}] [expr {$sw_y + 0.5}] 0

    # ---------------------------------------------------------------------------
    # Loads, ABBAABBAAB by side: A to if_n, B to if_p
    # ---------------------------------------------------------------------------

    set loads {A B B A A B B A A B}
    set first [expr {$axis - 4.5 * 3.33}]
    set last  [expr {$axis + 4.5 * 3.33}]
    mixer_paint m1 [expr {$first - 1.405}] [expr {$load_y + 1.975}] [expr {$last + 1.405}] [expr {$load_y + 4.02}]
    mixer_paint m2 [expr {$first - 1.405}] [expr {$load_y - 4.0}]   [expr {$last + 1.405}] [expr {$load_y - 3.08}]
    mixer_paint m2 [expr {$first - 1.405}] [expr {$load_y - 2.92}]  [expr {$last + 1.405}] [expr {$load_y - 2.0}]
    for {set i 0} {$i < 10} {incr i} {
        set x [expr {$axis + ($i - 4.5) * 3.33}]
        if {[lindex $loads $i] eq "A"} {
            mixer_via via1 [expr {$x - 0.5}] [expr {$load_y - 3.93}] [expr {$x + 0.5}] [expr {$load_y - 3.15}]
        } else {
            mixer_via via1 [expr {$x - 0.5}] [expr {$load_y - 2.85}] [expr {$x + 0.5}] [expr {$load_y - 2.07}]
        }
    }
    mixer_via via2 [expr {$axis + 3.25}] [expr {$load_y - 2.85}] [expr {$axis + 4.4}] [expr {$load_y - 2.07}] 0
    mixer_paint m3 [expr {$axis - 4.6}] [expr {$load_y - 4.0}] [expr {$axis - 3.2}] [expr {$filter_y - 10.1}]
    mixer_via via2 [expr {$axis - 4.4}] [expr {$load_y - 3.93}] [expr {$axis - 3.25}] [expr {$load_y - 3.15}] 0

    # vdd riser between the filter MIMs
    mixer_paint m2   [expr {$axis - 1.5}] [expr {$load_y + 2.0}] [expr {$axis + 1.5}] [expr {$north - 3.0}]
    mixer_via   via1 [expr {$axis - 1.4}] [expr {$load_y + 2.1}] [expr {$axis + 1.4}] [expr {$load_y + 3.9}] 0

    # ---------------------------------------------------------------------------
    # IF filter: Cf1 top on if_p, Cf2 top on if_n, bottoms crossed
    # ---------------------------------------------------------------------------

    set band_n [expr {$load_y + 5.0}]
    set band_p [expr {$load_y + 6.4}]
    mixer_via   via3 [expr {$axis - 4.55}] [expr {$band_n + 0.05}] [expr {$axis - 3.25}] [expr {$band_n + 0.75}] 0
    mixer_paint m4   [expr {$axis - 4.6}]  $band_n [expr {$east - 0.3}] [expr {$band_n + 0.8}]
    mixer_paint m4   [expr {$axis + 12.4}] $band_n [expr {$axis + 13.5}] [expr {$filter_y - 7.7}]
    mixer_via   via3 [expr {$axis + 3.25}] [expr {$band_p + 0.05}] [expr {$axis + 4.55}] [expr {$band_p + 0.75}] 0
    mixer_paint m4   [expr {$axis - 13.5}] $band_p [expr {$axis + 4.6}] [expr {$band_p + 0.8}]
    mixer_paint m4   [expr {$axis - 13.5}] $band_p [expr {$axis - 12.4}] [expr {$filter_y - 7.7}]

    mixer_paint m3   [expr {$east - 1.8}] [expr {$band_n - 0.3}] $east [expr {$band_n + 1.1}]
    mixer_via   via3 [expr {$east - 1.75}] [expr {$band_n + 0.05}] [expr {$east - 1.15}] [expr {$band_n + 0.75}] 0
    mixer_via   via2 [expr {$east - 0.95}] [expr {$band_n - 0.2}] [expr {$east - 0.3}] [expr {$band_n + 1.0}] 0
    mixer_paint m3   [expr {$east - 2.0}] [expr {$band_p + 0.05}] $east [expr {$filter_y - 10.1}]
    mixer_via   via2 [expr {$east - 1.9}] [expr {$band_p + 0.15}] [expr {$east - 0.3}] [expr {$band_p + 1.2}] 0

    # ---------------------------------------------------------------------------
    # vdd bus and pads
    # ---------------------------------------------------------------------------

    mixer_paint m2 0 [expr {$north - 3.0}] $east $north

    mixer_port d2    0 14.68 2.0 16.68
    mixer_port s3    [expr {$east - 2.0}] [expr {$gm_y - 2.4}] $east [expr {$gm_y - 0.25}]
    mixer_port vb_gm [expr {$east - 2.0}] [expr {$rg_y - 0.6}] $east [expr {$rg_y + 0.6}]
    mixer_port lo_p  [expr {$east - 1.6}] [expr {$sw_y + 2.3}] $east [expr {$sw_y + 3.5}]
    mixer_port lo_n  [expr {$east - 1.6}] [expr {$sw_y - 3.5}] $east [expr {$sw_y - 2.3}]
    mixer_port if_p  [expr {$east - 2.0}] [expr {$band_p + 0.05}] $east [expr {$band_p + 1.3}]
    mixer_port if_n  [expr {$east - 2.0}] [expr {$band_n - 0.3}] $east [expr {$band_n + 1.1}]
    mixer_port vdd   0 [expr {$north - 3.0}] 4.0 $north
    mixer_port vss   0 0 4.0 3.0

    # LO pads: metal 1 bars up to metal 2
    foreach y [list [expr {$sw_y - 2.9}] [expr {$sw_y + 2.9}]] {
        mixer_paint m1   [expr {$east - 1.6}] [expr {$y - 0.6}] $east [expr {$y + 0.6}]
        mixer_via   via1 [expr {$east - 1.5}] [expr {$y - 0.5}] [expr {$east - 0.1}] [expr {$y + 0.5}] 0
    }

    select top cell
    return mixer
}
