laor core PMOS current against the choke's DC resistance
* ============================================================================
* choke_dc.sp   core PMOS current at 4.08 and 0.1 ohm of choke
* ============================================================================

.include bench/dut.inc

vport1   rfin   0      0
rload    rfout  0      50

* ----------------------------------------------------------------------------
* Copy of the core held at the stage's bias: G, OUT, VC and PG held, its
* VSS through an ammeter; PG held at OUT turns its PMOS off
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
* Core PMOS current at the design's choke, then at 0.1 ohm of DC resistance
* ----------------------------------------------------------------------------
setplot const
let pmos_ua = vector(2)
let out_v   = vector(2)
let k = 0
foreach resistance 4.08 0.1
  alterparam choke_dc = $resistance
  reset
  op
  let bias = v(xdut.g)
  set g_level = "$&bias"
  let bias = v(xdut.out)
  set out_level = "$&bias"
  let bias = v(xdut.xamp.vc)
  set vc_level = "$&bias"
  let bias = v(xdut.xamp.pg)
  set pg_level = "$&bias"
  let const.out_v[const.k] = v(xdut.out)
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
  let const.k = const.k + 1
end
setplot const
let change = abs(pmos_ua[1] / pmos_ua[0] - 1) * 100
let design_ua = pmos_ua[0]
let low_ua    = pmos_ua[1]
let out_step  = (out_v[1] - out_v[0]) * 1e3
* The change prints only if OUT rose with the lower resistance (about
* 11 to 14 mV), so a choke_dc that failed to take leaves the row unmeasured.
let ok_step = (out_step gt 5) and (design_ua gt 1) and (low_ua gt 1)
echo "out_step_mv = $&out_step"
if ok_step
  echo "pmos_choke_design_ua = $&design_ua"
  echo "pmos_choke_low_ua = $&low_ua"
  echo "pmos_choke_change_pct = $&change"
end
.endc
.end
