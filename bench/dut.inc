* ============================================================================
* dut.inc   laor with its supply, reference and static pins
* ============================================================================

.include design/laor.spice
.include design/laor_amp.spice

* ----------------------------------------------------------------------------
* Supply, reference and pins: enabled, canceller on, trim code trim_code
* ----------------------------------------------------------------------------
vdd      vdd    0      {vdd}
ven      en_s   0      {vdd}
ren      en_s   en     1k
.include bench/pins.inc

xdut     rfin rfout iref en cancel trim2 trim1 trim0 vdd 0   laor  choke_dc={choke_dc}
