# Marnow drawn core cells, from the kit's device generators in Magic
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/draw.tcl
#
# Run from the project root. MARNOW_CELLS picks cells (all by default) and MARNOW_LAYOUT the
# output folder (build/layout by default).

# geometry of the generated devices with nf = 1 and one row of gate contacts (um)
set diff_end 0.29       ;# diffusion beyond the gate on each side
set stripe_offset 0.145 ;# source or drain stripe centre from the gate edge
set stripe_half 0.115
set pad_gap(n) 0.16     ;# diffusion edge to gate pad
set pad_gap(p) 0.205
set pad_height 0.23
set centre_shift(n) 0.155
set centre_shift(p) 0.18

# routing grid (um)
set track_pitch 0.46
set track_half 0.14
set track_clear 0.40    ;# device edge or rail to the nearest track
set rail_height 0.48
set riser_half 0.165

proc snap5 {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum [snap5 $x1]] [format %.3fum [snap5 $y1]] \
        [format %.3fum [snap5 $x2]] [format %.3fum [snap5 $y2]]
    paint $layer
}

# via1 with the wider enclosure along y on met1 and along x on met2
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Tap strip under a rail: diffusion, a row of contacts, li and mcon up to the rail's met1.
proc tap_strip {kind x1 x2 yc} {
    if {$kind eq "p"} {
        set diff psd
        set cont psc
    } else {
        set diff nsd
        set cont nsc
    }
    rect $diff $x1 [expr {$yc - 0.205}] $x2 [expr {$yc + 0.205}]
    rect $cont [expr {$x1 + 0.12}] [expr {$yc - 0.085}] [expr {$x2 - 0.12}] [expr {$yc + 0.085}]
    rect li [expr {$x1 + 0.04}] [expr {$yc - 0.165}] [expr {$x2 - 0.04}] [expr {$yc + 0.165}]
    rect mcon [expr {$x1 + 0.12}] [expr {$yc - 0.085}] [expr {$x2 - 0.12}] [expr {$yc + 0.085}]
}

proc begin_cell {name} {
    global device net_pins net_track riser labels
    foreach array_name {device net_pins net_track riser} {
        array unset $array_name
        array set $array_name {}
    }
    set labels {}
    cellname create $name
    load $name
    box values 0 0 0 0
}

# One transistor: kind n or p (nd, pd for dummies, every terminal on the rail), kit model, w, l,
# gate centre x, and the nets on its left stripe, gate and right stripe.
proc transistor {name kind model w l x nets} {
    global device
    set device($name) [list $kind $model $w $l $x $nets]
}

proc track {net channel index} {
    global net_track
    set net_track($net,$channel) $index
}

proc riser_at {net x} {
    global riser
    lappend riser($net) $x
}

# Run a net's track on to x, so that the two sides of a matched pair carry equal wire
proc reach {net channel x} {
    global net_pins
    lappend net_pins($net,$channel) $x
}

proc track_y {channel index} {
    global geometry
    return $geometry($channel,$index)
}

# Every cell has one floor plan, from the bottom up: the vss rail over a substrate tap, the NMOS
# channel, the NMOS row with its gate contacts on top, the gate channel, the PMOS row with its gate
# contacts below, the PMOS channel, and the vdd rail over an n-well tap. Channels hold met2 tracks.
# A terminal reaches its track through a met1 stub and via1, and a net that appears in more than
# one channel is joined by a met3 riser. The cell's own procedure gives positions and tracks.
proc build_cell {name} {
    global device net_pins net_track riser labels geometry
    global diff_end stripe_offset stripe_half pad_gap pad_height centre_shift
    global track_pitch track_half track_clear rail_height riser_half

    # channel depths and row heights
    set count(n) 0
    set count(g) 0
    set count(p) 0
    foreach key [array names net_track] {
        set channel [lindex [split $key ,] 1]
        set count($channel) [expr {max($count($channel), $net_track($key) + 1)}]
    }
    set height(n) 0
    set height(p) 0
    foreach dev [array names device] {
        lassign $device($dev) kind model w l x nets
        set row [string index $kind 0]
        set height($row) [expr {max($height($row), $w)}]
    }

    # rows and tracks, bottom up
    array unset geometry
    set y [expr {$rail_height + $track_clear}]
    for {set k [expr {$count(n) - 1}]} {$k >= 0} {incr k -1} {
        set geometry(n,$k) $y
        set y [expr {$y + $track_pitch}]
    }
    set n_base [expr {$y - $track_pitch + $track_clear}]
    if {$count(n) == 0} {set n_base [expr {$rail_height + $track_clear}]}
    set y [expr {$n_base + $height(n) + $pad_gap(n) + $pad_height + $track_clear}]
    for {set k 0} {$k < $count(g)} {incr k} {
        set geometry(g,$k) $y
        set y [expr {$y + $track_pitch}]
    }
    set p_top [expr {$y - $track_pitch + $track_clear + $pad_height + $pad_gap(p) + $height(p)}]
    set y [expr {$p_top + $track_clear}]
    for {set k 0} {$k < $count(p)} {incr k} {
        set geometry(p,$k) $y
        set y [expr {$y + $track_pitch}]
    }
    set vdd_bottom [expr {$y - $track_pitch + $track_clear}]
    if {$count(p) == 0} {set vdd_bottom [expr {$p_top + $track_clear}]}
    set vdd_top [expr {$vdd_bottom + $rail_height}]

    # neighbours in a row keep the diffusion spacing
    foreach row {n p} {
        set placed {}
        foreach dev [array names device] {
            lassign $device($dev) kind model w l x nets
            if {[string index $kind 0] eq $row} {
                lappend placed [list $x $l $dev]
            }
        }
        set previous {}
        foreach entry [lsort -real -index 0 $placed] {
            lassign $entry x l dev
            if {$previous ne ""} {
                lassign $previous x0 l0 dev0
                if {$x - $x0 < ($l + $l0) / 2.0 + 2 * $diff_end + 0.27 - 1e-6} {
                    error "$name: $dev0 and $dev are closer than the diffusion spacing"
                }
            }
            set previous $entry
        }
    }

    # devices and their stubs
    set x_low 1e9
    set x_high -1e9
    set p_bottom 1e9
    foreach dev [lsort [array names device]] {
        lassign $device($dev) kind model w l x nets
        set row [string index $kind 0]
        set dummy [expr {[string length $kind] > 1}]
        set half_diff [expr {$l / 2.0 + $diff_end}]
        set x_low [expr {min($x_low, $x - $half_diff)}]
        set x_high [expr {max($x_high, $x + $half_diff)}]

        # gate contacts face the gate channel, or the rail on a dummy
        set towards_channel [expr {$dummy ? 0 : 1}]
        if {$row eq "n"} {
            set top $towards_channel
            set centre [expr {$n_base + $w / 2.0 + ($top ? $centre_shift(n) : -$centre_shift(n))}]
        } else {
            set top [expr {1 - $towards_channel}]
            set centre [expr {$p_top - $w / 2.0 + ($top ? $centre_shift(p) : -$centre_shift(p))}]
            set p_bottom [expr {min($p_bottom, $p_top - $w)}]
        }
        set cell_name [magic::gencell_makecell sky130::$model w $w l $l nf 1 guard 0 \
            topc $top botc [expr {1 - $top}]]
        box values 0 0 0 0
        getcell $cell_name child 0 0 parent [format %.3fum [snap5 $x]] [format %.3fum [snap5 $centre]]
        identify $dev

        set left [expr {$x - $l / 2.0 - $stripe_offset}]
        set right [expr {$x + $l / 2.0 + $stripe_offset}]
        if {$dummy} {
            # one met1 plate joins the stripes and the gate pad to the rail
            if {$row eq "n"} {
                rect metal1 [expr {$left - $stripe_half}] [expr {$rail_height / 2}] \
                    [expr {$right + $stripe_half}] [expr {$n_base + 0.1}]
            } else {
                rect metal1 [expr {$left - $stripe_half}] [expr {$p_top - 0.1}] \
                    [expr {$right + $stripe_half}] [expr {$vdd_bottom + $rail_height / 2}]
            }
            continue
        }
        lassign $nets net_left net_gate net_right
        foreach stripe_x [list $left $right] net [list $net_left $net_right] {
            if {$net eq ""} continue
            set inner [expr {$row eq "n" ? $n_base + 0.1 : $p_top - 0.1}]
            if {($row eq "n" && $net eq "vss") || ($row eq "p" && $net eq "vdd")} {
                set rail_y [expr {$row eq "n" ? $rail_height / 2 : $vdd_bottom + $rail_height / 2}]
                rect metal1 [expr {$stripe_x - $stripe_half}] [expr {min($rail_y, $inner)}] \
                    [expr {$stripe_x + $stripe_half}] [expr {max($rail_y, $inner)}]
                continue
            }
            if {![info exists net_track($net,$row)]} {
                error "$name: net $net of $dev has no track in channel $row"
            }
            set ty [track_y $row $net_track($net,$row)]
            rect metal1 [expr {$stripe_x - $stripe_half}] [expr {min($ty, $inner)}] \
                [expr {$stripe_x + $stripe_half}] [expr {max($ty, $inner)}]
            via1 $stripe_x $ty
            lappend net_pins($net,$row) $stripe_x
        }
        if {![info exists net_track($net_gate,g)]} {
            error "$name: gate net $net_gate of $dev has no track in the gate channel"
        }
        set ty [track_y g $net_track($net_gate,g)]
        if {$row eq "n"} {
            set pad [expr {$n_base + $w + $pad_gap(n) + $pad_height / 2}]
        } else {
            set pad [expr {$p_top - $w - $pad_gap(p) - $pad_height / 2}]
        }
        rect metal1 [expr {$x - 0.13}] [expr {min($ty, $pad)}] [expr {$x + 0.13}] [expr {max($ty, $pad)}]
        via1 $x $ty
        lappend net_pins($net_gate,g) $x
    }

    # risers join a net's tracks across channels
    foreach net [array names riser] {
        foreach x $riser($net) {
            set ys {}
            foreach channel {n g p} {
                if {[info exists net_track($net,$channel)]} {
                    set ty [track_y $channel $net_track($net,$channel)]
                    lappend ys $ty
                    via2 $x $ty
                    lappend net_pins($net,$channel) $x
                }
            }
            set ys [lsort -real $ys]
            if {[llength $ys] == 1} {
                # A riser on a single track is a landing pad, tall enough for met3's minimum area.
                set geometry(riser,$net) [list $x [lindex $ys 0]]
                rect metal3 [expr {$x - $riser_half}] [expr {[lindex $ys 0] - 0.38}] \
                    [expr {$x + $riser_half}] [expr {[lindex $ys 0] + 0.38}]
            } else {
                set geometry(riser,$net) [list $x [expr {([lindex $ys 0] + [lindex $ys 1]) / 2}]]
                rect metal3 [expr {$x - $riser_half}] [expr {[lindex $ys 0] - $riser_half}] \
                    [expr {$x + $riser_half}] [expr {[lindex $ys end] + $riser_half}]
            }
            set geometry(span,$net,$x) [list [lindex $ys 0] [lindex $ys end]]
            set x_low [expr {min($x_low, $x - $riser_half)}]
            set x_high [expr {max($x_high, $x + $riser_half)}]
        }
    }

    # two nets on one track must not meet
    foreach key [array names net_track] {
        lassign [split $key ,] net channel
        set xs [lsort -real $net_pins($key)]
        lappend occupied($channel,$net_track($key)) [list [lindex $xs 0] [lindex $xs end] $net]
    }
    foreach key [array names occupied] {
        set previous {}
        foreach span [lsort -real -index 0 $occupied($key)] {
            if {$previous ne "" && [lindex $span 0] - [lindex $previous 1] < 0.5} {
                error "$name: [lindex $previous 2] and [lindex $span 2] meet on track $key"
            }
            if {$previous eq "" || [lindex $span 1] > [lindex $previous 1]} {
                set previous $span
            }
        }
    }

    # tracks from the first to the last pin of each net
    foreach key [array names net_track] {
        lassign [split $key ,] net channel
        if {![info exists net_pins($key)]} {
            error "$name: net $net has a track in channel $channel and nothing on it"
        }
        set xs [lsort -real $net_pins($key)]
        set ty [track_y $channel $net_track($key)]
        rect metal2 [expr {[lindex $xs 0] - 0.16}] [expr {$ty - $track_half}] \
            [expr {[lindex $xs end] + 0.16}] [expr {$ty + $track_half}]
    }

    # rails, taps and the n-well
    set x_low [expr {$x_low - 0.3}]
    set x_high [expr {$x_high + 0.3}]
    rect metal1 $x_low 0 $x_high $rail_height
    tap_strip p $x_low $x_high [expr {$rail_height / 2}]
    rect metal1 $x_low $vdd_bottom $x_high $vdd_top
    tap_strip n $x_low $x_high [expr {$vdd_bottom + $rail_height / 2}]
    rect nwell [expr {$x_low - 0.18}] [expr {$p_bottom - 0.6}] [expr {$x_high + 0.18}] [expr {$vdd_top + 0.18}]

    set geometry(x_low) $x_low
    set geometry(n_base) $n_base
    set geometry(x_high) $x_high
    set geometry(vdd_rail) [expr {$vdd_bottom + $rail_height / 2}]
    puts "$name: [format %.2f [expr {$x_high - $x_low}]] x [format %.2f $vdd_top] um"
}

# Port labels on metal in the top cell, numbered in the schematic's order. A signal port's track
# runs on to the cell's left or right edge, and its label sits at that end, clear of any via.
proc draw_labels {order} {
    global labels geometry rail_height net_track net_pins track_half
    set middle [expr {($geometry(x_low) + $geometry(x_high)) / 2}]
    set entries [list [list vss metal1 $middle [expr {$rail_height - 0.05}]] \
        [list vdd metal1 $middle [expr {$geometry(vdd_rail) + $rail_height / 2 - 0.05}]]]
    foreach request $labels {
        lassign $request net channel side
        if {$channel eq "riser"} {
            lappend entries [list $net metal3 [lindex $geometry(riser,$net) 0] [lindex $geometry(riser,$net) 1]]
            continue
        }
        set xs [lsort -real $net_pins($net,$channel)]
        set ty [track_y $channel $net_track($net,$channel)]
        if {$side eq "left"} {
            set edge [expr {$geometry(x_low) + 0.1}]
            rect metal2 $edge [expr {$ty - $track_half}] [lindex $xs 0] [expr {$ty + $track_half}]
        } else {
            set edge [expr {$geometry(x_high) - 0.1}]
            rect metal2 [lindex $xs end] [expr {$ty - $track_half}] $edge [expr {$ty + $track_half}]
        }
        lappend entries [list $net metal2 $edge $ty]
    }
    foreach entry $entries {
        lassign $entry net layer x y
        box values [format %.3fum [snap5 $x]] [format %.3fum [snap5 $y]] \
            [format %.3fum [snap5 $x]] [format %.3fum [snap5 $y]]
        label $net c $layer
        port make [expr {[lsearch -exact $order $net] + 1}]
    }
}

# A port on a net's track, brought out to one side of the cell
proc port_on_track {net channel side} {
    global labels
    lappend labels [list $net $channel $side]
}

# A port on a net's riser, between its lowest two vias
proc port_on_riser {net} {
    global labels
    lappend labels [list $net riser {}]
}

proc finish_cell {name folder} {
    select top cell
    gds write [file join $folder $name.gds]
}

# control generator: NAND3 of clk, out and outb, then an inverter
proc draw_control {} {
    begin_cell control
    set n sky130_fd_pr__nfet_01v8
    set p sky130_fd_pr__pfet_01v8

    # NAND stack, clock nearest conb, and the CON inverter
    transistor XMn1 n $n 2 0.15 1.0 {conb clk n1}
    transistor XMn2 n $n 2 0.15 2.0 {n1 out n2}
    transistor XMn3 n $n 2 0.15 3.0 {n2 outb vss}
    transistor XMin n $n 3 0.15 4.0 {vss conb con}

    # parallel pull-ups, the inverter's PMOS in two halves
    transistor XMp1 p $p 4 0.15 1.0 {conb clk vdd}
    transistor XMp2 p $p 4 0.15 2.0 {vdd out conb}
    transistor XMp3 p $p 4 0.15 3.0 {conb outb vdd}
    transistor XMipa p $p 3 0.15 4.0 {vdd conb con}
    transistor XMipb p $p 3 0.15 5.0 {con conb vdd}

    foreach {net channel index} {n1 n 0 con n 0 n2 n 1 conb n 1 clk g 0 outb g 0 out g 1
                                 conb g 2 conb p 0 con p 1} {
        track $net $channel $index
    }
    riser_at conb 0.2
    riser_at con 5.8

    build_cell control
    port_on_track clk g left
    port_on_track out g left
    port_on_track outb g right
    port_on_track con n right
    port_on_track conb g right
    draw_labels {clk out outb con conb vdd vss}
}

# lane driver: select and clock inverters, data and pattern mux, low-transparent latch, rail
# inverters and the transmission gates onto the line; N and P devices that share a gate share a column.
# Each rail inverter is four columns, mirrored in pairs so that the outputs face each other, and
# the two series resistors lie below the vss rail.
proc draw_driver {} {
    global net_track
    begin_cell driver
    set n sky130_fd_pr__nfet_01v8
    set p sky130_fd_pr__pfet_01v8

    # clock and select phases
    transistor XMclkn n $n 0.42 0.15 1.0 {clkb clk vss}
    transistor XMclkp p $p 0.84 0.15 1.0 {clkb clk vdd}
    transistor XMseln n $n 0.42 0.15 2.1 {vss sel selb}
    transistor XMselp p $p 0.84 0.15 2.1 {vdd sel selb}

    # data and pattern mux
    transistor XMmdn n $n 0.42 0.15 3.2 {d selb m}
    transistor XMmpp p $p 0.84 0.15 3.2 {pat selb m}
    transistor XMmpn n $n 0.42 0.15 4.3 {m sel pat}
    transistor XMmdp p $p 0.84 0.15 4.3 {m sel d}

    # latch
    transistor XMlin n $n 0.42 0.15 5.4 {m clkb lx}
    transistor XMlfp p $p 0.42 0.15 5.4 {lf clkb lx}
    transistor XMlfn n $n 0.42 0.15 6.5 {lx clk lf}
    transistor XMlip p $p 0.84 0.15 6.5 {lx clk m}
    transistor XMl1n n $n 0.42 0.15 7.6 {lxb lx vss}
    transistor XMl1p p $p 0.84 0.15 7.6 {lxb lx vdd}
    transistor XMl2n n $n 0.42 0.5 8.8 {vss lxb lf}
    transistor XMl2p p $p 0.42 0.5 8.8 {vdd lxb lf}

    # rail inverters, four quarter devices each
    foreach rail {t c} out {tp cp} in {lxb lx} xs {{10.1 11.25 12.4 13.55} {16.85 18.0 19.15 20.3}} {
        foreach k {1 2 3 4} x $xs {
            if {$k % 2} {
                transistor XM${rail}n$k n $n 0.42 0.25 $x [list $out $in vss]
                transistor XM${rail}p$k p $p 2.9 0.25 $x [list $out $in vdd]
            } else {
                transistor XM${rail}n$k n $n 0.42 0.25 $x [list vss $in $out]
                transistor XM${rail}p$k p $p 2.9 0.25 $x [list vdd $in $out]
            }
        }
    }

    # transmission gates onto the line
    transistor XMtgtn n $n 0.63 0.15 14.65 {tq con t}
    transistor XMtgtp p $p 1.65 0.15 14.65 {tq conb t}
    transistor XMtgcn n $n 0.63 0.15 15.75 {cq con c}
    transistor XMtgcp p $p 1.65 0.15 15.75 {cq conb c}

    foreach channel {n p} {
        foreach {net index} {clkb 0 selb 0 lx 0 lxb 0 tp 0 c 0 lf 1 tq 1 cp 1 m 2 t 2 cq 3} {
            track $net $channel $index
        }
    }
    foreach {net index} {pat 0 d 1} {
        track $net n $index
    }
    foreach {net index} {d 0 pat 1} {
        track $net p $index
    }
    # The gates' columns carry con below and conb above on one x, so con's track must lie lower.
    # lx runs over the transmission gates to the c rail's inverters, so conb takes the top track.
    foreach {net index} {clk 0 con 0 sel 1 lx 1 clkb 2 lxb 2 selb 3 conb 3} {
        track $net g $index
    }
    foreach {net x} {clkb 0.3 selb 2.7 d 3.6 pat 4.3 m 5.0 lx 5.95 lxb 7.0 lf 8.0
                     tp 11.9 cq 14.5 t 15.2 tq 15.9 c 16.6 cp 18.5} {
        riser_at $net $x
    }

    build_cell driver

    # series resistors below the vss rail, each end up on met3 into its net's riser
    set resistor [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 w 0.35 l 2 guard 0]
    foreach centre {13.9 16.5} y {-1.3 -2.7} ends {{tp tq} {cq cp}} {
        box values 0 0 0 0
        getcell $resistor 90 child 0 0 parent [format %.3fum $centre] [format %.3fum $y]
        foreach net $ends x [list [expr {$centre - 2.0}] [expr {$centre + 2.0}]] {
            set ty [track_y n $net_track($net,n)]
            via1 $x $y
            via2 $x $y
            rect metal3 [expr {$x - 0.165}] $y [expr {$x + 0.165}] $ty
        }
    }

    port_on_track clk g left
    port_on_track sel g left
    port_on_track con g right
    port_on_track conb g right
    foreach net {d pat t c lx} {
        port_on_riser $net
    }
    draw_labels {clk d pat sel con conb t c lx vdd vss}
}

# lane receiver: StrongARM, isolation inverters, NOR latch and output buffer. The input pair and
# both latch pairs are split in two and drawn ABBA between dummies. xt and xc run over the same
# span between two tail tracks, and ot and oc rise either side of the latch, mirrored about it.
proc draw_receiver {} {
    begin_cell receiver
    set n sky130_fd_pr__nfet_01v8
    set nl sky130_fd_pr__nfet_01v8_lvt
    set p sky130_fd_pr__pfet_01v8

    # tail halves either side of the input pair
    transistor XM3a n $n 1.5 0.15 1.0 {vss smp tail}
    transistor DMl1 nd $nl 2 0.5 2.25 {}
    transistor XM1a n $nl 2 0.5 3.65 {tail t xt}
    transistor XM2a n $nl 2 0.5 5.05 {xc c tail}
    transistor XM2b n $nl 2 0.5 6.45 {tail c xc}
    transistor XM1b n $nl 2 0.5 7.85 {xt t tail}
    transistor DMl2 nd $nl 2 0.5 9.25 {}
    transistor XM3b n $n 1.5 0.15 10.5 {tail smp vss}

    # precharge, xt and xc mirrored about the pair's centre
    transistor XM10 p $p 0.42 0.15 4.35 {xt smp vdd}
    transistor XM11 p $p 0.42 0.15 7.15 {vdd smp xc}
    transistor XM8 p $p 0.42 0.15 9.3 {vdd smp ot}
    transistor XM9 p $p 0.42 0.15 10.5 {oc smp vdd}

    # Cross-coupled latch, NMOS and PMOS halves in matching columns. ot's stripes face the
    # dummies and oc's face each other, so that ot and oc never run side by side.
    transistor DMn1 nd $n 0.5 0.25 11.6 {}
    transistor XM4a n $n 0.5 0.25 12.75 {ot oc xt}
    transistor XM5a n $n 0.5 0.25 13.9 {xc ot oc}
    transistor XM5b n $n 0.5 0.25 15.05 {oc ot xc}
    transistor XM4b n $n 0.5 0.25 16.2 {xt oc ot}
    transistor DMn2 nd $n 0.5 0.25 17.35 {}
    transistor DMp1 pd $p 0.5 0.25 11.6 {}
    transistor XM6a p $p 0.5 0.25 12.75 {ot oc vdd}
    transistor XM7a p $p 0.5 0.25 13.9 {vdd ot oc}
    transistor XM7b p $p 0.5 0.25 15.05 {oc ot vdd}
    transistor XM6b p $p 0.5 0.25 16.2 {vdd oc ot}
    transistor DMp2 pd $p 0.5 0.25 17.35 {}

    # Isolation inverters. The gate tracks of ot and oc end at their own inverter: run on over
    # the other inverter's output, they moved the offset by about 4 mV at tt.
    transistor XM14 n $n 1 0.15 18.45 {vss oc sc}
    transistor XM15 p $p 2 0.15 18.45 {vdd oc sc}
    transistor XM12 n $n 1 0.15 19.55 {vss ot st}
    transistor XM13 p $p 2 0.15 19.55 {vdd ot st}

    # NOR latch
    transistor XM16 n $n 1 0.15 20.65 {qn st vss}
    transistor XM19 p $p 2 0.15 20.65 {vdd st pn}
    transistor XM17 n $n 0.5 0.15 21.75 {vss qp qn}
    transistor XM18 p $p 2 0.15 21.75 {pn qp qn}
    transistor XM21 n $n 0.5 0.15 22.85 {qp qn vss}
    transistor XM22 p $p 2 0.15 22.85 {qp qn pp}
    transistor XM20 n $n 1 0.15 23.95 {vss sc qp}
    transistor XM23 p $p 2 0.15 23.95 {pp sc vdd}

    # output buffer and its dummy twin
    transistor XM24 n $n 1 0.15 25.05 {q qn vss}
    transistor XM25 p $p 2 0.15 25.05 {q qn vdd}
    transistor XM26 n $n 1 0.15 26.15 {vss qp qd}
    transistor XM27 p $p 2 0.15 26.15 {vdd qp qd}

    foreach {net index} {tail 0 ot 0 sc 0 st 0 qp 0 qd 0 xt 1 q 1 xc 2 oc 3 qn 3} {
        track $net n $index
    }
    # ot and oc, and qn and qp, keep a track between them in every channel
    foreach {net index} {t 0 st 0 qn 0 c 1 ot 1 smp 2 sc 2 oc 3 qp 3} {
        track $net g $index
    }
    foreach {net index} {xt 0 xc 0 oc 0 st 0 pn 0 qp 0 q 0 qd 0 sc 1 pp 1 ot 2 qn 2} {
        track $net p $index
    }
    foreach {net x} {xt 3.0 xc 8.5 ot 11.2 oc 17.75 sc 19.0 st 20.15 qn 21.2 qp 23.4
                     q 24.5 qd 26.8} {
        riser_at $net $x
    }
    foreach net {xt xc} {
        reach $net n 3.0
        reach $net n 16.47
    }
    foreach net {ot oc} {
        reach $net n 12.48
        reach $net n 16.47
        reach $net p 9.52
        reach $net p 17.75
    }

    build_cell receiver

    # The tail lies over xt and a second tail track under xc, joined outside their span, so
    # that both see it alike.
    global geometry track_half
    set upper [track_y n 0]
    set lower [track_y n 3]
    rect metal2 [expr {1.22 - 0.16}] [expr {$lower - $track_half}] [expr {10.28 + 0.16}] [expr {$lower + $track_half}]
    rect metal1 [expr {1.22 - 0.115}] $lower [expr {1.22 + 0.115}] $upper
    via1 1.22 $lower

    port_on_track smp g left
    port_on_track t g left
    port_on_track c g left
    port_on_riser q
    draw_labels {smp t c q vdd vss}
}

# via3; the met3 pad's default height meets met3's minimum area on its own
proc via3 {x y {half 0.38}} {
    rect metal3 [expr {$x - 0.165}] [expr {$y - $half}] [expr {$x + 0.165}] [expr {$y + $half}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# via2 on a vertical met2 wire, with the wider enclosure along y
proc via2_vertical {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# A vertical met2 wire onto a row of leg nodes on met1 or met3
proc row_via {layer x y} {
    if {$layer eq "metal1"} {
        via1 $x $y
    } else {
        via2_vertical $x $y
    }
}

# met1 up to met4 at one point
proc via_stack {x y} {
    via1 $x $y
    via2 $x $y
    via3 $x $y
}

# What the cell a block is placed in needs of it: each riser's x with its lowest and highest
# track, each track's y and extent, the block's ends and its vdd rail
proc keep_block {name} {
    global geometry block net_track net_pins
    foreach key [array names geometry span,*] {
        lassign [split $key ,] - net x
        set block($name,$net) [concat $x $geometry($key)]
    }
    foreach key [array names net_track] {
        lassign [split $key ,] net channel
        set xs [lsort -real $net_pins($key)]
        set block($name,track,$net,$channel) \
            [list [track_y $channel $net_track($key)] [lindex $xs 0] [lindex $xs end]]
    }
    foreach key {x_low x_high vdd_rail} {
        set block($name,$key) $geometry($key)
    }
}

# One race of the swing detector. Both input pairs are split in halves and drawn ABBA between
# dummies; x and y run on gate tracks of equal span, as do hx and hy.
proc draw_detector_race {} {
    begin_cell detector_race
    set n sky130_fd_pr__nfet_01v8
    set nl sky130_fd_pr__nfet_01v8_lvt
    set pl sky130_fd_pr__pfet_01v8_lvt
    set p sky130_fd_pr__pfet_01v8

    # input and slope pairs
    transistor DMl nd $nl 2 0.5 1.0 {}
    transistor XMa1 n $nl 2 0.5 2.4 {n1 x s1}
    transistor XMb1 n $nl 2 0.5 3.8 {m1 y s1}
    transistor XMha1 n $nl 2 0.5 5.2 {n1 hx s1}
    transistor XMhb1 n $nl 2 0.5 6.6 {m1 hy s1}
    transistor XMhb2 n $nl 2 0.5 8.0 {s1 hy m1}
    transistor XMha2 n $nl 2 0.5 9.4 {s1 hx n1}
    transistor XMb2 n $nl 2 0.5 10.8 {s1 y m1}
    transistor XMa2 n $nl 2 0.5 12.2 {s1 x n1}
    transistor DMr nd $nl 2 0.5 13.6 {}
    transistor XMd1n p $pl 4 0.35 5.9 {n1 n1 vdd}
    transistor XMd1m p $pl 4 0.35 8.7 {vdd m1 m1}
    transistor XMq1 p $p 0.42 0.15 14.8 {n1 en m1}

    # first tail
    transistor XMt1a n $n 4 0.15 14.8 {s1 en k1}
    transistor XMt1b n $n 4 0.15 15.8 {s1 en k1}
    transistor XMk1a n $n 4 1 17.25 {k1 nb vss}
    transistor XMk1b n $n 4 1 19.15 {k1 nb vss}

    # second stage with its gate loads next to the output mirrors, so that n2 and m2 stay short,
    # then the second tail
    transistor XMc n $nl 3 0.15 20.6 {n2 m1 s2}
    transistor XMd n $nl 3 0.15 21.6 {s2 n1 m2}
    transistor XMgn n $n 0.42 0.15 22.6 {vss n2 vss}
    transistor XMgm n $n 0.42 0.15 23.8 {vss m2 vss}
    transistor XMd2n p $pl 1.5 0.35 19.9 {n2 n2 vdd}
    transistor XMx2n p $pl 1 0.35 21.1 {n2 m2 vdd}
    transistor XMx2m p $pl 1 0.35 22.6 {vdd n2 m2}
    transistor XMd2m p $pl 1.5 0.35 23.8 {vdd m2 m2}
    transistor XMq2 p $p 0.42 0.15 18.2 {n2 en m2}
    transistor XMt2a n $n 4 0.15 32.7 {s2 en k2}
    transistor XMt2b n $n 4 0.15 33.7 {s2 en k2}
    transistor XMt2c n $n 4 0.15 34.7 {s2 en k2}
    transistor XMk2a n $n 4 1 36.15 {k2 nb vss}
    transistor XMk2b n $n 4 1 38.05 {k2 nb vss}
    transistor XMk2c n $n 4 1 39.95 {k2 nb vss}

    # output mirrors, hold and inverter
    transistor XMo1a p $pl 3 0.35 25.0 {o n2 vdd}
    transistor XMo2a p $pl 3 0.35 26.2 {vdd m2 p}
    transistor XMo2b p $pl 3 0.35 27.4 {p m2 vdd}
    transistor XMo1b p $pl 3 0.35 28.6 {vdd n2 o}
    transistor XMo3 n $n 2 0.15 25.0 {p p vss}
    transistor XMo4 n $n 2 0.15 26.0 {oq p o}
    transistor XMo6 n $n 0.84 0.15 29.7 {vss out oq}
    transistor XMo5 n $n 0.42 0.15 30.7 {o pb vss}
    transistor XMfn n $n 1.26 0.15 31.7 {vss o out}
    transistor XMh1 p $p 0.42 0.15 29.7 {hp out o}
    transistor XMh2 p $p 0.42 0.15 30.7 {vdd pb hp}
    transistor XMfp p $p 1.26 0.15 31.7 {vdd o out}

    foreach {net index} {n1 0 n2 0 m2 0 k1 0 k2 0 oq 0 out 0 p 0 s1 1 s2 1 m1 2 o 2} {
        track $net n $index
    }
    # n1 and m1, and n2 and m2, keep a track between them
    foreach {net index} {en 0 x 0 nb 1 y 1 hx 2 o 2 p 2 hy 3 n2 3 out 3 n1 4 pb 4 m2 5 m1 6} {
        track $net g $index
    }
    foreach {net index} {n1 0 m2 0 o 0 out 0 m1 1 n2 1 p 1 hp 1} {
        track $net p $index
    }
    # x and y land either side of the pairs, hx and hy right of them, where the cell above
    # reaches them on wires well apart
    foreach {net x} {x 1.1 y 13.5 hx 15.9 hy 16.7 m1 10.1 n1 11.5 en 17.9 nb 18.9 n2 20.2 m2 23.2
                     p 24.4 o 29.2 pb 31.2 out 32.2} {
        riser_at $net $x
    }
    foreach {net x} {x 13.5 y 1.1 hx 16.7 hy 5.2} {
        reach $net g $x
    }

    build_cell detector_race

    # The tails' trickle devices are 4 um long and find no room in the row, so they lie under the
    # vss rail, gates at the bottom: each drain rises on met3 to its tail's track, the first
    # gate reaches nb's riser along met1 and the second rises on met3 to nb's track.
    global geometry net_track centre_shift pad_gap pad_height
    set cell_name [magic::gencell_makecell sky130::$n w 0.42 l 4 nf 1 guard 0 topc 0 botc 1]
    set base -1.0
    set pad [expr {$base - $pad_gap(n) - $pad_height / 2}]
    set tail_y [track_y n $net_track(s1,n)]
    set nb_y [track_y g $net_track(nb,g)]
    foreach {name x drain_side gate_x} {XMrs1 16.0 -1 18.9 XMrs2 35.645 -1 35.645} {
        box values 0 0 0 0
        getcell $cell_name child 0 0 parent [format %.3fum $x] \
            [format %.3fum [snap5 [expr {$base + 0.21 - $centre_shift(n)}]]]
        identify $name
        set drain [expr {$x + 2.145 * $drain_side}]
        set source [expr {$x - 2.145 * $drain_side}]
        rect metal1 [expr {$source - 0.115}] [expr {$base + 0.06}] [expr {$source + 0.115}] 0.24
        via1 $drain [expr {$base + 0.21}]
        via2 $drain [expr {$base + 0.21}]
        rect metal3 [expr {$drain - 0.165}] [expr {$base + 0.21}] [expr {$drain + 0.165}] $tail_y
        via2 $drain $tail_y
        rect metal1 [expr {min($x, $gate_x) - 0.13}] [expr {$pad - 0.13}] \
            [expr {max($x, $gate_x) + 0.13}] [expr {$pad + 0.13}]
        via1 $gate_x $pad
        via2 $gate_x $pad
        rect metal3 [expr {$gate_x - 0.165}] $pad [expr {$gate_x + 0.165}] $nb_y
        via2 $gate_x $nb_y
    }

    keep_block race
}

# Logic, ties and leg switches of the swing detector, drawn to sit upside down above the two
# races. Each race input has its tie under the wire that reaches its race and its four leg
# switches under the array column that holds its 1-unit leg; the clock, eq and bit inverters,
# the code latches and each race's enable, precharge and trip inverter sit between.
proc draw_detector_logic {race_width} {
    begin_cell detector_logic
    set n sky130_fd_pr__nfet_01v8
    set nl sky130_fd_pr__nfet_01v8_lvt
    set p sky130_fd_pr__pfet_01v8
    set pl sky130_fd_pr__pfet_01v8_lvt

    # Ties, each two devices side by side, at the landing of each input's column, leg switches
    # under the input's outer column that holds its 1-unit leg: input, landing, tap, side of the
    # tap, the 1-unit leg's switch and the direction of the others.
    foreach {input land tap side first step} [list x1 1.1 vl 1 6.6 -1 y1 13.5 vh -1 11.0 -1 \
            y2 [expr {$race_width + 1.1}] vl 1 68.5 -1 x2 [expr {$race_width + 13.5}] vh -1 51.0 -1] {
        set tie [expr {$land + 0.22 * $side}]
        set island ${tap}_$input
        foreach half {a b} x [list $tie [expr {$tie + 1.2 * $side}]] {
            if {$side > 0} {
                transistor XMtie${half}_$input n $nl 3 0.15 $x [list $input eq $island]
                transistor XMtiep${half}_$input p $pl 3 0.35 $x [list $input eqb $island]
            } else {
                transistor XMtie${half}_$input n $nl 3 0.15 $x [list $island eq $input]
                transistor XMtiep${half}_$input p $pl 3 0.35 $x [list $island eqb $input]
            }
        }
        riser_at $input $land
        riser_at $island [expr {$land + 1.6 * $side}]
        track $input n [expr {$side > 0 ? 0 : 1}]
        track $input p [expr {$side > 0 ? 0 : 1}]
        track $island n [expr {$side > 0 ? 1 : 0}]
        track $island p [expr {$side > 0 ? 1 : 0}]
        foreach k {0 1 2 3} width {0.42 0.42 0.84 1.68} {
            set x [expr {$first + $step * $k}]
            transistor XMs${k}_$input n $n $width 0.15 $x [list vss leg$k p${k}_$input]
            riser_at p${k}_$input [expr {$x + 0.22}]
            track p${k}_$input n 0
        }
    }

    # NOR3 enable of the ones race
    transistor XMe1n3 n $n 0.42 0.15 16.8 {vss f1 en1}
    transistor XMe1p3 p $p 1.26 0.15 16.8 {vdd f1 e1q2}
    transistor XMe1n2 n $n 0.42 0.15 17.8 {en1 bitb vss}
    transistor XMe1p2 p $p 1.26 0.15 17.8 {e1q2 bitb e1q1}
    transistor XMe1n1 n $n 0.42 0.15 18.8 {vss clkb en1}
    transistor XMe1p1 p $p 1.26 0.15 18.8 {e1q1 clkb en1}

    # bias diode, then the clock, eq and bit inverters
    transistor XMnb n $n 1 1 20.25 {nb nb vss}
    transistor XMcbn n $n 0.42 0.15 21.7 {clkb clk vss}
    transistor XMcbp p $p 0.84 0.15 21.7 {clkb clk vdd}
    transistor XMqbn n $n 0.42 0.15 22.7 {vss eq eqb}
    transistor XMqbp p $p 0.84 0.15 22.7 {vdd eq eqb}
    transistor XMbbn n $n 0.42 0.15 23.7 {bitb bit vss}
    transistor XMbbp p $p 0.84 0.15 23.7 {bitb bit vdd}

    # code latches, transparent while the clock is low, and their leg drivers, either side of
    # the ones race's precharge NAND
    foreach k {0 1 2 3} x {24.9 27.3 33.9 36.3} {
        transistor XMa${k}n n $n 0.42 0.15 $x [list code$k clkb a$k]
        transistor XMa${k}p p $p 0.42 0.15 $x [list code$k clk a$k]
        transistor XMl${k}n n $n 0.84 0.15 [expr {$x + 1.2}] [list vss a$k leg$k]
        transistor XMl${k}p p $p 1.68 0.15 [expr {$x + 1.2}] [list vdd a$k leg$k]
        riser_at code$k [expr {$x - 0.3}]
        riser_at a$k [expr {$x + 0.5}]
        riser_at leg$k [expr {$x + 1.4}]
        track code$k n 0
        track code$k p 0
        track a$k n 1
        track a$k p 1
        track a$k g [expr {$k < 2 ? 11 : 6}]
        track leg$k n 0
        track leg$k p 0
        track leg$k g [expr {5 - $k}]
    }

    # precharge NAND and trip inverter of the ones race
    transistor XMp1n1 n $n 0.84 0.15 30.0 {pb1 clk p1q}
    transistor XMp1p1 p $p 0.84 0.15 30.0 {pb1 clk vdd}
    transistor XMp1n2 n $n 0.84 0.15 31.0 {p1q bit vss}
    transistor XMp1p2 p $p 0.84 0.15 31.0 {vdd bit pb1}
    transistor XMf1n n $n 0.42 0.15 32.6 {vss out f1}
    transistor XMf1p p $p 0.84 0.15 32.6 {vdd out f1}

    # the same for the zeros race
    transistor XMe2n3 n $n 0.42 0.15 59.4 {vss f2 en2}
    transistor XMe2p3 p $p 1.26 0.15 59.4 {vdd f2 e2q2}
    transistor XMe2n2 n $n 0.42 0.15 60.4 {en2 bit vss}
    transistor XMe2p2 p $p 1.26 0.15 60.4 {e2q2 bit e2q1}
    transistor XMe2n1 n $n 0.42 0.15 61.4 {vss clkb en2}
    transistor XMe2p1 p $p 1.26 0.15 61.4 {e2q1 clkb en2}
    transistor XMp2n1 n $n 0.84 0.15 69.8 {pb2 clk p2q}
    transistor XMp2p1 p $p 0.84 0.15 69.8 {pb2 clk vdd}
    transistor XMp2n2 n $n 0.84 0.15 70.8 {p2q bitb vss}
    transistor XMp2p2 p $p 0.84 0.15 70.8 {vdd bitb pb2}
    transistor XMf2n n $n 0.42 0.15 73.8 {vss outb f2}
    transistor XMf2p p $p 0.84 0.15 73.8 {vdd outb f2}

    foreach {net index} {clkb 0 eqb 0 bitb 0 en1 0 en2 0 pb1 0 pb2 0 p1q 1 p2q 1 f1 0 f2 0 nb 1} {
        track $net n $index
    }
    foreach {net index} {eq 0 f2 0 eqb 1 outb 1 f1 6 bitb 7 clkb 8 clk 9 nb 9 bit 10 out 11} {
        track $net g $index
    }
    foreach {net index} {clkb 0 eqb 0 bitb 0 en1 1 en2 0 pb1 0 pb2 0 f1 0 f2 0 e1q2 0 e2q2 1
                         e1q1 2 e2q1 2} {
        track $net p $index
    }
    foreach {net x} [list en1 17.9 nb 18.9 clkb 21.3 eqb 22.6 bitb 23.5 pb1 31.2 out 32.2 f1 32.9 \
            en2 [expr {$race_width + 17.9}] pb2 [expr {$race_width + 31.2}] \
            outb [expr {$race_width + 32.2}] f2 74.1] {
        riser_at $net $x
    }

    build_cell detector_logic
    keep_block logic
}

# MIM array: unit pitch, the two top-plate tracks of a column on met4 (L left of the top plates,
# M between them and the bottom contacts) and the column's three met2 tracks for leg plates in
# the gap on its right (um, from the unit's centre)
set mim_pitch_x 5.06
set mim_pitch_y 3.6
set mim_track(L) -2.15
set mim_track(M) 0.575
set mim_gaps {2.13 2.53 2.93}

# Resistor pieces of 23 um, two to a schematic unit: the bias branch (ending at the row's
# seventeenth piece), the tap divider, and the taps counted in pieces from the divider's top
set bias_pieces 8
set div_pieces 46
array set div_taps {vh 14.5 vm 17.5 vl 19.5}

# length of the slope inputs' resistors to the middle tap (um)
set slope_l 3

# Columns of the array, left to right. Each race input has four columns, mirrored in pairs about
# the array's centre, so that its coupling and each of its legs share one centroid with the
# other inputs' (but for the 1-unit leg and the spare). Every column holds four coupling units
# in rows 4 to 7 and legs in rows 0 to 3: one unit of the 4-unit leg, two of the 8-unit leg, and
# in row 3 a unit of the 2-unit leg (inner pair), the 1-unit leg (the outer column over the
# input's switches, so that its node stays short) or a spare tied to the input. No wire runs
# under a plate of another net. Unit codes: C coupling (top on L, bottom on M), X leg (top on
# M, plate on the gap track given), S spare, H slope coupling (top on L, bottom on M), D
# decoupling (top on L, plate joined to the ring on vss).
proc mim_columns {} {
    set codes {X0 X1 X1 X2 C C C C}
    array set rail {x1 t y1 c x2 t y2 c}
    array set unit_leg {x1 0 y1 1 x2 10 y2 12}
    set columns {}
    set column 0
    array set seen {}
    foreach input {x1 y1 y1 y2 y2 x2 x2 x1 x1 x2 x2 y2 y2 y1 y1 x1} {
        incr seen($input)
        if {$seen($input) == 2 || $seen($input) == 3} {
            set last p1_$input
        } elseif {$column == $unit_leg($input)} {
            set last p0_$input
        } else {
            set last {}
        }
        set column_codes $codes
        if {$last eq ""} {
            set column_codes [lreplace $codes 3 3 S]
        }
        lappend columns [list $rail($input) $input [list p2_$input p3_$input $last] $column_codes]
        incr column
    }
    # slope couplings and tap decoupling
    lappend columns [list t ht {} [lrepeat 8 H]]
    lappend columns [list c hc {} [lrepeat 8 H]]
    foreach tap {vh vm vl} {
        lappend columns [list $tap {} {} [lrepeat 8 D]]
    }
    return $columns
}

# Swing detector: the two races side by side at the bottom, the logic upside down on them with
# their vdd rails side by side, a band of buses and leg node rows, and the MIM array in its ring
# of dummy units on top. The resistors sit right of the races. Nets cross the band on met3 (the
# leg nodes on met1 and met3) and run down over the blocks on met4 to the risers they land on.
proc draw_detector {} {
    global block mim_pitch_x mim_pitch_y mim_track mim_gaps bias_pieces div_pieces div_taps slope_l

    draw_detector_race
    set race_width [expr {$block(race,x_high) - $block(race,x_low)}]
    draw_detector_logic $race_width
    set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 2 l 2]
    set long [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 w 0.35 l 23 guard 0]
    set short [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 w 0.35 l $slope_l guard 0]

    begin_cell detector

    # races, and the logic turned over above them
    foreach x [list 0 $race_width] {
        box values 0 0 0 0
        getcell detector_race child 0 0 parent [format %.3fum $x] 0um
    }
    # The two rails lie 0.4 um apart, so that their tap contacts keep their spacing.
    set flip [expr {$block(race,vdd_rail) + $block(logic,vdd_rail) + 0.88}]
    box values 0 0 0 0
    getcell detector_logic v child 0 0 parent 0um [format %.3fum $flip]
    set logic_top $flip
    set vdd_y $block(race,vdd_rail)
    rect metal1 $block(race,x_low) [expr {$vdd_y + 0.2}] [expr {2 * $race_width + $block(race,x_low)}] [expr {$vdd_y + 0.7}]
    rect nwell [expr {$block(race,x_low) - 0.18}] [expr {$vdd_y + 0.3}] [expr {$block(logic,x_high) + 0.18}] [expr {$vdd_y + 0.6}]
    # the races' tap strips meet end to end
    foreach y [list 0.24 $vdd_y] {
        set x [expr {$race_width + $block(race,x_low)}]
        rect li [expr {$x - 0.1}] [expr {$y - 0.165}] [expr {$x + 0.1}] [expr {$y + 0.165}]
    }

    set pnets {}
    foreach input {x1 y1 x2 y2} {
        foreach k {0 1 2 3} {
            lappend pnets p${k}_$input
        }
    }
    # Buses bottom up: each input lies next to its own rail only, and the two groups of inputs
    # well away from anything else. The leg node rows come above them, close to the array, so
    # that the leg wires in the column gaps stay short, and alternate between met1 and met3 to
    # keep neighbours apart. A leg node whose drop passes another's column wire lies below that
    # wire's row.
    set y [expr {$logic_top + 1.2}]
    foreach {net step} {vl 0.8 vm 0.8 vh 0.8 nb 1.2 hc 1.6 ht 2.4 x2 0.8 t 0.8 x1 3.2 y2 0.8 c 0.8 y1 1.2} {
        set bus($net) $y
        set y [expr {$y + $step}]
    }
    set buses {vl vm vh nb hc ht x2 t x1 y2 c y1}
    set rows {p0_x1 p0_x2 p0_y1 p0_y2 p1_x2 p1_y1 p1_y2 p2_x1 p2_x2 p2_y1 p2_y2 p3_x1 p3_x2 p1_x1
              p3_y1 p3_y2}
    set index 0
    foreach net $rows {
        set bus($net) $y
        set row_layer($net) [expr {$index % 2 ? "metal1" : "metal3"}]
        set y [expr {$y + 0.7}]
        incr index
    }
    # rows of the rails' shields, then the array
    set bus(shield_t) $y
    set bus(shield_c) [expr {$y + 0.6}]
    set ay [expr {$y + 2.2}]
    set ax -0.5

    # every point where a bus is reached, for its extent
    array set reached {}

    # array columns
    set columns [mim_columns]
    set column 0
    foreach spec $columns {
        lassign $spec net_l net_m gap_nets codes
        set cx [expr {$ax + $mim_pitch_x * ($column + 1)}]
        array unset top
        foreach code $codes row {0 1 2 3 4 5 6 7} {
            set ry [expr {$ay + $mim_pitch_y * ($row + 1)}]
            box values 0 0 0 0
            getcell $unit child 0 0 parent [format %.3fum $cx] [format %.3fum $ry]
            set kind [string index $code 0]
            if {$kind in {C H D}} {
                rect metal4 [expr {$cx - 2.0}] [expr {$ry - 0.25}] [expr {$cx - 1.5}] [expr {$ry + 0.25}]
                set top(L) $ry
            } else {
                rect metal4 [expr {$cx + 0.05}] [expr {$ry - 0.25}] [expr {$cx + 0.4}] [expr {$ry + 0.25}]
                set top(M) $ry
            }
            switch $kind {
                C - H - S {
                    rect metal4 [expr {$cx + 0.7}] [expr {$ry - 0.25}] [expr {$cx + 1.5}] [expr {$ry + 0.25}]
                    set top(M) $ry
                }
                D {
                    rect metal3 [expr {$cx + 1.9}] [expr {$ry - 1.2}] [expr {$cx + $mim_pitch_x - 1.9}] [expr {$ry + 1.2}]
                }
                X {
                    set gap [string index $code 1]
                    set x [expr {$cx + [lindex $mim_gaps $gap]}]
                    via2_vertical [expr {$cx + 1.6}] $ry
                    rect metal2 [expr {$cx + 1.46}] [expr {$ry - 0.14}] [expr {$x + 0.1}] [expr {$ry + 0.14}]
                    set top(g$gap) $ry
                }
            }
        }
        # Under an input's column a met2 shield on its rail takes the field of the plates that
        # would go to the substrate, so that it adds to the coupling instead of loading x.
        if {[lindex $gap_nets 0] ne ""} {
            set row [expr {$net_l eq "t" ? "shield_t" : "shield_c"}]
            rect metal2 [expr {$cx - 1.75}] [expr {$bus($row) - 0.2}] [expr {$cx + 1.2}] [expr {$ay + $mim_pitch_y * 8 + 1.1}]
            rect metal2 [expr {$cx - 2.0}] [expr {$ay + $mim_pitch_y * 5 - 1.3}] [expr {$cx + 1.85}] [expr {$ay + $mim_pitch_y * 8 + 1.1}]
            via1 [expr {$cx - 0.3}] $bus($row)
            lappend reached($row) [list [expr {$cx - 0.3}] metal2]
        }
        foreach side {L M} net [list $net_l $net_m] {
            if {$net eq ""} continue
            set x [expr {$cx + $mim_track($side)}]
            rect metal4 [expr {$x - 0.2}] [expr {$bus($net) - 0.25}] [expr {$x + 0.2}] [expr {$top($side) + 0.25}]
            via3 $x $bus($net) 0.2
            lappend reached($net) [list $x metal4]
        }
        foreach net $gap_nets gap {0 1 2} {
            if {$net eq ""} continue
            set x [expr {$cx + [lindex $mim_gaps $gap]}]
            rect metal2 [expr {$x - 0.1}] $bus($net) [expr {$x + 0.1}] [expr {$top(g$gap) + 0.14}]
            row_via $row_layer($net) $x $bus($net)
            lappend reached($net) [list $x metal2]
        }
        incr column
    }

    # dummy ring: plates joined on met3, each top plate tied to its own bottom plate
    set last [expr {[llength $columns]}]
    set x_left $ax
    set x_right [expr {$ax + $mim_pitch_x * ($last + 1)}]
    set y_top [expr {$ay + $mim_pitch_y * 9}]
    rect metal3 [expr {$x_left - 1.93}] [expr {$ay - 1.7}] [expr {$x_right + 1.93}] [expr {$ay + 1.2}]
    rect metal3 [expr {$x_left - 1.93}] [expr {$y_top - 1.2}] [expr {$x_right + 1.93}] [expr {$y_top + 1.2}]
    rect metal3 [expr {$x_left - 1.93}] [expr {$ay - 1.7}] [expr {$x_left + 1.93}] [expr {$y_top + 1.2}]
    rect metal3 [expr {$x_right - 1.93}] [expr {$ay - 1.7}] [expr {$x_right + 1.93}] [expr {$y_top + 1.2}]
    for {set column -1} {$column <= $last} {incr column} {
        set cx [expr {$ax + $mim_pitch_x * ($column + 1)}]
        for {set row -1} {$row <= 8} {incr row} {
            set inner_column [expr {$column >= 0 && $column < $last}]
            if {$inner_column && $row >= 0 && $row <= 7} continue
            set ry [expr {$ay + $mim_pitch_y * ($row + 1)}]
            box values 0 0 0 0
            getcell $unit child 0 0 parent [format %.3fum $cx] [format %.3fum $ry]
            if {$inner_column && $row < 0} {
                # the column's tracks pass between the plate and its contact, so the tie goes down
                rect metal4 [expr {$cx - 0.98}] [expr {$ry - 1.55}] [expr {$cx - 0.48}] [expr {$ry - 0.75}]
                via3 [expr {$cx - 0.73}] [expr {$ry - 1.3}]
            } else {
                rect metal4 [expr {$cx + 0.05}] [expr {$ry - 0.25}] [expr {$cx + 1.45}] [expr {$ry + 0.25}]
            }
        }
    }

    # leg nodes from their rows down onto the switches' risers
    foreach net $pnets {
        lassign $block(logic,$net) x low high
        rect metal2 [expr {$x - 0.1}] [expr {$logic_top + 0.4}] [expr {$x + 0.1}] $bus($net)
        row_via $row_layer($net) $x $bus($net)
        via2_vertical $x [expr {$logic_top + 0.4}]
        rect metal3 [expr {$x - 0.165}] [expr {$logic_top - $low}] [expr {$x + 0.165}] [expr {$logic_top + 0.4}]
        lappend reached($net) [list $x metal2]
    }

    # met4 drops from the buses: race inputs, slope inputs, bias, taps
    set right $race_width
    set drops [list \
        x1 [list [list logic x1 0] [list race x 0]] \
        y1 [list [list logic y1 0] [list race y 0]] \
        y2 [list [list logic y2 0] [list race x $right]] \
        x2 [list [list logic x2 0] [list race y $right]] \
        ht [list [list race hx 0] [list race hy $right]] \
        hc [list [list race hy 0] [list race hx $right]] \
        nb [list [list logic nb 0] [list race nb 0] [list race nb $right]] \
        vl [list [list logic vl_x1 0] [list logic vl_y2 0]] \
        vh [list [list logic vh_y1 0] [list logic vh_x2 0]]]
    foreach {net targets} $drops {
        foreach target $targets {
            lassign $target name riser shift
            lassign [landing $name $riser $shift $logic_top] x y
            lappend land($net,$x) $y
        }
    }
    foreach key [array names land] {
        lassign [split $key ,] net x
        set ys [lsort -real $land($key)]
        rect metal4 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.25}] [expr {$x + 0.2}] [expr {$bus($net) + 0.25}]
        via3 $x $bus($net) 0.2
        foreach y $ys {
            via3 $x $y
        }
        lappend reached($net) [list $x metal4]
    }

    # logic to races: enables, precharges, trips
    foreach {net riser shift} [list en1 en 0 pb1 pb 0 out out 0 en2 en $right pb2 pb $right outb out $right] {
        lassign [landing logic $net 0 $logic_top] x y_logic
        lassign [landing race $riser $shift $logic_top] x_race y_race
        rect metal4 [expr {$x - 0.2}] [expr {$y_race - 0.25}] [expr {$x + 0.2}] [expr {$y_logic + 0.25}]
        via3 $x $y_logic
        via3 $x $y_race
        set link($net) [list $x [expr {($y_logic + $y_race) / 2}]]
    }

    # Resistors, one row of 23 um pieces, two to a unit: the slope resistors, the bias branch
    # and the tap divider, each chain joined end to end alternately at the top and the bottom.
    # The slope resistors stand on the middle tap's line at the foot of the row.
    set rx 85.5
    set ry 14.3
    set pitch 0.83
    set bias_last 17
    set bias_first [expr {$bias_last + 1 - $bias_pieces}]
    set div_first [expr {$bias_last + 1}]
    set div_last [expr {$div_first + $div_pieces - 1}]
    # the slope resistors' foot stays on the middle tap's line whatever their length
    set ys [expr {$ry - 11.5 + $slope_l / 2.0}]
    foreach j {0 1} {
        box values 0 0 0 0
        getcell $short child 0 0 parent [format %.3fum [expr {$rx + $pitch * $j}]] [format %.3fum $ys]
    }
    for {set j $bias_first} {$j <= $div_last} {incr j} {
        box values 0 0 0 0
        getcell $long child 0 0 parent [format %.3fum [expr {$rx + $pitch * $j}]] [format %.3fum $ry]
    }
    set top_join [expr {$ry + 11.6}]
    set bottom_join [expr {$ry - 11.6}]
    # A tap sits on its join, at the top or the bottom of the row as the chain turns there.
    foreach net {vh vm vl} {
        set tap_x($net) [expr {$div_first + $div_taps($net)}]
        set tap_y($net) [expr {int($div_taps($net)) % 2 ? $bottom_join : $top_join}]
    }
    for {set j $bias_first} {$j < $div_last} {incr j} {
        if {$j == $bias_last} continue
        set first [expr {$j < $bias_last ? $bias_first : $div_first}]
        set y [expr {($j - $first) % 2 ? $bottom_join : $top_join}]
        rect metal1 [expr {$rx + $pitch * $j - 0.125}] [expr {$y - 0.15}] \
            [expr {$rx + $pitch * ($j + 1) + 0.125}] [expr {$y + 0.15}]
    }
    set slope_top [expr {$ys + $slope_l / 2.0 + 1.0}]
    foreach {net j y} [list ht 0 $slope_top hc 1 $slope_top \
            nb $bias_last $bottom_join vh $tap_x(vh) $tap_y(vh) vm $tap_x(vm) $tap_y(vm) \
            vl $tap_x(vl) $tap_y(vl)] {
        set x [expr {$rx + $pitch * $j}]
        via_stack $x $y
        rect metal4 [expr {$x - 0.2}] [expr {$y - 0.25}] [expr {$x + 0.2}] [expr {$bus($net) + 0.25}]
        via3 $x $bus($net) 0.2
        lappend reached($net) [list $x metal4]
    }
    set vm_y [expr {$ry - 12.7}]
    set vm_piece [expr {$div_first + int($div_taps(vm)) + 1}]
    rect metal2 [expr {$rx - 0.16}] [expr {$vm_y - 0.14}] [expr {$rx + $pitch * $vm_piece + 0.16}] [expr {$vm_y + 0.14}]
    foreach j [list 0 1 $vm_piece] {
        via1 [expr {$rx + $pitch * $j}] $vm_y
    }

    # The rails' shield rows reach their buses on met2 at the left end, over a met1 plane under
    # each group of inputs.
    foreach rail {t c} x {0.2 0.8} group {{x2 x1} {y2 y1}} {
        set row shield_$rail
        rect metal2 [expr {$x - 0.1}] $bus($rail) [expr {$x + 0.1}] $bus($row)
        via1 $x $bus($row)
        via2_vertical $x $bus($rail)
        lappend reached($row) [list $x metal2]
        lappend reached($rail) [list $x metal2]
        set high 0
        foreach net [concat $group $rail] {
            set high [expr {max($high, [lindex [lsort -real -index 0 $reached($net)] end 0])}]
        }
        set low [expr {$bus([lindex $group 0]) - 0.5}]
        set upper [expr {$bus([lindex $group 1]) + 0.5}]
        rect metal1 [expr {$x - 0.3}] $low [expr {$high + 0.3}] $upper
        via1 $x $bus($rail)
    }

    # buses and rows over every point reached; close vias of one net share their pads
    foreach net [concat $buses $rows shield_t shield_c] {
        set points [lsort -real -index 0 $reached($net)]
        set y $bus($net)
        set low [expr {[lindex $points 0 0] - ($net in {t c} ? 1.0 : 0.3)}]
        set high [expr {[lindex $points end 0] + 0.3}]
        if {[lsearch -exact $buses $net] >= 0} {
            rect metal3 $low [expr {$y - 0.2}] $high [expr {$y + 0.2}]
        } elseif {[string match shield_* $net] || $row_layer($net) eq "metal1"} {
            rect metal1 $low [expr {$y - 0.16}] $high [expr {$y + 0.16}]
        } else {
            rect metal3 $low [expr {$y - 0.17}] $high [expr {$y + 0.17}]
        }
        foreach layer {metal2 metal4} half {0.13 0.25} near {0.5 0.8} {
            set previous {}
            foreach point $points {
                lassign $point x kind
                if {$kind ne $layer} continue
                if {$previous ne "" && $x - $previous < $near} {
                    rect $layer $previous [expr {$y - $half}] $x [expr {$y + $half}]
                }
                set previous $x
            }
        }
    }

    # vss: both rails and the ring on a met2 strap at the left edge; the races' rail runs on
    # under the resistors to the divider's foot
    set x_strap -1.8
    rect metal1 -2.1 0 $block(race,x_low) 0.48
    rect metal1 [expr {2 * $race_width + $block(race,x_low)}] 0 [expr {$rx + $pitch * $div_last + 0.3}] 0.48
    rect metal1 -2.1 [expr {$logic_top - 0.48}] $block(logic,x_low) $logic_top
    rect metal2 [expr {$x_strap - 0.2}] 0.1 [expr {$x_strap + 0.2}] [expr {$ay - 1.1}]
    via1 $x_strap 0.24
    via1 $x_strap [expr {$logic_top - 0.24}]
    via2_vertical $x_strap [expr {$ay - 1.35}]
    set x [expr {$rx + $pitch * $div_last}]
    rect metal1 [expr {$x - 0.125}] 0.4 [expr {$x + 0.125}] [expr {$ry - 13.3}]

    # vdd: the shared rail on to a met2 strap that feeds the foot of both resistor chains
    set x_strap [expr {$rx - 2.2}]
    set y_feed [expr {$ry - 13.35}]
    rect metal1 [expr {2 * $race_width + $block(race,x_low)}] [expr {$vdd_y - 0.24}] [expr {$x_strap + 0.2}] [expr {$vdd_y + 0.24}]
    rect metal2 [expr {$x_strap - 0.2}] [expr {$y_feed - 0.14}] [expr {$x_strap + 0.2}] [expr {$vdd_y + 0.2}]
    via1 $x_strap $vdd_y
    rect metal2 [expr {$x_strap - 0.2}] [expr {$y_feed - 0.14}] [expr {$rx + $pitch * $div_first + 0.16}] [expr {$y_feed + 0.14}]
    foreach j [list $bias_first $div_first] {
        via1 [expr {$rx + $pitch * $j}] $y_feed
    }

    # ports, in the schematic's order
    set labels {}
    foreach net {clk eq bit} {
        lassign $block(logic,track,$net,g) y low high
        lappend labels [list $net metal2 [expr {($low + $high) / 2}] [expr {$logic_top - $y}]]
    }
    foreach net {t c} {
        lappend labels [list $net metal3 [expr {[lindex [lsort -real -index 0 $reached($net)] 0 0] - 0.6}] $bus($net)]
    }
    foreach net {code0 code1 code2 code3} {
        lappend labels [concat $net metal3 [landing logic $net 0 $logic_top]]
    }
    foreach net {out outb} {
        lappend labels [concat $net metal4 $link($net)]
    }
    foreach net {leg0 leg1 leg2 leg3} {
        lappend labels [concat $net metal3 [landing logic $net 0 $logic_top]]
    }
    lappend labels [list vdd metal1 10.0 $vdd_y] [list vss metal1 10.0 0.24]
    set index 0
    foreach entry $labels {
        lassign $entry net layer x y
        rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        box values [format %.3fum [snap5 $x]] [format %.3fum [snap5 $y]] \
            [format %.3fum [snap5 $x]] [format %.3fum [snap5 $y]]
        label $net c $layer
        port make [incr index]
    }
}

# Where the detector reaches a block's riser: x and the middle of its span
proc landing {name net shift logic_top} {
    global block
    lassign $block($name,$net) x low high
    if {$name eq "logic"} {
        return [list $x [expr {$logic_top - ($low + $high) / 2}]]
    }
    return [list [expr {$x + $shift}] [expr {($low + $high) / 2}]]
}

# Calibration comparator, front block: the switch gate inverter, the sampling and share switches,
# the tail, the four inputs and, in the middle of the inputs, the latch with its precharge and
# isolation inverters, with the hold capacitors in a row over it. The switches sit left of the
# inputs in two blocks, mirrored about each other and each mirrored about its share switch, so
# that a signal node and the reference node it is shared with carry the same wire. The inputs are
# split in halves and drawn common-centroid between dummies.
proc draw_calcomp_front {} {
    global geometry net_track track_half rail_height
    begin_cell calcomp_front
    set n sky130_fd_pr__nfet_01v8
    set nl sky130_fd_pr__nfet_01v8_lvt
    set p sky130_fd_pr__pfet_01v8
    set pl sky130_fd_pr__pfet_01v8_lvt
    set switch_n 0.84
    set switch_p 1.26

    # switch gate inverter
    transistor XMg1 n $n 0.42 0.15 1.0 {trkb trk vss}
    transistor XMg2 p $p 0.84 0.15 1.0 {trkb trk vdd}

    # sampling and share switches, signal side then reference side
    transistor XMs1n n $nl $switch_n 0.15 2.2 {inp trk hp}
    transistor XMs1p p $pl $switch_p 0.35 2.2 {inp trkb hp}
    transistor XMq1 n $nl 1.2 0.15 3.3 {hp trkb hrn}
    transistor XMs4n n $nl $switch_n 0.15 4.4 {hrn trk refn}
    transistor XMs4p p $pl $switch_p 0.35 4.4 {hrn trkb refn}
    transistor XMs3n n $nl $switch_n 0.15 6.2 {refp trk hrp}
    transistor XMs3p p $pl $switch_p 0.35 6.2 {refp trkb hrp}
    transistor XMq2 n $nl 1.2 0.15 7.3 {hrp trkb hn}
    transistor XMs2n n $nl $switch_n 0.15 8.4 {hn trk inn}
    transistor XMs2p p $pl $switch_p 0.35 8.4 {hn trkb inn}

    # tail
    transistor XMtp n $nl 0.42 0.15 9.4 {vdd trk tail}
    transistor XM5 n $n 1 0.15 10.4 {tail tgate vss}

    # Inputs in halves, 1 3 2 4 | 4 2 3 1 between dummies, so that every input has its centroid
    # in the middle and each drain stripe faces one of its own net. The latch stands in the gap,
    # mirrored about the middle with a and b swapped, between the isolation inverters, whose vss
    # and vdd stripes face oa and ob.
    set middle 22.65
    transistor DMq1 nd $nl 1.2 1 11.825 {}
    set gates {1 hp 2 hn 3 hrn 4 hrp}
    set drains {1 xa 2 xb 3 xa 4 xb}
    set seen {}
    foreach input {1 3 2 4 4 2 3 1} k {0 1 2 3 4 5 6 7} {
        set x [expr {13.675 + 1.85 * $k + ($k > 3 ? 2 * ($middle - 19.225) - 1.85 : 0)}]
        set half [expr {$input in $seen ? "b" : "a"}]
        lappend seen $input
        set gate [dict get $gates $input]
        set drain [dict get $drains $input]
        if {$k % 2} {
            transistor XM$input$half n $nl 1.2 1 $x [list $drain $gate tail]
        } else {
            transistor XM$input$half n $nl 1.2 1 $x [list tail $gate $drain]
        }
    }
    transistor DMq2 nd $nl 1.2 1 [expr {2 * $middle - 11.825}] {}

    # latch and isolation inverters, NMOS
    transistor XM17 n $n 0.42 0.15 [expr {$middle - 2.0}] {sa oa vss}
    transistor XM9 n $n 1.5 0.25 [expr {$middle - 0.7}] {oa ob xa}
    transistor XM10 n $n 1.5 0.25 [expr {$middle + 0.7}] {xb oa ob}
    transistor XM19 n $n 0.42 0.15 [expr {$middle + 2.0}] {vss ob sb}

    # PMOS over them, then the precharge of oa and ob and of xa and xb
    transistor XM18 p $p 0.84 0.15 [expr {$middle - 2.0}] {sa oa vdd}
    transistor XM11 p $pl 0.42 0.35 [expr {$middle - 0.7}] {oa ob vdd}
    transistor XM12 p $pl 0.42 0.35 [expr {$middle + 0.7}] {vdd oa ob}
    transistor XM20 p $p 0.84 0.15 [expr {$middle + 2.0}] {vdd ob sb}
    transistor XM13 p $p 0.42 0.15 [expr {$middle - 3.1}] {oa smp vdd}
    transistor XM14 p $p 0.42 0.15 [expr {$middle + 3.1}] {vdd smp ob}
    transistor XM15 p $p 0.42 0.15 [expr {$middle - 4.1}] {xa smp vdd}
    transistor XM16 p $p 0.42 0.15 [expr {$middle + 4.1}] {vdd smp xb}

    # Hold reset at the PMOS row's right end: XMr1 and XMr2 on the signal side, XMr3 and XMr4 on
    # the reference side, so that each held node carries two of their terminals and the share
    # keeps its weights. Their sides take tracks of their own (hpr, hnr, hrpr, hrnr) in the PMOS
    # channel and drop on met3 to the held nodes' gate tracks after the cell is built. Their gates
    # take oa and ob from the latch's risers on two tracks of their own (oar, obr) at the top of
    # the gate channel, equal in length and away from inp, which oa's own track would pass at two
    # pitches.
    transistor XMr1 p $pl 0.84 0.35 [expr {$middle + 5.8}] {hpr oar hnr}
    transistor XMr2 p $pl 0.84 0.35 [expr {$middle + 7.0}] {hnr obr hpr}
    transistor XMr3 p $pl 0.84 0.35 [expr {$middle + 8.2}] {hrpr oar hrnr}
    transistor XMr4 p $pl 0.84 0.35 [expr {$middle + 9.4}] {hrnr obr hrpr}

    # Tracks. In the gate channel the held nodes lie in pairs that are shared with each other,
    # hp and hrn, then hrp and hn, between inputs that stand still while they hold: inn, refn
    # and inp. oa and ob lie on either side of smp, so that its edge reaches both alike. In the
    # NMOS channel the latch's drains take short pads next to the devices, and xa, xb and the
    # tail lie an empty track apart, because coupling between xa and xb counts twice in the
    # latch's differential load. sa and sb leave in the PMOS channel, an empty track apart, for the NOR latch
    # in the back block.
    foreach {net index} {trkb 1 inp 0 hp 1 hrn 0 refn 1 refp 0 hrp 1 hn 0 inn 1 vdd 4
                         oa 0 sa 0 sb 0 ob 0 xa 1 xb 3 tail 5} {
        track $net n $index
    }
    foreach {net index} {tgate 0 inn 1 hp 2 hrn 3 refn 4 hrp 5 hn 6 inp 7 trk 8 trkb 9 smp 10
                         oa 9 ob 11 oar 12 obr 13} {
        track $net g $index
    }
    foreach {net index} {trkb 0 inp 0 hp 0 hrn 0 refn 0 refp 0 hrp 0 hn 0 inn 0
                         xa 0 oa 0 ob 0 xb 0 sa 2 sb 4 hpr 1 hnr 3 hrpr 0 hrnr 5} {
        track $net p $index
    }
    foreach {net x} {trkb 0.45 inp 1.65 hp 2.75 hrn 3.85 refn 4.95 refp 5.65 hrp 6.75 hn 7.85
                     inn 8.95 vdd 9.65} {
        riser_at $net $x
    }

    # latch risers midway between gate wires
    set latch_risers {xa -4.7 sa -2.6 oa -1.35 ob 1.35 sb 2.6 xb 4.7}
    foreach {net offset} $latch_risers {
        riser_at $net [expr {$middle + $offset}]
    }

    # Equal spans for the held nodes and their neighbours, which every capacitor drop crosses,
    # for xa and xb, and for sa and sb up to the right end
    set right [expr {2 * $middle - 11.825 + 0.6}]
    foreach net {inn hp hrn refn hrp hn inp} {
        reach $net g 1.65
        reach $net g [expr {$middle + 8.85}]
    }
    foreach net {xa xb} {
        reach $net n [expr {$middle - 8.33}]
        reach $net n [expr {$middle + 8.33}]
    }
    foreach net {sa sb} {
        reach $net p [expr {$middle - 2.6}]
        reach $net p $right
    }
    reach tgate g -0.4
    reach smp g -1.8
    # The drops stand 2 um clear of xb's riser, whose swing at the decision would reach hp's drop
    # alone, and alternate signal and reference sides, so that the only neighbours of a drop are
    # nodes that the share joins to it or the other side's other kind.
    set drops [list hp hpr [expr {$middle + 6.7}] hrp hrpr [expr {$middle + 7.4}] \
        hn hnr [expr {$middle + 8.15}] hrn hrnr [expr {$middle + 8.85}]]
    foreach {net side x} $drops {
        reach $side p $x
    }
    set gate_end [expr {$middle + 10.2}]
    foreach net {oar obr} {
        reach $net g [expr {$middle + [dict get $latch_risers oa]}]
        reach $net g $gate_end
    }

    build_cell calcomp_front
    set vdd_y $geometry(vdd_rail)

    # the hold reset's sides down on met3 to the held nodes' gate tracks, hn's under its capacitor
    # drop
    foreach {net side x} $drops {
        set top [track_y p $net_track($side,p)]
        set bottom [track_y g $net_track($net,g)]
        via2 $x $top
        via2 $x $bottom
        rect metal3 [expr {$x - 0.165}] $bottom [expr {$x + 0.165}] $top
    }
    # oar and obr onto the latch's risers
    foreach {net gate} {oa oar ob obr} {
        via2 [expr {$middle + [dict get $latch_risers $net]}] [track_y g $net_track($gate,g)]
    }

    # XMtp's drain up on met3 into the PMOS row and on met1 to the vdd rail, which keeps met3
    # clear of the capacitors
    set top [expr {[track_y p 0] - 0.6}]
    rect metal3 [expr {9.65 - 0.165}] [track_y n 4] [expr {9.65 + 0.165}] $top
    via2 9.65 $top
    via1 9.65 $top
    rect metal1 [expr {9.65 - 0.13}] $top [expr {9.65 + 0.13}] $vdd_y

    # Tail gate resistor in two halves under the vss rail, left of the switches, its ends up to
    # tgate and smp on met3 outside the block, so that neither wire passes xa, xb or the held
    # nodes
    set resistor [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 w 0.35 l 7 guard 0]
    set res_x 3.4
    foreach y {-1.3 -2.7} {
        box values 0 0 0 0
        getcell $resistor 90 child 0 0 parent [format %.3fum $res_x] [format %.3fum $y]
    }
    rect metal1 [expr {$res_x + 4.5 - 0.125}] -2.7 [expr {$res_x + 4.5 + 0.125}] -1.3
    foreach net {tgate smp} x [list [expr {$res_x - 3.8}] [expr {$res_x - 5.2}]] y {-1.3 -2.7} {
        set ty [track_y g $net_track($net,g)]
        via1 $x $y
        via2 $x $y
        rect metal3 [expr {$x - 0.165}] $y [expr {$x + 0.165}] $ty
        via2 $x $ty
    }

    # Hold capacitors in a row over the block, hp hrn hrp hn between dummies and centred on the
    # inputs, so that signal and reference share one centroid and the two sides mirror each
    # other. Each top plate drops on met4 to its node's gate track, clear of the risers.
    set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 4.3 l 4.3]
    set pitch 6.16
    set cap_y [expr {$vdd_y + $rail_height / 2 + 2.8}]
    set first [expr {$middle - 2.5 * $pitch + 0.73}]
    foreach net {{} hp hrn hrp hn {}} k {0 1 2 3 4 5} {
        set x [expr {$first + $pitch * $k}]
        box values 0 0 0 0
        getcell $unit child 0 0 parent [format %.3fum $x] [format %.3fum $cap_y]
        if {$net eq ""} {
            rect metal4 [expr {$x + 1.0}] [expr {$cap_y - 0.25}] [expr {$x + 2.8}] [expr {$cap_y + 0.25}]
            continue
        }
        set drop [expr {$middle + [dict get {hp -8.15 hrn -3.65 hrp 3.65 hn 8.15} $net]}]
        set ty [track_y g $net_track($net,g)]
        rect metal4 [expr {$drop - 0.2}] $ty [expr {$drop + 0.2}] [expr {$cap_y - 1.8}]
        via2 $drop $ty
        via3 $drop $ty
    }

    # bottom plates to the vss rail at the left end
    set strap [expr {$geometry(x_low) - 2.6}]
    rect metal3 [expr {$strap - 0.2}] [expr {$cap_y - 2.35}] [expr {$first - 3.08}] [expr {$cap_y - 1.0}]
    rect metal3 [expr {$strap - 0.2}] 0.1 [expr {$strap + 0.2}] [expr {$cap_y - 1.0}]
    rect metal1 [expr {$strap - 0.3}] 0 $geometry(x_low) $rail_height
    via2 $strap [expr {$rail_height / 2}]
    via1 $strap [expr {$rail_height / 2}]

    keep_block front
}

# Calibration comparator, back block: the NOR latch and the output buffer, which take sa and sb
# from the front block on its gate channel's two lowest tracks
proc draw_calcomp_back {} {
    begin_cell calcomp_back
    set n sky130_fd_pr__nfet_01v8
    set p sky130_fd_pr__pfet_01v8

    # NOR latch
    transistor XM21 n $n 0.42 0.15 1.0 {qn sa vss}
    transistor XM24 p $p 0.84 0.15 1.0 {vdd sa pn}
    transistor XM22 n $n 0.42 0.15 2.1 {vss qp qn}
    transistor XM23 p $p 0.84 0.15 2.1 {pn qp qn}
    transistor XM26 n $n 0.42 0.15 3.2 {qp qn vss}
    transistor XM27 p $p 0.84 0.15 3.2 {qp qn pp}
    transistor XM25 n $n 0.42 0.15 4.3 {vss sb qp}
    transistor XM28 p $p 0.84 0.15 4.3 {pp sb vdd}

    # output buffer, its PMOS in two halves, and the dummy that loads qn like qp
    transistor XM29 n $n 0.42 0.15 5.4 {decb qp vss}
    transistor XM30 p $p 0.84 0.15 5.4 {decb qp vdd}
    transistor XM33 n $n 0.42 0.15 6.5 {vss qn qd}
    transistor XM34 p $p 0.84 0.15 6.5 {vdd qn qd}
    transistor XM31 n $n 1 0.15 7.6 {vss decb dec}
    transistor XM32a p $p 1 0.15 7.6 {vdd decb dec}
    transistor XM32b p $p 1 0.15 8.7 {dec decb vdd}

    foreach {net index} {qp 0 dec 0 qn 1 decb 1 qd 2} {
        track $net n $index
    }
    foreach {net index} {sa 0 sb 1 qn 2 qp 3 decb 0} {
        track $net g $index
    }
    foreach {net index} {qn 0 qp 0 decb 0 qd 0 dec 0 pn 1 pp 1} {
        track $net p $index
    }
    foreach {net x} {qn 1.55 qp 3.75 decb 4.85 qd 7.05 dec 8.15} {
        riser_at $net $x
    }

    build_cell calcomp_back
    keep_block back
}

# Calibration comparator: the back block abuts the front block on the right, sa and sb step down
# on met3 from the front block's PMOS channel to the back block's gate channel, and the lower vdd
# rail rises on met1.
proc draw_calcomp {} {
    global block rail_height
    draw_calcomp_front
    draw_calcomp_back
    begin_cell calcomp

    set shift [expr {$block(front,x_high) - $block(back,x_low)}]
    box values 0 0 0 0
    getcell calcomp_front child 0 0 parent 0um 0um
    box values 0 0 0 0
    getcell calcomp_back child 0 0 parent [format %.3fum $shift] 0um
    set edge $block(front,x_high)

    # the vss rails' tap strips meet end to end
    rect li [expr {$edge - 0.1}] [expr {$rail_height / 2 - 0.165}] [expr {$edge + 0.1}] [expr {$rail_height / 2 + 0.165}]

    # sa and sb down to the back block, on steps of equal length
    foreach net {sa sb} x [list [expr {$edge - 1.05}] [expr {$edge - 0.35}]] {
        lassign $block(front,track,$net,p) y_front low high
        lassign $block(back,track,$net,g) y_back low2 high2
        via2 $x $y_front
        via2 $x $y_back
        rect metal3 [expr {$x - 0.165}] $y_back [expr {$x + 0.165}] $y_front
        rect metal2 $x [expr {$y_back - 0.14}] [expr {$shift + $low2}] [expr {$y_back + 0.14}]
    }

    # the back block's vdd rail up to the front block's, over one n-well
    rect metal1 [expr {$edge - 0.15}] [expr {$block(back,vdd_rail) - 0.24}] [expr {$edge + 0.35}] \
        [expr {$block(front,vdd_rail) + 0.24}]
    set bottom [expr {[lindex $block(back,track,qn,p) 0] - 2.0}]
    rect nwell [expr {$edge - 1.0}] $bottom [expr {$edge + 1.0}] [expr {$block(front,vdd_rail) + 0.42}]

    # ports, in the schematic's order
    set labels {}
    foreach net {trk smp} {
        lassign $block(front,track,$net,g) y low high
        lappend labels [list $net metal2 $low $y]
    }
    foreach net {inp inn refp refn} {
        lassign $block(front,$net) x low high
        lappend labels [list $net metal3 $x [expr {($low + $high) / 2}]]
    }
    lassign $block(back,dec) x low high
    lappend labels [list dec metal3 [expr {$shift + $x}] [expr {($low + $high) / 2}]]
    lappend labels [list vdd metal1 15.0 $block(front,vdd_rail)] [list vss metal1 15.0 0.24]
    set index 0
    foreach entry $labels {
        lassign $entry net layer x y
        rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        box values [format %.3fum [snap5 $x]] [format %.3fum [snap5 $y]] \
            [format %.3fum [snap5 $x]] [format %.3fum [snap5 $y]]
        label $net c $layer
        port make [incr index]
    }
}

set folder build/layout
if {[info exists env(MARNOW_LAYOUT)]} {set folder $env(MARNOW_LAYOUT)}
set cells {control driver receiver detector calcomp}
if {[info exists env(MARNOW_CELLS)]} {set cells $env(MARNOW_CELLS)}

# An error must stop the batch run with a failing status, not leave Magic at its prompt.
if {[catch {
    file mkdir $folder
    drc off
    foreach cell $cells {
        draw_$cell
        finish_cell $cell $folder
        puts "wrote [file join $folder $cell.gds]"
    }
} problem]} {
    puts stderr "layout/draw.tcl: $problem"
    exit 1
}
quit -noprompt
