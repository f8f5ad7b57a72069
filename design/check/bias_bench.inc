* ============================================================================
* bias_bench.inc   bias cells driving the core, check bench
* ============================================================================

.include ../../build/netlist/laor_core.spice
.include ../../build/netlist/laor_nbias.spice
.include ../../build/netlist/laor_pbias.spice
.include ../../build/netlist/laor_bias.spice

* ----------------------------------------------------------------------------
* Supplies, one ammeter a cell that draws current
* ----------------------------------------------------------------------------
vsupply   vdd     0        {vdd}
vbias     vdd     vdd_b    0
vpbias    vdd     vdd_p    0
vcore     vdd     vdd_c    0
vnbias    vdd     vdd_n    0
ven       en      0        dc {vdd} pulse(0 {vdd} 100n 1n 1n 1.5u 3u)
vcancel   cancel  0        {vdd}
vtrim2    trim2   0        {vdd}
vtrim1    trim1   0        0
vtrim0    trim0   0        0

* ----------------------------------------------------------------------------
* Reference: 10 uA with 10 Mohm output resistance
* ----------------------------------------------------------------------------
iref      0       iref     10u
rref      0       iref     10Meg

* ----------------------------------------------------------------------------
* Cells; the choke is its 4.08 ohm DC resistance
* ----------------------------------------------------------------------------
xbias     iref en cancel nref_b pref enb cancelb vdd_b 0   laor_bias
vnref     nref_b  nref     0
xnbias    nref g vc enb vdd_n 0                        laor_nbias
xpbias    pref out pg trim2 trim1 trim0 enb cancelb vdd_p 0   laor_pbias
xcore     g pg out vc vdd_c 0                          laor_core
vchoke    vdd     choke    0
rchoke    choke   out      4.08

