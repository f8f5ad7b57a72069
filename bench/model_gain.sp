laor small-signal gain from G to OUT and the canceller's drive
* ============================================================================
* model_gain.sp   gate-to-output gain and PMOS drive at 915 MHz
* ============================================================================

.include bench/dut.inc

vsource  src    0      dc 0 ac 1
rsource  src    rfin   50
rload    rfout  0      50

.control
ac lin 1 915Meg 915Meg
let gain  = mag(v(xdut.out) / v(xdut.g))
let drive = mag((v(xdut.out) - v(xdut.xamp.pg)) / v(xdut.g))
let drive_phase_deg = 180/pi*ph((v(xdut.out) - v(xdut.xamp.pg)) / v(xdut.g))
echo "gain = $&gain"
echo "drive = $&drive"
echo "drive_phase_deg = $&drive_phase_deg"
.endc
.end
