* ============================================================================
* laor.spice   915 MHz gain stage with matching, choke and bias
* ============================================================================

* Lumped inductors are an ideal L in series with R = 2 pi 915 MHz L / 15,
* which gives Q = 15 at the carrier and is also the DC resistance. The kit
* has no inductor model and extraction gives no inductance. choke_dc lowers
* the choke's DC resistance alone, for the benches that ask how the bias
* follows a real choke; its default is the design's 4.08 ohm.
*
* CANCEL high (the default) runs the PMOS canceller; low turns the core
* PMOS off through laor_pbias's pull-up, as EN low does, and leaves the
* NMOS bias as it is. laor_bias makes CANCELB from it.

.subckt laor RFIN RFOUT IREF EN CANCEL TRIM2 TRIM1 TRIM0 VDD VSS choke_dc=4.08

* ----------------------------------------------------------------------------
* Matching capacitors: C_blk (RFIN-INPUT) and C_out (OUT-RFOUT), drawn
* ----------------------------------------------------------------------------
xmatch   RFIN  INPUT OUT RFOUT                      laor_match

* ----------------------------------------------------------------------------
* Input match: series L after the DC block
* ----------------------------------------------------------------------------
lin      INPUT in_b  19.0n                          ; series L, resonates the drawn gate (no shunt C)
rin      in_b  G     7.28                           ; Q = 15 loss of lin

* ----------------------------------------------------------------------------
* Output: choke to the supply; the series C to the port is in laor_match
* ----------------------------------------------------------------------------
lchoke   VDD   out_a 10.63n                         ; resonates OUT, sets the low-Q load
rchoke   out_a OUT   4.08                           ; Q = 15 loss, also the DC drop

* A 100 nH branch across rchoke sets the DC resistance to choke_dc and
* leaves 915 MHz at about 4.05 ohm; at the default it is 1 Tohm, open.
lchoke_dc out_a out_dc 100n
rchoke_dc out_dc OUT {choke_dc < 4.08 ? 4.08*choke_dc/(4.08 - choke_dc) : 1e12}

* ----------------------------------------------------------------------------
* Stage and bias distribution
* ----------------------------------------------------------------------------
xamp     G OUT NREF PREF ENB CANCELB TRIM2 TRIM1 TRIM0 VDD VSS   laor_amp
xbias    IREF EN CANCEL NREF PREF ENB CANCELB VDD VSS          laor_bias

.ends laor
