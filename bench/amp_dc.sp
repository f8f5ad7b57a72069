laor_amp operating point with its references
* ============================================================================
* amp_dc.sp   laor_amp bias point: core current from NREF and NB
* ============================================================================

* ----------------------------------------------------------------------------
* Supply, references and pins: 260 uA into NREF as the bias cell's mirror
* gives it, NB from a 10 uA diode, enabled, trim code 100
* ----------------------------------------------------------------------------
vdd      vdd    0      {vdd}
inref    vdd    nref   260u
inb      vdd    nb     10u
xnbdiode nb     nb     0      0      sg13_lv_nmos  w=2.4u l=4u ng=8   ; the bias cell's NB diode
venb     enb    0      0
vtrim2   trim2  0      {vdd}
vtrim1   trim1  0      0
vtrim0   trim0  0      0
vchoke   vdd    out    0                                               ; choke: OUT at the supply


xdut     g   out nref nb enb trim2 trim1 trim0 vdd 0   laor_amp

.control
op
let idd_core = i(vchoke)*1e3
echo "core_ma = $&idd_core"
let vg_dc = v(g)
echo "vg = $&vg_dc"
.endc
.end
