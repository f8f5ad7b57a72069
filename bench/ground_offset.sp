laor core currents against an offset between the cells' VSS
* ============================================================================
* ground_offset.sp   core currents, laor_bias's VSS offset by +-5 mV
* ============================================================================

* ----------------------------------------------------------------------------
* Supply, enable and reference as the stage's benches have them; laor_bias
* on a VSS of its own, OUT through the choke's DC resistance
* ----------------------------------------------------------------------------
vdd      vdd      0        {vdd}
ven      en_s     0        {vdd}
ren      en_s     en       1k
.include bench/pins.inc

vbiasvss vss_bias 0        0
rchoke   vdd      out      {choke_dc}
xbias    iref en cancel nref nb enb cancelb vdd vss_bias   laor_bias
xamp     g out nref nb enb cancelb trim2 trim1 trim0 vdd 0 laor_amp

* ----------------------------------------------------------------------------
* Copy of the core held at the stage's bias, as in choke_dc.sp
* ----------------------------------------------------------------------------
vghold   g_hold   0        0.4
vhold    out_hold 0        1.2
vchold   vc_hold  0        1.2
vpghold  pg_hold  0        1.2
vsource  vss_copy 0        0
xalone   g_hold pg_hold out_hold vc_hold out_hold vss_copy   laor_core

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Core NMOS and PMOS currents at -5, 0 and +5 mV on laor_bias's VSS
* ----------------------------------------------------------------------------
setplot const
let pmos_ua = vector(3)
let nmos_ma = vector(3)
let k = 0
foreach offset -5m 0 5m
  alter vbiasvss dc = $offset
  op
  let bias = v(g)
  set g_level = "$&bias"
  let bias = v(out)
  set out_level = "$&bias"
  let bias = v(xamp.vc)
  set vc_level = "$&bias"
  let bias = v(xamp.pg)
  set pg_level = "$&bias"
  alter vghold  dc = $g_level
  alter vhold   dc = $out_level
  alter vchold  dc = $vc_level
  alter vpghold dc = $pg_level
  op
  let bias = i(vsource)
  set both = "$&bias"
  alter vpghold dc = $out_level
  op
  let const.pmos_ua[const.k] = ($both - i(vsource)) * 1e6
  let const.nmos_ma[const.k] = i(vsource) * 1e3
  let const.k = const.k + 1
end
setplot const
let pmos_low   = (pmos_ua[0] / pmos_ua[1] - 1) * 100
let pmos_high  = (pmos_ua[2] / pmos_ua[1] - 1) * 100
let nmos_low   = (nmos_ma[0] / nmos_ma[1] - 1) * 100
let nmos_high  = (nmos_ma[2] / nmos_ma[1] - 1) * 100
let pmos_zero  = pmos_ua[1]
let nmos_zero  = nmos_ma[1]
echo "pmos_ua = $&pmos_zero"
echo "pmos_minus_5mv_pct = $&pmos_low"
echo "pmos_plus_5mv_pct = $&pmos_high"
echo "nmos_ma = $&nmos_zero"
echo "nmos_minus_5mv_pct = $&nmos_low"
echo "nmos_plus_5mv_pct = $&nmos_high"
.endc
.end
