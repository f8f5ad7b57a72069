laor bias start-up from the supply rising
* ============================================================================
* startup.sp   supply current after VDD ramps up, against its DC value
* ============================================================================

.include design/laor.spice
.include design/laor_amp.spice

* ----------------------------------------------------------------------------
* Supply, reference and static pins all ramp from 0 V in 1 us; EN and
* CANCEL are tied high and the trim code is the default 100
* ----------------------------------------------------------------------------
vdd      vdd    0      dc {vdd} pwl(0 0 1u {vdd})
vref     vref   0      dc {vdd} pwl(0 0 1u {vdd})
iref     vref   iref   10u                ; bench reference current
rrefout  vref   iref   10Meg              ; finite output resistance of the reference
ven      en_s   0      dc {vdd} pwl(0 0 1u {vdd})
ren      en_s   en     1k
vcancel  cancel_s 0    dc {vdd} pwl(0 0 1u {vdd})
rcancel  cancel_s cancel 1k
vtrim2   t2_s   0      dc {vdd} pwl(0 0 1u {vdd})
rtrim2   t2_s   trim2  1k
rtrim1   trim1  0      1k
rtrim0   trim0  0      1k

rsource  rfin   0      50
rload    rfout  0      50
xdut     rfin rfout iref en cancel trim2 trim1 trim0 vdd 0   laor

.options method=gear reltol=1e-4

.control
set num_threads=1
op
let idd_dc = -i(vdd)
set idd_dc = "$&idd_dc"
save i(vdd)
tran 2n 4u 0 5n
meas tran idd_end avg i(vdd) from=3.8u to=4u
let idd_final = -idd_end
let startup_core_ma   = idd_final * 1e3
let startup_error_pct = abs(idd_final / $idd_dc - 1) * 100
let band = 0.02 * idd_final
let off  = abs(-i(vdd) - idd_final)
meas tran last_out when off=$&band cross=last
let startup_settle_us = last_out * 1e6
echo "startup_idd_ma = $&startup_core_ma"
echo "startup_error_pct = $&startup_error_pct"
echo "startup_settle_us = $&startup_settle_us"
.endc
.end
