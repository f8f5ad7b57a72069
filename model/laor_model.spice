* ============================================================================
* laor_model.spice   laor_amp and laor_bias as the Verilog-A model
* ============================================================================

* The card laor_card, fitted at one corner, is included beside this file.
* laor_bias is folded into the model's operating point, so its outputs are
* only tied off.

.subckt laor_amp G OUT NREF NB ENB CANCELB TRIM2 TRIM1 TRIM0 VDD VSS
nstage   G     OUT   PG    VSS   laor_card
.ends laor_amp

.subckt laor_bias IREF EN CANCEL NREF NB ENB CANCELB VDD VSS
rnref    NREF  VSS   1Meg
rnb      NB    VSS   1Meg
renb     ENB   VSS   1Meg
rcancelb CANCELB VSS 1Meg
.ends laor_bias
