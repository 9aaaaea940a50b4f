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

# Centres of 1.2 um landings at least 1.6 um apart from d0 out to d1, kept
# 0.35 um clear of the metal 3 columns given as {a b} pairs
proc mixer_landings {d0 d1 columns} {
    set centres {}
    set last -1e9
    for {set c [expr {$d0 + 0.6}]} {$c <= $d1 - 0.6} {set c [expr {$c + 0.05}]} {
        if {$c - $last < 1.6} {
            continue
        }
        set clear 1
        foreach column $columns {
            lassign $column a b
            if {$c + 0.95 > $a && $c - 0.95 < $b} {
                set clear 0
                break
            }
        }
        if {$clear} {
            lappend centres $c
            set last $c
        }
    }
    return $centres
}

# Metal 1 to metal 4 through landings on metal 2 and 3
proc mixer_stack {x0 y0 x1 y1} {
    mixer_paint m2 $x0 $y0 $x1 $y1
    mixer_paint m3 $x0 $y0 $x1 $y1
    mixer_paint via1 [expr {$x0 + 0.06}] [expr {$y0 + 0.06}] [expr {$x1 - 0.06}] [expr {$y1 - 0.06}]
    mixer_paint via2 [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
    mixer_paint via3 [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
}

proc mixer_port {net x0 y0 x1 y1 {layer met2}} {
    mixer_paint $layer $x0 $y0 $x1 $y1
    mixer_box $x0 $y0 $x1 $y1
    label $net c $layer
    port make
    set pad [list $layer]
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
    set sw_y      24.4
    set ring_x    15.3
    set ring_h    11.1
    set load_y    40.9
    set filter_y  59.6
    set north     73.4
    set spine     50.4

    # switching pair: two rows of 24 fingers 0.6 um long at a pitch of
    # 0.89 um, north and south of sw_y, 1.6 um apart between their gate tracks
    set row_nf    24
    set pitch     0.89
    set track_w   2.6
    set row_y     [expr {2.16 + $track_w + 0.8}]
    set dummy_x   11.72

    # ---------------------------------------------------------------------------
    # Devices
    # ---------------------------------------------------------------------------

    set cc_unit [mixer_generate sky130::sky130_fd_pr__cap_mim_m3_1 w 22.5 l 22.5]
    set cf_unit [mixer_generate sky130::sky130_fd_pr__cap_mim_m3_1 w 20 l 20]
    set rg_cell [mixer_generate sky130::sky130_fd_pr__res_high_po_0p35 w 0.35 l 24]
    set m3_cell [mixer_generate sky130::sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 50 guard 1]
    set sw_cell [mixer_generate sky130::sky130_fd_pr__nfet_01v8 w 4 l 0.6 nf $row_nf guard 0]
    set dm_cell [mixer_generate sky130::sky130_fd_pr__nfet_01v8 w 4 l 0.6 nf 1 guard 0]
    set rl_cell [mixer_generate sky130::sky130_fd_pr__res_high_po_2p85 w 2.85 l 3.6 nx 10]

    # Offsets into these cells below (finger pitch 0.48 um in M3 and 0.89 um in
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
    foreach {row y} [list n [expr {$sw_y + $row_y}] s [expr {$sw_y - $row_y}]] {
        mixer_place $sw_cell xsw$row $axis $y
        mixer_place $dm_cell xdw$row [expr {$axis - $dummy_x}] $y
        mixer_place $dm_cell xde$row [expr {$axis + $dummy_x}] $y
    }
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

    # switch ring; the LO ports leave over it on metal 2 and 4
    set ring_w [expr {$axis - $ring_x}]
    set ring_e [expr {$axis + $ring_x}]
    set ring_s [expr {$sw_y - $ring_h}]
    set ring_n [expr {$sw_y + $ring_h}]
    mixer_tap_ring $ring_w $ring_s $ring_e $ring_n
    mixer_ring_metal x $ring_s [expr {$ring_w + 0.3}] [expr {$ring_e - 0.3}]
    mixer_ring_metal x [expr {$ring_n - 0.17}] [expr {$ring_w + 0.3}] [expr {$ring_e - 0.3}]
    mixer_ring_metal y $ring_w [expr {$ring_s + 0.5}] [expr {$ring_n - 0.5}]
    mixer_ring_metal y [expr {$ring_e - 0.17}] [expr {$ring_s + 0.5}] [expr {$ring_n - 0.5}]
    mixer_paint m1 [expr {$ring_w - 0.03}] [expr {$ring_s - 0.03}] [expr {$ring_w + 0.3}] [expr {$ring_n + 0.03}]
    mixer_paint m1 [expr {$ring_e - 0.3}] [expr {$ring_s - 0.03}] [expr {$ring_e + 0.03}] [expr {$ring_n + 0.03}]
    mixer_paint m1 [expr {$axis - 6.5}] [expr {$gm_y + 3.17}] [expr {$axis + 6.5}] [expr {$ring_s + 0.2}]

    # load ring
    mixer_ring_metal x [expr {$load_y - 4.53}] [expr {$axis - 16.5}] [expr {$axis + 16.5}]
    mixer_ring_metal x [expr {$load_y + 4.36}] [expr {$axis - 16.5}] [expr {$axis + 16.5}]
    mixer_ring_metal y [expr {$axis - 17.06}] [expr {$load_y - 4.0}] [expr {$load_y + 4.0}]
    mixer_ring_metal y [expr {$axis + 16.89}] [expr {$load_y - 4.0}] [expr {$load_y + 4.0}]
    mixer_paint m1 [expr {$axis - 6.5}] [expr {$ring_n - 0.2}] [expr {$axis + 6.5}] [expr {$load_y - 4.5}]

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
    mixer_paint m2 $spine [expr {$gm_y + 2.6}] [expr {$axis - 3.8}] [expr {$gm_y + 3.5}]
    mixer_paint m2 $spine [expr {$gm_y - 3.5}] $bottom_end [expr {$gm_y - 2.6}]
    mixer_paint m2 $spine [expr {$gm_y - 3.5}] 51.15 [expr {$gm_y + 3.5}]
    mixer_via   via1 52.0 [expr {$gm_y + 2.695}] [expr {$axis - 4.0}] [expr {$gm_y + 2.955}] 0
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

    # tail: one leg up the axis, where the halves of the pair meet, through the
    # south row's tail strap to the north row's
    set y_n [expr {$sw_y + $row_y}]
    set y_s [expr {$sw_y - $row_y}]
    mixer_paint m3 [expr {$axis - 0.6}] [expr {$gm_y + 0.25}] [expr {$axis + 0.6}] [expr {$y_n - 0.3}]
    mixer_via via2 [expr {$axis - 0.5}] [expr {$y_s + 0.4}] [expr {$axis + 0.5}] [expr {$y_s + 1.4}] 0
    mixer_via via2 [expr {$axis - 0.5}] [expr {$y_n - 1.4}] [expr {$axis + 0.5}] [expr {$y_n - 0.4}] 0

    # ---------------------------------------------------------------------------
    # Switching pair, a cross-coupled quad: M4 (A) in the north-west and
    # south-east halves, M5 (B) in the other two
    # ---------------------------------------------------------------------------
    # Each row is one device of 24 fingers, two to a unit about a shared drain.
    # Stripe k of a row lies (k - 12) pitches from the axis: even stripes are
    # tail, odd ones the drain of unit (k - 1) / 2. Tail straps face the other
    # row, drain straps face away from it.

    # drain risers' distance from the axis, by row
    set half [expr {$row_nf / 2 * $pitch}]
    set riser_x {n 11.1 s 12.2}
    set drains {
        n {if_n if_n if_n if_n if_n if_n if_p if_p if_p if_p if_p if_p}
        s {if_p if_p if_p if_p if_p if_p if_n if_n if_n if_n if_n if_n}
    }
    foreach {row o} {n 1 s -1} {
        set y [expr {$sw_y + $o * $row_y}]
        mixer_paint m2 [expr {$axis - $half - 0.2}] [expr {$y - $o * 1.5}] [expr {$axis + $half + 0.2}] [expr {$y - $o * 0.3}]

        # a drain strap for each run of units on one IF net, the outer ones
        # out to the risers beyond the row's ends
        set units [dict get $drains $row]
        set reach [expr {[dict get $riser_x $row] + 0.5}]
        set first 0
        for {set u 1} {$u <= [llength $units]} {incr u} {
            if {$u == [llength $units] || [lindex $units $u] ne [lindex $units $first]} {
                set x0 [expr {$first == 0 ? $axis - $reach : $axis + (2 * $first - $row_nf / 2) * $pitch + 0.2}]
                set x1 [expr {$u == [llength $units] ? $axis + $reach : $axis + (2 * $u - $row_nf / 2) * $pitch - 0.2}]
                mixer_paint m2 $x0 [expr {$y + $o * 0.3}] $x1 [expr {$y + $o * 1.5}]
                set first $u
            }
        }

        for {set k 0} {$k <= $row_nf} {incr k} {
            set x [expr {$axis + ($k - $row_nf / 2) * $pitch}]
            if {$k % 2 == 0} {
                mixer_via via1 [expr {$x - 0.13}] [expr {$y - $o * 1.4}] [expr {$x + 0.13}] [expr {$y - $o * 0.4}]
            } else {
                mixer_via via1 [expr {$x - 0.13}] [expr {$y + $o * 0.4}] [expr {$x + 0.13}] [expr {$y + $o * 1.4}]
            }
        }
    }

    # Gate ends, per half row. The generator gives every finger one poly
    # contact at each end. A poly bar over the half joins those ends and takes
    # a contact between each pair of fingers and three more rows of contacts,
    # so that the contacts add under 0.4 ohm to each device's gate. Metal 1
    # lies over the bar.
    foreach {row o} {n 1 s -1} {
        set y [expr {$sw_y + $o * $row_y}]
        foreach side {-1 1} {
            set x_out [expr {$axis + $side * ($half - 0.5 * $pitch + 0.3)}]
            set x_in  [expr {$axis + $side * (0.5 * $pitch - 0.3)}]
            set x_lo  [expr {min($x_out, $x_in)}]
            set x_hi  [expr {max($x_out, $x_in)}]
            foreach e {1 -1} {
                mixer_paint poly $x_lo [expr {$y + $e * 2.11}] $x_hi [expr {$y + $e * 3.46}]
                mixer_paint li   $x_lo [expr {$y + $e * 2.19}] $x_hi [expr {$y + $e * 3.46}]
                mixer_paint pc   [expr {$x_lo + 0.08}] [expr {$y + $e * 2.53}] [expr {$x_hi - 0.08}] [expr {$y + $e * 3.38}]
                mixer_paint mcon [expr {$x_lo + 0.1}]  [expr {$y + $e * 2.62}] [expr {$x_hi - 0.1}]  [expr {$y + $e * 3.38}]
                for {set k 1} {$k < $row_nf / 2} {incr k} {
                    set x [expr {$axis + $side * $k * $pitch}]
                    mixer_paint pc   [expr {$x - 0.085}] [expr {$y + $e * 2.19}] [expr {$x + 0.085}] [expr {$y + $e * 2.36}]
                    mixer_paint mcon [expr {$x - 0.085}] [expr {$y + $e * 2.19}] [expr {$x + 0.085}] [expr {$y + $e * 2.36}]
                }
                mixer_paint m1 $x_lo [expr {$y + $e * 2.16}] $x_hi [expr {$y + $e * 3.9}]
            }
        }
    }

    # Gate tracks on metal 4 over the bars, each half row's two joined in a
    # column beyond its dummy. The middle tracks swap over at the axis: lo_p
    # steps down on metal 4 and lo_n crosses over it on metal 5. Metal 4's
    # area costs little capacitance, so the tracks are wide.
    set track_in  2.16
    set track_out [expr {$track_in + $track_w}]
    set column_x  12.6
    set column_w  2.0
    set bars {}
    foreach {row o} {n 1 s -1} {
        set y [expr {$sw_y + $o * $row_y}]
        foreach side {-1 1} {
            set x_out [expr {$axis + $side * ($column_x + $column_w)}]
            mixer_paint m4 [expr {$axis + $side * $column_x}] [expr {$y - $track_out}] $x_out [expr {$y + $track_out}]
            foreach e {1 -1} {
                set middle [expr {$e != $o}]
                set x_in [expr {$axis + $side * ($middle ? 0.9 : 0.3)}]
                mixer_paint m4 $x_out [expr {$y + $e * $track_in}] $x_in [expr {$y + $e * $track_out}]
                lappend bars [list $side [expr {$y + $e * 2.22}] [expr {$y + $e * 3.84}]]
            }
        }
    }

    # swap at the axis
    set gap [expr {$row_y - $track_out}]
    mixer_paint m4 [expr {$axis - 1.9}] [expr {$sw_y - 0.5}] [expr {$axis - 0.9}] [expr {$sw_y + $gap}]
    mixer_paint m4 [expr {$axis - 1.9}] [expr {$sw_y - 0.5}] [expr {$axis + 1.9}] [expr {$sw_y + 0.5}]
    mixer_paint m4 [expr {$axis + 0.9}] [expr {$sw_y - $gap}] [expr {$axis + 1.9}] [expr {$sw_y + 0.5}]
    foreach side {1 -1} {
        set x0 [expr {$axis + $side * 0.8}]
        set x1 [expr {$axis + $side * 5.45}]
        mixer_paint m5 $x0 [expr {$sw_y - $side * $gap}] $x1 [expr {$sw_y + $side * ($row_y - $track_in)}]
        mixer_paint via4 [expr {$axis + $side * 0.92}] [expr {$sw_y + $side * ($gap + 0.12)}] \
            [expr {$axis + $side * 5.3}] [expr {$sw_y + $side * ($row_y - $track_in - 0.12)}]
    }
    mixer_paint m5 [expr {$axis - 5.45}] [expr {$sw_y - $gap}] [expr {$axis + 5.45}] [expr {$sw_y + $gap}]

    # drains to the loads, beside the rows' ends and clear of the bars: the
    # north row's risers go on to the IF filter's bottom plates, the south
    # row's stop at the load straps
    set riser_n [expr {$axis - [dict get $riser_x n]}]
    set riser_p [expr {$axis + [dict get $riser_x n]}]
    set outer_n [expr {$axis + [dict get $riser_x s]}]
    set outer_p [expr {$axis - [dict get $riser_x s]}]
    set risers [list \
        $riser_n [expr {$y_n + 0.3}] [expr {$filter_y - 10.1}] \
        $riser_p [expr {$y_n + 0.3}] [expr {$filter_y - 10.1}] \
        $outer_p [expr {$y_s - 1.5}] [expr {$load_y - 1.8}] \
        $outer_n [expr {$y_s - 1.5}] [expr {$load_y - 2.88}]]
    set columns {}
    foreach {x y0 y1} $risers {
        mixer_paint m3 [expr {$x - 0.4}] $y0 [expr {$x + 0.4}] $y1
        set y [expr {$y0 < $sw_y ? $y_s - 1.4 : $y_n + 0.4}]
        mixer_via via2 [expr {$x - 0.3}] $y [expr {$x + 0.3}] [expr {$y + 1.0}] 0
        lappend columns [list [expr {$x - 0.4}] [expr {$x + 0.4}] $y0]
    }

    # bars up to the tracks, clear of the risers and the tail leg, placed out
    # from the axis alike in all four halves
    foreach bar $bars {
        lassign $bar side y0 y1
        set clear {}
        foreach column $columns {
            lassign $column a b bottom
            if {$bottom < max($y0, $y1)} {
                lappend clear [lsort -real [list [expr {$side * ($a - $axis)}] [expr {$side * ($b - $axis)}]]]
            }
        }
        if {min($y0, $y1) < $y_n} {
            lappend clear {-0.6 0.6}
        }
        foreach d [mixer_landings 0.3 [expr {$half - 0.5 * $pitch + 0.3}] $clear] {
            set x [expr {$axis + $side * $d}]
            mixer_stack [expr {$x - 0.6}] [expr {min($y0, $y1)}] [expr {$x + 0.6}] [expr {max($y0, $y1)}]
        }
    }

    # LO ports on metal 4: lo_n from the north row's east column, lo_p from
    # the south row's
    foreach y [list $y_n $y_s] {
        mixer_paint m4 [expr {$axis + $column_x}] [expr {$y - 1.5}] $east [expr {$y + 1.5}]
    }

    # dummies: gate, source and drain on vss through the ring
    foreach y [list $y_n $y_s] {
        foreach side {-1 1} {
            set x [expr {$axis + $side * $dummy_x}]
            mixer_paint m1 [expr {$x - 0.56}] [expr {$y - 2.39}] [expr {$x + 0.56}] [expr {$y + 2.39}]
            mixer_paint m1 [expr {$x + 0.5 * $side}] [expr {$y - 1.0}] [expr {$axis + $side * ($ring_x - 0.1)}] [expr {$y + 1.0}]
        }
    }

    # ---------------------------------------------------------------------------
    # Loads, ABBAABBAAB by side: A to if_n, B to if_p
    # ---------------------------------------------------------------------------

    set loads {A B B A A B B A A B}
    set first [expr {$axis - 4.5 * 3.33}]
    set last  [expr {$axis + 4.5 * 3.33}]
    mixer_paint m1 [expr {$first - 1.405}] [expr {$load_y + 1.775}] [expr {$last + 1.405}] [expr {$load_y + 3.82}]
    mixer_paint m2 [expr {$first - 1.405}] [expr {$load_y - 3.8}]   [expr {$last + 1.405}] [expr {$load_y - 2.88}]
    mixer_paint m2 [expr {$first - 1.405}] [expr {$load_y - 2.72}]  [expr {$last + 1.405}] [expr {$load_y - 1.8}]
    for {set i 0} {$i < 10} {incr i} {
        set x [expr {$axis + ($i - 4.5) * 3.33}]
        if {[lindex $loads $i] eq "A"} {
            mixer_via via1 [expr {$x - 0.5}] [expr {$load_y - 3.73}] [expr {$x + 0.5}] [expr {$load_y - 2.95}]
        } else {
            mixer_via via1 [expr {$x - 0.5}] [expr {$load_y - 2.65}] [expr {$x + 0.5}] [expr {$load_y - 1.87}]
        }
    }
    foreach x [list $riser_n $outer_n] {
        mixer_via via2 [expr {$x - 0.3}] [expr {$load_y - 3.73}] [expr {$x + 0.3}] [expr {$load_y - 2.95}] 0
    }
    foreach x [list $riser_p $outer_p] {
        mixer_via via2 [expr {$x - 0.3}] [expr {$load_y - 2.65}] [expr {$x + 0.3}] [expr {$load_y - 1.87}] 0
    }

    # vdd riser between the filter MIMs
    mixer_paint m2   [expr {$axis - 1.5}] [expr {$load_y + 1.8}] [expr {$axis + 1.5}] [expr {$north - 3.0}]
    mixer_via   via1 [expr {$axis - 1.4}] [expr {$load_y + 1.9}] [expr {$axis + 1.4}] [expr {$load_y + 3.7}] 0

    # ---------------------------------------------------------------------------
    # IF filter: Cf1 top on if_p, Cf2 top on if_n, bottoms crossed
    # ---------------------------------------------------------------------------

    set band_n [expr {$load_y + 5.0}]
    set band_p [expr {$load_y + 6.4}]
    mixer_via   via3 [expr {$riser_n - 0.35}] [expr {$band_n + 0.05}] [expr {$riser_n + 0.35}] [expr {$band_n + 0.75}] 0
    mixer_paint m4   [expr {$riser_n - 0.4}] $band_n [expr {$east - 0.3}] [expr {$band_n + 0.8}]
    mixer_paint m4   [expr {$axis + 12.4}] $band_n [expr {$axis + 13.5}] [expr {$filter_y - 7.7}]
    mixer_via   via3 [expr {$riser_p - 0.35}] [expr {$band_p + 0.05}] [expr {$riser_p + 0.35}] [expr {$band_p + 0.75}] 0
    mixer_paint m4   [expr {$axis - 13.5}] $band_p [expr {$riser_p + 0.4}] [expr {$band_p + 0.8}]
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
    mixer_port lo_p  [expr {$east - 1.6}] [expr {$y_s - 1.5}] $east [expr {$y_s + 1.5}] met4
    mixer_port lo_n  [expr {$east - 1.6}] [expr {$y_n - 1.5}] $east [expr {$y_n + 1.5}] met4
    mixer_port if_p  [expr {$east - 2.0}] [expr {$band_p + 0.05}] $east [expr {$band_p + 1.3}]
    mixer_port if_n  [expr {$east - 2.0}] [expr {$band_n - 0.3}] $east [expr {$band_n + 1.1}]
    mixer_port vdd   0 [expr {$north - 3.0}] 4.0 $north
    mixer_port vss   0 0 4.0 3.0

    select top cell
    return mixer
}
