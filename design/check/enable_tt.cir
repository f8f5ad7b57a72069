laor bias chain enable transient, tt, 1.2 V, 27 C
* ============================================================================
* enable_tt.cir   core current settling after EN rises and falls
* ============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib   res_typ
.lib cornerCAP.lib   cap_typ
.param vdd = 1.2
.temp 27

.include bias_bench.inc

.control
set num_threads=1
set noinit
option numdgt=4
save i(vchoke) v(g) v(pg) v(en)
tran 1n 3u 0 2n

* ----------------------------------------------------------------------------
* EN rises at 100 ns and falls at 1.601 us
* ----------------------------------------------------------------------------
meas tran ifinal find i(vchoke) at=1.55u
meas tran pgfinal find v(pg) at=1.55u
let i90 = 0.9 * ifinal
let i99 = 0.99 * ifinal
let i01 = 0.01 * ifinal
let pg5 = pgfinal + 5m
meas tran t90 when i(vchoke)=$&i90 rise=1
meas tran t99 when i(vchoke)=$&i99 rise=1
meas tran tpg when v(pg)=$&pg5 fall=1
meas tran toff when i(vchoke)=$&i01 fall=1
let on90  = (t90 - 100n) * 1e9
let on99  = (t99 - 100n) * 1e9
let onpg  = (tpg - 100n) * 1e9
let off01 = (toff - 1.601u) * 1e9
let ima   = ifinal * 1e3
echo
echo "  i_choke/mA at 1.55 us    $&ima"
echo "  v(pg)/V at 1.55 us       $&pgfinal"
echo "  to 90% of i_choke/ns     $&on90"
echo "  to 99% of i_choke/ns     $&on99"
echo "  v(pg) within 5 mV/ns     $&onpg"
echo "  off to 1% of i_choke/ns  $&off01"
.endc

.end
