* ============================================================================
* laor_amp.spice   core and replica biases, the drawn cell
* ============================================================================

.subckt laor_amp G OUT NREF PREF ENB CANCELB TRIM2 TRIM1 TRIM0 VDD VSS

* ----------------------------------------------------------------------------
* Core
* ----------------------------------------------------------------------------
xcore   G  PG OUT VC VDD VSS                     laor_core

* ----------------------------------------------------------------------------
* Replica biases
* ----------------------------------------------------------------------------
xnbias  NREF G VC ENB VDD VSS                    laor_nbias
xpbias  PREF OUT PG TRIM2 TRIM1 TRIM0 ENB CANCELB VDD VSS   laor_pbias

.ends laor_amp
