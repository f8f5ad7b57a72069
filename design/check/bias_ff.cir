laor bias chain, ff, 1.32 V, 105 C
* ============================================================================
* bias_ff.cir   bias chain operating points at ff, 1.32 V, 105 C
* ============================================================================

.lib cornerMOSlv.lib mos_ff
.lib cornerRES.lib   res_bcs
.lib cornerCAP.lib   cap_bcs
.param vdd = 1.32
.temp 105

.include bias_bench.inc
.include bias_op.inc

.end
