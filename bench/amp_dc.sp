laor_amp operating point with its references
* ============================================================================
* amp_dc.sp   laor_amp bias point: core current from NREF and PREF
* ============================================================================

* ----------------------------------------------------------------------------
* Supply, references and pins: 260 uA into NREF and 10 uA into PREF as the
* bias cell's mirrors give them, enabled, canceller on, trim code 100
* ----------------------------------------------------------------------------
vdd      vdd    0      {vdd}
inref    vdd    nref   260u
ipref    vdd    pref   10u
venb     enb    0      0
vcancelb cancelb 0     0
vtrim2   trim2  0      {vdd}
vtrim1   trim1  0      0
vtrim0   trim0  0      0
vchoke   vdd    out    0                                               ; choke: OUT at the supply


xdut     g   out nref pref enb cancelb trim2 trim1 trim0 vdd 0   laor_amp

.control
op
let idd_core = i(vchoke)*1e3
echo "core_ma = $&idd_core"
let vg_dc = v(g)
echo "vg = $&vg_dc"
.endc
.end
