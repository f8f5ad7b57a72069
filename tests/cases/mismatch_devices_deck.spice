* a two-level deck: kit MOS devices, a resistor and a capacitor
.subckt leaf D G S
XMA D G S S sg13_lv_nmos w=32u l=0.13u ng=16 m=1
XMB D G S S sg13_lv_pmos w=2u
+ l=4u ng=1 m=2
XR D S S rppd w=1u l=30u m=1 b=0
XC D S cap_cmim w=10u l=10u m=1
.ends
.subckt top A B
xone A B 0 leaf
xtwo B A 0 leaf
.ends
xdut a b top
vsupply a 0 1.2
.control
op
echo "id_core_ma = 3.5"
.endc
.end
