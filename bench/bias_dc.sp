laor_bias currents into copies of the replica loads, enabled and disabled
* ============================================================================
* bias_dc.sp   NREF and NB leg currents, EN-low supply current
* ============================================================================

* ----------------------------------------------------------------------------
* Supply, enable and reference, as the stage's benches have them
* ----------------------------------------------------------------------------
vdd      vdd    0      {vdd}
ven      en_s   0      {vdd}
ren      en_s   en     1k
.include bench/pins.inc

* The cell's own supply current through an ammeter
vcell    vdd    vdd_c  0
xdut     iref en nref nb enb vdd_c 0   laor_bias

* ----------------------------------------------------------------------------
* NREF load: the DC path of the NMOS replica bias (shift resistor, its
* diode, and the replica without its cascode), through an ammeter
* ----------------------------------------------------------------------------
vnref    nref     nref_l   0
xrshift  nref_l   rgate    0       rppd          w=1u  l=15u b=0
xmshift  rgate    rgate    0  0    sg13_lv_nmos  w=16u l=0.13u ng=8
xmrep    nref_l   rgate    0  0    sg13_lv_nmos  w=64u l=0.13u ng=32

* ----------------------------------------------------------------------------
* NB load: the PMOS replica bias's sink at trim code 100 (12 units of
* 0.3u/4u) into a copy of its PMOS mirror diode, through an ammeter
* ----------------------------------------------------------------------------
xmleg    leg      nb       0  0    sg13_lv_nmos  w=3.6u l=4u ng=12
vleg     mirror   leg      0
xmmirror mirror   mirror   vdd vdd sg13_lv_pmos  w=32u l=2u ng=8

.control
op
let nref_ua   = i(vnref)*1e6
let nb_leg_ua = i(vleg)*1e6
let ratio     = nref_ua / nb_leg_ua
let idd_on_ua = i(vcell)*1e6
echo "nref_ua = $&nref_ua"
echo "nb_leg_ua = $&nb_leg_ua"
echo "nref_over_leg = $&ratio"
echo "idd_on_ua = $&idd_on_ua"

* EN low: the mirror and leg are off
alter ven dc = 0
op
let idd_off_ua  = i(vcell)*1e6
let nref_off_ua = i(vnref)*1e6
echo "idd_off_ua = $&idd_off_ua"
echo "nref_off_ua = $&nref_off_ua"
.endc
.end
