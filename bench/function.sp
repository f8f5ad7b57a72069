laor whole stage on transistors, enabled during the run
* ============================================================================
* function.sp   EN rising, one 915 MHz tone, enable settle and gain
* ============================================================================

.include design/laor.spice
.include design/laor_amp.spice

* ----------------------------------------------------------------------------
* Timing, in carrier periods of 915 MHz
* ----------------------------------------------------------------------------
* EN is low for 300.5 periods and rises in 1 ns; times after EN count from
* EN at VDD. Two windows of 100 periods close the record from 1.3 us after
* EN: an enable up to the 1 us limit, then three time constants of the
* slowest tail met (V_SG at ss_hot, about 100 ns). EN starts half a period
* from an edge: the cubic interpolation at an edge on the EN step would
* take in its jump.
.param period      = {1/915Meg}
.param low_periods = 300
.param window      = 100
.param en_start    = {(low_periods + 0.5)*period}
.param en_high     = {en_start + 1n}
.param final_start = 1.3u
.param periods     = {low_periods + ceil((en_high - en_start + 0.5*period + final_start)/period) + 2*window}
.param record_end  = {periods*period}
.csparam period      = {period}
.csparam low_periods = {low_periods}
.csparam window      = {window}
.csparam en_high     = {en_high}
.csparam periods     = {periods}
.csparam record_end  = {record_end}
.csparam run_end     = {record_end + 2n}

* ----------------------------------------------------------------------------
* Supply, reference and pins; EN rises at en_start, trim code trim_code
* ----------------------------------------------------------------------------
vdd      vdd    0      {vdd}
ven      en_s   0      pwl(0 0 {en_start} 0 {en_high} {vdd})
ren      en_s   en     1k
.include bench/pins.inc

xdut     rfin rfout iref en cancel trim2 trim1 trim0 vdd 0   laor

* ----------------------------------------------------------------------------
* One -30 dBm tone from 50 ohm, running from the start
* ----------------------------------------------------------------------------
.param pin_dbm = -30
.param emf     = {2*sqrt(2*50*1e-3*exp(ln(10)*pin_dbm/10))}
.csparam pin_level = {pin_dbm}

vtone    src    0      dc 0 sin(0 {emf} 915Meg)
rsource  src    rfin   50
rload    rfout  0      50

.options method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Run and measures
* ----------------------------------------------------------------------------
* No meas is used: a failed meas keeps an old value. Every figure is a
* mean over whole carrier periods, from the cumulative integrals at the
* period edges; with EN low the tone's current through the choke is about
* 12 uA, so a mean over part of a period is off by tens of nA. The flags
* start at 0 and are set from the figures themselves, so a failed let
* leaves its flag at 0. The run goes 2 ns past the record, so a rounded
* stop time still holds it.
*
* Per period: supply current, its mean (no carrier left, no lag); amplitude,
* the rms at RFOUT about the mean; V_SG = v(out) - v(pg) of the core PMOS,
* its mean. A settle is the end of the last period after EN outside the
* band around the final value, the mean of the last window. The window
* before must agree within a tenth of the band and the settle must come
* before both windows, else the figure is not printed.
.control
save v(rfout) i(vdd) v(iref) v(xdut.out) v(xdut.xamp.pg)
tran 20p $&run_end 0 20p
set tranplot = $curplot
let idd_start     = -i(vdd)[0]
let integral_idd  = integ(-i(vdd))
let integral_out  = integ(v(rfout))
let integral_out2 = integ(v(rfout)^2)
let integral_vsg  = integ(v(xdut.out) - v(xdut.xamp.pg))
let integral_iref = integ(v(iref))
let reached       = time[length(time) - 1] ge record_end

* Period edges; cubic interpolation of the smooth integrals
set polydegree = 3
setplot new
set edgeplot = $curplot
let ok_idd       = 0
let ok_amplitude = 0
let ok_vsg       = 0
let ok_off       = 0
let ok_enable    = 0
let count        = periods
let low          = low_periods
let edge         = period*vector(count + 1)
settype time edge
setscale edge
let edge_idd  = interpolate({$tranplot}.integral_idd)
let edge_out  = interpolate({$tranplot}.integral_out)
let edge_out2 = interpolate({$tranplot}.integral_out2)
let edge_vsg  = interpolate({$tranplot}.integral_vsg)
let edge_iref = interpolate({$tranplot}.integral_iref)
let reached   = {$tranplot}.reached

* Per-period values, after_ns at the end of each period
let after_ns   = (edge[1, count] - en_high)*1e9
let idd        = (edge_idd[1, count] - edge_idd[0, count - 1])/period
let mean_out   = (edge_out[1, count] - edge_out[0, count - 1])/period
let square_out = (edge_out2[1, count] - edge_out2[0, count - 1])/period
let amplitude  = sqrt(square_out - mean_out^2)
let vsg        = (edge_vsg[1, count] - edge_vsg[0, count - 1])/period

* EN low: the two windows that end half a period before EN rises
let span             = window*period
let idd_off_previous = (edge_idd[low - window] - edge_idd[low - 2*window])/span
let idd_off_final    = (edge_idd[low] - edge_idd[low - window])/span
let iref_off         = (edge_iref[low] - edge_iref[low - window])/span
let idd_off_op       = {$tranplot}.idd_start

* Final values: the last window, and the one before it
let last_start         = count - window
let previous_start     = count - 2*window
let idd_previous       = (edge_idd[last_start] - edge_idd[previous_start])/span
let idd_final          = (edge_idd[count] - edge_idd[last_start])/span
let vsg_previous       = (edge_vsg[last_start] - edge_vsg[previous_start])/span
let vsg_final          = (edge_vsg[count] - edge_vsg[last_start])/span
let rms_final          = sqrt((edge_out2[count] - edge_out2[last_start])/span)
let amplitude_previous = mean(amplitude[previous_start, last_start - 1])
let amplitude_final    = mean(amplitude[last_start, count - 1])

* Band settles, from the periods after EN starts to rise
let after            = vector(count) ge low
let windows_at       = (edge[previous_start] - en_high)*1e9
let idd_out          = after*(abs(idd - idd_final) gt 0.02*idd_final)
let amplitude_out    = after*(abs(amplitude - amplitude_final) gt 0.02*amplitude_final)
let vsg_out          = after*(abs(vsg - vsg_final) gt 0.5e-3)
let idd_settle       = vecmax(idd_out*after_ns)
let amplitude_settle = vecmax(amplitude_out*after_ns)
let vsg_settle       = vecmax(vsg_out*after_ns)
let idd_peak         = vecmax(after*idd)
let amplitude_peak   = vecmax(after*amplitude)
let idd_drift        = 100*(idd_final - idd_previous)/idd_final
let amplitude_drift  = 100*(amplitude_final - amplitude_previous)/amplitude_final
let vsg_drift        = 1e3*(vsg_final - vsg_previous)
let off_drift        = 100*(idd_off_final - idd_off_previous)/idd_off_final

* Figures
let idd_ma                  = 1e3*idd_final
let gain_db                 = 10*log10(rms_final^2/50/1e-3) - pin_level
let idd_settle_ns           = idd_settle
let amplitude_settle_ns     = amplitude_settle
let vsg_settle_ns           = vsg_settle
let idd_overshoot_pct       = 100*(idd_peak - idd_final)/idd_final
let amplitude_overshoot_pct = 100*(amplitude_peak - amplitude_final)/amplitude_final
let slower                  = (idd_settle + amplitude_settle + abs(idd_settle - amplitude_settle))/2
let enable_ns               = (slower + vsg_settle + abs(slower - vsg_settle))/2
let vsg_mv                  = 1e3*vsg_final
let idd_off_ua              = 1e6*idd_off_final
let idd_off_op_ua           = 1e6*idd_off_op
let iref_pin_off_v          = iref_off

* Flags
let ok_idd       = reached and (idd_settle_ns gt 0) and (idd_settle_ns lt windows_at) and (abs(idd_drift) lt 0.2) and (idd_ma gt 0) and (idd_overshoot_pct gt -100)
let ok_amplitude = reached and (amplitude_settle_ns gt 0) and (amplitude_settle_ns lt windows_at) and (abs(amplitude_drift) lt 0.2) and (gain_db gt -100) and (amplitude_overshoot_pct gt -100)
let ok_vsg       = reached and (vsg_settle_ns gt 0) and (vsg_settle_ns lt windows_at) and (abs(vsg_drift) lt 0.05) and (abs(vsg_mv) lt 1e4)
let ok_off       = reached and (abs(idd_off_final - idd_off_previous) lt 0.02*abs(idd_off_final) + 10p) and (abs(idd_off_op_ua) lt 1e6) and (abs(iref_pin_off_v) lt 1e3)
let ok_enable    = ok_idd and ok_amplitude and ok_vsg and (enable_ns gt 0)

if ok_amplitude
  echo "gain_db = $&gain_db"
  echo "amplitude_settle_ns = $&amplitude_settle_ns"
  echo "amplitude_overshoot_pct = $&amplitude_overshoot_pct"
  echo "amplitude_drift_pct = $&amplitude_drift"
end
if ok_idd
  echo "idd_ma = $&idd_ma"
  echo "idd_settle_ns = $&idd_settle_ns"
  echo "idd_overshoot_pct = $&idd_overshoot_pct"
  echo "idd_drift_pct = $&idd_drift"
end
if ok_vsg
  echo "vsg_mv = $&vsg_mv"
  echo "vsg_settle_ns = $&vsg_settle_ns"
  echo "vsg_drift_mv = $&vsg_drift"
end
if ok_enable
  echo "enable_ns = $&enable_ns"
end
if ok_off
  echo "idd_off_ua = $&idd_off_ua"
  echo "idd_off_op_ua = $&idd_off_op_ua"
  echo "idd_off_drift_pct = $&off_drift"
  echo "iref_pin_off_v = $&iref_pin_off_v"
end

* Enable waveforms, one point a period from 20 periods before EN
setplot new
let first_row       = {$edgeplot}.low - 20
let last_row        = {$edgeplot}.count - 1
let after_enable_ns = {$edgeplot}.after_ns[first_row, last_row]
settype time after_enable_ns
setscale after_enable_ns
let idd_ma       = 1e3*{$edgeplot}.idd[first_row, last_row]
let rfout_rms_mv = 1e3*{$edgeplot}.amplitude[first_row, last_row]
let vsg_mv       = 1e3*{$edgeplot}.vsg[first_row, last_row]
let reached      = {$edgeplot}.reached
set wr_singlescale
set wr_vecnames
if reached
  wrdata enable_waves.dat idd_ma rfout_rms_mv vsg_mv
end
.endc
.end
