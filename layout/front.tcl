# ------------------------------------------------------------------------------
# front.tcl    LNA and loopback injector, front half of rx_core
# ------------------------------------------------------------------------------
#
# Coordinates are in um and reach Magic with the um suffix. Stripes, gate pads
# and guard rings of the generated devices follow from the generator's pitches.

proc draw_front {} {
    # ------------------------------------------------------------------------
    # Drawing helpers
    # ------------------------------------------------------------------------

    set snap {{v} {expr {round($v * 200.0) / 200.0}}}

    set rect {{snap layer x1 y1 x2 y2} {
        set c {}
        foreach v [list $x1 $y1 $x2 $y2] { lappend c [apply $snap $v]um }
        box {*}$c
        paint $layer
    }}

    # via stack between two metals, metals grown first so that every
    # enclosure holds
    set stack {{snap rect x1 y1 x2 y2 bottom top} {
        set metals {locali metal1 metal2 metal3 metal4 metal5}
        set vias   {mcon via1 via2 via3 via4}
        for {set i $bottom} {$i <= $top} {incr i} {
            set g [expr {$i == 5 ? 0.35 : 0.1}]
            apply $rect $snap [lindex $metals $i] [expr {$x1 - $g}] [expr {$y1 - $g}] \
                [expr {$x2 + $g}] [expr {$y2 + $g}]
        }
        for {set i $bottom} {$i < $top} {incr i} {
            apply $rect $snap [lindex $vias $i] $x1 $y1 $x2 $y2
        }
    }}

    # generated device centred on (cx, cy)
    set place {{snap name gen cx cy parameters} {
        box [apply $snap $cx]um [apply $snap $cy]um [apply $snap $cx]um [apply $snap $cy]um
        magic::gencell sky130::$gen $name {*}$parameters
        select cell $name
        # select bbox answers in internal units of 5 nm
        lassign [select bbox] x1 y1 x2 y2
        set per_um 200.0
        set dx [expr {$cx - ($x1 + $x2) / 2.0 / $per_um}]
        set dy [expr {$cy - ($y1 + $y2) / 2.0 / $per_um}]
        if {abs($dx) > 0.001} {
            if {$dx > 0} { move e [apply $snap $dx]um } else { move w [apply $snap [expr {-$dx}]]um }
        }
        if {abs($dy) > 0.001} {
            if {$dy > 0} { move n [apply $snap $dy]um } else { move s [apply $snap [expr {-$dy}]]um }
        }
        select clear
    }}

    # MIM unit of w x l centred on (cx, cy). Magic refuses via4 over the top
    # plate contact, so the top plate reaches met5 through a met4 tab beyond
    # the capm edge on the given side (n or s).
    set mim {{snap rect name cx cy w l side} {
        box [apply $snap [expr {$cx - $w / 2.0 - 0.93}]]um \
            [apply $snap [expr {$cy - $l / 2.0 - 0.2}]]um \
            [apply $snap [expr {$cx - $w / 2.0 - 0.93}]]um \
            [apply $snap [expr {$cy - $l / 2.0 - 0.2}]]um
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l
        set sign [expr {$side eq "n" ? 1.0 : -1.0}]
        set edge [expr {$cy + $sign * $l / 2.0}]
        set x1 [expr {$cx - $w / 2.0 + 1.0}]
        set x2 [expr {$cx + $w / 2.0 - 3.0}]
        apply $rect $snap metal4 $x1 [expr {$edge - $sign * 1.0}] $x2 [expr {$edge + $sign * 1.9}]
        apply $rect $snap via4 [expr {$x1 + 0.3}] [expr {$edge + $sign * 0.41}] \
            [expr {$x2 - 0.3}] [expr {$edge + $sign * 1.59}]
        apply $rect $snap metal5 $x1 [expr {$edge + $sign * 0.1}] $x2 [expr {$edge + $sign * 1.9}]
    }}

    # connection pad on met2 with its port label
    set pad {{snap rect net x1 y1 x2 y2} {
        apply $rect $snap metal2 $x1 $y1 $x2 $y2
        set c {}
        foreach v [list $x1 $y1 $x2 $y2] { lappend c [apply $snap $v]um }
        box {*}$c
        label $net c metal2
        port make
        dict set ::pins front $net [list met2 [apply $snap $x1] [apply $snap $y1] \
            [apply $snap $x2] [apply $snap $y2]]
    }}

    # stripe centre k of an nf-finger device
    set stripe {{cx nf k} {
        if {$nf == 1} { return [expr {$cx + ($k == 0 ? -0.22 : 0.22)}] }
        expr {$cx + ($k - $nf / 2.0) * 0.48}
    }}

    # ------------------------------------------------------------------------
    # Cell
    # ------------------------------------------------------------------------

    load front
    box 0 0 0 0

    # ------------------------------------------------------------------------
    # Floorplan
    # ------------------------------------------------------------------------
    # Column c0 holds the injector and the gate bias resistor. Cin fills the
    # next two columns of the lower two rows, M1 and its cascode M2 lie under
    # Ccas and the tank, and the decoupling MIMs fill the top row.

    set xcin    40.0
    set ycin    2.0
    set row1    29.0
    set row2    61.5

    set cin_w   25.0
    set ct_w    [expr {sqrt(5.45e-12 * 1.25e14)}]
    set ct_w    [expr {round($ct_w * 200.0) / 200.0}]
    set cas_w   30.0
    set dec_w   25.0
    set inj_w   4.12
    set inj_l   6.15

    set cinx2   [expr {$xcin + 2 * ($cin_w + 1.86) + 1.5}]
    set xm      [expr {ceil($cinx2 + 5.0)}]
    set ctx1    [expr {$xm + 32.5}]
    set ctx2    [expr {$ctx1 + 2 * ($ct_w + 1.86) + 1.5}]
    set width   [expr {ceil($ctx2 + 1.5)}]

    # ------------------------------------------------------------------------
    # Substrate tie row along the south edge
    # ------------------------------------------------------------------------

    apply $rect $snap psubdiff     0.6  0.3  [expr {$width - 0.6}] 1.5
    apply $rect $snap psubdiffcont 0.85 0.65 [expr {$width - 0.85}] 1.15
    apply $rect $snap locali       0.7  0.6  [expr {$width - 0.7}] 1.2
    apply $rect $snap mcon         0.9  0.7  [expr {$width - 0.9}] 1.1
    apply $rect $snap metal1       0.6  0.3  [expr {$width - 0.6}] 1.5

    # ------------------------------------------------------------------------
    # M1 and M2
    # ------------------------------------------------------------------------

    set nf1   100
    set nf2   40
    set xs1   [expr {$nf1 / 2.0 * 0.48 + 0.57}]
    set xs2   [expr {$nf2 / 2.0 * 0.48 + 0.57}]
    set cx1   [expr {$xm + $xs1 + 0.265}]
    set cy1   6.55
    set cx2   [expr {$cx1 + $xs1 - $xs2}]
    set cy2   [expr {$cy1 + 7.1}]
    set ring  {guard 1 viagt 100 viagb 100 viagr 0 viagl 0}

    apply $place $snap xm1 sky130_fd_pr__nfet_01v8 $cx1 $cy1 \
        [list w 5 l 0.15 nf $nf1 topc 1 botc 1 {*}$ring]
    apply $place $snap xm2 sky130_fd_pr__nfet_01v8 $cx2 $cy2 \
        [list w 5 l 0.15 nf $nf2 topc 1 botc 1 {*}$ring]

    # The generator contacts M1's fingers at alternate ends, since a row of
    # poly contacts does not fit the finger pitch. Poly bars between the
    # contact pads join every finger's free end to its neighbours' pads, so
    # each finger is fed from both ends.
    set pitch 0.48
    set first [expr {$cx1 - ($nf1 - 1) / 2.0 * $pitch}]
    foreach {parity y1 y2} [list 0 [expr {$cy1 - 2.94}] [expr {$cy1 - 2.61}] \
                                 1 [expr {$cy1 + 2.61}] [expr {$cy1 + 2.94}]] {
        for {set k [expr {$parity - 2}]} {$k < $nf1} {incr k 2} {
            set left  [expr {$k < 0 ? $first - 0.075 : $first + $k * $pitch + 0.165}]
            set right [expr {$k + 2 >= $nf1 ? $first + ($nf1 - 1) * $pitch + 0.075 : $first + ($k + 2) * $pitch - 0.165}]
            apply $rect $snap poly $left $y1 $right $y2
        }
    }

    # stripes to metal 2, even ones down and odd ones up: s1 and mid on M1,
    # mid and d2 on M2
    foreach {cx cy nf} [list $cx1 $cy1 $nf1 $cx2 $cy2 $nf2] {
        for {set k 0} {$k <= $nf} {incr k} {
            set x [apply $stripe $cx $nf $k]
            set y1 [expr {$k % 2 == 0 ? $cy - 2.3 : $cy + 0.35}]
            apply $rect $snap metal1 [expr {$x - 0.13}] [expr {$y1 - 0.06}] [expr {$x + 0.13}] [expr {$y1 + 2.01}]
            apply $rect $snap via1   [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] [expr {$y1 + 1.95}]
        }
    }
    set m1x1 [expr {$cx1 - $nf1 / 2.0 * 0.48 - 0.2}]
    set m1x2 [expr {$cx1 + $nf1 / 2.0 * 0.48 + 0.2}]
    apply $rect $snap metal2 $m1x1 [expr {$cy1 - 2.4}] $m1x2 [expr {$cy1 - 0.2}]
    apply $rect $snap metal2 $m1x1 [expr {$cy1 + 0.2}] $m1x2 [expr {$cy1 + 2.4}]

    set m2x1 [expr {$cx2 - $nf2 / 2.0 * 0.48 - 0.2}]
    set m2x2 [expr {$cx2 + $nf2 / 2.0 * 0.48 + 0.2}]
    apply $rect $snap metal2 $m2x1 [expr {$cy1 + 0.2}] $m2x2 [expr {$cy2 - 0.2}]

    # gate bars, both ends of every finger
    set xe1 [expr {$cx1 + $xs1 + 0.6}]
    foreach {cx cy nf xs xg east} [list $cx1 $cy1 $nf1 $xs1 [expr {$xm - 2.5}] [expr {$xe1 + 1.0}] \
            $cx2 $cy2 $nf2 $xs2 [expr {$cx2 - $xs2 - 1.6}] [expr {$cx2 + ($nf2 - 1) / 2.0 * 0.48 + 0.145}]] {
        apply $rect $snap metal1 $xg [expr {$cy + 2.66}] $east [expr {$cy + 2.89}]
        apply $rect $snap metal1 $xg [expr {$cy - 2.89}] $east [expr {$cy - 2.66}]
        apply $rect $snap metal1 $xg [expr {$cy - 2.89}] [expr {$xg + 1.0}] [expr {$cy + 2.89}]
    }

    # guard rings of M1 and M2 joined, and tied to the south row
    apply $rect $snap metal1 [expr {$cx2 - $xs2 + 0.4}] [expr {$cy1 + 3.17}] \
        [expr {$cx2 + $xs2 + 0.1}] [expr {$cy2 - 3.17}]
    foreach x [list [expr {$xm + 1.5}] [expr {$xm + 12.5}] [expr {$xm + 23.5}] [expr {$xm + 34.5}] [expr {$xm + 45.5}]] {
        apply $rect $snap metal1 $x 1.2 [expr {$x + 1.0}] [expr {$cy1 - 3.2}]
    }

    # ------------------------------------------------------------------------
    # s1, mid and d2
    # ------------------------------------------------------------------------

    apply $rect $snap metal2 [expr {$xm + 2.5}] 0.0 [expr {$xm + 22.5}] [expr {$cy1 - 2.3}]
    apply $rect $snap metal2 [expr {$cx2 - $xs2 + 0.5}] [expr {$cy2 + 0.2}] $width 27.0
    apply $rect $snap metal2 $m2x1 [expr {$cy2 + 0.2}] $m2x2 [expr {$cy2 + 2.4}]

    apply $stack $snap $rect [expr {$ctx1 + 1.0}] 19.0 [expr {$ctx1 + 16.0}] 26.0 2 5
    apply $rect $snap metal5 [expr {$ctx1 + 0.5}] 18.5 [expr {$ctx1 + 16.5}] 30.0

    # ------------------------------------------------------------------------
    # Gate of M1 to g1
    # ------------------------------------------------------------------------

    # M1's gate bars are 48 um of met1, so g1 also feeds their east ends
    # through a met5 strap over the device
    apply $rect $snap metal1 $xe1 [expr {$cy1 - 2.89}] [expr {$xe1 + 1.0}] [expr {$cy1 + 2.89}]
    apply $stack $snap $rect [expr {$xm - 2.9}] 5.6 [expr {$xm - 1.1}] 7.4 1 5
    apply $stack $snap $rect [expr {$xe1 - 0.4}] 5.6 [expr {$xe1 + 1.4}] 7.4 1 5
    apply $rect $snap metal5 [expr {$cinx2 - 3.0}] 5.0 [expr {$xe1 + 1.75}] 8.0

    # ------------------------------------------------------------------------
    # Cascode gate to vb_cas
    # ------------------------------------------------------------------------

    set xg2 [expr {$cx2 - $xs2 - 1.6}]
    apply $stack $snap $rect [expr {$xg2 - 0.8}] [expr {$cy2 - 1.15}] [expr {$xg2 + 1.0}] [expr {$cy2 + 0.65}] 1 5
    apply $rect $snap metal5 [expr {$xg2 - 1.1}] [expr {$cy2 - 1.5}] [expr {$xg2 + 1.3}] 30.0
    apply $rect $snap metal3 [expr {$xg2 - 0.8}] 0.0 [expr {$xg2 + 0.4}] [expr {$cy2}]
    apply $rect $snap via2 [expr {$xg2 - 0.7}] 0.2 [expr {$xg2 + 0.3}] 1.2

    # ------------------------------------------------------------------------
    # MIM arrays
    # ------------------------------------------------------------------------

    # 2 x 2 units of w from (x1, y1), bottom plates joined on metal 3 and
    # top plates on metal 5
    set quad {{snap rect mim name x1 y1 w} {
        set h [expr {$w + 1.86}]
        set v [expr {$w + 0.4}]
        set i 0
        foreach row {0 1} {
            foreach col {0 1} {
                set cx [expr {$x1 + $h / 2.0 + $col * ($h + 1.5)}]
                set cy [expr {$y1 + $v / 2.0 + $row * ($v + 2.0)}]
                apply $mim $snap $rect $name$i $cx $cy $w $w n
                incr i
            }
        }
        set x2 [expr {$x1 + 2 * $h + 1.5}]
        set y2 [expr {$y1 + 2 * $v + 2.0}]
        apply $rect $snap metal3 [expr {$x1 + $h}] $y1 [expr {$x1 + $h + 1.5}] $y2
        apply $rect $snap metal3 $x1 [expr {$y1 + $v}] $x2 [expr {$y1 + $v + 2.0}]
        apply $rect $snap metal5 [expr {$x1 + 0.5}] [expr {$y1 + 0.5}] [expr {$x2 - 0.5}] [expr {$y2 + 1.7}]
        return [list $h $v]
    }}

    # Cin, rf_g on the bottom plate
    lassign [apply $quad $snap $rect $mim xcin $xcin $ycin $cin_w] cin_h cin_v

    # Ccas, vss on the bottom plate
    set cas_h [expr {$cas_w + 1.86}]
    set cas_x [expr {$xm - 1.5 + $cas_h / 2.0}]
    set cas_y [expr {$row1 + ($cas_w + 0.4) / 2.0}]
    apply $mim $snap $rect xccas $cas_x $cas_y $cas_w $cas_w s
    apply $rect $snap metal5 [expr {$cas_x - $cas_w / 2.0 + 1.0}] [expr {$row1 + 0.2 - 1.9}] \
        [expr {$xg2 + 1.3}] [expr {$row1 + 0.1}]

    # Ct, vdd on the bottom plate
    apply $quad $snap $rect $mim xct $ctx1 $row1 $ct_w

    # Cdec, vdd on the bottom plate so that it joins the tank's plate
    set dec_h [expr {$dec_w + 1.86}]
    set dec_v [expr {$dec_w + 0.4}]
    set i 0
    foreach x1 [list 1.0 $xcin [expr {$xcin + $cin_h + 1.5}] [expr {$xm - 1.5}]] {
        apply $mim $snap $rect xcdec$i [expr {$x1 + $dec_h / 2.0}] [expr {$row2 + $dec_v / 2.0}] $dec_w $dec_w s
        incr i
    }
    apply $rect $snap metal3 1.0 $row2 $ctx1 [expr {$row2 + $dec_v}]
    apply $rect $snap metal5 1.5 [expr {$row2 + 0.2 - 1.9}] [expr {$xm - 1.5 + $dec_h - 3.0}] [expr {$row2 + 0.1}]

    # ------------------------------------------------------------------------
    # vss to Ccas
    # ------------------------------------------------------------------------

    apply $rect $snap metal3 [expr {$xm + 2.0}] 27.0 [expr {$xm + 20.5}] [expr {$row1 + 0.2}]
    foreach x [list [expr {$xm + 3.0}] [expr {$xm + 7.0}] [expr {$xm + 11.0}] [expr {$xm + 15.0}] [expr {$xm + 19.0}]] {
        apply $rect $snap metal1 [expr {$x - 0.1}] [expr {$cy1 + 3.1}] [expr {$x + 1.1}] [expr {$cy1 + 3.47}]
        apply $rect $snap via1   $x [expr {$cy1 + 3.15}] [expr {$x + 1.0}] [expr {$cy1 + 3.42}]
        apply $rect $snap metal2 $x [expr {$cy1 + 3.05}] [expr {$x + 1.0}] 28.5
        apply $rect $snap via2   $x 27.3 [expr {$x + 1.0}] 28.3
    }

    # ------------------------------------------------------------------------
    # Supply pads
    # ------------------------------------------------------------------------

    apply $rect $snap metal1 [expr {$xe1 + 2.0}] 0.3 $width 12.5
    apply $rect $snap via1   [expr {$width - 8.7}] 0.6 [expr {$width - 0.3}] 12.2
    apply $rect $snap metal3 [expr {$ctx2 - 0.1}] 35.0 $width 78.0
    apply $rect $snap via2   [expr {$width - 1.2}] 35.3 [expr {$width - 0.2}] 77.7

    # ------------------------------------------------------------------------
    # Input DC block to the south pad
    # ------------------------------------------------------------------------

    apply $rect $snap metal3 [expr {$xcin + 5.0}] 0.0 [expr {$cinx2 - 5.0}] [expr {$ycin + 0.1}]
    apply $rect $snap via2   [expr {$xcin + 5.3}] 0.2 [expr {$cinx2 - 5.3}] 1.6

    # ------------------------------------------------------------------------
    # Injector devices
    # ------------------------------------------------------------------------
    # Each terminal leaves its device on a met2 stub to a met3 track, the
    # sources and drains upward and the gates downward, except where a
    # single-finger device needs the opposite.

    set yrow   16.35
    set lower  [dict create sw_out 2.5 test_loop 3.8 test_mon 5.1 loop_b 6.4 mon_b 7.7 test_in 9.0]
    set upper  [dict create vdd 23.3 vss 24.6 loop_b 25.9 mon_b 27.2 mon 28.5 vb_lna 29.8]

    # name  type  w  nf  cx  gate net  gate side  stripe nets and sides
    set devices {
        xmlp  pfet  1    1  2.855   test_loop  down  {vdd up loop_b up}
        xmmp  pfet  1    1  4.965   test_mon   down  {vdd up mon_b up}
        xmop  pfet  4    1  7.075   mon_b      down  {vb_lna up mon up}
        xmsp  pfet  1    1  9.185   loop_b     up    {test_in down sw_out down}
        xmln  nfet  0.5  1  11.995  test_loop  down  {loop_b up vss up}
        xmmn  nfet  0.5  1  14.105  test_mon   down  {mon_b up vss up}
        xmon  nfet  10   2  16.475  test_mon   down  {vb_lna up mon up vb_lna up}
        xmsn  nfet  5    4  20.395  test_loop  down  {test_in down sw_out down test_in down sw_out down test_in down}
        xmsh  nfet  5    4  24.795  loop_b     down  {vss up sw_out down vss up sw_out down vss up}
    }

    set reach [dict create]
    set touch {{reach net x} {
        if {[dict exists $reach $net]} {
            lassign [dict get $reach $net] a b
            dict set reach $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
        } else {
            dict set reach $net [list $x $x]
        }
        return $reach
    }}

    foreach {name type w nf cx gnet gside nets} $devices {
        set xs [expr {($nf == 1 ? 0.22 : $nf / 2.0 * 0.48) + 0.57}]
        apply $place $snap $name sky130_fd_pr__${type}_01v8 $cx $yrow \
            [list w $w l 0.15 nf $nf topc 1 botc 1 guard 1 viagt 100 viagb 100 viagl 0 viagr 0]

        # sources and drains
        set h [expr {min(0.4, $w - 0.24)}]
        set k 0
        foreach {net side} $nets {
            set x [apply $stripe $cx $nf $k]
            if {$side eq "up"} {
                set ty [dict get $upper $net]
                set y2 [expr {$yrow + $w / 2.0 - 0.12}]
                set y1 [expr {$y2 - $h}]
                apply $rect $snap metal2 [expr {$x - 0.15}] [expr {$y1 - 0.04}] [expr {$x + 0.15}] [expr {$ty + 0.6}]
                set reach [apply $touch $reach u$net $x]
            } else {
                set ty [dict get $lower $net]
                set y1 [expr {$yrow - $w / 2.0 + 0.12}]
                set y2 [expr {$y1 + $h}]
                apply $rect $snap metal2 [expr {$x - 0.15}] [expr {$ty - 0.1}] [expr {$x + 0.15}] [expr {$y2 + 0.04}]
                set reach [apply $touch $reach l$net $x]
            }
            apply $rect $snap metal1 [expr {$x - 0.13}] [expr {$y1 - 0.06}] [expr {$x + 0.13}] [expr {$y2 + 0.06}]
            apply $rect $snap via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
            apply $rect $snap via2 [expr {$x - 0.14}] [expr {$ty + 0.05}] [expr {$x + 0.14}] [expr {$ty + 0.45}]
            incr k
        }

        # gate
        if {$nf == 1} {
            # the unused pad is grown to the minimum met1 area
            set pt [expr {$yrow + $w / 2.0 + 0.275}]
            set pb [expr {$yrow - $w / 2.0 - 0.275}]
            if {$gside eq "down"} {
                set py $pb
                set ty [dict get $lower $gnet]
                apply $rect $snap metal1 [expr {$cx - 0.145}] [expr {$pt - 0.115}] [expr {$cx + 0.145}] [expr {$pt + 0.175}]
                apply $rect $snap metal2 [expr {$cx - 0.15}] [expr {$ty - 0.1}] [expr {$cx + 0.15}] [expr {$py + 0.17}]
                set reach [apply $touch $reach l$gnet $cx]
            } else {
                set py $pt
                set ty [dict get $upper $gnet]
                apply $rect $snap metal1 [expr {$cx - 0.145}] [expr {$pb - 0.175}] [expr {$cx + 0.145}] [expr {$pb + 0.115}]
                apply $rect $snap metal2 [expr {$cx - 0.15}] [expr {$py - 0.17}] [expr {$cx + 0.15}] [expr {$ty + 0.6}]
                set reach [apply $touch $reach u$gnet $cx]
            }
            apply $rect $snap metal1 [expr {$cx - 0.16}] [expr {$py - 0.13}] [expr {$cx + 0.16}] [expr {$py + 0.13}]
            apply $rect $snap via1 [expr {$cx - 0.13}] [expr {$py - 0.13}] [expr {$cx + 0.13}] [expr {$py + 0.13}]
            apply $rect $snap via2 [expr {$cx - 0.14}] [expr {$ty + 0.05}] [expr {$cx + 0.14}] [expr {$ty + 0.45}]
            set gx $cx
        } else {
            # alternate fingers are contacted at the top and the bottom, so
            # both bars are joined outside the east side of the ring
            set xl [expr {$cx + $xs + 0.2}]
            set top [expr {$cx - ($nf - 1) / 2.0 * 0.48 + 0.48 - 0.145}]
            set bot [expr {$cx - ($nf - 1) / 2.0 * 0.48 - 0.145}]
            apply $rect $snap metal1 $top [expr {$yrow + $w / 2.0 + 0.16}] [expr {$xl + 0.5}] [expr {$yrow + $w / 2.0 + 0.39}]
            apply $rect $snap metal1 $bot [expr {$yrow - $w / 2.0 - 0.39}] [expr {$xl + 0.5}] [expr {$yrow - $w / 2.0 - 0.16}]
            apply $rect $snap metal1 $xl [expr {$yrow - $w / 2.0 - 0.39}] [expr {$xl + 0.5}] [expr {$yrow + $w / 2.0 + 0.39}]
            set ty [dict get $lower $gnet]
            set gx [expr {$xl + 0.25}]
            apply $rect $snap via1 [expr {$xl + 0.1}] [expr {$yrow - $w / 2.0 - 0.1}] [expr {$xl + 0.4}] [expr {$yrow - $w / 2.0 + 0.3}]
            apply $rect $snap metal2 [expr {$gx - 0.15}] [expr {$ty - 0.1}] [expr {$gx + 0.15}] [expr {$yrow - $w / 2.0 + 0.4}]
            apply $rect $snap via2 [expr {$gx - 0.14}] [expr {$ty + 0.05}] [expr {$gx + 0.14}] [expr {$ty + 0.45}]
            set reach [apply $touch $reach l$gnet $gx]
        }

        # ring ties, nfets down to the south row and pfets to a bar on top
        if {$type eq "nfet"} {
            set yb [expr {$yrow - $w / 2.0 - 0.785}]
            apply $rect $snap metal1 [expr {$cx - $xs + 0.05}] 1.2 [expr {$cx - $xs + 0.45}] [expr {$yb + 0.1}]
        } else {
            set yt [expr {$yrow + $w / 2.0 + 0.83}]
            apply $rect $snap metal1 [expr {$cx - $xs + 0.05}] [expr {$yt - 0.1}] [expr {$cx - $xs + 0.45}] [expr {$yrow + 2.94}]
        }
    }

    # pfet ring bar, tied to the vdd stub of xmlp
    apply $rect $snap metal1 1.8 [expr {$yrow + 2.67}] 10.24 [expr {$yrow + 2.99}]
    set x [apply $stripe 2.855 1 0]
    apply $rect $snap via1 [expr {$x - 0.13}] [expr {$yrow + 2.7}] [expr {$x + 0.13}] [expr {$yrow + 2.96}]

    # ------------------------------------------------------------------------
    # Injector tracks, joins and pads
    # ------------------------------------------------------------------------

    set joins [dict create loop_b 28.0 mon_b 28.8]
    dict for {net x} $joins {
        set yl [dict get $lower $net]
        set yu [dict get $upper $net]
        apply $rect $snap metal2 $x [expr {$yl - 0.1}] [expr {$x + 0.4}] [expr {$yu + 0.6}]
        apply $rect $snap via2 [expr {$x + 0.06}] [expr {$yl + 0.05}] [expr {$x + 0.34}] [expr {$yl + 0.45}]
        apply $rect $snap via2 [expr {$x + 0.06}] [expr {$yu + 0.05}] [expr {$x + 0.34}] [expr {$yu + 0.45}]
        set reach [apply $touch $reach l$net [expr {$x + 0.2}]]
        set reach [apply $touch $reach u$net [expr {$x + 0.2}]]
    }

    # vss link from the south row to the upper track and on to Cdec
    apply $rect $snap via1   31.2 0.4 31.6 1.4
    apply $rect $snap metal2 31.2 0.3 31.6 58.6
    set ty [dict get $upper vss]
    apply $rect $snap via2 31.26 [expr {$ty + 0.05}] 31.54 [expr {$ty + 0.45}]
    set reach [apply $touch $reach uvss 31.4]
    apply $stack $snap $rect 29.6 58.2 31.6 60.0 2 5
    apply $rect $snap metal5 29.25 57.85 31.95 [expr {$row2 + 1.0}]

    # vdd up to the plate that joins Cdec0 and Cdec1
    set ty [dict get $upper vdd]
    apply $rect $snap metal2 32.2 [expr {$ty - 0.1}] 32.6 63.0
    apply $rect $snap via2 32.26 [expr {$ty + 0.05}] 32.54 [expr {$ty + 0.45}]
    apply $rect $snap via2 32.2 62.0 32.6 62.8
    set reach [apply $touch $reach uvdd 32.4]

    # sw_out track runs into the bottom plate of Cinj
    set reach [apply $touch $reach lsw_out 32.6]
    set reach [apply $touch $reach uvb_lna 30.6]

    # west pads
    foreach {net side} {test_loop l test_mon l test_in l mon u vb_lna u} {
        set reach [apply $touch $reach $side$net 0.3]
    }

    dict for {key span} $reach {
        lassign $span a b
        set net [string range $key 1 end]
        set ty [dict get [expr {[string index $key 0] eq "u" ? $upper : $lower}] $net]
        apply $rect $snap metal3 [expr {max(0.0, $a - 0.3)}] $ty [expr {$b + 0.3}] [expr {$ty + 0.5}]
    }

    foreach {net side} {test_loop l test_mon l test_in l mon u vb_lna u} {
        set ty [dict get [expr {$side eq "u" ? $upper : $lower}] $net]
        apply $rect $snap via2 0.2 [expr {$ty + 0.05}] 1.0 [expr {$ty + 0.45}]
    }

    # ------------------------------------------------------------------------
    # Cinj, top plate on g1 and bottom plate on sw_out
    # ------------------------------------------------------------------------

    set cinj_x [expr {32.4 + ($inj_w + 1.86) / 2.0}]
    set cinj_y [expr {2.5 + ($inj_l + 0.4) / 2.0}]
    box [apply $snap 32.4]um 2.5um [apply $snap 32.4]um 2.5um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcinj w $inj_w l $inj_l
    set tx1 [expr {$cinj_x - $inj_w / 2.0 - 0.535}]
    set edge [expr {$cinj_y + $inj_l / 2.0}]
    apply $rect $snap metal4 $tx1 [expr {$edge - 1.0}] [expr {$tx1 + 2.5}] [expr {$edge + 1.9}]
    apply $rect $snap via4 [expr {$tx1 + 0.3}] [expr {$edge + 0.41}] [expr {$tx1 + 2.2}] [expr {$edge + 1.59}]
    apply $rect $snap metal5 $tx1 [expr {$edge + 0.1}] [expr {$xcin + 0.6}] [expr {$edge + 1.9}]

    # ------------------------------------------------------------------------
    # Gate bias resistor, g1 at the top and vb_lna at the bottom
    # ------------------------------------------------------------------------

    set rx 35.4
    set ry 25.0
    apply $place $snap xrg sky130_fd_pr__res_high_po_0p35 $rx $ry \
        {w 0.35 l 24 guard 1 viagt 0 viagb 0 viagl 100 viagr 100}

    apply $rect $snap metal1 [expr {$rx - 0.125}] 9.2 [expr {$rx + 0.125}] [expr {$ry - 12.0}]
    apply $rect $snap metal1 30.3 9.1 [expr {$rx + 0.125}] 9.7
    apply $rect $snap via1   30.4 9.2 30.8 9.6
    set ty [dict get $upper vb_lna]
    apply $rect $snap metal2 30.4 9.1 30.8 [expr {$ty + 0.6}]
    apply $rect $snap via2 30.46 [expr {$ty + 0.05}] 30.74 [expr {$ty + 0.45}]

    apply $rect $snap metal1 [expr {$rx - 0.125}] [expr {$ry + 12.0}] [expr {$rx + 0.125}] [expr {$ry + 15.6}]
    apply $stack $snap $rect [expr {$rx - 0.9}] [expr {$ry + 15.4}] [expr {$rx + 0.9}] [expr {$ry + 17.2}] 1 5
    apply $rect $snap metal5 [expr {$rx - 1.25}] [expr {$ry + 15.05}] [expr {$xcin + 0.6}] [expr {$ry + 17.55}]

    apply $rect $snap metal1 [expr {$rx + 0.7}] 1.2 [expr {$rx + 1.1}] [expr {$ry - 12.0}]

    # ------------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------------

    apply $pad $snap $rect rf_g     [expr {$xcin + 5.0}] 0.0 [expr {$cinx2 - 5.0}] 1.8
    apply $pad $snap $rect s1       [expr {$xm + 2.5}] 0.0 [expr {$xm + 22.5}] 1.8
    apply $pad $snap $rect d2       [expr {$width - 2.0}] [expr {$cy2 + 0.2}] $width 27.0
    apply $pad $snap $rect vb_lna   0.0 [expr {[dict get $upper vb_lna] - 0.25}] 1.2 [expr {[dict get $upper vb_lna] + 0.75}]
    apply $pad $snap $rect vb_cas   [expr {$xg2 - 1.0}] 0.0 [expr {$xg2 + 0.6}] 1.4
    apply $pad $snap $rect test_in  0.0 [expr {[dict get $lower test_in] - 0.25}] 1.2 [expr {[dict get $lower test_in] + 0.75}]
    apply $pad $snap $rect test_loop 0.0 [expr {[dict get $lower test_loop] - 0.25}] 1.2 [expr {[dict get $lower test_loop] + 0.75}]
    apply $pad $snap $rect test_mon 0.0 [expr {[dict get $lower test_mon] - 0.25}] 1.2 [expr {[dict get $lower test_mon] + 0.75}]
    apply $pad $snap $rect mon      0.0 [expr {[dict get $upper mon] - 0.25}] 1.2 [expr {[dict get $upper mon] + 0.75}]
    apply $pad $snap $rect vdd      [expr {$width - 1.6}] 35.0 $width 78.0
    apply $pad $snap $rect vss      [expr {$width - 9.0}] 0.3 $width 12.5

    select top cell
    box values 0 0 0 0
}
