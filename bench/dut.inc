* ============================================================================
* dut.inc   laor with its supply, reference and static pins
* ============================================================================

.include design/laor.spice
.include design/laor_amp.spice

* ----------------------------------------------------------------------------
* Supply and reference
* ----------------------------------------------------------------------------
vdd      vdd    0      {vdd}
vref     vref   0      {vdd}              ; the reference's own supply, kept out of VDD
iref     vref   iref   10u                ; bench reference current
rrefout  vref   iref   10Meg              ; finite output resistance of the reference

* ----------------------------------------------------------------------------
* Static pins: enabled, default trim code 100
* ----------------------------------------------------------------------------
ven      en_s   0      {vdd}
ren      en_s   en     1k
vtrim2   t2_s   0      {vdd}
rtrim2   t2_s   trim2  1k
rtrim1   trim1  0      1k
rtrim0   trim0  0      1k

xdut     rfin rfout iref en trim2 trim1 trim0 vdd 0   laor
