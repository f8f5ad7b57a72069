# ============================================================================
# draw.tcl   placement and channel routing for the drawn cells
# ============================================================================
#
#   source [file join [file dirname [info script]] draw.tcl]
#
# A cell script calls cell_begin, places its devices in rows beside a
# channel of horizontal Metal4 tracks, and calls route_channel, label_ports
# and cell_end. Each device terminal leaves a vertical stub that
# route_channel takes to its net's track. A row under the channel
# (row_side below) hangs from row_top with its gate contacts on top; a row
# over it (row_side above) stands on row_bottom with its gate contacts
# below. The globals each procedure reads are named in it:
#
#   top_cell                 cell being drawn (cell_begin sets it)
#   x, gap                   left edge of the next device in the row, gap after it
#   row_side, row_top, row_bottom
#   tracks, track_pitch, track_width, channel_y
#   track_end_space          between the ends of nets on one track
#   stubs                    terminals waiting for route_channel
#
# Each element of tracks is one track, bottom to top: a net, or a list of
# nets that hold it end to end. Sizes: the generators take w per finger,
# the schematics w in total.

if {![info exists row_side]}        { set row_side below }
if {![info exists track_end_space]} { set track_end_space 2.0 }

# ============================================================================
# Units, shapes and vias
# ============================================================================
proc um {v} { return "[format %.3f $v]um" }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] \
               [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}

# Via centred on x y with its landing metals around it
array set via_metals {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5} via5 {m5 m6} via6 {m6 m7}}
array set via_margin {via1 0.1 via2 0.1 via3 0.1 via4 0.1 via5 0.35 via6 0.2}
proc via {type x y {size 0.2}} {
    global via_metals via_margin
    set h [expr {$size / 2.0}]
    set e [expr {$h + $via_margin($type)}]
    foreach m $via_metals($type) {
        rect $m [expr {$x-$e}] [expr {$y-$e}] [expr {$x+$e}] [expr {$y+$e}]
    }
    rect $type [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}

# Stack from metal a to metal b (1 to 7) at x y
proc stack {a b x y} {
    for {set m $a} {$m < $b} {incr m} {
        switch $m {
            5 { via via5 $x $y 1.0 }
            6 { via via6 $x $y 2.0 }
            default { via via$m $x $y 0.2 }
        }
    }
}

# Stack over an area, so that each level is an array of cuts
proc stack_area {a b x0 y0 x1 y1} {
    global via_margin
    for {set m $a} {$m < $b} {incr m} {
        set v [expr {$m == 5 ? "via5" : ($m == 6 ? "via6" : "via$m")}]
        set e $via_margin($v)
        rect m$m $x0 $y0 $x1 $y1
        rect m[expr {$m+1}] $x0 $y0 $x1 $y1
        rect $v [expr {$x0+$e}] [expr {$y0+$e}] [expr {$x1-$e}] [expr {$y1-$e}]
    }
}

# ============================================================================
# Cell
# ============================================================================
proc cell_begin {name} {
    global top_cell stubs
    set top_cell $name
    set stubs {}
    load $name -force
    units microns
    snap internal
    box values 0 0 0 0
}

# Magic's DRC count is printed for make to judge; the GDS is written last,
# so that a script that stops early leaves none.
proc cell_end {} {
    global top_cell env
    set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "."}]
    file mkdir $out
    select top cell
    drc check
    drc catchup
    puts "$top_cell: Magic DRC errors [drc list count total]"
    cd $out
    writeall force
    gds write $top_cell.gds
    quit -noprompt
}

# ============================================================================
# Placement
# ============================================================================
# Place a generated device with its top edge at ytop and left edge at x
proc place {name device x ytop args} {
    box values [um $x] 0um [um $x] 0um
    magic::gencell sg13g2::$device $name {*}$args
    select cell $name
    set b [box values]
    move s [um [expr {[lindex $b 3] - $ytop}]]
    move e [um [expr {$x - [lindex $b 0]}]]
    select clear
    return [bbox $name]
}

# The same with its bottom edge at ybottom
proc place_up {name device x ybottom args} {
    box values [um $x] 0um [um $x] 0um
    magic::gencell sg13g2::$device $name {*}$args
    select cell $name
    set b [box values]
    move n [um [expr {$ybottom - [lindex $b 1]}]]
    move e [um [expr {$x - [lindex $b 0]}]]
    select clear
    return [bbox $name]
}

# The same at the row's edge next to the channel
proc place_row {name device args} {
    global x row_side row_top row_bottom
    if {$row_side eq "above"} {
        return [place_up $name $device $x $row_bottom {*}$args]
    }
    return [place $name $device $x $row_top {*}$args]
}

# Gate contacts on the channel's side of the row
proc gate_side {} {
    global row_side
    if {$row_side eq "above"} { return {topc 0 botc 1} }
    return {topc 1 botc 0}
}

# Away from the channel: -1 down for a row under it, +1 up for one over it
proc away {} {
    global row_side
    return [expr {$row_side eq "above" ? 1 : -1}]
}

proc bbox {name} {
    select cell $name
    set b [box values]
    select clear
    return $b
}

# A port label of a placed cell, in top-cell coordinates. findlabel leaves
# the box alone when the label is missing, so a box wider than a point is
# taken as a missing label.
proc pin {name label} {
    global top_cell
    set b   [bbox $name]
    set def [instance list celldef $name]
    load $def
    select top cell
    set c [box values]
    findlabel $label
    set l [box values]
    load $top_cell
    if {$l eq $c && [lindex $c 2] - [lindex $c 0] > 0.1} {
        error "$top_cell: no label $label in $name"
    }
    set x [expr {[lindex $l 0] - [lindex $c 0] + [lindex $b 0]}]
    set y [expr {[lindex $l 1] - [lindex $c 1] + [lindex $b 1]}]
    return [list $x $y]
}

# Strip k of a multi-finger device: x of its drain or source strip
proc strips {name nf} {
    set d0 [lindex [pin $name D0] 0]
    set s1 [lindex [pin $name S1] 0]
    set out {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend out [expr {$d0 + $k * ($s1 - $d0)}]
    }
    return $out
}

# Strip x positions and the strip centre y of any finger count
proc strip_xs {name nf} {
    if {$nf == 1} { return [list [lindex [pin $name D] 0] [lindex [pin $name S] 0]] }
    return [strips $name $nf]
}
proc strip_yc {name nf} {
    return [lindex [pin $name [expr {$nf == 1 ? "D" : "D0"}]] 1]
}

# Via2 from a strip to the strap above (up) or below (down) its centre
proc strip_via {xs yc side {strip 0.865}} {
    if {$side eq "up"} {
        rect m3   [expr {$xs-0.13}] [expr {$yc+0.2}] [expr {$xs+0.13}] [expr {$yc+$strip}]
        rect via2 [expr {$xs-0.1}] [expr {$yc+0.3}] [expr {$xs+0.1}] [expr {$yc+$strip-0.06}]
    } else {
        rect m3   [expr {$xs-0.13}] [expr {$yc-$strip}] [expr {$xs+0.13}] [expr {$yc-0.2}]
        rect via2 [expr {$xs-0.1}] [expr {$yc-$strip+0.06}] [expr {$xs+0.1}] [expr {$yc-0.3}]
    }
}

# Place a device with its drain strips centred on yc
proc place_c {name device x yc args} {
    place $name $device $x 0 {*}$args
    set dy [expr {$yc - [lindex [pin $name D0] 1]}]
    select cell $name
    move n [um $dy]
    select clear
    return [bbox $name]
}

# Narrow fingers: the kit's gate contact sits too close to the drain pads,
# and long ones' gate pads reach the drain stubs' vias. An array's Metal2
# gate bar (bar 1) needs the wider gap over narrow fingers too.
proc gate_options {w l {bar 0}} {
    if {$w < 0.3 || ($l > 0.13 && $w >= 0.6)} { return {gate_to_polycont 0.4} }
    if {$w < 0.6} { return [list gate_to_polycont [expr {$bar ? 0.4 : 0.32}]] }
    return {}
}

# ============================================================================
# Channel stubs and tracks
# ============================================================================
proc track_y {net} {
    global tracks track_pitch channel_y
    set i -1
    for {set k 0} {$k < [llength $tracks]} {incr k} {
        if {[lsearch -exact [lindex $tracks $k] $net] >= 0} { set i $k; break }
    }
    if {$i < 0} { error "no track for $net" }
    return [expr {$channel_y + $i * $track_pitch}]
}

# Stub layers: m3 from a strip centre, m3w from a strap's end, m2 from a
# gate, m2x from a resistor head's jog, m2n from a diode's gate (it lands on
# its drain stub where one is under it), m5 and m6 from MIM plates, m5d
# from a Metal5 already drawn down to the track
proc stub {net layer x y} {
    global stubs
    lappend stubs [list $net $layer $x $y]
}

# ============================================================================
# Devices in a row
# ============================================================================
# Small MOS: gate contact on the channel's side, body ring tied to the source
proc mos {name device size gnet dnet snet body} {
    global x gap
    lassign $size w l nf
    set guard [expr {$body ne ""}]
    set b [place_row $name $device {*}[gate_side] w $w l $l nf $nf \
               conn_gates 1 guard $guard set_y_to_guard 0.9 {*}[gate_options $w $l]]
    puts "place $name $b"
    set g [pin $name G]
    # gate: metal2 up from the gate bar; a diode's may land on a drain stub
    set glayer [expr {$gnet eq $dnet ? "m2n" : "m2"}]
    stub $gnet $glayer [lindex $g 0] [lindex $g 1]
    set ys [strip_yc $name $nf]
    set a  [away]
    set k 0
    foreach sx [strip_xs $name $nf] {
        set net [expr {$k % 2 ? $snet : $dnet}]
        stub $net m3 $sx $ys
        rect m1 [expr {$sx-0.13}] [expr {$ys+$a*0.45}] [expr {$sx+0.13}] $ys
        if {$body ne "" && $k % 2} {
            # source strip to the guard ring on the far side
            set yr [expr {$a < 0 ? [lindex $b 1]+0.2 : [lindex $b 3]-0.2}]
            rect m1 [expr {$sx-0.13}] $yr [expr {$sx+0.13}] $ys
        }
        incr k
    }
    set x [expr {[lindex $b 2] + $gap}]
}

# Resistor: both heads reach the channel in metal2, jogged out to its sides
proc res {name size top bottom} {
    global x gap
    lassign $size w l
    set b [place_row $name rppd w $w l $l bar 0 guard 0 vias 0]
    puts "place $name $b"
    set p1 [pin $name R1]
    set p2 [pin $name R2]
    set xr [expr {[lindex $b 2] + 0.6}]
    foreach p [list $p1 $p2] net [list $top $bottom] dx {-0.9 0.9} {
        lassign $p px py
        via via1 $px $py
        set xs [expr {$dx < 0 ? [lindex $b 0] - 0.6 : $xr}]
        rect m2 $px [expr {$py-0.2}] $xs [expr {$py+0.2}]
        stub $net m2x $xs $py
    }
    set x [expr {$xr + 0.6 + $gap}]
}

# MIM: top plate in TopMetal1, bottom plate in Metal5
proc mim {name side top bottom} {
    global x gap
    set b [place_row $name cap_cmim w $side l $side wmax 200 lmax 200]
    set p1 [pin $name C1]
    set p2 [pin $name C2]
    stub $top    m6 [lindex $p1 0] [lindex $p1 1]
    stub $bottom m5 [lindex $p2 0] [lindex $p2 1]
    set x [expr {[lindex $b 2] + $gap + 1.0}]
}

# MIMs of one pair of nets, two to a column under the channel: the lower
# one's plates join the upper one's, TopMetal1 to TopMetal1 and Metal5 to
# Metal5
proc mims {prefix count side top bottom} {
    global x gap
    for {set i 0} {$i < $count} {incr i 2} {
        if {$i + 1 == $count} {
            mim ${prefix}_$i $side $top $bottom
            continue
        }
        set x_col $x
        set upper ${prefix}_$i
        set lower ${prefix}_[expr {$i + 1}]
        mim $upper $side $top $bottom
        set bu [bbox $upper]
        place $lower cap_cmim $x_col [expr {[lindex $bu 1] - $gap}] \
            w $side l $side wmax 200 lmax 200
        foreach pin {C1 C2} layer {m6 m5} h {1.0 0.5} {
            lassign [pin $upper $pin] ux uy
            lassign [pin $lower $pin] lx ly
            rect $layer [expr {$lx-$h}] $ly [expr {$lx+$h}] $uy
        }
    }
}

# The fingers that units give each letter, two a unit, against fingers (a
# dict of letter and finger count)
proc check_units {name units fingers} {
    global top_cell
    dict for {u nf} $fingers {
        set n [expr {2 * [llength [lsearch -all $units $u]]}]
        if {$n != $nf} {
            error "$top_cell: the units of $name give $u $n fingers, not $nf"
        }
    }
}

# Matched array in one diffusion and guard ring: sources on rail, each unit
# (one drain strip and its two fingers) of the device that units names;
# devices maps each unit's letter to its drain net and size (w, l,
# fingers), gate gnet for all. The end dummies have gate, strips and body
# on rail, so that LVS drops them.
proc mos_array {name gnet units devices dummies {device sg13_lv_pmos} {rail VDD}} {
    global x gap top_cell
    lassign [lindex [dict values $devices] 0 1] w l
    set fingers {}
    dict for {u unit} $devices {
        lassign $unit net size
        if {[lrange $size 0 1] ne [list $w $l]} {
            error "$top_cell: $name mixes finger sizes"
        }
        dict set fingers $u [lindex $size 2]
    }
    check_units $name $units $fingers
    set strip_nets [lrepeat [expr {$dummies + 1}] $rail]
    foreach u $units {
        lappend strip_nets [lindex [dict get $devices $u] 0] $rail
    }
    lappend strip_nets {*}[lrepeat $dummies $rail]
    set nf [expr {[llength $strip_nets] - 1}]
    set b [place_row $name $device {*}[gate_side] w $w l $l nf $nf \
               conn_gates 0 guard 1 set_y_to_guard 0.9 {*}[gate_options $w $l 1]]
    puts "place $name $b"
    set ys [strip_yc $name $nf]
    set a  [away]
    set yr [expr {$a < 0 ? [lindex $b 1]+0.2 : [lindex $b 3]-0.2}]
    foreach sx [strips $name $nf] net $strip_nets {
        stub $net m3 $sx $ys
        rect m1 [expr {$sx-0.13}] [expr {$ys+$a*0.45}] [expr {$sx+0.13}] $ys
        if {$net eq $rail} {
            rect m1 [expr {$sx-0.13}] $yr [expr {$sx+0.13}] $ys
        }
    }
    # active gates joined in Metal2, fed at the middle; dummy gates to rail
    set first [pin $name G$dummies]
    set last  [pin $name G[expr {$nf - $dummies - 1}]]
    set gy [lindex $first 1]
    rect m2 [lindex $first 0] [expr {$gy-0.145}] [lindex $last 0] [expr {$gy+0.145}]
    lassign [pin $name G[expr {$nf / 2}]] gx
    stub $gnet m2 $gx $gy
    for {set k 0} {$k < $nf} {incr k} {
        if {$k >= $dummies && $k < $nf - $dummies} { continue }
        lassign [pin $name G$k] dx dy
        stub $rail m2 $dx $dy
    }
    set x [expr {[lindex $b 2] + $gap}]
}

# A block drawn apart reaches its net's track in Metal5
proc down {net x ytop} {
    set yt [track_y $net]
    rect m5 [expr {$x-0.5}] $yt [expr {$x+0.5}] $ytop
    stub $net m5d $x $yt
}

# ============================================================================
# Channel routing
# ============================================================================
# The metal that route_channel draws for a stub, as {layer x0 y0 x1 y1}:
# its climb and its landings (Metal4 lies on its own track, Metal5 drawn
# down by down is left out)
proc stub_shapes {s} {
    lassign $s net layer sx sy
    set yt [track_y $net]
    set t  [expr {$yt > $sy ? 1 : -1}]
    set out {}
    switch $layer {
        m3 {
            lappend out [list m2 [expr {$sx-0.1}] [expr {$sy-$t*0.8}] [expr {$sx+0.1}] $sy]
            lappend out [list m3 [expr {$sx-0.13}] [expr {$sy-$t*0.75}] [expr {$sx+0.13}] [expr {$yt+$t*0.2}]]
        }
        m3w {
            lappend out [list m3 [expr {$sx-0.13}] [expr {$sy-$t*0.2}] [expr {$sx+0.13}] [expr {$yt+$t*0.2}]]
        }
        m2 - m2x - m2n {
            lappend out [list m2 [expr {$sx-0.13}] $sy [expr {$sx+0.13}] $yt]
            foreach m {m2 m3} {
                lappend out [list $m [expr {$sx-0.2}] [expr {$yt-0.2}] [expr {$sx+0.2}] [expr {$yt+0.2}]]
            }
        }
        m5 {
            lappend out [list m5 [expr {$sx-0.5}] $sy [expr {$sx+0.5}] $yt]
        }
        m6 {
            lappend out [list m6 [expr {$sx-1.0}] $sy [expr {$sx+1.0}] $yt]
            lappend out [list m5 [expr {$sx-0.85}] [expr {$yt-0.85}] [expr {$sx+0.85}] [expr {$yt+0.85}]]
        }
    }
    set norm {}
    foreach r $out {
        lassign $r m x0 y0 x1 y1
        lappend norm [list $m [expr {min($x0,$x1)}] [expr {min($y0,$y1)}] \
                              [expr {max($x0,$x1)}] [expr {max($y0,$y1)}]]
    }
    return $norm
}

# Tracks run from a net's leftmost stub to its rightmost, and a port's on to
# x_port at the left; nets that share a track stay track_end_space apart. A
# stub climbs in its own layer, and its via stack lands on the track.
proc route_channel {x_port} {
    global stubs tracks track_width track_end_space ports top_cell

    # A Metal5 coming down from a block must not cross a rising Metal5
    foreach d $stubs {
        lassign $d dnet dlayer dx
        if {$dlayer ne "m5d"} { continue }
        foreach s $stubs {
            lassign $s net layer sx
            if {$net ne $dnet && ($layer eq "m5" || $layer eq "m6") && abs($sx - $dx) < 2.0
                && [track_y $net] > [track_y $dnet]} {
                error "$top_cell: $dnet's Metal5 at x $dx meets the stub of $net at x $sx"
            }
        }
    }

    # No two nets' stubs come closer than their metal's spacing
    set shapes {}
    foreach s $stubs {
        lassign $s net
        foreach r [stub_shapes $s] { lappend shapes [list $net {*}$r] }
    }
    set n [llength $shapes]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $shapes $i] na la ax0 ay0 ax1 ay1
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $shapes $j] nb lb bx0 by0 bx1 by1
            if {$na eq $nb || $la ne $lb} { continue }
            set space [expr {$la eq "m6" ? 1.64 : 0.21}]
            set gx [expr {max($ax0 - $bx1, $bx0 - $ax1)}]
            set gy [expr {max($ay0 - $by1, $by0 - $ay1)}]
            if {$gx < $space && $gy < $space} {
                error "$top_cell: $la of $na at x [format %.2f $ax0] meets $nb at x [format %.2f $bx0]"
            }
        }
    }

    array set span {}
    foreach s $stubs {
        lassign $s net layer sx sy
        set yt [track_y $net]
        # toward the track: +1 from a row under the channel, -1 from one over it
        set t [expr {$yt > $sy ? 1 : -1}]
        switch $layer {
            m3 {
                # via on the strip's far side, clear of narrow fingers' gate pads
                rect m2 [expr {$sx-0.1}] [expr {$sy-$t*0.8}] [expr {$sx+0.1}] $sy
                rect m3 [expr {$sx-0.13}] [expr {$sy-$t*0.75}] [expr {$sx+0.13}] [expr {$yt+$t*0.2}]
                rect via2 [expr {$sx-0.1}] [expr {$sy-$t*0.65}] [expr {$sx+0.1}] [expr {$sy-$t*0.3}]
                rect m4 [expr {$sx-0.13}] [expr {$yt-0.25}] [expr {$sx+0.13}] [expr {$yt+0.25}]
                rect via3 [expr {$sx-0.1}] [expr {$yt-0.15}] [expr {$sx+0.1}] [expr {$yt+0.15}]
            }
            m2 - m2x {
                rect m2 [expr {$sx-0.13}] $sy [expr {$sx+0.13}] $yt
                stack 2 4 $sx $yt
            }
            m3w {
                rect m3 [expr {$sx-0.13}] [expr {$sy-$t*0.2}] [expr {$sx+0.13}] [expr {$yt+$t*0.2}]
                rect m4 [expr {$sx-0.13}] [expr {$yt-0.25}] [expr {$sx+0.13}] [expr {$yt+0.25}]
                rect via3 [expr {$sx-0.1}] [expr {$yt-0.15}] [expr {$sx+0.1}] [expr {$yt+0.15}]
            }
            m2n {
                # on a drain stub's metal3 where one is under it, else to the track
                set top 4
                foreach o $stubs {
                    lassign $o onet olayer ox
                    if {$onet eq $net && $olayer eq "m3" && abs($ox - $sx) < 0.45} { set top 3 }
                }
                rect m2 [expr {$sx-0.13}] $sy [expr {$sx+0.13}] $yt
                stack 2 $top $sx $yt
            }
            m6 {
                rect m6 [expr {$sx-1.0}] $sy [expr {$sx+1.0}] $yt
                stack 4 6 $sx $yt
            }
            m5 {
                rect m5 [expr {$sx-0.5}] $sy [expr {$sx+0.5}] $yt
                stack 4 5 $sx $yt
            }
            m5d {
                stack 4 5 $sx $yt
            }
            default { error "$top_cell: no stub layer $layer" }
        }
        if {![info exists span($net)]} { set span($net) [list $sx $sx] }
        lassign $span($net) a b
        set span($net) [list [expr {min($a,$sx)}] [expr {max($b,$sx)}]]
    }
    foreach lane $tracks {
        set drawn {}
        foreach net $lane {
            if {![info exists span($net)]} { continue }
            lassign $span($net) a b
            if {[lsearch $ports $net] >= 0} { set a [expr {min($a, $x_port)}] }
            set a [expr {$a - 0.5}]
            set b [expr {$b + 0.5}]
            foreach {other oa ob} $drawn {
                if {$a < $ob + $track_end_space && $oa < $b + $track_end_space} {
                    error "$top_cell: $net and $other overlap on one track"
                }
            }
            lappend drawn $net $a $b
            set yt [track_y $net]
            set h  [expr {$track_width / 2.0}]
            rect m4 $a [expr {$yt-$h}] $b [expr {$yt+$h}]
            puts "track $net [format {%.2f %.2f %.2f} $yt $a $b]"
        }
    }
}

# ============================================================================
# Ports
# ============================================================================
# Each port is labelled on its track at x_port, or where places (a list of
# net {x y layer}) puts it, and numbered in the order of ports.
proc label_ports {x_port {places {}}} {
    global ports
    set i 1
    foreach net $ports {
        if {[dict exists $places $net]} {
            lassign [dict get $places $net] lx ly layer
        } else {
            lassign [list $x_port [track_y $net] metal4] lx ly layer
        }
        box values [um [expr {$lx-0.3}]] [um [expr {$ly-0.2}]] [um [expr {$lx+0.3}]] [um [expr {$ly+0.2}]]
        label $net c $layer
        port make $i
        incr i
    }
}
