laor replica loop gain by double injection
* ============================================================================
* replica_loop.sp   loop gain and phase margin of a replica bias
* ============================================================================
* Run only through laor.replica_loop, which opens the loop at the gate of
* the NMOS replica (XMR of laor_nbias) or at the PMOS hold amplifier's
* output (XMSENSE_CASCODE of laor_pbias) with the probe sources VLOOP and
* ILOOP, and names them and the loop's return and input nodes in the
* variables loop_vsource, loop_isource, loop_return and loop_input before
* this deck's control section.
* Middlebrook's double injection: T = (Tv Ti - 1) / (Tv + Ti + 2); the
* voltage run is the first AC plot, ac1. laor.replica_loop reads T from
* replica_loop.txt: frequency, real and imaginary part.

.include bench/dut.inc

vport1   rfin   0      0
rload    rfout  0      50

.control
set num_threads=1
op

* ----------------------------------------------------------------------------
* Voltage injection, then current injection
* ----------------------------------------------------------------------------
alter $loop_vsource acmag = 1
alter $loop_isource acmag = 0
ac dec 40 1e3 10e9
let tv = -v($loop_return) / v($loop_input)
alter $loop_vsource acmag = 0
alter $loop_isource acmag = 1
ac dec 40 1e3 10e9
let ti = (1 + i($loop_vsource)) / (-i($loop_vsource))
let tloop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
wrdata replica_loop.txt tloop
.endc
.end
