* ============================================================================
* bias_op.inc   operating points per trim code, enabled and disabled
* ============================================================================

.control
set num_threads=1
option numdgt=4
op

* ----------------------------------------------------------------------------
* Enabled, every trim code; vectors live in the newest plot, so the
* trim levels are worked out before each op
* ----------------------------------------------------------------------------
echo
echo "trim   i_pbias_vdd/uA   i_core_pmos/uA   v(pg)/V"
foreach code 0 1 2 3 4 5 6 7
  let b2 = floor($code / 4)
  let b1 = floor(($code - 4 * b2) / 2)
  let b0 = $code - 4 * b2 - 2 * b1
  let t2 = b2 * v(vdd)
  let t1 = b1 * v(vdd)
  let t0 = b0 * v(vdd)
  set bits = "$&b2$&b1$&b0"
  alter vtrim2 dc = $&t2
  alter vtrim1 dc = $&t1
  alter vtrim0 dc = $&t0
  op
  let irep  = i(vpbias) * 1e6
  let ipmos = @n.xcore.xmp.nsg13_lv_pmos[ids] * 1e6
  echo "$bits    $&irep   $&ipmos   $&v(pg)"
end

* ----------------------------------------------------------------------------
* Default code 100, EN high then EN low
* ----------------------------------------------------------------------------
foreach state 1 0
  let t2 = v(vdd)
  let ven = $state * v(vdd)
  alter vtrim2 dc = $&t2
  alter vtrim1 dc = 0
  alter vtrim0 dc = 0
  alter ven dc = $&ven
  op
  let inref  = i(vnref) * 1e6
  let inmos  = @n.xcore.xmn.nsg13_lv_nmos[ids] * 1e3
  let ratio  = inmos * 1e3 / inref
  let ipmos  = @n.xcore.xmp.nsg13_lv_pmos[ids] * 1e6
  let irep   = i(vpbias) * 1e6
  let ipin   = (10u - v(iref) / 10Meg) * 1e6
  let itotal = -i(vsupply) * 1e3
  let ibias  = i(vbias) * 1e6
  let inbias = i(vnbias) * 1e6
  let vx     = v(xcore.x)
  let vdsat  = @n.xcore.xmn.nsg13_lv_nmos[vdss]
  let vnref  = v(vdd) - v(nref)
  let icore  = (i(vcore) + i(vchoke)) * 1e3
  echo
  echo "EN = $state, trim 100"
  echo "  i_nref/uA        $&inref"
  echo "  i_core_nmos/mA   $&inmos"
  if $state eq 1
    echo "  i_core/i_nref    $&ratio"
  end
  echo "  i_core_pmos/uA   $&ipmos"
  echo "  i_pbias_vdd/uA   $&irep"
  echo "  v(g)/V           $&v(g)"
  echo "  v(pg)/V          $&v(pg)"
  echo "  v(vc)/V          $&v(vc)"
  echo "  v(x)/V           $&vx"
  echo "  V_DSsat core/V   $&vdsat"
  echo "  VDD - v(nref)/V  $&vnref"
  echo "  v(out)/V         $&v(out)"
  echo "  v(iref)/V        $&v(iref)"
  echo "  v(pref)/V        $&v(pref)"
  echo "  i_pin/uA         $&ipin"
  echo "  i_vdd/mA         $&itotal"
  echo "  i_bias_vdd/uA    $&ibias"
  echo "  i_nbias_vdd/uA   $&inbias"
  echo "  i_core_vdd/mA    $&icore"
end
.endc
