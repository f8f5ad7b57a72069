# ============================================================================
# laor_bias.tcl   drawn reference, 260 uA source, enable and cancel inverters
# ============================================================================
#
#   magic -dnull -noconsole -rcfile <kit magicrc> layout/laor_bias.tcl
#
# Writes laor_bias.mag (with its device cells) and laor_bias.gds in the
# folder it runs in. Sizes per finger: the generators take w per finger,
# the schematic w in total.

source [file join [file dirname [info script]] draw.tcl]

# ----------------------------------------------------------------------------
# Sizes: w per finger, l, fingers
# ----------------------------------------------------------------------------
# NMOS mirror: MREF (NB diode) and MLEG (its leg), interdigitated by drain
# strip in one diffusion, A on NB, B on LEG, symmetric about the centre,
# with dummy fingers at both ends
set mref_size       {0.3  4.0  8}
set mleg_size       {0.3  4.0  16}
set nmirror_units   {B B A B A B B A B A B B}
set nmirror_dummy   1

# PMOS mirror: MPD (PD diode), MPOUT (NREF) and MPREF (PREF), the same
# way, A on PD, B on NREF and C on PREF at the centre, in the row over the
# channel
set mpd_size        {4.0  2.0  8}
set mpout_size      {4.0  2.0  104}
set mpref_size      {4.0  2.0  4}
set pmirror_units   {B B B B B B B B B B B B B B B B A B B B B B B B B B A B C C B A B B B B B B B B B A B B B B B B B B B B B B B B B B}
set pmirror_dummy   1

set mcascode_size   {2.4  0.5  4}
set menable_size    {4.0  0.13 1}
set moff_size       {1.0  0.13 1}
set minvp_size      {1.0  0.13 1}
set minvn_size      {0.5  0.13 1}
set mcancelp_size   {1.0  0.13 1}
set mcanceln_size   {0.5  0.13 1}

set rpin_size       {1.0  58.0}    ;# RPIN, w l
set cnb_side        25.8           ;# CNB, NB decoupling

# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------
set gap             1.5    ;# between devices in a row
set track_pitch     1.4
set track_width     0.6
set x_port         -6.0

# Channel tracks, bottom to top. Each gate's track lies above its device's
# source and drain tracks in the row under the channel, and PD, the gate of
# the row over it, below VDD and NREF. The row over the channel starts
# after the small devices, and its tracks lie above those of the devices
# under it, so that stubs from the two rows never share a height.
set tracks {VSS LEG CASCODE ENB CANCELB NB IREF PD VDD EN CANCEL NREF PREF}
set ports  {IREF EN CANCEL NREF PREF ENB CANCELB VDD VSS}

# ============================================================================
# Cell
# ============================================================================
cell_begin laor_bias

# ----------------------------------------------------------------------------
# Row under the channel
# ----------------------------------------------------------------------------
set row_side below
set row_top  0.0
set x        0.0

mos xmcancelp sg13_lv_pmos $mcancelp_size CANCEL CANCELB VDD     VDD
mos xmcanceln sg13_lv_nmos $mcanceln_size CANCEL CANCELB VSS     VSS
mos xminvp    sg13_lv_pmos $minvp_size    EN     ENB     VDD     VDD
mos xminvn    sg13_lv_nmos $minvn_size    EN     ENB     VSS     VSS
mos xmoff     sg13_lv_pmos $moff_size     EN     PD      VDD     VDD
mos xmenable  sg13_lv_nmos $menable_size  EN     PD      CASCODE ""
mos xmcascode sg13_lv_nmos $mcascode_size IREF   CASCODE LEG     ""
set x_over $x
res xrpin $rpin_size IREF NB
mos_array xnmirror NB $nmirror_units [list A [list NB $mref_size] B [list LEG $mleg_size]] \
    $nmirror_dummy sg13_lv_nmos VSS
mim xcnb $cnb_side NB VSS

# ----------------------------------------------------------------------------
# Row over the channel
# ----------------------------------------------------------------------------
set channel_y  [expr {$row_top + 2.5}]
set row_side   above
set row_bottom [expr {$channel_y + ([llength $tracks] - 1) * $track_pitch + 2.5}]
set x          $x_over

mos_array xpmirror PD $pmirror_units [list A [list PD $mpd_size] B [list NREF $mpout_size] \
    C [list PREF $mpref_size]] $pmirror_dummy

# ----------------------------------------------------------------------------
# Channel, ports, write
# ----------------------------------------------------------------------------
route_channel $x_port
label_ports $x_port
cell_end
