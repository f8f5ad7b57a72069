laor noise figure at 915 MHz, source referred to 290 K
* ============================================================================
* noise.sp   spot noise figure from .noise
* ============================================================================

.include bench/dut.inc

* The source resistor is held at 290 K on its own, so the input-referred
* noise over its own noise is the noise factor at any corner temperature.
vsource  src    0      dc 0 ac 1
rsource  src    rfin   50    temp=16.85
rload    rfout  0      50

.control
noise v(rfout) vsource lin 3 914Meg 916Meg
setplot noise1
let four_k_t0_r = 4*1.380649e-23*290*50
let factor      = inoise_spectrum[1]^2 / four_k_t0_r
let nf_db       = 10*log10(factor)
echo "nf_db = $&nf_db"
.endc
.end
