# ============================================================================
# laor_amp.tcl   drawn core and replica biases of the gain stage
# ============================================================================
#
#   magic -dnull -noconsole -rcfile <kit magicrc> layout/laor_amp.tcl
#
# Writes laor_amp.mag (with its device cells) and laor_amp.gds in the
# folder it runs in, build/layout under make. Sizes per finger: the
# generators take w per finger, the schematics w in total.

source [file join [file dirname [info script]] draw.tcl]

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------
# Core row (laor_core XMN, XMC; laor_nbias XMR, XMRC)
set core_w          2.0   ;# finger width, all core-row devices
set core_l          0.13
set core_nf         500   ;# XMN, split in halves about the replica
set cascode_nf      250   ;# XMC, in cascode_pieces above the core
set cascode_pieces  4
set nrep_nf         32    ;# laor_nbias XMR, centred in the core row
set nrep_cas_nf     16    ;# laor_nbias XMRC, over XMR in the cascode row
set dummy_nf        2     ;# each end of the core row

# PMOS cross-quad: core XMP (body OUT) and replica XMR (body PS), each split
# in halves. The canceller plans 75 and 44 fingers.
set pcore_w         2.0
set pcore_nf        75
set prep_w          2.0
set prep_nf         44

# Capacitors (side, um)
set cc_side         3.6    ;# C_c, PG-G
set cb_side         2.0    ;# C_b, OUT-PG
set cvc_side        57.5   ;# VC decoupling, cvc_count squares
set cvc_count       1
set cd_side         36.5   ;# supply decoupling
set cdecn_side      57.7   ;# replica gate decoupling, cdecn_count squares
set cdecn_count     2
set cdecp_side      31.6   ;# PR decoupling
set csource_side    44.7   ;# PS decoupling

# Resistors (w, l)
set rshift_size     {1.0 15.0}   ;# NREF-REPLICA_GATE
set rfeedn_size     {2.0 2.78}   ;# R_G, REPLICA_GATE-G
set rfeedp_size     {0.5 97.0}   ;# PB-PG

# Small MOS: w per finger, l, fingers
set moffn_size      {1.0  0.13 1}
set mvcoff_size     {1.0  0.13 1}
set mshift_size     {2.0  0.13 8}
set msinkc_size     {2.0  0.13 2}
set msink_size      {2.0  0.13 2}
set mpmirror_size   {4.0  2.0  8}
set mpvc_size       {4.0  2.0  16}
# VC mirror pair, interdigitated by drain strip: each unit is one drain
# strip and its two fingers, A on MIRROR (XMPMIRROR), B on VC (XMPVC),
# symmetric about the centre, with dummy fingers at both ends
set vc_mirror_units {B B A B B A A B B A B B}
set vc_mirror_dummy 1
set mvc_size        {0.4  1.0  1}
set menable_size    {4.0  0.13 1}
set mtrim_size      {1.0  0.13 1}
# Trim-leg mirror in one diffusion, by drain strip as the VC pair: A
# MDIODE (the PREF diode), B MLEG, C MLEG2, D MLEG1, E MLEG0, each
# symmetric about the centre, with dummy fingers at both ends; 0.2 um
# fingers keep the diode's current density of the first trim (F44).
set mdiode_size     {0.2  4.0  12}
set mleg_size       {0.2  4.0  2}
set mleg2_size      {0.2  4.0  16}
set mleg1_size      {0.2  4.0  8}
set mleg0_size      {0.2  4.0  4}
set leg_units       {C A D C A E C A D C B C D A C E A C D A C}
set leg_dummy       1
set norp_size       {1.0  0.13 2}   ;# CANCELB and ENB PMOS in series
set norn_size       {0.5  0.13 1}   ;# ENB and CANCELB NMOS, each
set moffp_size      {1.0  0.13 1}
set mirror_off_size {1.0  0.13 1}
set mdrain_size     {4.0  0.13 1}

# Drain hold of the PMOS replica (laor_pbias). RSENSE and the nine
# RREFERENCE units are one row of rppd units with a dummy at each end:
# D dummy, S RSENSE, R the reference chain in order, left to right.
set hold_resistor_size  {1.0  8.0}
set hold_resistor_units {D R R R R S R R R R R D}
# XMSENSE (A) beside XMREFERENCE (B), XMSENSE_CASCODE (A) beside
# XMREFERENCE_CASCODE (B): each letter two fingers, A B B A
set hold_sense_size     {2.0  2.0  4}
set hold_cascode_size   {2.0  2.0  4}
set hold_pair_units     {A B B A}
# XMMIRROR (A), XMSENSE_SOURCE (B) and XMREFERENCE_SOURCE (C) in one array
# of 4u/2u fingers, B and C in the middle, a dummy finger at both ends
set hold_mirror_size    {4.0  2.0  8}
set hold_source_size    {4.0  2.0  2}
set hold_mirror_units   {A A B C A A}
set hold_mirror_dummy   1

# Source and gate shift of the PMOS replica (laor_pbias): RSOURCE and the
# eight RSHIFT units in one row of rppd units with a dummy at each end: D
# dummy, S RSOURCE (OUT to PS), R the shift chain from PB to PR in order.
set shift_resistor_size  {1.0  5.4}
set shift_resistor_units {D R R R R S R R R R D}

# Drawing
set gap             1.5    ;# between devices in a row
set unit_gap        1.0    ;# between the pieces of matched devices
set track_pitch     1.4
set track_width     0.6
set gate_bus_w      6.0    ;# G, metal3 under the core row, TopMetal1 over it
set rail_w          3.0    ;# VSS and OUT metal4 rails of the core block
set wide_space      0.24   ;# M3.e, M4.e: beside a line over 0.39 um wide

# Channel tracks, bottom to top. A MOS gate's track lies above its source
# and drain tracks; VSS lies between OUT and G as their shield. NREF comes
# down from the replica cascode over the middle of the row, so its track is
# the top one and its Metal5 meets no capacitor's rising stub. PG lies low,
# next to VSS, so that its stubs and track stay short. A track shared by
# nets, as {T0 GATE_BIAS}, holds them end to end: the drain hold's nets,
# and PB, take the tracks of nets that end before them or start after
# them, so that the channel, and the core block over it, stay where they
# were. PS lies under OUT: RSOURCE's PS head climbs in Metal3 under its
# OUT head's Metal2 stub. PBIAS_MIRROR is laor_pbias's MIRROR, apart from
# laor_nbias's.
set tracks {VDD {PS SENSE} {OUT REFERENCE} VSS PG {T0 GATE_BIAS} {T1 SENSE_CASCODE}
            {T2 CASCODE} {PB LEG} {SINK REPLICA_DRAIN} {VC PBIAS_MIRROR} MIRROR
            REPLICA_GATE G PR ENABLE PREF TRIM0 TRIM1 TRIM2 ENB CANCELB NREF}
set track_end_space 2.0    ;# between the ends of nets on one track
set x_port         -6.0    ;# port labels, left of the channel
set ports  {G OUT NREF PREF ENB CANCELB TRIM2 TRIM1 TRIM0 VDD VSS}

# ============================================================================
# Procedures of this cell
# ============================================================================
# Matched MOS of one orientation side by side, without guard rings: each
# letter of units is two fingers (one drain strip) of the device that
# devices maps it to, as {name gate drain source}; a run of one letter is
# one placed piece, named after its device and numbered
proc mos_units {device size units devices} {
    global gap unit_gap
    lassign $size w l nf
    dict for {u dev} $devices {
        check_units [lindex $dev 0] $units [list $u $nf]
    }
    set row_gap $gap
    set gap $unit_gap
    set pieces [dict create]
    set runs {}
    foreach u $units {
        if {[llength $runs] && [lindex $runs end 0] eq $u} {
            lset runs end 1 [expr {[lindex $runs end 1] + 2}]
        } else {
            lappend runs [list $u 2]
        }
    }
    set i 0
    foreach run $runs {
        lassign $run u fingers
        lassign [dict get $devices $u] name gnet dnet snet
        dict incr pieces $name
        set k [expr {[dict get $pieces $name] - 1}]
        if {[incr i] == [llength $runs]} { set gap $row_gap }
        mos ${name}_$k $device [list $w $l $fingers] $gnet $dnet $snet ""
    }
}

# Two MOS in series in one diffusion, each finger's gate apart: the strips
# on nets left to right, the fingers' gates on gates, the body ring on the
# first strip. The middle strip joins the two and needs no wire. The
# strips are drawn 0.12 um wider than the kit's, so that each gate's
# Metal2 clears the other's landing on its track.
proc mos_series {name device size gates nets} {
    global x gap
    lassign $size w l nf
    if {$nf != 2 || [llength $gates] != 2 || [llength $nets] != 3} {
        error "laor_amp: $name is two fingers, two gates and three strips"
    }
    set b [place_row $name $device {*}[gate_side] w $w l $l nf 2 \
               conn_gates 0 guard 1 set_y_to_guard 0.9 gate_to_diffcont 0.25 \
               {*}[gate_options $w $l]]
    puts "place $name $b"
    foreach k {0 1} gnet $gates {
        lassign [pin $name G$k] gx gy
        stub $gnet m2 $gx $gy
    }
    set ys [strip_yc $name 2]
    set a  [away]
    set yr [expr {$a < 0 ? [lindex $b 1]+0.2 : [lindex $b 3]-0.2}]
    foreach sx [strips $name 2] net $nets k {0 1 2} {
        if {$k == 1} { continue }
        stub $net m3 $sx $ys
        rect m1 [expr {$sx-0.13}] [expr {$ys+$a*0.45}] [expr {$sx+0.13}] $ys
        if {$k == 0} {
            # first strip to the body ring on the far side
            rect m1 [expr {$sx-0.13}] $yr [expr {$sx+0.13}] $ys
        }
    }
    set x [expr {[lindex $b 2] + $gap}]
}

# Row of identical rppd units in one generated cell: D a dummy on VSS, S
# the unit from the first net of s_nets (top) to its second (bottom), R a
# chain, left to right from chain's first net at the first R's top through
# its prefix numbered to its last net, one unit's far end to the next
# one's near end, alternately at the bottom and the top. VSS heads at the
# bottom join a Metal1 bar, which climbs outside both end dummies to their
# top heads; other nets' top heads climb in Metal2, and their bottom heads
# in Metal3 over their own unit. Neighbours join in Metal1, units with
# another between over it in Metal3, or in Metal4 where a bottom head
# climbs between them. Returns the bar's y.
proc res_row {name size units s_nets chain} {
    global x row_top gap
    lassign $size w l
    lassign $s_nets s_top s_bottom
    lassign $chain first prefix final
    if {[lindex $units 0] ne "D" || [lindex $units end] ne "D"} {
        error "laor_amp: $name needs a dummy at each end"
    }
    set n       [llength $units]
    set last    [llength [lsearch -all $units R]]
    set outside [list VSS $s_top $s_bottom $first $final]
    set b [place $name rppd $x $row_top w $w l $l nx $n bar 0 guard 0 vias 0]
    puts "place $name $b"
    lassign $b bx0 by0 bx1 by1
    set ends [dict create top {} bottom {}]
    set j 0
    for {set k 0} {$k < $n} {incr k} {
        switch [lindex $units $k] {
            D { set t VSS;    set o VSS }
            S { set t $s_top; set o $s_bottom }
            R {
                incr j
                set in  [expr {$j == 1 ? $first : "$prefix[expr {$j - 1}]"}]
                set out [expr {$j == $last ? $final : "$prefix$j"}]
                if {$j % 2} { set t $in; set o $out } else { set t $out; set o $in }
            }
        }
        dict lappend ends top    [list $t [pin $name R1_$k]]
        dict lappend ends bottom [list $o [pin $name R2_$k]]
    }
    # bottom heads that climb, by x
    set risers {}
    foreach head [dict get $ends bottom] {
        lassign $head net p
        if {$net ne "VSS" && [lsearch -exact $outside $net] >= 0} {
            lappend risers [lindex $p 0]
        }
    }
    set y_bar [expr {[lindex [pin $name R2_0] 1] - 0.85}]
    set x_left  [expr {$bx0 - 0.5}]
    set x_right [expr {$bx1 + 0.5}]
    rect m1 [expr {$x_left-0.15}] [expr {$y_bar-0.15}] [expr {$x_right+0.15}] [expr {$y_bar+0.15}]
    foreach end {top bottom} {
        set heads [dict get $ends $end]
        for {set k 0} {$k < $n} {incr k} {
            lassign [lindex $heads $k] net p
            lassign $p px py
            if {$net eq "VSS" && $end eq "bottom"} {
                rect m1 [expr {$px-0.15}] $y_bar [expr {$px+0.15}] $py
                continue
            }
            set partner -1
            for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
                if {[lindex $heads $i 0] eq $net} { set partner $i }
            }
            if {$partner >= 0 && $net ne "VSS"} {
                lassign [lindex $heads $partner 1] qx qy
                if {$partner == $k + 1} {
                    rect m1 $px [expr {$py-0.1}] $qx [expr {$py+0.1}]
                } else {
                    set m 3
                    foreach rx $risers {
                        if {$rx > $px && $rx < $qx} { set m 4 }
                    }
                    stack 1 $m $px $py
                    stack 1 $m $qx $qy
                    rect m$m $px [expr {$py-0.15}] $qx [expr {$py+0.15}]
                }
            }
            if {[lsearch -exact $outside $net] < 0} { continue }
            if {$end eq "top"} {
                via via1 $px $py
                stub $net m2 $px $py
            } else {
                set yt [lindex [pin $name R1_$k] 1]
                stack 1 3 $px $py
                rect m3 [expr {$px-0.13}] $py [expr {$px+0.13}] $yt
                stub $net m3w $px $yt
            }
        }
    }
    # the bar up to the dummies' top heads
    foreach xr [list $x_left $x_right] k [list 0 [expr {$n - 1}]] {
        lassign [lindex [dict get $ends top] $k 1] px py
        rect m1 [expr {$xr-0.15}] $y_bar [expr {$xr+0.15}] [expr {$py+0.1}]
        rect m1 $xr [expr {$py-0.1}] $px [expr {$py+0.1}]
    }
    set x [expr {$x_right + 0.15 + $gap}]
    return $y_bar
}

# Substrate tie from x0 to x1 under a Metal1 line of VSS at y, which its
# Metal1 meets from below (LU.b: N+ within 20 um of a tie)
proc tie {x0 x1 y} {
    rect psd [expr {$x0-0.1}] [expr {$y-1.3}] [expr {$x1+0.1}] [expr {$y-0.5}]
    rect psc $x0 [expr {$y-1.15}] $x1 [expr {$y-0.65}]
    rect m1  $x0 [expr {$y-1.3}] $x1 [expr {$y-0.15}]
}

# Half of a cross-quad PMOS, its gate contacts on top, in a guard ring
proc quad_place {name size ytop xleft} {
    lassign $size w l nf
    return [place $name sg13_lv_pmos $xleft $ytop w $w l $l nf $nf topc 1 botc 0 \
                conn_gates 1 guard 1 set_y_to_guard 0.9]
}

# Its straps, and its wires out to a corridor beside it at edge
proc quad_wire {name size gnet dnet snet edge side slot} {
    global corridor_step
    lassign $size w l nf
    lassign [bbox $name] bx0 by0 bx1 by1
    set yc    [strip_yc $name $nf]
    set half  [expr {$w / 2.0 - 0.135}]
    set xs_all [strip_xs $name $nf]
    set k 0
    foreach s $xs_all {
        strip_via $s $yc [expr {$k % 2 == 0 ? "up" : "down"}] $half
        incr k
    }
    # straps: drain over the upper half, source over the lower half, each
    # half - 0.105 wide (0.76 um at 2 um fingers) and wide_space apart
    global wide_space
    set yd [expr {$yc + $half / 2.0 + 0.05}]
    set ys [expr {$yc - $half / 2.0 - 0.05}]
    set inner [expr {$wide_space / 2.0}]
    set outer [expr {$half - 0.105 + $inner}]
    rect m3 [expr {$bx0+0.3}] [expr {$yc+$inner}] [expr {$bx1-0.3}] [expr {$yc+$outer}]
    rect m3 [expr {$bx0+0.3}] [expr {$yc-$outer}] [expr {$bx1-0.3}] [expr {$yc-$inner}]
    # guard ring to the source strap
    set ring [lindex [pin $name B] 1]
    set s1   [lindex $xs_all 1]
    stack 1 3 $s1 $ring
    rect m3 [expr {$s1-0.2}] $ring [expr {$s1+0.2}] [expr {$yc-0.2}]
    # corridor positions: gate (m2) and drain, source (m3), outward by slot
    set edge [expr {$side eq "w" ? $edge - 0.6 : $edge + 0.6}]
    set dir  [expr {$side eq "w" ? -1 : 1}]
    set xg [expr {$edge + $dir * $corridor_step * (2*$slot)}]
    set xd [expr {$edge + $dir * $corridor_step * (4 + 2*$slot)}]
    set xs [expr {$edge + $dir * $corridor_step * (5 + 2*$slot)}]
    set strap_x [expr {$side eq "w" ? $bx0 + 0.3 : $bx1 - 0.3}]
    rect m3 $strap_x [expr {$yd-0.2}] $xd [expr {$yd+0.2}]
    rect m3 $strap_x [expr {$ys-0.2}] $xs [expr {$ys+0.2}]
    stub $dnet m3w $xd $yd
    stub $snet m3w $xs $ys
    lassign [pin $name G] gx gy
    rect m2 $gx [expr {$gy-0.145}] $xg [expr {$gy+0.145}]
    rect m2 [expr {$xg-0.13}] [expr {$gy-0.145}] [expr {$xg+0.13}] [expr {$gy+0.145}]
    stub $gnet m2 $xg $gy
}

# ============================================================================
# Cell
# ============================================================================
cell_begin laor_amp

# ----------------------------------------------------------------------------
# Device row, top edges on row_top, stubs going up into the channel
# ----------------------------------------------------------------------------
set row_top 0.0
set x 0.0

# laor_nbias
mos xnbias_moff     sg13_lv_nmos $moffn_size  ENB          REPLICA_GATE VSS  VSS
mos xnbias_mvcoff   sg13_lv_nmos $mvcoff_size ENB          VC           VSS  VSS
mos xnbias_mshift   sg13_lv_nmos $mshift_size REPLICA_GATE REPLICA_GATE VSS  VSS
mos xnbias_msink    sg13_lv_nmos $msink_size  REPLICA_GATE SINK         VSS  VSS
mos xnbias_msinkc   sg13_lv_nmos $msinkc_size NREF         MIRROR       SINK ""
mos xnbias_mvc      sg13_lv_nmos $mvc_size    VC           VC           VSS  VSS
mos_array xnbias_mpair MIRROR $vc_mirror_units \
    [list A [list MIRROR $mpmirror_size] B [list VC $mpvc_size]] $vc_mirror_dummy
res xnbias_rshift $rshift_size NREF         REPLICA_GATE
res xnbias_rfeed  $rfeedn_size REPLICA_GATE G
mims xnbias_cdec $cdecn_count $cdecn_side REPLICA_GATE VSS

# laor_core passives; C_c and C_b next to the cross-quad keep PG short
mims xcore_cvc $cvc_count $cvc_side VC VSS
mim xcore_cd     $cd_side     VDD  VSS
mim xcore_cc     $cc_side     PG   G
mim xcore_cb     $cb_side     PG   OUT

# PMOS cross-quad: core A (body OUT) and replica B (body PS), each half in
# a well of its own, A B over B A. Each half's drain and source straps and
# gate bar leave sideways into a corridor and climb there to the channel;
# the lower half's wires run outside the upper half's. The four halves are
# placed first, so that each column's corridor clears its wider half.
set quad_gap      1.5
set corridor_step 0.7

set pc_half [expr {$pcore_nf / 2}]
set pr_half [expr {$prep_nf / 2}]
set pc_a [list $pcore_w 0.13 $pc_half]
set pc_b [list $pcore_w 0.13 [expr {$pcore_nf - $pc_half}]]
set pr_a [list $prep_w 0.13 $pr_half]
set pr_b [list $prep_w 0.13 [expr {$prep_nf - $pr_half}]]
if {min($pc_half, $pr_half) < 1} {
    error "laor_amp: the cross-quad needs at least 2 fingers a device"
}
set corridor [expr {$corridor_step * 8 + 1.2}]
set qx0 [expr {$x + $corridor}]
set qpark [expr {$qx0 + 2000.0}]
# upper row first: its height sets the lower row's top; the right column
# is placed clear, then moved next to the wider left half
set bul [quad_place xpbias_mr_b $pr_b $row_top $qx0]
set bur [quad_place xcore_mp_b  $pc_b $row_top $qpark]
set y_low [expr {min([lindex $bul 1], [lindex $bur 1]) - $quad_gap}]
set bll [quad_place xcore_mp_a  $pc_a $y_low $qx0]
set blr [quad_place xpbias_mr_a $pr_a $y_low $qpark]
set qx1 [expr {max([lindex $bul 2], [lindex $bll 2]) + $quad_gap}]
foreach name {xcore_mp_b xpbias_mr_a} {
    select cell $name
    move w [um [expr {$qpark - $qx1}]]
    select clear
}
set qx2 [expr {max([lindex [bbox xcore_mp_b] 2], [lindex [bbox xpbias_mr_a] 2])}]
quad_wire xpbias_mr_b $pr_b PR REPLICA_DRAIN PS  $qx0 w 0
quad_wire xcore_mp_b  $pc_b PG VSS           OUT $qx2 e 0
quad_wire xcore_mp_a  $pc_a PG VSS           OUT $qx0 w 1
quad_wire xpbias_mr_a $pr_a PR REPLICA_DRAIN PS  $qx2 e 1
set x [expr {$qx2 + $corridor + $gap}]

# laor_pbias
mim xpbias_csource $csource_side VDD PS
res_row xpbias_rsource_shift $shift_resistor_size $shift_resistor_units \
    {OUT PS} {PB SHIFT PR}
res xpbias_rfeed   $rfeedp_size  PB  PG
mim xpbias_cdec    $cdecp_side   VDD PR
set x_hold $x
mos xpbias_mdrain  sg13_lv_nmos $mdrain_size  ENABLE REPLICA_DRAIN SENSE ""
set y_hold_bar [res_row xpbias_rhold $hold_resistor_size $hold_resistor_units \
                    {SENSE VSS} {REFERENCE REFERENCE VSS}]
mos_units sg13_lv_nmos $hold_sense_size $hold_pair_units {
    A {xpbias_msense             GATE_BIAS SENSE_CASCODE SENSE}
    B {xpbias_mreference         GATE_BIAS GATE_BIAS     REFERENCE}
}
mos_units sg13_lv_nmos $hold_cascode_size $hold_pair_units {
    A {xpbias_msense_cascode     CASCODE   PR            SENSE_CASCODE}
    B {xpbias_mreference_cascode CASCODE   CASCODE       GATE_BIAS}
}
# the hold's NMOS have no guard ring of their own
tie $x_hold [expr {$x - $gap}] $y_hold_bar
mos_array xpbias_mmirror PBIAS_MIRROR $hold_mirror_units [list \
    A [list PBIAS_MIRROR $hold_mirror_size] \
    B [list PB           $hold_source_size] \
    C [list CASCODE      $hold_source_size]] $hold_mirror_dummy
mos xpbias_moff_mirror sg13_lv_pmos $mirror_off_size ENABLE PBIAS_MIRROR VDD VDD
mos xpbias_menable sg13_lv_nmos $menable_size ENABLE PBIAS_MIRROR LEG ""
mos xpbias_mtrim2  sg13_lv_nmos $mtrim_size   TRIM2  LEG T2  ""
mos xpbias_mtrim1  sg13_lv_nmos $mtrim_size   TRIM1  LEG T1  ""
mos xpbias_mtrim0  sg13_lv_nmos $mtrim_size   TRIM0  LEG T0  ""
mos_array xpbias_mleg_mirror PREF $leg_units [list \
    A [list PREF $mdiode_size] \
    B [list LEG  $mleg_size] \
    C [list T2   $mleg2_size] \
    D [list T1   $mleg1_size] \
    E [list T0   $mleg0_size]] $leg_dummy sg13_lv_nmos VSS
mos_series xpbias_mnorp sg13_lv_pmos $norp_size {CANCELB ENB} {VDD NOR_SERIES ENABLE}
mos xpbias_mnorn_enb    sg13_lv_nmos $norn_size   ENB     ENABLE VSS VSS
mos xpbias_mnorn_cancel sg13_lv_nmos $norn_size   CANCELB ENABLE VSS VSS
mos xpbias_moff    sg13_lv_pmos $moffp_size   ENABLE PR  VDD VDD
set row_right $x


# ----------------------------------------------------------------------------
# Core block: VSS rail, G bus, core row, cascode row, VC band, OUT rail
# ----------------------------------------------------------------------------
set channel_y   [expr {$row_top + 2.5}]
set channel_top [expr {$channel_y + ([llength $tracks] - 1) * $track_pitch}]

set hw      [expr {$core_w / 2.0}]
set strip   [expr {$hw - 0.135}]            ;# half-length of a drain strip
set p_core  [expr {$core_l + 0.38}]         ;# finger pitch
set row_gap 0.5                             ;# between devices in the core row
# X bands reach 0.105 um from the strip centres; the straps beside them,
# VSS below and the cascodes' drains above, keep 0.76 um and stand
# wide_space off them
set band_edge 0.105
set strap_w   [expr {$strip - $band_edge}]
set y_vs1     [expr {$band_edge - $wide_space}] ;# VSS strap, from y_c
set y_vs0     [expr {$y_vs1 - $strap_w}]
set y_ds0     [expr {$wide_space - $band_edge}] ;# drain straps, from y_cc
set y_ds1     [expr {$y_ds0 + $strap_w}]

set y_vss   [expr {$channel_top + 4.0}]     ;# VSS rail, bottom edge
set y_gb0   [expr {$y_vss + $rail_w + 1.0}] ;# G bus, bottom edge
set y_gb1   [expr {$y_gb0 + $gate_bus_w}]
set y_c     [expr {$y_gb1 + $hw + 0.5}]     ;# core row centre
set y_cc    [expr {$y_c + $core_w + 1.5}]   ;# cascode row centre
set y_out   [expr {$y_cc + $hw + 2.0}]      ;# OUT rail, bottom edge

# The core's gate is contacted below the row only, so that no gate metal
# lies under the X band; the cascode's above the row only, for the same reason.
set core_opts [list w $core_w l $core_l topc 1 botc 1 conn_gates 1 guard 0]
set mn_opts   [list w $core_w l $core_l topc 0 botc 1 conn_gates 1 guard 0]
set x0    15.0
set xc    $x0
set half  [expr {$core_nf / 2}]
set row   {}
foreach {name nf} [list xcore_dummy_l $dummy_nf xcore_mn_l $half \
                        xnbias_mr $nrep_nf xcore_mn_r [expr {$core_nf - $half}] \
                        xcore_dummy_r $dummy_nf] {
    set opts [expr {[string match *dummy* $name] ? $core_opts : $mn_opts}]
    set b [place_c $name sg13_lv_nmos $xc $y_c {*}$opts nf $nf]
    lappend row $name $nf $b
    set xc [expr {[lindex $b 2] + $row_gap}]
}
set x_end [expr {$xc - $row_gap}]

# Straps: VSS below the strip centres, X (REPLICA_X over the replica) above
rect m3 $x0 [expr {$y_c+$y_vs0}] $x_end [expr {$y_c+$y_vs1}]
rect m4 $x0 [expr {$y_c+$y_vs0}] $x_end [expr {$y_c+$y_vs1}]
rect via3 [expr {$x0+0.1}] [expr {$y_c-$strip+0.1}] [expr {$x_end-0.1}] [expr {$y_c-0.2}]
foreach {name nf b} $row {
    lassign $b bx0 by0 bx1 by1
    set xs [strips $name $nf]
    set k 0
    foreach s $xs {
        set drain [expr {$k % 2 == 0}]
        if {[string match *dummy* $name]} {
            strip_via $s $y_c down $strip
            # strip up to the gate plate: the dummy's gate on VSS
            rect m2 [expr {$s-0.1}] [expr {$y_c+$strip}] [expr {$s+0.1}] [expr {$y_c+$hw+0.1}]
        } elseif {$drain} {
            strip_via $s $y_c up $strip
        } else {
            strip_via $s $y_c down $strip
        }
        incr k
    }
    if {[string match *dummy* $name]} {
        rect m2 $bx0 [expr {$y_c+$hw+0.075}] $bx1 [expr {$y_c+$hw+0.365}]
    }
    if {[string match xcore_mn* $name]} {
        rect m3 $bx0 [expr {$y_c+$band_edge}] $bx1 [expr {$y_cc-$band_edge}]
        rect m4 $bx0 [expr {$y_c+$band_edge}] $bx1 [expr {$y_c+$strip}]
        rect via3 [expr {$bx0+0.1}] [expr {$y_c+0.2}] [expr {$bx1-0.1}] [expr {$y_c+$strip-0.1}]
        # gate band and vias down to the G bus
        rect m2 $bx0 [expr {$y_c-$hw-1.265}] $bx1 [expr {$y_c-$hw-0.075}]
        rect via2 [expr {$bx0+0.3}] [expr {$y_c-$hw-1.165}] [expr {$bx1-0.3}] [expr {$y_c-$hw-0.6}]
        # VSS straps down to the rail every 10 um
        for {set xv [expr {$bx0+2.0}]} {$xv < $bx1-1.0} {set xv [expr {$xv+10.0}]} {
            rect m4 $xv [expr {$y_vss+0.5}] [expr {$xv+1.0}] [expr {$y_c-0.2}]
        }
    }
    if {$name eq "xnbias_mr"} {
        # REPLICA_X up to the replica cascode; gate band apart from G's
        rect m3 $bx0 [expr {$y_c+$band_edge}] $bx1 [expr {$y_cc-$band_edge}]
        rect m2 $bx0 [expr {$y_c-$hw-1.265}] $bx1 [expr {$y_c-$hw-0.075}]
        set x_rep  [expr {($bx0 + $bx1) / 2.0}]
        set x_rep0 $bx0
        set x_rep1 $bx1
    }
}
# X joins the two halves in Metal4 over REPLICA_X
set y_xb0 [expr {$y_c+$strip+0.35}]
set y_xb1 [expr {$y_cc-$band_edge}]
rect m4 [expr {$x_rep0-3.0}] $y_xb0 [expr {$x_rep1+3.0}] $y_xb1
foreach xv [list [expr {$x_rep0-1.5}] [expr {$x_rep1+1.5}]] {
    rect via3 [expr {$xv-1.0}] [expr {$y_xb0+0.1}] [expr {$xv+1.0}] [expr {$y_xb1-0.1}]
}

# G bus (metal3) with TopMetal1 over it, fed at both ends
set x_gl [expr {$x0 - 2.5}]
set x_gr [expr {$x_end + 2.5}]
rect m3 [expr {$x_gl-1.0}] $y_gb0 [expr {$x_gr+1.0}] $y_gb1
rect m6 [expr {$x_gl-1.0}] $y_gb0 [expr {$x_gr+1.0}] $y_gb1
set y_gmid [expr {($y_gb0 + $y_gb1) / 2.0}]
# arrays of cuts at both ends: the feed stays under 2 ohm
stack_area 3 6 [expr {$x_gl-1.0}] [expr {$y_gb0+0.3}] [expr {$x_gl+1.5}] [expr {$y_gb1-0.3}]
stack_area 3 6 [expr {$x_gr-1.5}] [expr {$y_gb0+0.3}] [expr {$x_gr+1.0}] [expr {$y_gb1-0.3}]

# VSS rail with a substrate tie under it
set x_vss [expr {$x0 - 11.0}]
rect m4   [expr {$x_vss-1.0}] $y_vss $x_end [expr {$y_vss+$rail_w}]
# diffusion past the contact's ends by 0.1 um (Cnt.c)
rect psd  [expr {$x0-0.1}] [expr {$y_vss+1.1}] [expr {$x_end+0.1}] [expr {$y_vss+1.9}]
rect psc  $x0 [expr {$y_vss+1.25}] $x_end [expr {$y_vss+1.75}]
rect m1   $x0 [expr {$y_vss+1.1}] $x_end [expr {$y_vss+1.9}]
for {set xv [expr {$x0+1.0}]} {$xv < $x_end-1.0} {set xv [expr {$xv+20.0}]} {
    # clear of REPLICA_GATE's Metal2 feed
    if {abs($xv - $x_rep) < 2.0} { continue }
    stack 1 4 $xv [expr {$y_vss+1.5}]
}

# REPLICA_GATE down from its band in Metal2, under the G bus
stub REPLICA_GATE m2 $x_rep [expr {$y_c-$hw-0.67}]

# Cascode pieces over the quarters of the core halves
set cas_opts [list w $core_w l $core_l topc 1 botc 0 conn_gates 1 guard 0]
set centres {}
foreach {name nf b} $row {
    if {[string match xcore_mn* $name]} {
        lassign $b bx0 by0 bx1 by1
        set q [expr {($bx1 - $bx0) / 4.0}]
        lappend centres [expr {$bx0 + $q}] [expr {$bx0 + 3*$q}]
    }
}
set left   $cascode_nf
set pieces {}
for {set i 0} {$i < $cascode_pieces} {incr i} {
    set nf [expr {$left / ($cascode_pieces - $i)}]
    set left [expr {$left - $nf}]
    set name xcore_mc_$i
    set b [place_c $name sg13_lv_nmos 0 $y_cc {*}$cas_opts nf $nf]
    set cx [lindex $centres $i]
    select cell $name
    move e [um [expr {$cx - ([lindex $b 0] + [lindex $b 2]) / 2.0}]]
    select clear
    set b [bbox $name]
    lappend pieces $name $nf $b
    lassign $b bx0 by0 bx1 by1
    set k 0
    foreach s [strips $name $nf] {
        strip_via $s $y_cc [expr {$k % 2 == 0 ? "up" : "down"}] $strip
        incr k
    }
    rect m3 $bx0 [expr {$y_cc+$y_ds0}] $bx1 [expr {$y_cc+$y_ds1}]
    rect m4 $bx0 [expr {$y_cc+$y_ds0}] $bx1 [expr {$y_cc+$y_ds1}]
    rect via3 [expr {$bx0+0.1}] [expr {$y_cc+0.2}] [expr {$bx1-0.1}] [expr {$y_cc+$strip-0.1}]
    for {set xv [expr {$bx0+1.0}]} {$xv < $bx1-1.0} {set xv [expr {$xv+8.0}]} {
        rect m4 $xv [expr {$y_cc+0.2}] [expr {$xv+1.0}] [expr {$y_out+0.5}]
    }
    if {$i == 0} { set cas_x0 $bx0 }
    set cas_x1 $bx1
}

# Replica cascode over the replica: sources on REPLICA_X, drains on NREF
set b [place_c xnbias_mrc sg13_lv_nmos 0 $y_cc {*}$cas_opts nf $nrep_cas_nf]
select cell xnbias_mrc
move e [um [expr {$x_rep - ([lindex $b 0] + [lindex $b 2]) / 2.0}]]
select clear
lassign [bbox xnbias_mrc] bx0 by0 bx1 by1
set k 0
foreach s [strip_xs xnbias_mrc $nrep_cas_nf] {
    strip_via $s $y_cc [expr {$k % 2 == 0 ? "up" : "down"}] $strip
    incr k
}
rect m3 $bx0 [expr {$y_cc+$y_ds0}] $bx1 [expr {$y_cc+$y_ds1}]
set x_nref $x_rep

# Replica cascode dummies at both ends, gate contacted below so that the VC
# band misses it; strips, gate and a Metal5 drop to the VSS strap under the
# core row are all VSS.
set dum_opts [list w $core_w l $core_l topc 0 botc 1 conn_gates 1 guard 0]
foreach side {l r} {
    set name xnbias_mrc_dummy_$side
    set b [place_c $name sg13_lv_nmos 0 $y_cc {*}$dum_opts nf $dummy_nf]
    set w_dum [expr {[lindex $b 2] - [lindex $b 0]}]
    set xl [expr {$side eq "l" ? $bx0 - $row_gap - $w_dum : $bx1 + $row_gap}]
    select cell $name
    move e [um [expr {$xl - [lindex $b 0]}]]
    select clear
    lassign [bbox $name] dx0 dy0 dx1 dy1
    foreach s [strip_xs $name $dummy_nf] {
        strip_via $s $y_cc up $strip
        rect m2 [expr {$s-0.1}] [expr {$y_cc-$hw-0.1}] [expr {$s+0.1}] [expr {$y_cc-$strip}]
    }
    rect m2 $dx0 [expr {$y_cc-$hw-0.365}] $dx1 [expr {$y_cc-$hw-0.075}]
    rect m3 $dx0 [expr {$y_cc+0.2}] $dx1 [expr {$y_cc+$strip}]
    set xd [expr {($dx0 + $dx1) / 2.0}]
    set yd [expr {$y_cc + ($strip + 0.2) / 2.0}]
    via via3 $xd $yd
    via via4 $xd $yd
    via via4 $xd [expr {$y_c-0.48}]
    rect m5 [expr {$xd-0.3}] [expr {$y_c-0.78}] [expr {$xd+0.3}] [expr {$yd+0.3}]
}
stack 3 5 $x_nref [expr {$y_cc+0.5}]

# VC band over the cascode gate bars, OUT rail above it
set x_vc  [expr {$x0 - 5.5}]
set x_out [expr {$x0 - 8.5}]
rect m2 [expr {$x_vc-1.0}] [expr {$y_cc+$hw+0.075}] $cas_x1 [expr {$y_cc+$hw+1.3}]
stack 2 5 $x_vc [expr {$y_cc+$hw+0.9}]
rect m4 [expr {$x_out-1.0}] $y_out $cas_x1 [expr {$y_out+$rail_w}]
stack 4 5 $x_out [expr {$y_out+1.0}]

# Core block to the channel in Metal5
down VSS  $x_vss  [expr {$y_vss+1.0}]
stack 4 5 $x_vss [expr {$y_vss+0.7}]
down G    $x_gl   $y_gmid
down G    $x_gr   $y_gmid
down NREF $x_nref [expr {$y_cc+0.5}]
down VC   $x_vc   [expr {$y_cc+$hw+0.9}]
down OUT  $x_out  [expr {$y_out+1.0}]

# ----------------------------------------------------------------------------
# Channel, ports, write
# ----------------------------------------------------------------------------
route_channel $x_port
# G on the TopMetal1 bar at its left end, OUT and VSS on their rails
label_ports $x_port [dict create \
    G   [list $x_gl [expr {$y_gb1-1.0}] metal6] \
    OUT [list [expr {$x_out+3.0}] [expr {$y_out+$rail_w/2.0}] metal4] \
    VSS [list [expr {$x_vss+3.0}] [expr {$y_vss+$rail_w/2.0}] metal4]]
cell_end
