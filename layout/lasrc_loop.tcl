# lasrc timing loop layout

set root [pwd]
set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file delete -force $out/mag $out/lasrc_loop.gds
file mkdir $out/mag
cd $out/mag
drc off
units microns

# Read device sizes from the schematic netlists: SIZE(block,instance) is
# {model w l ng m}, lengths in um.
proc read_sizes {block file} {
    global SIZE
    set handle [open $file]
    foreach line [split [read $handle] \n] {
        set line [lindex [split $line ";"] 0]
        if {![regexp {^\s*(X\S+)\s+(.*)$} $line -> name rest]} continue
        set words {}
        set params [dict create w 0 l 0 ng 1 m 1]
        foreach word $rest {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                dict set params [string tolower $key] [string map {u ""} $value]
            } else {
                lappend words $word
            }
        }
        set SIZE($block,$name) [list [lindex $words end] [dict get $params w] [dict get $params l] \
            [dict get $params ng] [dict get $params m]]
    }
    close $handle
}
read_sizes loop $root/spice/lasrc_loop.spice
read_sizes cmp $root/spice/lasrc_cmp.spice
read_sizes latch $root/spice/lasrc_latch.spice

# CT side, um, as the schematic gives it
set ct_side [lindex $SIZE(loop,XCT) 1]

# wire sizes, um
set track_pitch 0.8
set track_width 0.3
set stub_width 0.2

# ---------------------------------------------------------------- drawing

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc centred {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

proc tag {net layer x y} {
    centred $layer $x $y 0.3 0.3
    box values $x $y $x $y
    label $net c $layer
}

# Read back a drawn cell: its extent and the positions of its port labels.
proc cell_info {cell} {
    set scale 0.01
    set layer ""
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    set labels {}
    set file [open $cell.mag]
    foreach line [split [read $file] \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} {
            set scale [expr {0.01 * $a / $b}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
        } elseif {$layer ne "checkpaint" && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            set x1 [expr {min($x1, $a * $scale)}]; set y1 [expr {min($y1, $b * $scale)}]
            set x2 [expr {max($x2, $c * $scale)}]; set y2 [expr {max($y2, $d * $scale)}]
        } elseif {[regexp {^rlabel \S+ (-?\d+) (-?\d+) -?\d+ -?\d+ -?\d+ (\S+)} $line -> a b name]} {
            lappend labels $name [list [expr {$a * $scale}] [expr {$b * $scale}]]
        }
    }
    close $file
    return [list [list $x1 $y1 $x2 $y2] $labels]
}

# Draw one kit device into a cell of its own with the kit's generator.
proc kit_cell {cell device params} {
    set here [cellname list self]
    load $cell -silent
    box values 0 0 0 0
    sg13g2::${device}_draw [dict merge [sg13g2::${device}_defaults] $params]
    save $cell
    load $here -silent
    return [cell_info $cell]
}

proc place {cell x y {orient ""}} {
    box values $x $y $x $y
    if {$orient eq ""} {
        getcell $cell child 0 0 parent $x $y
    } else {
        getcell $cell $orient child 0 0 parent $x $y
    }
}

# ---------------------------------------------------------------- device rows
#
# A block is an NMOS row on a VSS tap rail, a PMOS row in a well under its
# tap rail, and a channel between them with one Metal3 track a net (nets
# whose spans do not meet may share one). Each terminal reaches its net's
# track by a stub: from the NMOS row in Metal2 up, from the PMOS row in
# Metal4 down, through a band of Via2 and Via3 above the channel. So NMOS
# stubs only meet NMOS stubs, and the two rows fill their x positions apart.
# Terminals on their row's rail join it in Metal1.

# Start a block in the current cell with its VSS rail's centre at (x, y).
proc block_start {name netlist x y tracks} {
    global B
    array unset B
    set B(name) $name
    set B(netlist) $netlist
    set B(x0) $x
    set B(xn) [expr {$x + 1.0}]
    set B(xp) [expr {$x + 1.0}]
    set B(y0) $y
    set B(tracks) $tracks
    set B(items) {}
    set B(wells) {}
    set B(well_net) VDD
    set B(well_x) $B(xp)
}

# Queue one device of the block's netlist by instance name, with nets d g s
# and any further generator parameters; the bulk is its row's rail. A device
# with m copies is queued m times, or once with {merged 1}.
proc dev {name d g s {extra {}}} {
    global B SIZE
    set key $B(netlist),$name
    if {![info exists SIZE($key)]} { set key loop,$name }
    lassign $SIZE($key) model w l nf m
    set kind [expr {[string match *nmos $model] ? "n" : "p"}]
    set cell $B(name)_$name
    # all m copies as one device of m times the fingers
    if {[dict exists $extra merged]} {
        set w [expr {$w * $m}]
        set nf [expr {$nf * $m}]
        set extra [dict remove $extra merged]
        append cell _m
    }
    # some of its fingers only, for common-centroid patterns
    if {[dict exists $extra fingers]} {
        set part [dict get $extra fingers]
        set w [expr {$w * $part / double($nf)}]
        set nf $part
        set extra [dict remove $extra fingers]
        append cell _f$part
    }
    if {![info exists B(info,$cell)]} {
        set finger [expr {$w / double($nf)}]
        set params [list w $finger l $l nf $nf viagate 0 conn_gates [expr {$nf > 1}]]
        if {$kind eq "n"} {
            lappend params topc 1 botc 0
        } else {
            lappend params topc 0 botc 1
        }
        set B(info,$cell) [kit_cell $cell $model [concat $params $extra]]
    }
    set info $B(info,$cell)
    lassign [lindex $info 0] x1 y1 x2 y2
    set x [expr {$B(x$kind) - $x1}]
    lappend B(items) [list dev $cell $kind [expr {$w / double($nf)}] $x $info $d $g $s $nf]
    # gate landing past the last column, then the space to the next device
    set B(x$kind) [expr {$x + $x2 + 0.9}]
}

# Queue a dummy: a shorted copy of a device's finger with every terminal on net.
proc dummy {name net} {
    global B SIZE
    set key $B(netlist),$name
    lassign $SIZE($key) model w l nf m
    set SIZE($B(netlist),${name}_dummy) [list $model [expr {$w / double($nf)}] $l 1 1]
    dev ${name}_dummy $net $net $net
}

# Queue parallel unit instances of equal size as one multi-finger device;
# LVS merges the parallel units. A finger holds as many units as fit in
# the row's depth (finger_max, um) and divide their count.
proc bias_units {names d g s finger_max} {
    global B SIZE
    set first [lindex $names 0]
    foreach name $names {
        if {$SIZE($B(netlist),$name) ne $SIZE($B(netlist),$first)} {
            error "$name and $first differ in size: units must be equal"
        }
    }
    lassign $SIZE($B(netlist),$first) model w l nf m
    set n [llength $names]
    set fold 1
    for {set k 2} {$k <= $n} {incr k} {
        if {$n % $k == 0 && $k * $w / $nf <= $finger_max + 1e-6} { set fold $k }
    }
    set SIZE($B(netlist),${first}_x$n) [list $model [expr {$w * $n}] $l [expr {$nf * $n / $fold}] 1]
    dev ${first}_x$n $d $g $s
}

# Queue rppd resistors of the netlist in the NMOS row as one array of equal
# vertical segments, joined in series: one resistor, or two of equal size
# interleaved segment by segment. ends gives each resistor's nets, first the
# top end of its first segment, then its last end: at the bottom, onto the
# VSS rail, for an odd count of segments, else at the top.
set res_segment_max 9.5
proc res {names ends} {
    global B SIZE res_segment_max
    set first [lindex $names 0]
    foreach name $names {
        if {$SIZE($B(netlist),$name) ne $SIZE($B(netlist),$first)} {
            error "$name and $first differ in size: interleaved resistors must be equal"
        }
    }
    lassign $SIZE($B(netlist),$first) model w l
    set n [expr {int(ceil($l / $res_segment_max - 1e-6))}]
    set bottom [expr {[lindex $ends 0 1] eq "VSS"}]
    if {($n % 2 == 1) != $bottom} { incr n }
    set count [llength $names]
    set segment [expr {round(100.0 * $l / $n) / 100.0}]
    set cell $B(name)_[join $names _]
    set info [kit_cell $cell rppd [list w $w l $segment nx [expr {$n * $count}] bar 0 vias 0 guard 0]]
    lassign [lindex $info 0] x1 y1 x2 y2
    set x [expr {$B(xn) - $x1}]
    lappend B(items) [list res $cell n $x $info $names $ends $n]
    set B(xn) [expr {$x + $x2 + 0.9}]
}

# Queue a tie from a row's rail onto the rail net's track.
proc tie {kind} {
    global B
    lappend B(items) [list tie $kind [expr {$B(x$kind) + 0.2}]]
    set B(x$kind) [expr {$B(x$kind) + 0.9}]
}

# Line both rows up at the further of the two.
proc align {} {
    global B
    set B(xn) [set B(xp) [expr {max($B(xn), $B(xp))}]]
}

# Start a new well in the PMOS row, tied to net.
proc well {net} {
    global B
    lappend B(wells) [list $B(well_x) [expr {$B(xp) - 0.2}] $B(well_net)]
    set B(xp) [expr {$B(xp) + 2.2}]
    set B(well_net) $net
    set B(well_x) $B(xp)
}

proc add_stub {net x y kind} {
    global B
    lappend B(stub,$net) [list $x $y $kind]
}

# Place the queued devices and draw rails, stubs and tracks. Returns the
# block's track positions: net -> {x1 x2 y}.
proc block_end {} {
    global B track_pitch track_width stub_width
    set x_end [expr {max($B(xn), $B(xp)) + 0.5}]
    lappend B(wells) [list $B(well_x) [expr {$x_end - 0.5}] $B(well_net)]

    # rows as high as their highest device
    set y_n [expr {$B(y0) + 1.1}]
    set n_top $y_n
    set p_depth 0.0
    foreach item $B(items) {
        if {[lindex $item 0] eq "res"} {
            # the array's bottom contacts stand 1.4 um over the rail, its top
            # contacts 0.9 um under the row's top
            set n_top [expr {max($n_top, $B(y0) + 1.4 + [res_height [lindex $item 4]] + 0.9)}]
            continue
        }
        if {[lindex $item 0] ne "dev"} continue
        lassign $item - name kind finger x info
        lassign [lindex $info 0] x1 y1 x2 y2
        if {$kind eq "n"} {
            set n_top [expr {max($n_top, $y_n + $finger / 2.0 + $y2)}]
        } else {
            set p_depth [expr {max($p_depth, $finger / 2.0 - $y1)}]
        }
    }
    set n_tracks [llength $B(tracks)]
    set y_track0 [expr {$n_top + 1.0}]
    set y_via2 [expr {$y_track0 + ($n_tracks - 1) * $track_pitch + 1.2}]
    set y_via3 [expr {$y_via2 - 0.5}]
    set y_channel_top [expr {$y_via2 + 0.6}]
    set y_p [expr {$y_channel_top + $p_depth}]
    set y_vdd [expr {$y_p + 1.0}]
    set B(y_vdd) $y_vdd
    set i 0
    foreach track $B(tracks) {
        foreach net $track {
            set B(track,$net) [expr {$y_track0 + $i * $track_pitch}]
        }
        incr i
    }

    # VSS tap rail
    rect psd [expr {$B(x0) + 0.3}] [expr {$B(y0) - 0.3}] [expr {$x_end - 0.3}] [expr {$B(y0) + 0.3}]
    rect psc [expr {$B(x0) + 0.5}] [expr {$B(y0) - 0.1}] [expr {$x_end - 0.5}] [expr {$B(y0) + 0.1}]
    rect metal1 $B(x0) [expr {$B(y0) - 0.25}] $x_end [expr {$B(y0) + 0.25}]

    # wells and their tap rails
    foreach well $B(wells) {
        lassign $well wx1 wx2 net
        if {$wx2 - $wx1 < 1.0} continue
        rect nwell [expr {$wx1 - 0.3}] [expr {$y_channel_top - 0.3}] [expr {$wx2 + 0.3}] [expr {$y_vdd + 0.8}]
        rect nsd $wx1 [expr {$y_vdd - 0.3}] $wx2 [expr {$y_vdd + 0.3}]
        rect nsc [expr {$wx1 + 0.2}] [expr {$y_vdd - 0.1}] [expr {$wx2 - 0.2}] [expr {$y_vdd + 0.1}]
        rect metal1 $wx1 [expr {$y_vdd - 0.25}] $wx2 [expr {$y_vdd + 0.25}]
    }

    foreach item $B(items) {
        if {[lindex $item 0] eq "res"} {
            draw_res $item [expr {$n_top - 0.9}]
            continue
        }
        if {[lindex $item 0] eq "tie"} {
            lassign $item - kind x
            if {$kind eq "n"} {
                centred via1 $x $B(y0) 0.2 0.2
                centred metal2 $x $B(y0) 0.2 0.32
                add_stub VSS $x $B(y0) n
            } else {
                set net [rail_net $x]
                centred via1 $x $y_vdd 0.2 0.2
                centred metal2 $x $y_vdd 0.2 0.32
                add_stub $net $x $y_vdd p
            }
            continue
        }
        lassign $item - name kind finger x info d g s nf
        lassign $info box labels
        # devices stand against the channel, so that their stubs are short
        # and their rail straps long
        lassign $box bx1 by1 bx2 by2
        if {$kind eq "n"} {
            set y [expr {$n_top - $by2}]
            set rail VSS
            set y_rail $B(y0)
        } else {
            set y [expr {$y_channel_top - $by1}]
            set rail [rail_net $x]
            set y_rail $y_vdd
        }
        place $name $x $y
        # columns alternate drain and source from the left; the kit labels
        # all but the last
        set gates {}
        set columns {}
        foreach {label at} $labels {
            lassign $at lx ly
            set lx [expr {$lx + $x}]
            set ly [expr {$ly + $y}]
            if {[string match G* $label]} {
                lappend gates [list $lx $ly]
            } else {
                lappend columns $lx
                set y_column $ly
            }
        }
        set columns [lsort -real $columns]
        set x_first [lindex $columns 0]
        set pitch [expr {[lindex $columns 1] - $x_first}]
        for {set k 0} {$k <= $nf} {incr k} {
            set lx [expr {$x_first + $k * $pitch}]
            set net [lindex [list $d $s] [expr {$k % 2}]]
            set ly $y_column
            if {$net eq $rail} {
                rect metal1 [expr {$lx - 0.15}] [expr {min($ly, $y_rail)}] [expr {$lx + 0.15}] [expr {max($ly, $y_rail)}]
                centred metal2 $lx $ly 0.2 0.8
            } else {
                add_stub $net $lx $ly $kind
                # a narrow finger's contact alone is short of the Metal1 area
                set away [expr {$kind eq "n" ? -0.4 : 0.4}]
                rect metal1 [expr {$lx - 0.15}] [expr {min($ly, $ly + $away)}] [expr {$lx + 0.15}] [expr {max($ly, $ly + $away)}]
            }
        }
        set last $lx
        # gate pads joined in Metal1 out to a landing past the last column
        set x_land [expr {$last + 0.55}]
        set gx1 1e9
        foreach at $gates {
            lassign $at gx gy
            set gx1 [expr {min($gx1, $gx)}]
        }
        # the bar sits off the pad, away from the columns, which stand close
        # to the pad on narrow fingers
        set gy [expr {$kind eq "n" ? $gy + 0.1 : $gy - 0.1}]
        rect metal1 [expr {$gx1 - 0.13}] [expr {$gy - 0.08}] $x_land [expr {$gy + 0.08}]
        centred metal1 $x_land $gy 0.36 0.36
        if {$g eq $rail} {
            # a dummy's gate goes down beside it to the rail
            rect metal1 [expr {$x_land - 0.15}] [expr {min($gy, $y_rail)}] [expr {$x_land + 0.15}] [expr {max($gy, $y_rail)}]
            continue
        }
        centred via1 $x_land $gy 0.2 0.2
        centred metal2 $x_land $gy 0.2 0.32
        add_stub $g $x_land $gy $kind
    }

    # stubs and tracks; nets that share a track must not overlap
    set ports {}
    foreach track $B(tracks) {
        set spans {}
        foreach net $track {
            if {![info exists B(stub,$net)]} {
                error "block $B(name): no terminal on track $net"
            }
            set yt $B(track,$net)
            set tx1 1e9; set tx2 -1e9
            foreach at $B(stub,$net) {
                lassign $at sx sy kind
                # stubs run 0.05 um past their via, the cut's end enclosure
                if {$kind eq "n"} {
                    set sy1 [expr {min($sy, $yt - 0.15)}]
                    set sy2 [expr {max($sy + 0.4, $yt + 0.15)}]
                    rect metal2 [expr {$sx - $stub_width / 2}] $sy1 [expr {$sx + $stub_width / 2}] $sy2
                    centred via2 $sx $yt $stub_width 0.2
                } else {
                    rect metal2 [expr {$sx - $stub_width / 2}] [expr {$y_via2 - $track_width / 2}] \
                        [expr {$sx + $stub_width / 2}] [expr {max($sy, $y_via2 + 0.5)}]
                    centred via2 $sx $y_via2 $stub_width $track_width
                    rect metal3 [expr {$sx - $stub_width / 2}] [expr {$y_via3 - 0.2}] \
                        [expr {$sx + $stub_width / 2}] [expr {$y_via2 + 0.2}]
                    centred via3 $sx $y_via3 $stub_width $track_width
                    rect metal4 [expr {$sx - $stub_width / 2}] [expr {$yt - 0.15}] \
                        [expr {$sx + $stub_width / 2}] [expr {$y_via3 + $track_width / 2}]
                    centred via3 $sx $yt $stub_width 0.2
                }
                set tx1 [expr {min($tx1, $sx)}]
                set tx2 [expr {max($tx2, $sx)}]
            }
            set tx1 [expr {$tx1 - 0.3}]
            set tx2 [expr {$tx2 + 0.3}]
            rect metal3 $tx1 [expr {$yt - $track_width / 2}] $tx2 [expr {$yt + $track_width / 2}]
            dict set ports $net [list $tx1 $tx2 $yt]
            lappend spans [list $tx1 $tx2 $net]
        }
        set end -1e9
        foreach span [lsort -real -index 0 $spans] {
            lassign $span tx1 tx2 net
            if {$tx1 < $end + 0.3} {
                error "block $B(name): $net overlaps its neighbour on a shared track"
            }
            set end $tx2
        }
    }
    foreach key [array names B stub,*] {
        set net [string range $key 5 end]
        if {![info exists B(track,$net)]} {
            error "block $B(name): net $net has no track"
        }
    }
    set B(x_end) $x_end
    dict set ports VSS_rail [list $B(x0) $x_end $B(y0)]
    dict set ports VDD_rail [list $B(x0) $x_end $y_vdd]
    return $ports
}

# Height from a resistor array's bottom contacts to its top contacts.
proc res_height {info} {
    set top -1e9; set bottom 1e9
    foreach {label at} [lindex $info 1] {
        set top [expr {max($top, [lindex $at 1])}]
        set bottom [expr {min($bottom, [lindex $at 1])}]
    }
    return [expr {$top - $bottom}]
}

# A resistor end onto its net: down to the VSS rail in Metal1, or through
# Via1 just outside the contact and up to the net's track by a stub.
proc res_end {net x y out} {
    global B
    if {$net eq "VSS" && $out < 0} {
        rect metal1 [expr {$x - 0.15}] $B(y0) [expr {$x + 0.15}] $y
        return
    }
    set yv [expr {$y + 0.3 * $out}]
    rect metal1 [expr {$x - 0.18}] [expr {min($y, $yv) - 0.18}] [expr {$x + 0.18}] [expr {max($y, $yv) + 0.18}]
    centred via1 $x $yv 0.2 0.2
    centred metal2 $x $yv 0.2 0.32
    add_stub $net $x $yv n
    set B(end,$net) [list $x $yv]
}

# Place a queued resistor array with its top contacts at y_top and join its
# segments. Of two interleaved resistors, the first joins in Metal1 0.8 um
# outside the contacts, the second in Metal2 through Via1 0.3 um outside.
proc draw_res {item y_top} {
    global B
    lassign $item - cell kind x info names ends n
    set y [expr {$y_top - [res_height $info] / 2.0}]
    place $cell $x $y
    foreach {label at} [lindex $info 1] {
        if {[regexp {^R([12])_(\d+)$} $label -> end k]} {
            set end_at($end,$k) [list [expr {$x + [lindex $at 0]}] [expr {$y + [lindex $at 1]}]]
        }
    }
    set count [llength $names]
    for {set r 0} {$r < $count} {incr r} {
        set segments {}
        for {set k $r} {$k < $n * $count} {incr k $count} { lappend segments $k }
        for {set j 0} {$j < $n - 1} {incr j} {
            # ends 2 are the bottom ones
            set end [expr {$j % 2 ? 1 : 2}]
            set out [expr {$j % 2 ? 1 : -1}]
            lassign $end_at($end,[lindex $segments $j]) xa yc
            lassign $end_at($end,[lindex $segments [expr {$j + 1}]]) xb
            if {$count == 1} {
                rect metal1 [expr {$xa - 0.18}] [expr {$yc - 0.1}] [expr {$xb + 0.18}] [expr {$yc + 0.1}]
            } elseif {$r == 0} {
                set yj [expr {$yc + 0.8 * $out}]
                foreach xe [list $xa $xb] {
                    rect metal1 [expr {$xe - 0.15}] [expr {min($yc, $yj)}] [expr {$xe + 0.15}] [expr {max($yc, $yj)}]
                }
                rect metal1 [expr {$xa - 0.15}] [expr {$yj - 0.1}] [expr {$xb + 0.15}] [expr {$yj + 0.1}]
            } else {
                set yv [expr {$yc + 0.3 * $out}]
                foreach xe [list $xa $xb] {
                    rect metal1 [expr {$xe - 0.18}] [expr {min($yc, $yv) - 0.18}] [expr {$xe + 0.18}] [expr {max($yc, $yv) + 0.18}]
                    centred via1 $xe $yv 0.2 0.2
                }
                rect metal2 [expr {$xa - 0.16}] [expr {$yv - 0.16}] [expr {$xb + 0.16}] [expr {$yv + 0.16}]
            }
        }
        lassign [lindex $ends $r] first last
        lassign $end_at(1,[lindex $segments 0]) xe ye
        res_end $first $xe $ye 1
        set end [expr {$n % 2 ? 2 : 1}]
        lassign $end_at($end,[lindex $segments end]) xe ye
        res_end $last $xe $ye [expr {$n % 2 ? -1 : 1}]
    }
}

proc rail_net {x} {
    global B
    foreach well $B(wells) {
        lassign $well wx1 wx2 net
        if {$x >= $wx1 && $x <= $wx2} { return $net }
    }
    error "block $B(name): x $x lies in no well"
}

# ---------------------------------------------------------------- top-level wiring
#
# Between blocks: Metal4 runs vertical and Metal5 horizontal, over the blocks'
# Metal3 tracks; Via3 drops onto a track.

proc m4 {x y1 y2} { rect metal4 [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.15}] }
proc m5 {y x1 x2} { rect metal5 [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.15}] }
proc v3 {x y} { centred via3 $x $y 0.3 0.3 }
proc v4 {x y} { centred via4 $x $y 0.3 0.3 }

# A track's end in the top cell: block ports, instance origin, mirrored or not.
proc track_at {ports net ox oy {mirror 0} {end right}} {
    lassign [dict get $ports $net] x1 x2 y layer
    set x [expr {$end eq "right" ? $ox + $x2 : $ox + $x1}]
    set y [expr {$mirror ? $oy - $y : $oy + $y}]
    return [list $x $y [expr {$layer eq "" ? 3 : $layer}]]
}

# Join track ends with one Metal4 column at x, extending each track in Metal3.
proc join_at {x ends} {
    set ys {}
    foreach end $ends {
        lassign $end ex ey layer
        if {$layer == 5} {
            m5 $ey $ex $x
            v4 $x $ey
        } else {
            rect metal3 [expr {min($ex, $x) - 0.15}] [expr {$ey - 0.15}] [expr {max($ex, $x) + 0.15}] [expr {$ey + 0.15}]
            v3 $x $ey
        }
        lappend ys $ey
    }
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    m4 $x $y1 [expr {max($y2, $y1 + 0.4)}]
}


# A via stack from metal level `from` up to `to` at (x, y), with pads.
proc stack {x y from to} {
    set metals {metal1 metal2 metal3 metal4 metal5}
    set vias {via1 via2 via3 via4}
    for {set level $from} {$level < $to} {incr level} {
        centred [lindex $metals [expr {$level - 1}]] $x $y 0.36 0.5
        centred [lindex $vias [expr {$level - 1}]] $x $y 0.2 0.2
    }
    centred [lindex $metals [expr {$to - 1}]] $x $y 0.36 0.5
}

# ---------------------------------------------------------------- comparator sides
#
# One cell holds a plate's switches, its comparator and its standby devices;
# B's side is A's mirror image below the axis, so both plate wires have the
# same length.

foreach {a b} {XNA XNB XPA XPB XSP1 XSP2 XSN1 XSN2} {
    if {$SIZE(loop,$a) ne $SIZE(loop,$b)} {
        error "$a and $b differ in size: the mirrored sides need them equal"
    }
}

# Halves of two equal sets of devices, ABBA over and over, so that both
# sides share one centroid: each device is drawn as two halves of its
# fingers. a and b are {instances drain gate source}.
proc abba {a b} {
    global B SIZE
    lassign $a names_a
    lassign $b names_b
    set first [lindex $names_a 0]
    set nf [lindex $SIZE($B(netlist),$first) 3]
    foreach name [concat $names_a $names_b] {
        if {$SIZE($B(netlist),$name) ne $SIZE($B(netlist),$first)} {
            error "$name and $first differ in size: a common-centroid pair needs equal devices"
        }
    }
    if {$nf % 2 || [llength $names_a] != [llength $names_b]} {
        error "$first: a common-centroid pair needs as many devices a side, of an even finger count"
    }
    foreach - $names_a {
        foreach side [list $a $b $b $a] {
            lassign $side - d g s
            dev $first $d $g $s [list fingers [expr {$nf / 2}]]
        }
    }
}

# The switches' nets leave their short tracks at once, up to Metal5 in a gap
# beside the switches, so that the comparator's nets can take the rest of
# those tracks and the channel stays low. Tracks lie near the row that holds
# most of their terminals, to keep the stubs of the inner nodes short; the
# pairs' nets D1 D2 and E1 E2 lie on neighbouring tracks of equal reach.
load lasrc_loop_side -silent
block_start side cmp 0 0 {
    {NA Y T2 F1 Q} {PA TA F2 OUT} {ICH D1 H1 ENB} {EN D2 T3 H2} {T1 E1 PP} {A E2}
    VHR IB VDD
}

# switches beside the plate, the steering switch in a well of its own on ICH
# with its tie, then the VDD well with its tie and the bias standby
dev XNA A NA VSS
well ICH
dev XPA A PA ICH
tie p
well VDD
tie p
dev XSP1 IB EN VDD
align
set up_nets {NA PA ICH EN IB}
set up_x [expr {$B(xn) + 0.3}]
set B(xn) [set B(xp) [expr {$up_x + 0.8 * [llength $up_nets] + 0.5}]]

# PMOS row: bias units as multi-finger devices beside the pairs they feed,
# their fingers no deeper than the input pair's; every PMOS in one well at VDD
lassign $SIZE(cmp,XM1A) - pair_w - pair_nf
set row_finger [expr {$pair_w / $pair_nf}]
bias_units {XMB1} IB IB VDD $row_finger
bias_units {XT1A XT1B XT1C XT1D} T1 IB VDD $row_finger
bias_units {XTAA XTAB XTAC XTAD} TA IB VDD $row_finger

# slope-lead pair ABBA, over RB and CY, then the input pair ABBA with
# dummies at both ends over its first loads, so that D1 and D2 reach from
# the lead pair to the second stage and no further
set x_lead $B(xp)
abba {{XA1A XA1B XA1C} D1 A TA} {{XA2A XA2B XA2C} D2 Y TA}
set x_pair $B(xp)
dummy XM1A VDD
abba {{XM1A XM1B XM1C} D1 A T1} {{XM2A XM2B XM2C} D2 VHR T1}
dummy XM1A VDD

# second stage ABBA over its loads, beside the input pair, then its tail
set x_second $B(xp)
abba {XM3 E1 D1 T2} {XM4 E2 D2 T2}
bias_units {XT2A XT2B} T2 IB VDD $row_finger
bias_units {XT3A XT3B XT3C XT3D} T3 IB VDD $row_finger
dev XM5 F1 E1 T3
dev XM6 F2 E2 T3

# PMOS diode nodes, push-pull and output inverters
set x_out $B(xp)
dev XP1 H1 H1 VDD
dev XP1X H1 H2 VDD
dev XP2X H2 H1 VDD
dev XP2 H2 H2 VDD
dev XOP PP H1 VDD
dev XI1P Q PP VDD
dev XI2P OUT Q VDD
tie p

# NMOS row: RB under the lead pair, the first loads interleaved under the
# input pair, the second loads under the second stage; CY over RB
set B(xn) [expr {max($B(xn), $x_lead - 2.0)}]
res {XRB} {{A Y}}
set B(xn) [expr {max($B(xn), $x_pair)}]
res {XR1 XR2} {{D1 VSS} {D2 VSS}}
set B(xn) [expr {max($B(xn), $x_second)}]
res {XR3 XR4} {{E1 VSS} {E2 VSS}}

# third-stage loads, H sources, push-pull and inverters under their PMOS
set B(xn) [expr {max($B(xn), $x_out - 6.0)}]
dev XN1 F1 F1 VSS
dev XN1X F1 F2 VSS
dev XN2X F2 F1 VSS
dev XN2 F2 F2 VSS
dev XN3 H1 F1 VSS
dev XN4 H2 F2 VSS
dev XON PP F2 VSS
# its long gate's pad would reach over the narrow contacts
dev XPK PP VDD VSS {polycov 50}
dev XI1N Q PP VSS
dev XI2N OUT Q VSS
dev XSN1 OUT ENB VSS
align
set side [block_end]
set side_width $B(x_end)

# CY over RB, its bottom plate on VSS, its top plate through TopMetal1 to a
# via stack beside it on RB's Y end
lassign $SIZE(cmp,XCY) - cy_w cy_l
set cy [kit_cell side_XCY cap_cmim [list w $cy_w l $cy_l]]
lassign [lindex $cy 0] cx1 cy1 cx2 cy2
lassign $B(end,Y) yx yy
set cap_x [expr {$yx - 1.7 - $cx2}]
set cap_y [expr {$B(y0) + 0.4 - $cy1}]
place side_XCY $cap_x $cap_y
# Metal4 down from Y's end, which can sit level with the Metal5 tracks above
stack $yx $yy 2 4
rect metal4 [expr {$yx - 0.18}] $cap_y [expr {$yx + 0.18}] $yy
stack $yx $cap_y 4 5
centred metal5 $yx $cap_y 2.2 2.2
centred via5 $yx $cap_y 1.8 1.8
rect metal6 $cap_x [expr {$cap_y - 1.4}] [expr {$yx + 1.4}] [expr {$cap_y + 1.4}]
set x_vss [expr {$cap_x + $cx1 + 0.3}]
rect metal5 [expr {$x_vss - 0.18}] $B(y0) [expr {$x_vss + 0.18}] [expr {$cap_y + $cy1 + 0.5}]
stack $x_vss $B(y0) 1 5
foreach net $up_nets {
    lassign [dict get $side $net] x1 x2 y
    if {$x2 < $up_x + 0.3} {
        rect metal3 [expr {$x2 - 0.3}] [expr {$y - 0.15}] [expr {$up_x + 0.15}] [expr {$y + 0.15}]
    }
    stack $up_x $y 3 5
    m5 $y $up_x $side_width
    dict set side $net [list $x1 $side_width $y 5]
    set up_x [expr {$up_x + 0.8}]
}
set side_height [expr {$B(y_vdd) + 0.8}]
save lasrc_loop_side

# ---------------------------------------------------------------- latch and drivers
#
# Groups stand in the order of the signal, each with its NMOS under its PMOS.
# The groups that SETB and RSTB drive come last, next to the comparators'
# outputs.

load lasrc_loop_latch -silent
block_start latch latch 0 0 {
    VSS
    {ENL TS CQ Q1 B1 AY1 FY1 CY1 DY1}
    {CQB Q2 B2 AY2 FY2 CY2 DY2}
    {QX BX AZ FZ CY3 DZ}
    {NAX NBX PAX PBX}
    T0 T EN ENB HOLDB HOLD NAN NBN PAN PBN CLK_OUT Q QB NA NB PA PB SETB RSTB VDD
}
tie n
tie p

# standby inverter of the loop, enable buffer, start-up timer
dev XSIN ENB EN VSS
dev XSIP ENB EN VDD
dev XE1N ENL EN VSS
dev XE1P ENL EN VDD
dev XTN T ENL VSS
dev XTP T0 ENL VDD
align

# threshold detector and hold
# its long gate's pad would reach over the narrow contacts
dev XDN TS T VSS {polycov 50}
dev XDP TS T VDD
dev XH1N HOLDB TS VSS
dev XH1P HOLDB TS VDD
dev XH2N HOLD HOLDB VSS
dev XH2P HOLD HOLDB VDD
align

# output buffer
dev XO1N CQ Q VSS
dev XO1P CQ Q VDD
dev XO2N CLK_OUT CQ VSS
dev XO2P CLK_OUT CQ VDD
align
dev XO3N CQB QB VSS
dev XO3P CQB QB VDD
align

# latch, Q half
dev XQ1N Q SETB Q1
dev XQ4N Q HOLD Q1
dev XQ2N Q1 QB Q2
dev XQ3N Q2 VDD VSS
dev XQ1P Q SETB QX
dev XQ4P QX HOLD VDD
dev XQ2P Q QB VDD
dev XQ3P Q VDD VDD
align

# latch, QB half
dev XB1N QB RSTB B1
dev XB4N QB HOLD B1
dev XB2N B1 Q B2
dev XB3N B2 HOLDB VSS
dev XB1P QB RSTB BX
dev XB4P BX HOLD VDD
dev XB2P QB Q VDD
dev XB3P QB HOLDB VDD
align

# NA driver
dev XA1N NAX Q AY1
dev XA2N AY1 NBN AY2
dev XA3N AY2 RSTB VSS
dev XA4N NAX HOLD VSS
dev XA5N NA NAX VSS
dev XA1P AZ Q VDD
dev XA2P AZ NBN VDD
dev XA3P AZ RSTB VDD
dev XA4P NAX HOLD AZ
dev XA5P NA NAX VDD
align

# NB driver
dev XF1N NBX QB FY1
dev XF2N FY1 NAN FY2
dev XF3N FY2 SETB VSS
dev XF4N NBX HOLD VSS
dev XF5N NB NBX VSS
dev XF1P FZ QB VDD
dev XF2P FZ NAN VDD
dev XF3P FZ SETB VDD
dev XF4P NBX HOLD FZ
dev XF5P NB NBX VDD
align

# switch gate senses
foreach {n p gate out} {XV1N XV1P NA NAN XV2N XV2P NB NBN XV3N XV3P PA PAN XV4N XV4P PB PBN} {
    dev $n $out $gate VSS
    dev $p $out $gate VDD
}
align

# PA driver
dev XC1N PAX Q CY1
dev XC2N CY1 PBN CY2
dev XC3N CY2 RSTB CY3
dev XC4N CY3 HOLDB VSS
dev XC5N PA PAX VSS
dev XC1P PAX Q VDD
dev XC2P PAX PBN VDD
dev XC3P PAX RSTB VDD
dev XC4P PAX HOLDB VDD
dev XC5P PA PAX VDD
align

# PB driver
dev XD1N PBX QB DY1
dev XD2N DY1 PAN DY2
dev XD3N DY2 SETB VSS
dev XD4N PBX HOLD VSS
dev XD5N PB PBX VSS
dev XD1P DZ QB VDD
dev XD2P DZ PAN VDD
dev XD3P DZ SETB VDD
dev XD4P PBX HOLD DZ
dev XD5P PB PBX VDD
align

tie n
tie p
set latch [block_end]
set latch_width $B(x_end)
set latch_height [expr {$B(y_vdd) + 0.8}]
save lasrc_loop_latch

# ---------------------------------------------------------------- timer parts

# four rppd legs as sixteen equal segments in series, joined end to end
lassign $SIZE(latch,XR1) - r_w r_l
foreach leg {XR2 XR3 XR4} {
    if {$SIZE(latch,$leg) ne $SIZE(latch,XR1)} { error "$leg differs from XR1" }
}
set r_segments 16
set r_info [kit_cell lasrc_loop_r rppd [list w $r_w l [expr {4 * $r_l / $r_segments}] nx $r_segments bar 0 vias 0]]
load lasrc_loop_r -silent
set r_ends {}
foreach {label at} [lindex $r_info 1] {
    lassign $at x y
    if {[regexp {^R([12])_(\d+)$} $label -> end k]} { set r_end($end,$k) [list $x $y] }
}
for {set k 0} {$k < $r_segments - 1} {incr k} {
    # bottom ends join 0-1, 2-3, ...; top ends join 1-2, 3-4, ...
    set end [expr {$k % 2 ? 1 : 2}]
    lassign $r_end($end,$k) x1 y
    lassign $r_end($end,[expr {$k + 1}]) x2
    rect metal1 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
}
# T0 and T leave in Metal4 from the first and last top ends
foreach k [list 0 [expr {$r_segments - 1}]] {
    lassign $r_end(1,$k) x y
    stack $x $y 1 4
}
save lasrc_loop_r
lassign $SIZE(latch,XC1) - c_w c_l
set c_info [kit_cell lasrc_loop_c cap_cmim [list w $c_w l $c_l]]

# ---------------------------------------------------------------- top cell

load lasrc_loop -silent
box values 0 0 0 0

# timing capacitor centred on the axis y = 0
set ct [kit_cell lasrc_loop_ct cap_cmim [list w $ct_side l $ct_side]]
place lasrc_loop_ct 0 0
set ct_edge [expr {$ct_side / 2.0 + 0.6}]

# comparator sides, B mirrored below the axis
set side_x [expr {$ct_edge + 6.0}]
set side_y 1.0
place lasrc_loop_side $side_x $side_y
place lasrc_loop_side $side_x [expr {-$side_y}] v

# plate wires, mirror images: A from the top plate, B from the bottom plate,
# down to Metal3 before the side and along the plate's track
lassign [track_at $side A $side_x $side_y 0 left] ax ay
set x5 [expr {$ct_edge + 3.0}]
set x3 [expr {$side_x - 1.0}]
rect metal6 [expr {$ct_side / 2.0 - 3.0}] [expr {$ay - 0.9}] [expr {$x5 + 0.9}] [expr {$ay + 0.9}]
centred metal6 $x5 $ay 2.8 2.8
centred metal5 $x5 $ay 2.2 2.2
centred via5 $x5 $ay 1.8 1.8
set by [expr {-$ay}]
m5 $by [expr {$ct_edge - 0.5}] $x5
foreach y [list $ay $by] {
    m5 $y $x5 [expr {$x3 - 1.0}]
    v4 [expr {$x3 - 1.0}] $y
    rect metal4 [expr {$x3 - 1.15}] [expr {$y - 0.15}] [expr {$x3 + 0.15}] [expr {$y + 0.15}]
    v3 $x3 $y
    rect metal3 [expr {$x3 - 0.15}] [expr {$y - 0.15}] [expr {$ax + 0.3}] [expr {$y + 0.15}]
}
tag A metal5 [expr {$x3 - 1.0}] $ay
tag B metal5 [expr {$x3 - 1.0}] $by
puts "plate wires: A and B each [format %.1f [expr {$ax - $ct_edge}]] um from the capacitor's edge to their tracks"

# latch and drivers below the sides, ending where they end, so that the
# columns that join them stand close to both; the timer's capacitor left of
# the latch, under the timing capacitor
set c_half [expr {$c_w / 2.0 + 0.6}]
set right [expr {$side_x + $side_width}]
set latch_x [expr {max($right - $latch_width, -$ct_edge + 2.0 * $c_half + 3.0)}]
set right [expr {max($right, $latch_x + $latch_width)}]
set latch_y [expr {-max($ct_edge, $side_y + $side_height) - 3.0 - $latch_height}]
place lasrc_loop_latch $latch_x $latch_y

# start-up timer: the resistor below the latch, turned a quarter
# anticlockwise, (x, y) -> (-y, x), its T0 and T ends on the left
lassign [lindex $r_info 0] rx1 ry1 rx2 ry2
set r_x [expr {$latch_x + 1.5 + $ry2}]
set r_y [expr {$latch_y - 1.0 - $rx2}]
place lasrc_loop_r $r_x $r_y 270
rect metal1 [expr {$r_x - $ry2}] [expr {$r_y + $rx2 - 0.2}] [expr {$r_x - $ry2 + 1.0}] $latch_y
lassign $r_end(1,0) x y
set t0 [list [expr {$r_x - $y}] [expr {$r_y + $x}]]
lassign $r_end(1,[expr {$r_segments - 1}]) x y
set t [list [expr {$r_x - $y}] [expr {$r_y + $x}]]

set c_x [expr {$latch_x - 3.0 - $c_half}]
set c_y [expr {$latch_y + $latch_height - $c_half}]
place lasrc_loop_c $c_x $c_y

# T0 and T up left of the latch and along their tracks; T0's column stands
# further out, clear of T's run from the resistor
set t_column [expr {$latch_x - 0.5}]
foreach {point track column} [list $t0 T0 [expr {$latch_x - 1.5}] $t T $t_column] {
    lassign $point px py
    lassign [track_at $latch $track $latch_x $latch_y 0 left] tx ty
    rect metal4 $column [expr {$py - 0.15}] $px [expr {$py + 0.15}]
    m4 $column $py $ty
    v3 $column $ty
    rect metal3 [expr {$column - 0.15}] [expr {$ty - 0.15}] [expr {$tx + 0.3}] [expr {$ty + 0.15}]
}
tag xl_t metal4 [expr {[lindex $t 0] - 1.0}] [lindex $t 1]

# the capacitor's top plate out to T's column in TopMetal1, down in Metal5,
# which crosses T0's column
set cy [expr {$c_y + 4.0}]
rect metal6 [expr {$c_x + $c_w / 2.0 - 3.0}] [expr {$cy - 1.4}] [expr {$t_column + 0.4}] [expr {$cy + 1.4}]
centred metal5 [expr {$t_column - 0.6}] $cy 2.0 2.2
centred via5 [expr {$t_column - 0.7}] $cy 1.8 1.8
v4 $t_column $cy
m4 $t_column $cy [lindex $t 1]

# the capacitor's bottom plate along to the latch's VSS rail
rect metal5 [expr {$c_x + $c_half - 1.0}] [expr {min($latch_y - 0.15, $c_y)}] [expr {$c_x + $c_half}] $c_y
m5 $latch_y [expr {$c_x + $c_half - 0.5}] [expr {$latch_x + 0.3}]
stack [expr {$latch_x + 0.3}] $latch_y 1 5

# columns joining the blocks, right of both
set x [expr {$right + 1.0}]
foreach {net ends} {
    VSS {side VSS_rail 0 side VSS_rail 1 latch VSS}
    VDD {side VDD 0 side VDD 1 latch VDD}
    EN {side EN 0 side EN 1 latch EN}
    ENB {side ENB 0 side ENB 1 latch ENB}
    ICH {side ICH 0 side ICH 1}
    VHR {side VHR 0 side VHR 1}
    SETB {side OUT 0 latch SETB}
    RSTB {side OUT 1 latch RSTB}
    NA {side NA 0 latch NA}
    NB {side NA 1 latch NB}
    PA {side PA 0 latch PA}
    PB {side PA 1 latch PB}
    IBC1 {side IB 0}
    IBC2 {side IB 1}
    CLK_OUT {latch CLK_OUT}
} {
    set points {}
    foreach {block track mirror} $ends {
        if {$block eq "side"} {
            set point [track_at $side $track $side_x [expr {$mirror ? -$side_y : $side_y}] $mirror]
        } else {
            set point [track_at $latch $track $latch_x $latch_y]
        }
        if {[string match *_rail $track]} {
            # a rail rises to Metal3 near its end
            lassign $point px py
            set point [list [expr {$px - 1.0}] $py 3]
            stack [lindex $point 0] $py 1 3
        }
        lappend points $point
    }
    join_at $x $points
    tag $net metal4 $x [lindex $points 0 1]
    set x [expr {$x + 0.8}]
}

foreach {net track} {xl_q Q xl_qb QB} {
    lassign [track_at $latch $track $latch_x $latch_y] tx ty
    tag $net metal3 [expr {$tx - 0.3}] $ty
}

save lasrc_loop
gds write ../lasrc_loop.gds
quit -noprompt
