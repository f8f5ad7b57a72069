laor core NMOS transfer and core current against the supply
* ============================================================================
* core_dc.sp   core NMOS gm/ID, a3/a1 and current against VDD
* ============================================================================

.include bench/dut.inc

* TRIM2 for the supply steps below
.csparam trim_bit2 = {trim_bit2}

vport1   rfin   0      0
rload    rfout  0      50

* ----------------------------------------------------------------------------
* Copy of the core held at the stage's bias: gate swept, OUT, VC and PG
* held, its VSS through an ammeter
* ----------------------------------------------------------------------------
vsweep   g_sweep  0        0.4
vhold    out_hold 0        1.2
vchold   vc_hold  0        1.2
vpghold  pg_hold  0        1.2
vsource  vss_copy 0        0
xalone   g_sweep pg_hold out_hold vc_hold out_hold vss_copy   laor_core

.control
set num_threads=1
op
let bias = v(vdd)
set supply = "$&bias"

* ----------------------------------------------------------------------------
* Core current at 1.08, 1.2 and 1.32 V; EN, and TRIM2 if the code sets it,
* follow the supply, the reference keeps its own. Each bias is copied onto
* xalone, PMOS off.
* ----------------------------------------------------------------------------
setplot const
let id_levels = vector(3)
foreach level 1.08 1.2 1.32
  alter vdd    dc = $level
  alter ven    dc = $level
  let trim2_level = $level * trim_bit2
  alter vtrim2 dc = $&trim2_level
  op
  let bias = v(xdut.g)
  set vg_level = "$&bias"
  let bias = v(xdut.out)
  set vout_level = "$&bias"
  let bias = v(xdut.xamp.vc)
  set vc_level = "$&bias"
  alter vsweep  dc = $vg_level
  alter vhold   dc = $vout_level
  alter vchold  dc = $vc_level
  alter vpghold dc = $vout_level
  op
  let k = floor(($level - 1.08) / 0.12 + 0.5)
  let id_levels[k] = i(vsource)
end
let id_low      = id_levels[0] * 1e3
let id_nominal  = id_levels[1] * 1e3
let id_high     = id_levels[2] * 1e3
let spread      = abs(id_low / id_nominal - 1) * 100
let spread_high = abs(id_high / id_nominal - 1) * 100
if spread_high > spread
  let spread = spread_high
end
set low_ma     = "$&id_low"
set nominal_ma = "$&id_nominal"
set high_ma    = "$&id_high"
set spread_pct = "$&spread"

* ----------------------------------------------------------------------------
* Back at the corner's supply: gate sweep of the copy, PMOS off
* ----------------------------------------------------------------------------
alter vdd    dc = $supply
alter ven    dc = $supply
let trim2_level = $supply * trim_bit2
alter vtrim2 dc = $&trim2_level
op
let bias = v(xdut.g)
set vg_bias = "$&bias"
let bias = v(xdut.out)
set vout_bias = "$&bias"
let bias = v(xdut.xamp.vc)
set vc_bias = "$&bias"
let bias = v(xdut.xamp.pg)
set vpg_bias = "$&bias"
alter vhold   dc = $vout_bias
alter vchold  dc = $vc_bias
alter vpghold dc = $vpg_bias
alter vsweep  dc = $vg_bias
op
let bias = i(vsource)
set id_both = "$&bias"
alter vpghold dc = $vout_bias
op
let bias = ($id_both - i(vsource)) * 1e6
set id_pmos = "$&bias"
dc vsweep 0.15 0.75 1m
let id   = i(vsource)
let gm   = deriv(id)
let g2   = deriv(gm)
let g3   = deriv(g2)
let gmid = gm/id
let a3a1 = g3/(6*gm)
meas dc gm_over_id find gmid at=$vg_bias
meas dc a3_over_a1 find a3a1 at=$vg_bias
meas dc id_core    find id   at=$vg_bias
let id_ma = id_core*1e3
echo "vg_bias = $vg_bias"
echo "id_core_ma = $&id_ma"
echo "id_pmos_ua = $id_pmos"
echo "id_core_1v08_ma = $low_ma"
echo "id_core_1v20_ma = $nominal_ma"
echo "id_core_1v32_ma = $high_ma"
echo "core_vdd_spread_pct = $spread_pct"
.endc
.end
