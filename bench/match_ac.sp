laor_match capacitance of C_blk and C_out at 915 MHz
* ============================================================================
* match_ac.sp   series capacitance of each matching capacitor
* ============================================================================

* Each top plate is driven with 1 V AC and each bottom plate held at ground
* through an ammeter, so that its current is the series capacitor's alone.
vrfin    rfin   0      dc 0 ac 1
vinput   input  0      0
vout     out    0      dc 0 ac 1
vrfout   rfout  0      0

xdut     rfin input out rfout   laor_match

.control
ac lin 1 915Meg 915Meg
let omega      = 2*pi*915e6
let c_blk_pf   = imag(i(vinput))/omega*1e12
let c_out_pf   = imag(i(vrfout))/omega*1e12
let e_blk      = abs(c_blk_pf/5.0 - 1)*100
let e_out      = abs(c_out_pf/3.76 - 1)*100
let cap_error  = e_blk
if e_out > e_blk
  let cap_error = e_out
end
echo "c_blk_pf = $&c_blk_pf"
echo "c_out_pf = $&c_out_pf"
echo "cap_error_pct = $&cap_error"
.endc
.end
