laor two-tone intermodulation, -30 dBm tones at 910 and 920 MHz
* ============================================================================
* twotone.sp   two-tone transient for IIP3
* ============================================================================

.include bench/dut.inc

* ----------------------------------------------------------------------------
* Two tones of equal available power from a 50 ohm source
* ----------------------------------------------------------------------------
.param pin_dbm = -30
.param emf     = {2*sqrt(2*50*1e-3*exp(ln(10)*pin_dbm/10))}

vtone1   src1   0      dc 0 sin(0 {emf} 910Meg)
vtone2   src2   src1   dc 0 sin(0 {emf} 920Meg)
rsource  src2   rfin   50
rload    rfout  0      50

.options method=gear reltol=1e-5

* Two whole beats of 100 ns after 200 ns of settling; the 5 ps step keeps
* the numeric floor well under the IM3 products.
.control
save v(rfout)
tran 5p 400n 0 5p
write twotone.raw v(rfout)
.endc
.end
