laor model blocks: DC transfer sweeps, four-port admittance, noise
* ============================================================================
* model_blocks.sp   block runs behind the Verilog-A model's fit
* ============================================================================

* ----------------------------------------------------------------------------
* Supply, reference and pins, as the stage's benches have them
* ----------------------------------------------------------------------------
vdd      vdd    0      {vdd}
ven      en_s   0      {vdd}
ren      en_s   en     1k
.include bench/pins.inc

* ----------------------------------------------------------------------------
* Stage without its passives; OUT fed through the choke's DC resistance
* ----------------------------------------------------------------------------
xamp     g out nref nb enb cancelb trim2 trim1 trim0 vdd 0   laor_amp
xbias    iref en cancel nref nb enb cancelb vdd 0           laor_bias
rfeed    vdd    out    {rchoke}

* ----------------------------------------------------------------------------
* Forcing sources, switched in after the operating point
* ----------------------------------------------------------------------------
* Each port is joined to its source through a resistor that alter moves
* from 1e15 (open) to 1e-6 ohm (closed). VC is held only where the NMOS
* replica's feed current could move the cascode. The core's cascode node
* (its name depends on the view) is probed by ecascode and held for AC
* through cforcex, lines that laor.model adds on the node it finds.
vforceg  fg     0      dc 0 ac 0
rforceg  fg     g      1e15
vforcep  fp     0      dc 0 ac 0
rforcep  fp     xamp.pg 1e15
vforceo  fo     0      dc 0 ac 0
rforceo  fo     out    1e15
vforcec  fc     0      dc 0
rforcec  fc     xamp.vc 1e15
vforcex  fx     0      dc 0 ac 0
rforcex  fx     fx_c   1e15

* The PMOS replica is fed from OUT through RSOURCE, so its current, which
* its hold loop moves as PG is forced, would join the current into OUT.
* Its source PS (named by view) is probed by esource and held at its
* operating point through vforces and rforces, lines that laor.model adds;
* RSOURCE then loads OUT as the damping resistor it is.

* Current into OUT as a voltage, for .noise
hprobe   iprobe 0      vforceo 1

* Sweep spans about the operating point; the fit takes a window of each.
* The gate sweep's low end must turn the NMOS off, since the current left
* there is taken as the other branches'; its high end stops at 0.20 V, as
* 0.25 V found no operating point at ss_cold.
.csparam span_g    = 0.25
.csparam span_g_up = 0.20
.csparam span_p = 0.70
.csparam span_o = 0.15
.csparam step   = 2m

* A tighter reltol stalls the PMOS sweep in gmin stepping at every point;
* itl1=500 lets the first operating point converge at ss_cold without
* falling back to a transient one.
.options reltol=1e-5 itl1=500

.control
* operating point of the stage; set keeps the values across plots
op
set vg0  = $&v(g)
set vpg0 = $&v(xamp.pg)
set vo0  = $&v(out)
set vc0  = $&v(xamp.vc)
set vx0  = $&v(xprobe)
set vs0  = $&v(sprobe)
alter vforces dc = $vs0
alter rforces = 1e-6
alter vforceg dc = $vg0
alter vforcep dc = $vpg0
alter vforceo dc = $vo0
alter vforcec dc = $vc0
alter rforceg = 1e-6
alter rforcep = 1e-6
alter rforceo = 1e-6
alter rforcec = 1e-6
alter rfeed   = 1e15
op
let io0 = -i(vforceo)
let ig0 = -i(vforceg)
let ip0 = -i(vforcep)
echo "$vg0 $vpg0 $vo0 $vc0 $vx0 $&io0 $&ig0 $&ip0" > op.txt

let g_low   = $vg0 - span_g
let g_high  = $vg0 + span_g_up
let p_low   = $vpg0 - span_p
let p_high  = $vpg0 + span_p
let o_minus = $vo0 - span_o
let o_plus  = $vo0 + span_o
let down    = -step
set g_low   = $&g_low
set g_high  = $&g_high
set p_low   = $&p_low
set p_high  = $&p_high
set o_minus = $&o_minus
set o_plus  = $&o_plus
set down    = $&down
set step    = $&step

* NMOS: current into OUT and the cascode node against V(G), VC and PG
* held. Each sweep starts at the operating point and runs outward, since
* a first step of a whole span does not converge at every corner.
dc vforceg $vg0 $g_low $down
let i_out = -i(vforceo)
wrdata nmos_low.txt i_out v(xprobe)
dc vforceg $vg0 $g_high $step
let i_out = -i(vforceo)
wrdata nmos_high.txt i_out v(xprobe)
alter vforceg dc = $vg0

* PMOS: current into OUT against V(PG), at three V(OUT) (files 1 to 3:
* low, operating point, high), since OUT is both its source and its V_SD
set side = 0
foreach out_bias $o_minus $vo0 $o_plus
  let next = $side + 1
  set side = $&next
  alter vforceo dc = $out_bias
  dc vforcep $vpg0 $p_low $down
  let i_out = -i(vforceo)
  wrdata pmos_{$side}_low.txt i_out
  dc vforcep $vpg0 $p_high $step
  let i_out = -i(vforceo)
  wrdata pmos_{$side}_high.txt i_out
end
alter vforceo dc = $vo0
alter vforcep dc = $vpg0

* Four-port admittance at 915 MHz (G, PG, OUT, cascode node), VC released
alter rforcec = 1e15
alter rforcex = 1e-6
foreach port g p o x
  alter @vforce{$port}[acmag] = 1
  ac lin 1 915Meg 915Meg
  let y_g = -i(vforceg)
  let y_p = -i(vforcep)
  let y_o = -i(vforceo)
  let y_x = -i(vforcex)
  wrdata y_from_{$port}.txt y_g y_p y_o y_x
  alter @vforce{$port}[acmag] = 0
end

* Port admittances against bias: G and PG each moved by up to 40 mV, VC
* held as in the DC sweeps, the cascode node held for AC. G's give the
* NMOS gate capacitance; PG's, with PG and then OUT driven, the PMOS's.
alter rforcec = 1e-6
foreach offset -0.04 -0.03 -0.02 -0.01 0 0.01 0.02 0.03 0.04
  let bias = $vg0 + $offset
  set bias = $&bias
  alter vforceg dc = $bias
  foreach driven g o
    alter @vforce{$driven}[acmag] = 1
    ac lin 1 915Meg 915Meg
    let g_re = -real(i(vforceg))
    let g_im = -imag(i(vforceg))
    let p_re = -real(i(vforcep))
    let p_im = -imag(i(vforcep))
    let o_re = -real(i(vforceo))
    let o_im = -imag(i(vforceo))
    echo "$offset $&g_re $&g_im $&p_re $&p_im $&o_re $&o_im" >> bias_g_{$driven}.txt
    alter @vforce{$driven}[acmag] = 0
  end
end
alter vforceg dc = $vg0
foreach offset -0.04 -0.03 -0.02 -0.01 0 0.01 0.02 0.03 0.04
  let bias = $vpg0 + $offset
  set bias = $&bias
  alter vforcep dc = $bias
  foreach driven p o
    alter @vforce{$driven}[acmag] = 1
    ac lin 1 915Meg 915Meg
    let g_re = -real(i(vforceg))
    let g_im = -imag(i(vforceg))
    let p_re = -real(i(vforcep))
    let p_im = -imag(i(vforcep))
    let o_re = -real(i(vforceo))
    let o_im = -imag(i(vforceo))
    echo "$offset $&g_re $&g_im $&p_re $&p_im $&o_re $&o_im" >> bias_p_{$driven}.txt
    alter @vforce{$driven}[acmag] = 0
  end
end
alter vforcep dc = $vpg0

* Short-circuit output noise current, G, PG and OUT held, the cascode
* node free
alter rforcex = 1e15
alter @vforceg[acmag] = 1
noise v(iprobe) vforceg lin 1 915Meg 915Meg
let out_noise = onoise_spectrum
echo "$&out_noise" > noise.txt
.endc
.end
