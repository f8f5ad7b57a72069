laor bias chain, tt, 1.2 V, 27 C
* ============================================================================
* bias_tt.cir   bias chain operating points at tt, 1.2 V, 27 C
* ============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib   res_typ
.lib cornerCAP.lib   cap_typ
.param vdd = 1.2
.temp 27

.include bias_bench.inc
.include bias_op.inc

.end
