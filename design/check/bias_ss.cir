laor bias chain, ss, 1.08 V, -40 C
* ============================================================================
* bias_ss.cir   bias chain operating points at ss, 1.08 V, -40 C
* ============================================================================

.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib   res_wcs
.lib cornerCAP.lib   cap_wcs
.param vdd = 1.08
.temp -40

.include bias_bench.inc
.include bias_op.inc

.end
