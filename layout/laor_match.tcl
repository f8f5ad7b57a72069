# ============================================================================
# laor_match.tcl   drawn input DC block and output series capacitor
# ============================================================================
#
#   magic -dnull -noconsole -rcfile <kit magicrc> layout/laor_match.tcl
#
# Writes laor_match.mag (with its capacitor cells) and laor_match.gds in the
# folder it runs in.

source [file join [file dirname [info script]] draw.tcl]

# ----------------------------------------------------------------------------
# Sizes (um)
# ----------------------------------------------------------------------------
set cblk_side       57.68  ;# C_blk, RFIN-INPUT
set cout_side       50.0   ;# C_out, OUT-RFOUT

# Drawing
set cap_gap         10.0   ;# between the two capacitors
set strap_w         5.0    ;# plate straps to the ports
set strap_l         5.0    ;# beyond the capacitor's edge

set ports {RFIN INPUT OUT RFOUT}

# ============================================================================
# Cell
# ============================================================================
cell_begin laor_match

# Each capacitor's top plate leaves upward in TopMetal1 from its centre, and
# its bottom plate downward in Metal5, so that the two plates' straps never
# run side by side. Ports sit on the straps' ends.
set places {}
set x 0.0
foreach {name side top bottom} [list xcblk $cblk_side RFIN INPUT \
                                     xcout $cout_side OUT  RFOUT] {
    lassign [place $name cap_cmim $x 0.0 w $side l $side wmax 200 lmax 200] bx0 by0 bx1 by1
    lassign [pin $name C1] cx cy
    set h [expr {$strap_w / 2.0}]
    set y_top    [expr {$by1 + $strap_l}]
    set y_bottom [expr {$by0 - $strap_l}]
    rect m6 [expr {$cx-$h}] $cy [expr {$cx+$h}] $y_top
    rect m5 [expr {$cx-$h}] $y_bottom [expr {$cx+$h}] [expr {$by0+1.0}]
    dict set places $top    [list $cx [expr {$y_top-1.0}]    metal6]
    dict set places $bottom [list $cx [expr {$y_bottom+1.0}] metal5]
    set x [expr {$bx1 + $cap_gap}]
}

label_ports 0 $places
cell_end
