* ============================================================================
* pins.inc   reference, cancel and trim pins of the stage's benches
* ============================================================================

* ----------------------------------------------------------------------------
* Reference, on a supply of its own kept out of VDD
* ----------------------------------------------------------------------------
vref     vref   0      {vdd}
iref     vref   iref   10u                ; bench reference current
rrefout  vref   iref   10Meg              ; finite output resistance of the reference

* ----------------------------------------------------------------------------
* Cancel pin: canceller on (cancel = 1) unless a run sets cancel = 0
* ----------------------------------------------------------------------------
.param cancel = 1

vcancel  cancel_s 0    {vdd*cancel}
rcancel  cancel_s cancel 1k

* ----------------------------------------------------------------------------
* Trim pins: trim code trim_code (default 4, binary 100), through 1 kohm
* ----------------------------------------------------------------------------
.param trim_code = 4
.param trim_bit2 = {floor(trim_code/4)}
.param trim_bit1 = {floor(trim_code/2) - 2*floor(trim_code/4)}
.param trim_bit0 = {trim_code - 2*floor(trim_code/2)}

vtrim2   t2_s   0      {vdd*trim_bit2}
rtrim2   t2_s   trim2  1k
vtrim1   t1_s   0      {vdd*trim_bit1}
rtrim1   t1_s   trim1  1k
vtrim0   t0_s   0      {vdd*trim_bit0}
rtrim0   t0_s   trim0  1k

* ----------------------------------------------------------------------------
* Choke DC resistance: the design's 4.08 ohm unless a run sets choke_dc
* ----------------------------------------------------------------------------
.param choke_dc = 4.08
