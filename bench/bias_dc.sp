laor_bias currents into the replica biases, enabled and disabled
* ============================================================================
* bias_dc.sp   NREF and PREF currents, EN-low supply current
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
xdut     iref en cancel nref pref enb cancelb vdd_c 0   laor_bias

* ----------------------------------------------------------------------------
* Loads: laor_nbias and laor_pbias themselves, from the netlists that make
* writes of their schematics, each through an ammeter, with OUT at the
* supply as the choke holds it at DC
* ----------------------------------------------------------------------------
.include build/netlist/laor_nbias.spice
.include build/netlist/laor_pbias.spice

vnref    nref   nref_l 0
vpref    pref   pref_l 0
xnload   nref_l g_l vc_l enb vdd 0                         laor_nbias
xpload   pref_l vdd pg_l trim2 trim1 trim0 enb cancelb vdd 0   laor_pbias

.control
op
let nref_ua   = i(vnref)*1e6
let pref_ua   = i(vpref)*1e6
let ratio     = nref_ua / pref_ua
let idd_on_ua = i(vcell)*1e6
echo "nref_ua = $&nref_ua"
echo "pref_ua = $&pref_ua"
echo "nref_over_pref = $&ratio"
echo "idd_on_ua = $&idd_on_ua"

* EN low: the mirrors are off
alter ven dc = 0
op
let idd_off_ua  = i(vcell)*1e6
let nref_off_ua = i(vnref)*1e6
let pref_off_ua = i(vpref)*1e6
echo "idd_off_ua = $&idd_off_ua"
echo "nref_off_ua = $&nref_off_ua"
echo "pref_off_ua = $&pref_off_ua"
.endc
.end
