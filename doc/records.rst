.. ===========================================================================
.. records.rst   recorded runs too long for CI
.. ===========================================================================

laor recorded runs
==================

The runs below are too long for CI. Each section is written by
``python3 -m laor.records NAME`` (the make target of the same name), which
runs the benches through ``signoff sim`` on records/laor.records.toml and
replaces the section with the command, the view it simulated and the
figures it printed, failures included. Text outside the marked sections is
written by hand. The crossing corners are defined in records/laor.records.toml.

1. Stability on plain devices
-----------------------------

.. record stability

Stability on plain devices
--------------------------

S-parameters at the five corners with the core on plain devices (rfmode=0), which carry no RF-model gate resistance offset.

Run on 2026-12-23 at commit b24b862.

Command::

    signoff sim records/laor.records.toml sparam --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 8 --out build/records/stability_0

View: extracted. Wall time 6 s on 8 cores.

======  =======  ======  =========  ======  =======
Bench   Where    k_min   delta_max  s21_db  s11_db
======  =======  ======  =========  ======  =======
sparam  tt       1.7608  0.93085    14.26   -10.031
sparam  ss_cold  1.7977  0.92525    14.634  -9.1182
sparam  ss_hot   1.6427  0.92418    13.834  -10.335
sparam  ff_cold  1.908   0.93827    14.646  -9.5665
sparam  ff_hot   1.7274  0.93799    14.132  -10.622
======  =======  ======  =========  ======  =======

.. end stability

2. IIP3 against input level
---------------------------

.. record level_sweep

IIP3 against input level
------------------------

Two-tone IIP3 from -40 to -25 dBm per tone. Aim: within 1 dB across levels at each corner.

Run on 2026-12-24 at commit f74bad5 with uncommitted changes.

Command::

    signoff sim records/laor.records.toml twotone --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 2 --out build/records/level_sweep_0 --at pin_dbm=-40,-35,-30,-25

View: extracted. Wall time 2688 s on 2 cores.

=======  =====================  ========  =======  =======  ===============  =========  ==============  ==============  ==========
Bench    Where                  iip3_dbm  gain_db  im3_dbc  floor_margin_db  floor_dbc  iip3_lower_dbm  iip3_upper_dbm  output_dbm
=======  =====================  ========  =======  =======  ===============  =========  ==============  ==============  ==========
twotone  tt pin_dbm=-40.0       -2.15     14.23    -75.7    62.4             -138.1     -2.02           -2.15           -25.77
twotone  tt pin_dbm=-35.0       -1.76     14.22    -66.48   61.79            -128.27    -1.6            -1.76           -20.78
twotone  tt pin_dbm=-30.0       -0.68     14.19    -58.64   59.78            -118.42    -0.42           -0.68           -15.81
twotone  tt pin_dbm=-25.0       1.67      14.14    -53.35   44.06            -97.41     2.46            1.67            -10.86
twotone  ss_cold pin_dbm=-40.0  -6.3      14.66    -67.41   69.66            -137.07    -6.28           -6.3            -25.34
twotone  ss_cold pin_dbm=-35.0  -5.69     14.64    -58.62   68.83            -127.45    -5.65           -5.69           -20.36
twotone  ss_cold pin_dbm=-30.0  -4.25     14.58    -51.49   50.48            -101.97    -4.09           -4.25           -15.42
twotone  ss_cold pin_dbm=-25.0  -2.21     14.48    -45.59   36.21            -81.79     -1.71           -2.21           -10.52
twotone  ss_hot pin_dbm=-40.0   1.43      13.82    -82.86   46.59            -129.45    2.13            1.43            -26.18
twotone  ss_hot pin_dbm=-35.0   1.6       13.82    -73.19   46.4             -119.59    2.34            1.6             -21.18
twotone  ss_hot pin_dbm=-30.0   2.03      13.81    -64.05   45.55            -109.6     2.86            2.03            -16.19
twotone  ss_hot pin_dbm=-25.0   2.6       13.81    -55.21   44.32            -99.53     3.5             2.6             -11.19
twotone  ff_cold pin_dbm=-40.0  -6.97     14.57    -66.06   77.13            -143.19    -6.97           -6.94           -25.43
twotone  ff_cold pin_dbm=-35.0  -6.52     14.55    -56.96   75.27            -132.23    -6.52           -6.5            -20.45
twotone  ff_cold pin_dbm=-30.0  -5.4      14.47    -49.2    57.49            -106.69    -5.4            -5.4            -15.53
twotone  ff_cold pin_dbm=-25.0  -3.51     14.32    -42.99   42.28            -85.27     -3.43           -3.51           -10.68
twotone  ff_hot pin_dbm=-40.0   -2.66     14.06    -74.69   64.17            -138.86    -2.66           -2.57           -25.94
twotone  ff_hot pin_dbm=-35.0   -2.46     14.05    -65.09   63.95            -129.04    -2.46           -2.36           -20.95
twotone  ff_hot pin_dbm=-30.0   -1.88     14.02    -56.25   62.74            -118.99    -1.88           -1.78           -15.98
twotone  ff_hot pin_dbm=-25.0   -0.28     13.95    -49.44   54.97            -104.41    -0.28           -0.16           -11.05
=======  =====================  ========  =======  =======  ===============  =========  ==============  ==============  ==========

Rows missed:

- row iip3_typical, missed: -6.97 dBm (at least -4) at ff_cold pin_dbm=-40.0; 20 values from -6.97 to 2.6, 6 outside
- row iip3_drawn, missed: -6.97 dBm (at least -2) at ff_cold pin_dbm=-40.0; 20 values from -6.97 to 2.6, 11 outside

.. end level_sweep

3. Crossings
------------

.. record crossings

Crossings
---------

Each bench once at the crossings of the specification's ranges: slow and cold at 1.32 V, fast and hot at 1.08 V, and passives against transistors (fast with wcs passives, slow with bcs passives).

Run on 2026-12-23 at commit 2634933 with uncommitted changes.

Command::

    signoff sim records/laor.records.toml sparam noise core_dc function twotone --corner ss_cold_high,ff_hot_low,ff_hot_wcs,ss_cold_bcs --samples 0 -j 8 --out build/records/crossings_0

View: extracted laor_amp, laor_core on the schematic. Wall time 64 s on 8 cores.

========  ============  ======  =======  ======  =========  ======  ========  =======  ======  ==========  ==========  ===================  =========  ===============  ==========  =========  ===============  ===============  ===============  ==========  ===========  ==========  ==========  ==============  ==============  =======  ============  ==============  ==========  =========  ==========  =======  ========
Bench     Where         s21_db  s11_db   k_min   delta_max  nf_db   iip3_dbm  gain_db  idd_ma  id_core_ma  a3_over_a1  core_vdd_spread_pct  floor_dbc  floor_margin_db  gm_over_id  id_core    id_core_1v08_ma  id_core_1v20_ma  id_core_1v32_ma  id_pmos_ua  idd_off      idd_off_ua  idd_on      iip3_lower_dbm  iip3_upper_dbm  im3_dbc  iref_pin_off  iref_pin_off_v  output_dbm  settle_ns  settled     vg_bias  vout_rms
========  ============  ======  =======  ======  =========  ======  ========  =======  ======  ==========  ==========  ===================  =========  ===============  ==========  =========  ===============  ===============  ===============  ==========  ===========  ==========  ==========  ==============  ==============  =======  ============  ==============  ==========  =========  ==========  =======  ========
sparam    ss_cold_high  14.899  -9.0228  1.8308  0.92541
sparam    ff_hot_low    13.785  -10.726  1.733   0.93815
sparam    ff_hot_wcs    14.266  -9.6938  1.5662  0.92474
sparam    ss_cold_bcs   14.597  -10.116  1.9297  0.93774
twotone   ss_cold_high                                              -3.12     14.8                                                          -99.4      45.64                                                                                                                                       -3.07           -3.12           -53.77                                 -15.2
twotone   ff_hot_low                                                0.45      13.74                                                         -133.58    72.69                                                                                                                                       0.45            0.52            -60.89                                 -16.26
twotone   ff_hot_wcs                                                2.1       14.21                                                         -129.13    64.93                                                                                                                                       2.1             2.33            -64.2                                  -15.79
twotone   ss_cold_bcs                                               -6.26     14.44                                                         -100.46    52.97                                                                                                                                       -6.26           -6.18           -47.48                                 -15.56
noise     ss_cold_high                                      2.3149
noise     ff_hot_low                                        3.5326
noise     ff_hot_wcs                                        3.3614
noise     ss_cold_bcs                                       2.4276
function  ss_cold_high                                                        14.85    3.4299                                                                                                                                                                 1.8937e-08   -0.018937   -0.0034299                                           0.74505       0.74505                     218.71     3.1971e-07           0.039082
function  ff_hot_low                                                          13.748   3.7956                                                                                                                                                                 -1.8316e-06  1.8316      -0.0037956                                           0.61884       0.61884                     243.77     3.4477e-07           0.034425
function  ff_hot_wcs                                                          14.226   3.9616                                                                                                                                                                 -2.0807e-06  2.0807      -0.0039616                                           0.65          0.65                        230.67     3.3167e-07           0.036375
function  ss_cold_bcs                                                         14.526   3.2558                                                                                                                                                                 2.3056e-08   -0.023057   -0.0032558                                           0.7148        0.7148                      229.81     3.3081e-07           0.037652
core_dc   ss_cold_high                                                                         2.9119      16.642      2.6441                                           19.176      0.0029119  2.7825           2.8581           2.9123           64.061                                                                                                                                                     0.57196
core_dc   ff_hot_low                                                                           3.3286      10.927      1.7812                                           14.199      0.0033286  3.3288           3.3892           3.4411           56.96                                                                                                                                                      0.36217
core_dc   ff_hot_wcs                                                                           3.4706      10.088      1.7474                                           14.129      0.0034706  3.3601           3.4198           3.4708           62.94                                                                                                                                                      0.36172
core_dc   ss_cold_bcs                                                                          2.7738      16.275      2.3276                                           19.443      0.0027738  2.7741           2.8402           2.8908           52.482                                                                                                                                                     0.57177
========  ============  ======  =======  ======  =========  ======  ========  =======  ======  ==========  ==========  ===================  =========  ===============  ==========  =========  ===============  ===============  ===============  ==========  ===========  ==========  ==========  ==============  ==============  =======  ============  ==============  ==========  =========  ==========  =======  ========

Rows missed:

- row iip3_typical, missed: -6.26 dBm (at least -4) at ss_cold_bcs; 4 values from -6.26 to 2.1, 1 outside

.. end crossings

4. Mismatch
-----------

.. record mismatch

Mismatch
--------

Twenty fixed-seed mismatch samples: two-tone IIP3 at the corner of least IIP3 (ff_cold) and at ff_hot, and the core current of core_dc's copy of the core at the stage's bias, with the bias's draws and the copy's own.

Run on 2026-12-24 at commit bedce3c.

Command::

    signoff sim records/laor.records.toml twotone --corner ff_cold,ff_hot --samples 20 -j 4 --out build/records/mismatch_0

View: extracted. Wall time 1730 s on 4 cores.

=======  ================  =========================  ============================  ========================  =========================  =========================  =========================  ==========================  ===========================
Bench    Where             iip3_dbm                   floor_dbc                     floor_margin_db           gain_db                    iip3_lower_dbm             iip3_upper_dbm             im3_dbc                     output_dbm
=======  ================  =========================  ============================  ========================  =========================  =========================  =========================  ==========================  ===========================
twotone  ff_cold           -5.4                       -106.69                       57.49                     14.47                      -5.4                       -5.4                       -49.2                       -15.53
twotone  ff_hot            -1.88                      -118.99                       62.74                     14.02                      -1.88                      -1.78                      -56.25                      -15.98
twotone  ff_cold mismatch  -6.82..-4.47(sigma 0.668)  -111.82..-102.89(sigma 2.05)  54.12..60.76(sigma 1.49)  14.02..15.14(sigma 0.333)  -6.82..-4.38(sigma 0.68)   -6.77..-4.47(sigma 0.657)  -51.06..-46.37(sigma 1.34)  -15.98..-14.86(sigma 0.333)
twotone  ff_hot mismatch   -2.96..-0.46(sigma 0.544)  -121.57..-117.63(sigma 1.08)  61.96..65.83(sigma 1.06)  13.67..14.6(sigma 0.282)   -2.96..-0.46(sigma 0.544)  -2.87..-0.36(sigma 0.546)  -59.08..-54.08(sigma 1.09)  -16.33..-15.4(sigma 0.282)
=======  ================  =========================  ============================  ========================  =========================  =========================  =========================  ==========================  ===========================

Rows missed:

- row iip3_typical, missed: -5.4 dBm (at least -4) at ff_cold; 2 values from -5.4 to -1.88, 1 outside
- row iip3_drawn, missed: -5.4 dBm (at least -2) at ff_cold; 2 values from -5.4 to -1.88, 1 outside

Command::

    signoff sim records/laor.records.toml core_dc --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 20 -j 4 --out build/records/mismatch_1

View: extracted laor_amp, laor_core on the schematic. Wall time 77 s on 4 cores.

=======  ================  ===========================  ===========================  ============================  ===========================  ====================================  ===========================  ===========================  ===========================  ==========================  ===============================
Bench    Where             id_core_ma                   a3_over_a1                   core_vdd_spread_pct           gm_over_id                   id_core                               id_core_1v08_ma              id_core_1v20_ma              id_core_1v32_ma              id_pmos_ua                  vg_bias
=======  ================  ===========================  ===========================  ============================  ===========================  ====================================  ===========================  ===========================  ===========================  ==========================  ===============================
core_dc  tt                3.0874                       15.039                       2.0426                        16.301                       0.0030874                             3.0246                       3.0877                       3.1396                       58.349                      0.47556
core_dc  ss_cold           2.7752                       16.69                        2.6386                        19.444                       0.0027752                             2.7755                       2.8507                       2.9048                       48.741                      0.57114
core_dc  ss_hot            3.1061                       11.811                       2.3259                        15.027                       0.0031061                             3.1063                       3.1803                       3.2341                       54.004                      0.47905
core_dc  ff_cold           3.0707                       15.932                       1.9174                        17.837                       0.0030707                             2.9647                       3.0226                       3.071                        63.843                      0.46425
core_dc  ff_hot            3.4495                       10.212                       1.7806                        14.127                       0.0034495                             3.3371                       3.3976                       3.4497                       65.135                      0.36239
core_dc  tt mismatch       2.7616..3.4415(sigma 0.157)  14.251..16.248(sigma 0.492)  1.9596..2.1246(sigma 0.0419)  15.869..16.721(sigma 0.199)  0.0027616..0.0034415(sigma 0.000157)  2.704..3.3711(sigma 0.154)   2.7618..3.4418(sigma 0.157)  2.8091..3.4993(sigma 0.16)   52.306..68.769(sigma 4.35)  0.47318..0.48159(sigma 0.00218)
core_dc  ss_cold mismatch  2.4723..3.1381(sigma 0.148)  13.418..18.615(sigma 1.25)   2.3742..2.9932(sigma 0.171)   18.795..20.009(sigma 0.272)  0.0024723..0.0031381(sigma 0.000148)  2.4726..3.1385(sigma 0.148)  2.5433..3.2262(sigma 0.153)  2.5932..3.2872(sigma 0.156)  43.106..57.922(sigma 4.06)  0.56888..0.5768(sigma 0.00205)
core_dc  ss_hot mismatch   2.7651..3.4432(sigma 0.159)  11.135..13.1(sigma 0.438)    2.1782..2.7199(sigma 0.14)    14.647..15.611(sigma 0.233)  0.002765..0.0034432(sigma 0.000159)   2.7652..3.4434(sigma 0.159)  2.8298..3.5361(sigma 0.165)  2.8783..3.5967(sigma 0.168)  50.001..61.865(sigma 2.97)  0.47636..0.48562(sigma 0.00231)
core_dc  ff_cold mismatch  2.7485..3.4329(sigma 0.16)   13..17.302(sigma 1.06)       1.8351..1.9806(sigma 0.0391)  17.328..18.169(sigma 0.208)  0.0027485..0.0034329(sigma 0.00016)   2.6514..3.3154(sigma 0.154)  2.7046..3.3798(sigma 0.157)  2.7488..3.4332(sigma 0.16)   53.449..79.966(sigma 6.89)  0.46202..0.46995(sigma 0.00205)
core_dc  ff_hot mismatch   3.1048..3.7954(sigma 0.164)  9.5748..11.27(sigma 0.371)   1.7589..1.8176(sigma 0.017)   13.824..14.516(sigma 0.174)  0.0031048..0.0037954(sigma 0.000164)  3.003..3.6712(sigma 0.159)   3.0579..3.7383(sigma 0.161)  3.105..3.7957(sigma 0.164)   56.263..79.725(sigma 6.07)  0.35992..0.36853(sigma 0.00225)
=======  ================  ===========================  ===========================  ============================  ===========================  ====================================  ===========================  ===========================  ===========================  ==========================  ===============================

.. end mismatch

5. RF model branch
------------------

.. record rfmode

RF model branch
---------------

The core on plain devices (rfmode=0, as drawn and extracted) against the kit's RF branch (rfmode=1: non-quasi-static delay and a 40 ohm gate offset per instance), at tt on the leaf schematics.

Run on 2026-12-23 at commit 2634933 with uncommitted changes.

Command::

    signoff sim records/laor.records.toml sparam noise twotone --corner tt --samples 0 -j 8 --out build/records/rfmode_0 --schematic

View: schematic. Wall time 47 s on 8 cores.

=======  =====  ======  ======  =======  ======  ========  =======  =========  =========  ===============  ==============  ==============  =======  ==========
Bench    Where  k_min   s21_db  s11_db   nf_db   iip3_dbm  gain_db  delta_max  floor_dbc  floor_margin_db  iip3_lower_dbm  iip3_upper_dbm  im3_dbc  output_dbm
=======  =====  ======  ======  =======  ======  ========  =======  =========  =========  ===============  ==============  ==============  =======  ==========
sparam   tt     1.7346  15.25   -10.133                             0.92236
twotone  tt                                      1.32      15.24               -122.06    59.43            1.32            2.61            -62.64   -14.76
noise    tt                              2.8196
=======  =====  ======  ======  =======  ======  ========  =======  =========  =========  ===============  ==============  ==============  =======  ==========

Command::

    signoff sim records/laor.records.toml sparam noise twotone --corner tt --samples 0 -j 8 --out build/records/rfmode_1 --schematic -D netlist=build/records/rfmode_netlist -D amp=build/records/rfmode_netlist/laor_amp.spice

View: schematic. Wall time 1 s on 8 cores.

======  =====  ======  ======  =======  ======  =========
Bench   Where  k_min   s21_db  s11_db   nf_db   delta_max
======  =====  ======  ======  =======  ======  =========
sparam  tt     3.5949  11.07   -21.052          0.92547
noise   tt                              5.8422
======  =====  ======  ======  =======  ======  =========

Rows missed:

- row nf, missed on the schematic: 5.84222 dB (at most 5) at tt

Failed (exit 1):

- ``twotone tt: ngspice: doAnalyses: TRAN:  Timestep too small; time = 5.00242e-14, timestep = 6.25e-24: trouble with node "xdut.xamp.xpbias.reference3", tran simulation(s) aborted and 1 more; see build/records/rfmode_1/spec/twotone/tt/run.log``

.. end rfmode

6. Supply ripple
----------------

.. record ripple

Supply ripple
-------------

AC from VDD to the PMOS V_SG and to the core current, 1 MHz to 1 GHz.

Run on 2026-12-23 at commit 348cd99.

Command::

    signoff sim records/laor.records.toml ripple --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 8 --out build/records/ripple_0 --schematic

View: schematic. Wall time 3 s on 8 cores.

======  =======  =================  ================  ===============  ==============  ============  ==========  ==============  =============  ============  ===========  ============  ===========  ==========  =========
Bench   Where    core_1000mhz_ma_v  core_100mhz_ma_v  core_12mhz_ma_v  core_1mhz_ma_v  vc_100mhz_db  vc_1mhz_db  vsg_1000mhz_db  vsg_100mhz_db  vsg_12mhz_db  vsg_1mhz_db  x_1000mhz_db  x_100mhz_db  x_12mhz_db  x_1mhz_db
======  =======  =================  ================  ===============  ==============  ============  ==========  ==============  =============  ============  ===========  ============  ===========  ==========  =========
ripple  tt       3.3175             0.72671           1.1885           0.53223         -27.056       -23.421     -6.7708         -7.3492        -11.746       -25.946      -18.56        -22.788      -23.232     -20.407
ripple  ss_cold  3.435              0.56817           1.4772           0.84536         -27.694       -19.304     -7.3427         -7.058         -11.083       -26.865      -20.2         -23.696      -25.214     -18.554
ripple  ss_hot   3.2766             0.71677           1.3292           0.84102         -26.29        -12.232     -6.5321         -6.9248        -10.964       -25.335      -17.488       -21.064      -19.672     -11.901
ripple  ff_cold  3.4855             0.78478           1.2125           0.44111         -26.428       -26.116     -7.0128         -7.8654        -12.507       -26.784      -19.455       -23.854      -23.58      -23.08
ripple  ff_hot   3.2176             0.81597           1.085            0.45936         -26.273       -24.594     -6.1802         -7.6598        -12.585       -25.792      -17.243       -22.067      -22.212     -20.637
======  =======  =================  ================  ===============  ==============  ============  ==========  ==============  =============  ============  ===========  ============  ===========  ==========  =========

.. end ripple

7. DIBL spread
--------------

.. record dibl_spread

DIBL spread
-----------

The lv devices' DIBL moved to the ends of its spread (CFL of the kit's lv NMOS and PMOS cards scaled in a copy of its models: NMOS 54 and 80 mV/V, PMOS 25 and 75 mV/V; the NMOS can't go lower), at 1.08 and 1.32 V and at -40 and 105 C, on the leaf schematics. The plan's cover: core PMOS current within 15 % and IIP3 >= -8 dBm.

Run on 2026-12-23 at commit 9caa82b with uncommitted changes.

Command::

    signoff sim records/laor.records.toml core_dc twotone --corner tt_low_cold,tt_low_hot,tt_high_cold,tt_high_hot --samples 0 -j 8 --out build/records/dibl_spread_0 --schematic

View: schematic. Wall time 82 s on 8 cores.

=======  ============  ========  ==========  ==========  ==========  ===================  =========  ===============  =======  ==========  =========  ===============  ===============  ===============  ==============  ==============  =======  ==========  =======
Bench    Where         iip3_dbm  id_core_ma  id_pmos_ua  a3_over_a1  core_vdd_spread_pct  floor_dbc  floor_margin_db  gain_db  gm_over_id  id_core    id_core_1v08_ma  id_core_1v20_ma  id_core_1v32_ma  iip3_lower_dbm  iip3_upper_dbm  im3_dbc  output_dbm  vg_bias
=======  ============  ========  ==========  ==========  ==========  ===================  =========  ===============  =======  ==========  =========  ===============  ===============  ===============  ==============  ==============  =======  ==========  =======
twotone  tt_low_cold   0.23                                                               -108.46    48               15.34                                                                              0.23            0.52            -60.46   -14.66
twotone  tt_low_hot    1.13                                                               -116.71    54.46            14.63                                                                              1.13            2.07            -62.25   -15.37
twotone  tt_high_cold  1.61                                                               -107.5     44.28            15.59                                                                              2.08            1.61            -63.22   -14.41
twotone  tt_high_hot   -0.01                                                              -118.3     58.33            14.93                                                                              -0.01           0.48            -59.97   -15.07
core_dc  tt_low_cold             2.8589      53.547      16.367      2.2141                                                    18.247      0.0028589  2.8592           2.924            2.9755                                                                0.51869
core_dc  tt_low_hot              3.2265      57.527      10.906      1.9454                                                    14.332      0.0032265  3.2267           3.2907           3.344                                                                 0.41864
core_dc  tt_high_cold            2.9829      61.146      16.347      2.216                                                     18.038      0.0029829  2.8665           2.9315           2.9831                                                                0.51931
core_dc  tt_high_hot             3.352       62.502      10.087      1.9473                                                    14.252      0.003352   3.2346           3.2988           3.3522                                                                0.41877
=======  ============  ========  ==========  ==========  ==========  ===================  =========  ===============  =======  ==========  =========  ===============  ===============  ===============  ==============  ==============  =======  ==========  =======

Command::

    PDK_ROOT=/work/main/build/records/dibl_spread_1_kit signoff sim records/laor.records.toml core_dc twotone --corner tt_low_cold,tt_low_hot,tt_high_cold,tt_high_hot --samples 0 -j 8 --out build/records/dibl_spread_1 --schematic

View: schematic. Kit cards edited, sg13g2_moslv_parm.lib: cfl in sg13g2_lv_nmos held at 0, cfl in sg13g2_lv_pmos scaled by 0.32. Wall time 84 s on 8 cores.

=======  ============  ========  ==========  ==========  ==========  ===================  =========  ===============  =======  ==========  =========  ===============  ===============  ===============  ==============  ==============  =======  ==========  =======
Bench    Where         iip3_dbm  id_core_ma  id_pmos_ua  a3_over_a1  core_vdd_spread_pct  floor_dbc  floor_margin_db  gain_db  gm_over_id  id_core    id_core_1v08_ma  id_core_1v20_ma  id_core_1v32_ma  iip3_lower_dbm  iip3_upper_dbm  im3_dbc  output_dbm  vg_bias
=======  ============  ========  ==========  ==========  ==========  ===================  =========  ===============  =======  ==========  =========  ===============  ===============  ===============  ==============  ==============  =======  ==========  =======
twotone  tt_low_cold   1.38                                                               -109.79    47.02            15.45                                                                              1.51            1.38            -62.77   -14.55
twotone  tt_low_hot    1.04                                                               -118.92    56.83            14.69                                                                              1.04            1.73            -62.08   -15.31
twotone  tt_high_cold  2.16                                                               -109.62    45.3             15.69                                                                              4.18            2.16            -64.31   -14.31
twotone  tt_high_hot   0.3                                                                -120.71    60.11            14.98                                                                              0.3             0.7             -60.59   -15.02
core_dc  tt_low_cold             2.8641      48.923      16.308      2.1236                                                    18.287      0.0028642  2.8644           2.9266           2.9756                                                                0.51941
core_dc  tt_low_hot              3.2189      53.807      10.989      1.8645                                                    14.376      0.0032189  3.2191           3.2803           3.3307                                                                0.41942
core_dc  tt_high_cold            2.9829      55.48       16.323      2.1238                                                    18.088      0.0029829  2.8717           2.9341           2.9832                                                                0.52006
core_dc  tt_high_hot             3.3388      58.202      10.19       1.8652                                                    14.302      0.0033387  3.2271           3.2884           3.3389                                                                0.41959
=======  ============  ========  ==========  ==========  ==========  ===================  =========  ===============  =======  ==========  =========  ===============  ===============  ===============  ==============  ==============  =======  ==========  =======

Command::

    PDK_ROOT=/work/main/build/records/dibl_spread_2_kit signoff sim records/laor.records.toml core_dc twotone --corner tt_low_cold,tt_low_hot,tt_high_cold,tt_high_hot --samples 0 -j 8 --out build/records/dibl_spread_2 --schematic

View: schematic. Kit cards edited, sg13g2_moslv_parm.lib: cfl in sg13g2_lv_nmos scaled by 9, cfl in sg13g2_lv_pmos scaled by 1.78. Wall time 81 s on 8 cores.

=======  ============  ========  ==========  ==========  ==========  ===================  =========  ===============  =======  ==========  =========  ===============  ===============  ===============  ==============  ==============  =======  ==========  =======
Bench    Where         iip3_dbm  id_core_ma  id_pmos_ua  a3_over_a1  core_vdd_spread_pct  floor_dbc  floor_margin_db  gain_db  gm_over_id  id_core    id_core_1v08_ma  id_core_1v20_ma  id_core_1v32_ma  iip3_lower_dbm  iip3_upper_dbm  im3_dbc  output_dbm  vg_bias
=======  ============  ========  ==========  ==========  ==========  ===================  =========  ===============  =======  ==========  =========  ===============  ===============  ===============  ==============  ==============  =======  ==========  =======
twotone  tt_low_cold   -0.39                                                              -108.17    48.95            14.94                                                                              -0.39           0.67            -59.22   -15.06
twotone  tt_low_hot    1.3                                                                -114.82    52.22            14.46                                                                              1.3             2.38            -62.6    -15.54
twotone  tt_high_cold  0.62                                                               -107.08    45.84            15.27                                                                              0.62            1.36            -61.24   -14.73
twotone  tt_high_hot   -0.3                                                               -116.16    56.76            14.84                                                                              -0.3            0.14            -59.39   -15.16
core_dc  tt_low_cold             2.8279      59.385      16.573      3.0636                                                    17.916      0.0028279  2.8282           2.9176           2.9931                                                                0.51267
core_dc  tt_low_hot              3.2985      62.157      10.259      2.6864                                                    13.977      0.0032985  3.2987           3.3897           3.4702                                                                0.4124
core_dc  tt_high_cold            3.0005      68.34       16.245      3.0655                                                    17.614      0.0030005  2.8354           2.9251           3.0009                                                                0.51305
core_dc  tt_high_hot             3.4785      67.908      9.3014      2.6888                                                    13.846      0.0034785  3.3067           3.3981           3.4787                                                                0.41222
=======  ============  ========  ==========  ==========  ==========  ===================  =========  ===============  =======  ==========  =========  ===============  ===============  ===============  ==============  ==============  =======  ==========  =======

Rows missed:

- row core_vdd_spread, missed on the schematic: 3.06551 % (at most 3) at tt_high_cold; 4 values from 2.6864 to 3.0655, 2 outside

.. end dibl_spread

8. Extracted netlist and drawn gate resistance
----------------------------------------------

The netlist that ``signoff extract signoff/laor_amp.toml`` writes
(build/extracted/laor_amp.spice) was read once. It holds 953 MOS lines, each
a plain sg13_lv_nmos or sg13_lv_pmos of one finger (w of one finger, as, ad,
ps and pd given, pre_layout=0) with no rfmode, so every device takes the
kit's plain branch (rfmode=0, no gate resistance offset and no
non-quasi-static delay), as the schematic core does. The extraction is
capacitance only: it holds no poly or metal resistance, so no gate
resistance at all. laor/extracted.py merges the fingers into 25 devices
(m = the finger count) for the benches.

The drawn gate feed of the core NMOS (a 275.7 um by 6 um Metal3 bus with
TopMetal1 over it, fed at both ends through via stacks) comes to 1.55 ohm
to the worst finger, computed from the drawn widths and the sheet and via
resistances of the kit's Magic extraction file (1.49 ohm of metal and vias,
0.06 ohm of poly and contacts). The decks that ``signoff sim
signoff/laor.toml noise --corner ss_hot --samples 0`` and ``signoff sim
signoff/laor.toml sparam --corner ff_hot,ss_hot --samples 0`` wrote (extracted
laor_amp) were copied, 1.55 ohm was added in series with the gate (the rin
line of the laor level, 7.28 to 8.83 ohm), and both copies were rerun with
``ngspice -b run.sp`` beside the kit's .spiceinit. The figures are below.

=========================  ==============  ==================
Figure                     As extracted    With 1.55 ohm
=========================  ==============  ==================
NF at ss_hot (dB)          3.41            3.54
K at ff_hot                1.73            1.87
K at ss_hot                1.59            1.71
=========================  ==============  ==================

9. Supply ripple before the bias change
---------------------------------------

The ripple bench was also run on the first cut's bias (cascode gate on a
1 kohm feed from VDD): the present bench in a work tree of commit a0f92b8,
with ``signoff sim records/laor.records.toml ripple --corner tt --schematic
--samples 0``.
It gave, at 1, 12, 100 and 1000 MHz: PMOS V_SG -21.5, -4.0, -1.1 and
-0.4 dB; X -1.3, -1.6, -6.3 and -11.4 dB; core current 3.11, 4.34, 3.10
and 8.11 mA/V. Section 6 has the same bench on the present design.

10. Bench run times
-------------------

Each bench was run once at tt on one core, all eight at the same time on
an 8-core machine, with ``signoff sim signoff/laor.toml BENCH --corner tt
--samples 0 -j 1`` (extracted laor_amp; ds_benefit and replica_loop on the
leaf schematics). The wall times below include signoff's own set-up.

============  ==========
Bench         Time (s)
============  ==========
sparam        5.0
noise         5.5
twotone       52.4
function      37.6
core_dc       5.8
ds_benefit    76.8
replica_loop  1.6
startup       6.0
============  ==========

A whole ``signoff run signoff/laor.toml`` (five corners, 20 mismatch
samples of the two-tone, the planted fault) took 4 min 21 s on 8 cores, and
``make pex`` (extraction, finger merge and ``signoff run
signoff/laor_amp.toml``) 20 s.

With laor_bias and laor_match drawn and extracted (laor_bias's fingers
merged as laor_amp's), the drain-held PMOS replica and three planted
faults, ``signoff run signoff/laor.toml -j 8`` took 7 min 44 s on 8 cores.
In that run's own folders a two-tone at tt took about 60 s on one core
(``signoff sim signoff/laor.toml twotone sparam --corner tt --samples 0 -j 2``
read 62 s for both); in an earlier whole run with laor_bias extracted finger
by finger, its deck's files were written 3 min 10 s apart.

11. Coupling from G to OUT and the capacitance at PG
----------------------------------------------------

Two small AC runs of laor_core's schematic netlist (build/netlist) at tt,
with the core NMOS and cascode lines removed so that only the C_c, C_b and
PMOS network remains, were run by hand with ``ngspice -b`` and the kit's
.spiceinit. Both hold G at 0.47 V, OUT at 1.19 V, VDD at 1.2 V and VC at
0.82 V, the stage's bias at tt. The first drives G with 1 V of AC and feeds
PG from a DC source through 49.4 kohm (as laor_pbias does), and reads the
imaginary part of the current into OUT at 915 MHz. The second drives PG
from a source at 0.84 V (about 50 uA in the PMOS) and reads the current
into PG.

======================================================  ===========
Figure                                                  Value
======================================================  ===========
G to OUT capacitance through C_c, PG bias 0.95 V        11.2 fF
G to OUT capacitance through C_c, PG bias 0.90 V        11.3 fF
G to OUT capacitance through C_c, PG bias 0.85 V        11.7 fF
Capacitance at PG, PG at 0.84 V                         161 fF
======================================================  ===========

The extraction (build/extracted/laor_amp.spice of the signed-off layout)
adds 1.4 fF directly from G to OUT and 1.1 fF from G to PG, about 2.5 fF of
drawn coupling, and puts 45 fF of wiring on PG, 15 fF of it to OUT.

The two AC decks above were written by hand and are not kept. The model
bench measures the same network on the extracted laor_amp with its bias
(``signoff run signoff/laor.toml``, the fit.json of its model bench at tt,
build/signoff/laor/spec/model/tt): with G, PG, OUT and the cascode node
held, C_c's path from G to PG is 21.1 fF, PG to OUT 88.5 fF (C_b and the
PMOS C_gs), PG to VSS 79.3 fF, so 188.9 fF at PG with the drawn wiring,
and G to OUT directly 1.6 fF.

12. Trim code
-------------

The trim codes of the first trim (8 to 15 units, code 100 at 12) were
recorded here at tt. The trim now runs from 4 to 18 units about the same
default, and its codes are recorded at five corners and the crossings in
section 24.

13. IIP3 against input level, from the model
--------------------------------------------

.. record model_level

IIP3 against input level, from the model
----------------------------------------

The Verilog-A model, fitted at each corner from its block runs, in the two-tone bench from -50 to -15 dBm per tone; the transistors at -40, -30 and -20 dBm beside it.

Run on 2026-12-23 at commit 2634933 with uncommitted changes.

Command::

    signoff sim records/laor.records.toml model_level --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 8 --out build/records/model_level_0

View: extracted. Wall time 286 s on 8 cores.

===========  =======  ==============  ======
Bench        Where    model_iip3_dbm  points
===========  =======  ==============  ======
model_level  tt       -1.094          11
model_level  ss_cold  -3.603          11
model_level  ss_hot   1.066           11
model_level  ff_cold  -5.757          11
model_level  ff_hot   -1.51           11
===========  =======  ==============  ======

Points, model and transistors:

=======  ===========  =======  ========
Corner   Source       pin_dbm  iip3_dbm
=======  ===========  =======  ========
ff_cold  model        -50      -6.85
ff_cold  model        -45      -6.82
ff_cold  model        -40      -6.74
ff_cold  model        -35      -6.48
ff_cold  model        -30      -5.76
ff_cold  model        -25      -3.91
ff_cold  model        -20      0.81
ff_cold  model        -15      1.55
ff_cold  transistors  -40      -6.63
ff_cold  transistors  -30      -5.14
ff_cold  transistors  -20      -3.04
ff_hot   model        -50      -1.84
ff_hot   model        -45      -1.83
ff_hot   model        -40      -1.81
ff_hot   model        -35      -1.73
ff_hot   model        -30      -1.51
ff_hot   model        -25      -0.80
ff_hot   model        -20      1.81
ff_hot   model        -15      4.49
ff_hot   transistors  -40      -2.11
ff_hot   transistors  -30      -1.36
ff_hot   transistors  -20      4.48
ss_cold  model        -50      -5.41
ss_cold  model        -45      -5.37
ss_cold  model        -40      -5.23
ss_cold  model        -35      -4.83
ss_cold  model        -30      -3.60
ss_cold  model        -25      0.19
ss_cold  model        -20      -3.43
ss_cold  model        -15      -0.85
ss_cold  transistors  -40      -5.32
ss_cold  transistors  -30      -3.44
ss_cold  transistors  -20      -2.54
ss_hot   model        -50      1.04
ss_hot   model        -45      1.04
ss_hot   model        -40      1.05
ss_hot   model        -35      1.06
ss_hot   model        -30      1.07
ss_hot   model        -25      0.86
ss_hot   model        -20      -1.23
ss_hot   model        -15      0.52
ss_hot   transistors  -40      1.73
ss_hot   transistors  -30      2.23
ss_hot   transistors  -20      1.97
tt       model        -50      -1.84
tt       model        -45      -1.82
tt       model        -40      -1.77
tt       model        -35      -1.60
tt       model        -30      -1.09
tt       model        -25      0.20
tt       model        -20      0.12
tt       model        -15      0.84
tt       transistors  -40      -1.44
tt       transistors  -30      0.06
tt       transistors  -20      3.35
=======  ===========  =======  ========

Points whose IM3 lies less than 20 dB above the numeric floor:

- ff_cold model pin_dbm=-20 (19.4 dB)
- ff_cold model pin_dbm=-15 (18.8 dB)
- ff_hot model pin_dbm=-15 (18.1 dB)

.. end model_level

14. IIP3 against tone spacing, from the model
---------------------------------------------

.. record model_spacing

IIP3 against tone spacing, from the model
-----------------------------------------

The Verilog-A model in the two-tone bench at -30 dBm per tone, the tones 1 to 40 MHz apart about 915 MHz; the transistors at 5, 10 and 20 MHz beside it.

Run on 2026-12-23 at commit 2634933 with uncommitted changes.

Command::

    signoff sim records/laor.records.toml model_spacing --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 8 --out build/records/model_spacing_0

View: extracted. Wall time 287 s on 8 cores.

=============  =======  ==============  ======
Bench          Where    model_iip3_dbm  points
=============  =======  ==============  ======
model_spacing  tt       -1.094          9
model_spacing  ss_cold  -3.603          9
model_spacing  ss_hot   1.066           9
model_spacing  ff_cold  -5.757          9
model_spacing  ff_hot   -1.51           9
=============  =======  ==============  ======

Points, model and transistors:

=======  ===========  ===========  ========
Corner   Source       spacing_mhz  iip3_dbm
=======  ===========  ===========  ========
ff_cold  model        1            -5.66
ff_cold  model        2            -5.67
ff_cold  model        5            -5.76
ff_cold  model        10           -5.76
ff_cold  model        20           -5.92
ff_cold  model        40           -6.30
ff_cold  transistors  5            -5.17
ff_cold  transistors  10           -5.14
ff_cold  transistors  20           -5.29
ff_hot   model        1            -0.98
ff_hot   model        2            -1.03
ff_hot   model        5            -1.30
ff_hot   model        10           -1.51
ff_hot   model        20           -2.14
ff_hot   model        40           -3.13
ff_hot   transistors  5            -1.34
ff_hot   transistors  10           -1.36
ff_hot   transistors  20           -1.63
ss_cold  model        1            -3.56
ss_cold  model        2            -3.56
ss_cold  model        5            -3.64
ss_cold  model        10           -3.60
ss_cold  model        20           -3.85
ss_cold  model        40           -4.65
ss_cold  transistors  5            -3.46
ss_cold  transistors  10           -3.44
ss_cold  transistors  20           -3.59
ss_hot   model        1            2.66
ss_hot   model        2            2.50
ss_hot   model        5            1.78
ss_hot   model        10           1.07
ss_hot   model        20           -0.45
ss_hot   model        40           -2.31
ss_hot   transistors  5            2.51
ss_hot   transistors  10           2.23
ss_hot   transistors  20           1.97
tt       model        1            -0.20
tt       model        2            -0.29
tt       model        5            -0.75
tt       model        10           -1.09
tt       model        20           -2.08
tt       model        40           -3.51
tt       transistors  5            0.10
tt       transistors  10           0.06
tt       transistors  20           -0.22
=======  ===========  ===========  ========

.. end model_spacing

15. RF at the bias nodes
------------------------

.. record rf_leakage

RF at the bias nodes
--------------------

915 MHz at the NMOS replica gate, VC and the PMOS replica's gate, against G, on the leaf schematics (their nets are not labelled in the extracted cell); and the supply current and gain with one tone of -30, -20 and -15 dBm, on the extracted laor_amp, for the bias shift that the leakage rectifies.

Run on 2026-12-23 at commit 348cd99.

Command::

    signoff sim records/laor.records.toml replica_leak --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 8 --out build/records/rf_leakage_0 --schematic

View: schematic. Wall time 2 s on 8 cores.

============  =======  ===============  =======  ===============
Bench         Where    replica_gate_db  vc_db    pmos_replica_db
============  =======  ===============  =======  ===============
replica_leak  tt       -27.126          -14.424  -40.264
replica_leak  ss_cold  -28.685          -14.757  -41.847
replica_leak  ss_hot   -28.796          -16.128  -44.319
replica_leak  ff_cold  -25.346          -12.464  -35.952
replica_leak  ff_hot   -25.439          -13.518  -38.09
============  =======  ===============  =======  ===============

Command::

    signoff sim records/laor.records.toml function --corner tt --samples 0 -j 8 --out build/records/rf_leakage_1 --at pin_dbm=-30,-20,-15

View: extracted. Wall time 176 s on 8 cores.

========  ================  ======  =======  ===================  =======================  ===================  =========  =============  =================  =============  ==========  =================  =============  ==============  =========  ============  ======  =============
Bench     Where             idd_ma  gain_db  amplitude_drift_pct  amplitude_overshoot_pct  amplitude_settle_ns  enable_ns  idd_drift_pct  idd_off_drift_pct  idd_off_op_ua  idd_off_ua  idd_overshoot_pct  idd_settle_ns  iref_pin_off_v  settle_ns  vsg_drift_mv  vsg_mv  vsg_settle_ns
========  ================  ======  =======  ===================  =======================  ===================  =========  =============  =================  =============  ==========  =================  =============  ==============  =========  ============  ======  =============
function  tt pin_dbm=-30.0  3.5823  14.217   4.8053e-06           11.04                    333.97               449.82     4.4309e-07     0.31635            0.013936       0.014657    17.051             220.31         0.67855         449.82     4.0634e-06    351.27  449.82
function  tt pin_dbm=-20.0  4.2212  14.239   -2.6796e-05          9.8021                   331.79               454.19     -7.5205e-06                                                  0.0011709          301.19                         454.19     1.8285e-05    351.06  454.19
function  tt pin_dbm=-15.0  5.7141  14.357   2.1193e-05           8.1733                   326.32               460.75     1.4445e-05                                                   0.0032423          323.04                         460.75     -2.6412e-05   350.55  460.75
========  ================  ======  =======  ===================  =======================  ===================  =========  =============  =================  =============  ==========  =================  =============  ==============  =========  ============  ======  =============

.. end rf_leakage

16. Model time step
-------------------

ngspice bounds the steps of the model's transient by the maximum step
alone, so the model's IIP3 moves with that step; the model bench takes
0.5 ps, and the transistors' two-tone keeps the bench's own 5 ps.

.. record model_step

Model time step
---------------

The Verilog-A model's two-tone at tt, -30 dBm, against its maximum time step from 5 to 0.25 ps (the model bench takes 0.5 ps); the transistors' at 10 and 5 ps (the two-tone bench's own) beside it.

Run on 2026-12-23 at commit 2634933 with uncommitted changes.

Command::

    signoff sim records/laor.records.toml model_step --corner tt --samples 0 -j 8 --out build/records/model_step_0

View: extracted. Wall time 161 s on 8 cores.

==========  =====  ==============  ======
Bench       Where  model_iip3_dbm  points
==========  =====  ==============  ======
model_step  tt     -1.094          9
==========  =====  ==============  ======

Points, model and transistors:

======  ===========  =======  ========
Corner  Source       step_ps  iip3_dbm
======  ===========  =======  ========
tt      model        5        -0.87
tt      model        4        -1.71
tt      model        3        -1.57
tt      model        2        -1.38
tt      model        1        -1.19
tt      model        0.5      -1.09
tt      model        0.25     -1.04
tt      transistors  10       0.06
tt      transistors  5        0.06
======  ===========  =======  ========

.. end model_step

17. Cascode fit window of the model
-----------------------------------

The model bench fits the cascode law over the same +-0.12 V gate window as
the NMOS polynomial. A fit over +-0.05 V matches the cascode's DC law far
more closely and the transistors' IIP3 far less, so the model's agreement
rests on the wider window. The model holds VC at its operating point and
keeps the NMOS drain conductance constant, both of which move in the
transistors; that is the likely reason, and it was not run as a record.
The rows model_iip3 and model_own_iip3 are judged on the model as
laor/model.py fits it.

.. record model_window

Cascode fit window of the model
-------------------------------

The Verilog-A model's two-tone at -30 dBm with the cascode law fitted over the NMOS polynomial's +-0.12 V gate window, as the model bench fits it, and over +-0.05 V; the transistors beside it.

Run on 2026-12-23 at commit 2634933 with uncommitted changes.

Command::

    signoff sim records/laor.records.toml model_window --corner tt,ss_hot,ff_cold --samples 0 -j 8 --out build/records/model_window_0

View: extracted. Wall time 106 s on 8 cores.

============  =======  ==============  ======
Bench         Where    model_iip3_dbm  points
============  =======  ==============  ======
model_window  tt       -1.094          3
model_window  ss_hot   1.066           3
model_window  ff_cold  -5.757          3
============  =======  ==============  ======

Points, model and transistors:

=======  ===========  ================  ========
Corner   Source       cascode_window_v  iip3_dbm
=======  ===========  ================  ========
ff_cold  model        0.12              -5.76
ff_cold  model        0.05              -6.61
ff_cold  transistors  -                 -5.14
ss_hot   model        0.12              1.07
ss_hot   model        0.05              -0.67
ss_hot   transistors  -                 2.23
tt       model        0.12              -1.09
tt       model        0.05              -3.48
tt       transistors  -                 0.06
=======  ===========  ================  ========

.. end model_window

18. Core current mismatch by draw
---------------------------------

The kit's mismatch cards draw an lv MOS instance's length and width once,
with fixed sigmas (2 nm and 4 nm) whatever its area, and its threshold and
mobility with sigmas over 1/sqrt(m w l); rppd, rsil and rhigh draw their
sheet resistance, width and length. signoff's ``--samples`` runs the kit's
mismatch libraries (mos_tt_mismatch, res_typ_mismatch and their
neighbours) with one seed a sample (``.option seed=N``, read in each run's
deck). The study below takes the core current's spread of section 4 apart
by these draws, on a shadow copy of the kit's ngspice folder whose cards
hold the other draws at zero (``make mismatch_split``).

The core current is that of core_dc's copy of laor_core held at the
stage's bias, so its samples carry the copy's own draws besides the
bias's: section 4's core current is not the bias mismatch alone. In the
run recorded below the lv MOS threshold and mobility terms alone give
2.79 % of the mean (mean 3.070 mA), the length and width draws alone
4.68 %, the resistor draws 0.01 %, all draws together 4.14 %. A sigma over
20 samples has a standard error of about 16 % of itself; section 19's sum
over the devices, free of sampling, gives 2.51 % on the leaf schematics.
Both lie under the 3 % aim. With the first NMOS replica (16 fingers and a
4-finger diode) the same runs gave 3.49, 4.47 and 6.76 % and the sum
3.27 %. Holding one draw at zero changes the
kit's random sequence, so sample N of one run is not the same draw as
sample N of another, and the three runs alone add in quadrature to the
full draw only within that error.

.. record mismatch_split

Core current mismatch by draw
-----------------------------

Twenty fixed-seed mismatch samples at tt of the core current, with the kit's cards as they are and with all mismatch draws but one group held at zero in a shadow copy of its cards: the lv MOS threshold and mobility terms, the lv MOS length and width draws, and the resistor draws. Capacitor draws stay on and move no DC current; laor has no hv MOS or HBT. Aim: the threshold and mobility terms at most 3 % sigma of the mean.

Run on 2026-12-23 at commit 2634933 with uncommitted changes.

Command::

    signoff sim records/laor.records.toml core_dc --corner tt --samples 20 -j 8 --out build/records/mismatch_split_0

View: extracted laor_amp, laor_core on the schematic. Wall time 9 s on 8 cores.

=======  ===========  ===========================  ===========================  ===========================  ==========================  ====================================  ===========================  ===========================  ===========================  ==========================  ==============================
Bench    Where        id_core_ma                   a3_over_a1                   core_vdd_spread_pct          gm_over_id                  id_core                               id_core_1v08_ma              id_core_1v20_ma              id_core_1v32_ma              id_pmos_ua                  vg_bias
=======  ===========  ===========================  ===========================  ===========================  ==========================  ====================================  ===========================  ===========================  ===========================  ==========================  ==============================
core_dc  tt           3.0875                       15.039                       2.0427                       16.301                      0.0030875                             3.0246                       3.0877                       3.1396                       59.158                      0.47556
core_dc  tt mismatch  2.8259..3.4254(sigma 0.129)  14.253..15.804(sigma 0.347)  1.9614..2.1493(sigma 0.055)  15.906..16.629(sigma 0.16)  0.0028259..0.0034254(sigma 0.000129)  2.7654..3.3556(sigma 0.126)  2.8261..3.4257(sigma 0.129)  2.8757..3.4826(sigma 0.131)  50.977..68.418(sigma 4.36)  0.4721..0.47859(sigma 0.00177)
=======  ===========  ===========================  ===========================  ===========================  ==========================  ====================================  ===========================  ===========================  ===========================  ==========================  ==============================

Command::

    PDK_ROOT=/work/main/build/records/mismatch_split_1_kit signoff sim records/laor.records.toml core_dc --corner tt --samples 20 -j 8 --out build/records/mismatch_split_1

View: extracted laor_amp, laor_core on the schematic. Kit cards edited, resistors_mod_mismatch.lib: smm_rsh held at 0, smm_w held at 0, smm_l held at 0; sg13g2_moslv_mismatch.lib: sg13g2_lv_nmos_dw_mm held at 0, sg13g2_lv_nmos_dl_mm held at 0, sg13g2_lv_pmos_dw_mm held at 0, sg13g2_lv_pmos_dl_mm held at 0. Wall time 9 s on 8 cores.

=======  ===========  ============================  =========================  ============================  ===========================  ====================================  ===========================  ============================  ============================  ==========================  ===============================
Bench    Where        id_core_ma                    a3_over_a1                 core_vdd_spread_pct           gm_over_id                   id_core                               id_core_1v08_ma              id_core_1v20_ma               id_core_1v32_ma               id_pmos_ua                  vg_bias
=======  ===========  ============================  =========================  ============================  ===========================  ====================================  ===========================  ============================  ============================  ==========================  ===============================
core_dc  tt           3.0875                        15.039                     2.0427                        16.301                       0.0030875                             3.0246                       3.0877                        3.1396                        59.158                      0.47556
core_dc  tt mismatch  2.8926..3.1995(sigma 0.0856)  14.7..15.383(sigma 0.178)  1.9929..2.1047(sigma 0.0282)  16.183..16.536(sigma 0.105)  0.0028926..0.0031995(sigma 8.56e-05)  2.832..3.1354(sigma 0.0843)  2.8929..3.1998(sigma 0.0856)  2.9427..3.2528(sigma 0.0867)  57.541..65.074(sigma 2.18)  0.47382..0.47843(sigma 0.00105)
=======  ===========  ============================  =========================  ============================  ===========================  ====================================  ===========================  ============================  ============================  ==========================  ===============================

Command::

    PDK_ROOT=/work/main/build/records/mismatch_split_2_kit signoff sim records/laor.records.toml core_dc --corner tt --samples 20 -j 8 --out build/records/mismatch_split_2

View: extracted laor_amp, laor_core on the schematic. Kit cards edited, resistors_mod_mismatch.lib: smm_rsh held at 0, smm_w held at 0, smm_l held at 0; sg13g2_moslv_mismatch.lib: sg13g2_lv_nmos_delvto_mm held at 0, sg13g2_lv_nmos_factuo_mm held at 0, sg13g2_lv_pmos_delvto_mm held at 0, sg13g2_lv_pmos_factuo_mm held at 0. Wall time 9 s on 8 cores.

=======  ===========  ===========================  ===========================  ============================  ===========================  ====================================  ===========================  ===========================  =========================  ==========================  ===============================
Bench    Where        id_core_ma                   a3_over_a1                   core_vdd_spread_pct           gm_over_id                   id_core                               id_core_1v08_ma              id_core_1v20_ma              id_core_1v32_ma            id_pmos_ua                  vg_bias
=======  ===========  ===========================  ===========================  ============================  ===========================  ====================================  ===========================  ===========================  =========================  ==========================  ===============================
core_dc  tt           3.0875                       15.039                       2.0427                        16.301                       0.0030875                             3.0246                       3.0877                       3.1396                     59.158                      0.47556
core_dc  tt mismatch  2.8872..3.4112(sigma 0.145)  13.948..15.654(sigma 0.452)  1.9715..2.1723(sigma 0.0447)  15.915..16.571(sigma 0.182)  0.0028872..0.0034112(sigma 0.000145)  2.8285..3.3442(sigma 0.143)  2.8874..3.4115(sigma 0.145)  2.936..3.467(sigma 0.147)  52.361..68.231(sigma 4.29)  0.47381..0.47839(sigma 0.00128)
=======  ===========  ===========================  ===========================  ============================  ===========================  ====================================  ===========================  ===========================  =========================  ==========================  ===============================

Command::

    PDK_ROOT=/work/main/build/records/mismatch_split_3_kit signoff sim records/laor.records.toml core_dc --corner tt --samples 20 -j 8 --out build/records/mismatch_split_3

View: extracted laor_amp, laor_core on the schematic. Kit cards edited, sg13g2_moslv_mismatch.lib: sg13g2_lv_nmos_delvto_mm held at 0, sg13g2_lv_nmos_factuo_mm held at 0, sg13g2_lv_pmos_delvto_mm held at 0, sg13g2_lv_pmos_factuo_mm held at 0, sg13g2_lv_nmos_dw_mm held at 0, sg13g2_lv_nmos_dl_mm held at 0, sg13g2_lv_pmos_dw_mm held at 0, sg13g2_lv_pmos_dl_mm held at 0. Wall time 10 s on 8 cores.

=======  ===========  ==============================  =============================  =============================  ==============================  ====================================  ==============================  ============================  ==============================  ===========================  ===============================
Bench    Where        id_core_ma                      a3_over_a1                     core_vdd_spread_pct            gm_over_id                      id_core                               id_core_1v08_ma                 id_core_1v20_ma               id_core_1v32_ma                 id_pmos_ua                   vg_bias
=======  ===========  ==============================  =============================  =============================  ==============================  ====================================  ==============================  ============================  ==============================  ===========================  ===============================
core_dc  tt           3.0875                          15.039                         2.0427                         16.301                          0.0030875                             3.0246                          3.0877                        3.1396                          59.158                       0.47556
core_dc  tt mismatch  3.0868..3.0879(sigma 0.000289)  15.034..15.043(sigma 0.00196)  2.0332..2.0503(sigma 0.00402)  16.299..16.302(sigma 0.000549)  0.0030868..0.0030879(sigma 2.89e-07)  3.0238..3.0253(sigma 0.000368)  3.087..3.0881(sigma 0.00029)  3.1391..3.1399(sigma 0.000265)  57.648..59.675(sigma 0.439)  0.4755..0.47563(sigma 3.04e-05)
=======  ===========  ==============================  =============================  =============================  ==============================  ====================================  ==============================  ============================  ==============================  ===========================  ===============================

Spread of row core_current_mismatch (mA) in each run, from its spec/values.csv:

===  ===================================  ======  =======  =====  ========  ==============
Run  Draws on                             Corner  Samples  Mean   Sigma     Sigma/mean (%)
===  ===================================  ======  =======  =====  ========  ==============
1    all draws                            tt      20       3.111  0.129     4.14
2    lv MOS threshold and mobility alone  tt      20       3.07   0.0856    2.79
3    lv MOS length and width alone        tt      20       3.109  0.145     4.68
4    resistors alone                      tt      20       3.087  0.000289  0.01
===  ===================================  ======  =======  =====  ========  ==============

At tt the runs on an edited kit add in quadrature to 5.44 % of the mean, against 4.14 % with all draws.

.. end mismatch_split

19. Core current against each device's threshold and mobility
-------------------------------------------------------------

``make mismatch_devices`` runs the command bench laor/mismatch_devices.py
on the leaf schematics at tt: core_dc once as it is and four times a
device, its delvto and factuo altered one sigma up and down (the kit's
card value over sqrt(m w l)) before the first analysis and read back. Each
device's change is a central difference; the changes add in quadrature
as independent draws do.

In the run recorded below laor_nbias holds 78 % of the variance: the NMOS
replica XMR (48 %) and its level-shift diode XMSHIFT (22 %), which share
the replica gate and split the reference current between them, then the VC sink
XMSINK (7 %). laor_bias's mirrors XMREF, XMLEG and XMPD hold 17 %, and
the core copy's own XMN 5 %. laor_pbias does not move the core current:
the bench holds the copy's PMOS off, and PG does not reach G. The stage's
own core devices (xdut.xamp.xcore) read zero because the bench measures
its copy (xalone). At the core's current density the variance from XMR
and XMSHIFT goes as one over their summed gate area.

.. record mismatch_devices

Core current against each device's threshold and mobility
---------------------------------------------------------

The core current's change for one sigma of each lv MOS device's threshold and mobility draw (the kit's sigmas over 1/sqrt(m w l)), by central differences at tt on the leaf schematics, and each device's share of the summed variance. The core devices of the core_dc bench's copy of laor_core stand for the stage's core.

Run on 2026-12-23 at commit 2634933 with uncommitted changes.

Command::

    signoff sim records/laor.records.toml mismatch_devices --corner tt --samples 0 -j 8 --out build/records/mismatch_devices_0 --schematic

View: schematic. Wall time 222 s on 8 cores.

================  =====  ==========  =====================  =================
Bench             Where  id_core_ma  vt_mobility_sigma_pct  largest_share_pct
================  =====  ==========  =====================  =================
mismatch_devices  tt     3.0875      2.5132                 48.108
================  =====  ==========  =====================  =================

At tt: id_core_ma = 3.0875; one sigma of each draw moves it by the percentages below, and the devices' changes add in quadrature to 2.51 % (46 devices, 185 runs):

====================================  ==========  ============  ===========  =  =============  ======  ============  =========
Device                                Cell        Model         W x L (um)   m  Sigma VT (mV)  VT (%)  Mobility (%)  Share (%)
====================================  ==========  ============  ===========  =  =============  ======  ============  =========
xdut.xamp.xnbias.xmr                  laor_nbias  sg13_lv_nmos  64 x 0.13    1  1.35           +1.739  -0.123        48.1
xdut.xamp.xnbias.xmshift              laor_nbias  sg13_lv_nmos  16 x 0.13    1  2.7            +1.174  -0.089        21.9
xdut.xbias.xmref                      laor_bias   sg13_lv_nmos  2.4 x 4      1  1.26           +0.785  -0.164        10.2
xdut.xamp.xnbias.xmsink               laor_nbias  sg13_lv_nmos  4 x 0.13     1  5.41           -0.676  +0.047        7.3
xalone.xmn                            laor_core   sg13_lv_nmos  1000 x 0.13  1  0.342          -0.558  +0.040        4.9
xdut.xbias.xmleg                      laor_bias   sg13_lv_nmos  4.8 x 4      1  0.89           -0.545  +0.114        4.9
xdut.xbias.xmpd                       laor_bias   sg13_lv_pmos  32 x 2       1  0.275          +0.299  -0.042        1.4
xdut.xamp.xnbias.xmrc                 laor_nbias  sg13_lv_nmos  32 x 0.13    1  1.91           +0.181  -0.016        0.5
xdut.xamp.xnbias.xmvc                 laor_nbias  sg13_lv_nmos  0.4 x 1      1  6.17           +0.148  -0.058        0.4
xdut.xbias.xmpout                     laor_bias   sg13_lv_pmos  416 x 2      1  0.0763         -0.084  +0.011        0.1
xalone.xmc                            laor_core   sg13_lv_nmos  500 x 0.13   1  0.484          -0.058  +0.005        0.1
xdut.xamp.xnbias.xmsinkc              laor_nbias  sg13_lv_nmos  4 x 0.13     1  5.41           -0.054  +0.004        0.0
xdut.xbias.xmcascode                  laor_bias   sg13_lv_nmos  9.6 x 0.5    1  1.78           -0.047  +0.004        0.0
xdut.xamp.xnbias.xmpmirror            laor_nbias  sg13_lv_pmos  32 x 2       1  0.275          +0.027  -0.003        0.0
xdut.xamp.xnbias.xmpvc                laor_nbias  sg13_lv_pmos  64 x 2       1  0.194          -0.019  +0.002        0.0
xdut.xbias.xmenable                   laor_bias   sg13_lv_nmos  4 x 0.13     1  5.41           -0.006  +0.001        0.0
xdut.xamp.xcore.xmn                   laor_core   sg13_lv_nmos  1000 x 0.13  1  0.342          +0.000  +0.000        0.0
xdut.xamp.xcore.xmc                   laor_core   sg13_lv_nmos  500 x 0.13   1  0.484          +0.000  +0.000        0.0
xdut.xamp.xcore.xmp                   laor_core   sg13_lv_pmos  150 x 0.13   1  0.498          +0.000  +0.000        0.0
xdut.xamp.xnbias.xmoff                laor_nbias  sg13_lv_nmos  1 x 0.13     1  10.8           +0.000  +0.000        0.0
xdut.xamp.xnbias.xmvcoff              laor_nbias  sg13_lv_nmos  1 x 0.13     1  10.8           +0.000  +0.000        0.0
xdut.xamp.xpbias.xmr                  laor_pbias  sg13_lv_pmos  88 x 0.13    1  0.65           +0.000  +0.000        0.0
xdut.xamp.xpbias.xmdrain              laor_pbias  sg13_lv_nmos  4 x 0.13     1  5.41           +0.000  +0.000        0.0
xdut.xamp.xpbias.xmsense              laor_pbias  sg13_lv_nmos  8 x 2        1  0.975          +0.000  +0.000        0.0
xdut.xamp.xpbias.xmsense_cascode      laor_pbias  sg13_lv_nmos  8 x 2        1  0.975          +0.000  +0.000        0.0
xdut.xamp.xpbias.xmsense_source       laor_pbias  sg13_lv_pmos  8 x 2        1  0.55           +0.000  +0.000        0.0
xdut.xamp.xpbias.xmmirror             laor_pbias  sg13_lv_pmos  32 x 2       1  0.275          +0.000  +0.000        0.0
xdut.xamp.xpbias.xmreference_source   laor_pbias  sg13_lv_pmos  8 x 2        1  0.55           +0.000  +0.000        0.0
xdut.xamp.xpbias.xmreference_cascode  laor_pbias  sg13_lv_nmos  8 x 2        1  0.975          +0.000  +0.000        0.0
xdut.xamp.xpbias.xmreference          laor_pbias  sg13_lv_nmos  8 x 2        1  0.975          +0.000  +0.000        0.0
xdut.xamp.xpbias.xmenable             laor_pbias  sg13_lv_nmos  4 x 0.13     1  5.41           +0.000  +0.000        0.0
xdut.xamp.xpbias.xmleg                laor_pbias  sg13_lv_nmos  2.4 x 4      1  1.26           +0.000  +0.000        0.0
xdut.xamp.xpbias.xmtrim0              laor_pbias  sg13_lv_nmos  1 x 0.13     1  10.8           +0.000  +0.000        0.0
xdut.xamp.xpbias.xmleg0               laor_pbias  sg13_lv_nmos  0.3 x 4      1  3.56           +0.000  +0.000        0.0
xdut.xamp.xpbias.xmtrim1              laor_pbias  sg13_lv_nmos  1 x 0.13     1  10.8           +0.000  +0.000        0.0
xdut.xamp.xpbias.xmleg1               laor_pbias  sg13_lv_nmos  0.6 x 4      1  2.52           +0.000  +0.000        0.0
xdut.xamp.xpbias.xmtrim2              laor_pbias  sg13_lv_nmos  1 x 0.13     1  10.8           +0.000  +0.000        0.0
xdut.xamp.xpbias.xmleg2               laor_pbias  sg13_lv_nmos  1.2 x 4      1  1.78           +0.000  +0.000        0.0
xdut.xamp.xpbias.xminvp               laor_pbias  sg13_lv_pmos  1 x 0.13     1  6.1            +0.000  +0.000        0.0
xdut.xamp.xpbias.xminvn               laor_pbias  sg13_lv_nmos  0.5 x 0.13   1  15.3           +0.000  +0.000        0.0
xdut.xamp.xpbias.xmoff                laor_pbias  sg13_lv_pmos  1 x 0.13     1  6.1            +0.000  +0.000        0.0
xdut.xamp.xpbias.xmoff_mirror         laor_pbias  sg13_lv_pmos  1 x 0.13     1  6.1            +0.000  +0.000        0.0
xdut.xbias.xmoff                      laor_bias   sg13_lv_pmos  1 x 0.13     1  6.1            +0.000  +0.000        0.0
xdut.xbias.xminvp                     laor_bias   sg13_lv_pmos  1 x 0.13     1  6.1            +0.000  +0.000        0.0
xdut.xbias.xminvn                     laor_bias   sg13_lv_nmos  0.5 x 0.13   1  15.3           +0.000  +0.000        0.0
xalone.xmp                            laor_core   sg13_lv_pmos  150 x 0.13   1  0.498          +0.000  +0.000        0.0
====================================  ==========  ============  ===========  =  =============  ======  ============  =========

The shares summed by cell:

==========  =========  =========
Cell        Share (%)  Sigma (%)
==========  =========  =========
laor_nbias  78.3       2.22
laor_bias   16.7       1.03
laor_core   5.0        0.56
laor_pbias  0.0        0.00
==========  =========  =========

.. end mismatch_devices

20. Choke DC resistance
-----------------------

The PMOS replica's source was first fed from VDD through a resistor that
copied the choke's DC drop; it is now fed from OUT. The record just below is
of the stage as it is. The one after it was made before the change, at the
commit it names, with the same command.

.. record choke

Choke DC resistance
-------------------

The core PMOS current (core_dc's copy of the core at the stage's bias) and two-tone IIP3 with the choke's DC resistance at 4.08, 1, 0.5 and 0.1 ohm; a 100 nH branch across the choke's loss sets it, so the loss at 915 MHz stays about 4.05 ohm.

Run on 2026-12-23 at commit 9caa82b with uncommitted changes.

Command::

    signoff sim records/laor.records.toml core_dc twotone --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 8 --out build/records/choke_0 --at choke_dc=4.08,1,0.5,0.1

View: extracted laor_amp, laor_core on the schematic. Wall time 412 s on 8 cores.

=======  =====================  ==========  ========  =======  ==========  ==========  ===================  =========  ===============  ==========  =========  ===============  ===============  ===============  ==============  ==============  =======  ==========  =======
Bench    Where                  id_pmos_ua  iip3_dbm  gain_db  id_core_ma  a3_over_a1  core_vdd_spread_pct  floor_dbc  floor_margin_db  gm_over_id  id_core    id_core_1v08_ma  id_core_1v20_ma  id_core_1v32_ma  iip3_lower_dbm  iip3_upper_dbm  im3_dbc  output_dbm  vg_bias
=======  =====================  ==========  ========  =======  ==========  ==========  ===================  =========  ===============  ==========  =========  ===============  ===============  ===============  ==============  ==============  =======  ==========  =======
twotone  tt choke_dc=4.08                   -0.67     14.19                                                 -118.65    59.99                                                                                      -0.4            -0.67           -58.66   -15.81
twotone  tt choke_dc=1.0                    -1.29     14.2                                                  -121.18    63.77                                                                                      -0.82           -1.29           -57.42   -15.8
twotone  tt choke_dc=0.5                    -1.32     14.2                                                  -117.04    59.67                                                                                      -0.81           -1.32           -57.37   -15.8
twotone  tt choke_dc=0.1                    -1.33     14.2                                                  -113.62    56.28                                                                                      -0.8            -1.33           -57.34   -15.8
twotone  ss_cold choke_dc=4.08              -4.24     14.58                                                 -101.89    50.37                                                                                      -4.07           -4.24           -51.52   -15.42
twotone  ss_cold choke_dc=1.0               -4.7      14.58                                                 -101.97    51.36                                                                                      -4.34           -4.7            -50.6    -15.42
twotone  ss_cold choke_dc=0.5               -4.71     14.58                                                 -101.9     51.32                                                                                      -4.32           -4.71           -50.58   -15.42
twotone  ss_cold choke_dc=0.1               -4.72     14.58                                                 -101.85    51.28                                                                                      -4.3            -4.72           -50.57   -15.42
twotone  ss_hot choke_dc=4.08               2.03      13.81                                                 -109.78    45.72                                                                                      2.88            2.03            -64.06   -16.19
twotone  ss_hot choke_dc=1.0                1.46      13.82                                                 -123.29    60.37                                                                                      3.48            1.46            -62.92   -16.18
twotone  ss_hot choke_dc=0.5                1.41      13.82                                                 -115.24    52.42                                                                                      3.58            1.41            -62.82   -16.18
twotone  ss_hot choke_dc=0.1                1.38      13.82                                                 -111.39    48.64                                                                                      3.65            1.38            -62.75   -16.18
twotone  ff_cold choke_dc=4.08              -5.39     14.47                                                 -106.59    57.37                                                                                      -5.39           -5.39           -49.21   -15.53
twotone  ff_cold choke_dc=1.0               -5.73     14.47                                                 -106.63    58.1                                                                                       -5.68           -5.73           -48.54   -15.53
twotone  ff_cold choke_dc=0.5               -5.74     14.48                                                 -106.56    58.04                                                                                      -5.68           -5.74           -48.52   -15.52
twotone  ff_cold choke_dc=0.1               -5.74     14.48                                                 -106.5     57.99                                                                                      -5.68           -5.74           -48.52   -15.52
twotone  ff_hot choke_dc=4.08               -1.88     14.02                                                 -119.17    62.93                                                                                      -1.88           -1.78           -56.24   -15.98
twotone  ff_hot choke_dc=1.0                -2.16     14.03                                                 -123.9     68.22                                                                                      -2.16           -2.03           -55.67   -15.97
twotone  ff_hot choke_dc=0.5                -2.17     14.03                                                 -118.64    62.98                                                                                      -2.17           -2.04           -55.65   -15.97
twotone  ff_hot choke_dc=0.1                -2.18     14.03                                                 -115.47    59.83                                                                                      -2.18           -2.04           -55.64   -15.97
core_dc  tt choke_dc=4.08       58.669                         3.0874      15.039      2.0426                                           16.301      0.0030874  3.0246           3.0877           3.1396                                                                0.47556
core_dc  tt choke_dc=1.0        58.84                          3.0894      15.016      2.0371                                           16.299      0.0030894  3.0267           3.0896           3.1414                                                                0.47556
core_dc  tt choke_dc=0.5        58.866                         3.0897      15.013      2.0362                                           16.298      0.0030897  3.027            3.0899           3.1417                                                                0.47556
core_dc  tt choke_dc=0.1        58.885                         3.0899      15.01       2.0355                                           16.298      0.0030899  3.0273           3.0902           3.1419                                                                0.47556
core_dc  ss_cold choke_dc=4.08  49.071                         2.7752      16.69       2.6385                                           19.444      0.0027752  2.7755           2.8507           2.9048                                                                0.57114
core_dc  ss_cold choke_dc=1.0   49.186                         2.7764      16.695      2.6357                                           19.441      0.0027764  2.7768           2.8519           2.9059                                                                0.57114
core_dc  ss_cold choke_dc=0.5   49.201                         2.7767      16.696      2.6352                                           19.441      0.0027766  2.777            2.8521           2.9061                                                                0.57114
core_dc  ss_cold choke_dc=0.1   49.216                         2.7768      16.697      2.6349                                           19.44       0.0027768  2.7771           2.8523           2.9063                                                                0.57114
core_dc  ss_hot choke_dc=4.08   54.364                         3.1061      11.811      2.3259                                           15.027      0.0031061  3.1063           3.1803           3.2341                                                                0.47905
core_dc  ss_hot choke_dc=1.0    54.505                         3.1084      11.788      2.3197                                           15.025      0.0031084  3.1086           3.1825           3.2361                                                                0.47905
core_dc  ss_hot choke_dc=0.5    54.53                          3.1088      11.784      2.3187                                           15.024      0.0031088  3.109            3.1828           3.2364                                                                0.47905
core_dc  ss_hot choke_dc=0.1    54.548                         3.1091      11.781      2.3178                                           15.024      0.0031091  3.1093           3.1831           3.2367                                                                0.47905
core_dc  ff_cold choke_dc=4.08  64.173                         3.0707      15.932      1.9173                                           17.837      0.0030707  2.9647           3.0226           3.071                                                                 0.46425
core_dc  ff_cold choke_dc=1.0   64.386                         3.0722      15.925      1.9133                                           17.835      0.0030722  2.9663           3.0242           3.0725                                                                0.46425
core_dc  ff_cold choke_dc=0.5   64.426                         3.0724      15.924      1.9127                                           17.835      0.0030724  2.9666           3.0244           3.0727                                                                0.46425
core_dc  ff_cold choke_dc=0.1   64.446                         3.0726      15.923      1.9122                                           17.835      0.0030726  2.9668           3.0246           3.0729                                                                0.46425
core_dc  ff_hot choke_dc=4.08   65.387                         3.4495      10.212      1.7806                                           14.127      0.0034495  3.3371           3.3976           3.4497                                                                0.36239
core_dc  ff_hot choke_dc=1.0    66.094                         3.4518      10.188      1.773                                            14.126      0.0034518  3.3399           3.4002           3.452                                                                 0.36239
core_dc  ff_hot choke_dc=0.5    66.2                           3.4522      10.184      1.7718                                           14.126      0.0034522  3.3403           3.4006           3.4524                                                                0.36239
core_dc  ff_hot choke_dc=0.1    66.31                          3.4525      10.181      1.7708                                           14.126      0.0034525  3.3407           3.4009           3.4527                                                                0.36239
=======  =====================  ==========  ========  =======  ==========  ==========  ===================  =========  ===============  ==========  =========  ===============  ===============  ===============  ==============  ==============  =======  ==========  =======

Rows missed:

- row iip3_typical, missed: -5.74 dBm (at least -4) at ff_cold choke_dc=0.5; 20 values from -5.74 to 2.03, 8 outside

.. end choke

The S-parameter and noise rows at 0.1 ohm of choke DC resistance were run
apart, on the extracted stage of commit 87f0a0f, with::

    signoff sim signoff/laor.toml sparam noise --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 2 --at choke_dc=0.1

They read S21 13.86 to 14.72 dB, S11 -10.66 to -9.12 dB, K 1.64 or more,
|delta| 0.938 or less and NF 2.33 to 3.51 dB over the five corners, within
0.02 dB of the same rows at 4.08 ohm. IIP3 falls by up to 0.66 dB from
4.08 to 0.1 ohm (tt) while the core PMOS current moves by 0.4 %: the
branch that lowers the DC resistance also lowers the choke's impedance at
the 10 MHz tone spacing, where the second-order products meet it.

Before the change (replica source on VDD through a copy of the choke's drop):

The core PMOS current (core_dc's copy of the core at the stage's bias) and two-tone IIP3 with the choke's DC resistance at 4.08, 1, 0.5 and 0.1 ohm; a 100 nH branch across the choke's loss sets it, so the loss at 915 MHz stays about 4.05 ohm.

Run on 2026-12-23 at commit 1c9f566.

Command::

    signoff sim records/laor.records.toml core_dc twotone --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 3 --out build/records/choke_0 --at choke_dc=4.08,1,0.5,0.1

View: extracted laor_amp, laor_core on the schematic. Wall time 718 s on 3 cores.

=======  =====================  ==========  ========  =======  ==========  ==========  ===================  =========  ===============  ==========  =========  ===============  ===============  ===============  ==============  ==============  =======  ==========  =======
Bench    Where                  id_pmos_ua  iip3_dbm  gain_db  id_core_ma  a3_over_a1  core_vdd_spread_pct  floor_dbc  floor_margin_db  gm_over_id  id_core    id_core_1v08_ma  id_core_1v20_ma  id_core_1v32_ma  iip3_lower_dbm  iip3_upper_dbm  im3_dbc  output_dbm  vg_bias
=======  =====================  ==========  ========  =======  ==========  ==========  ===================  =========  ===============  ==========  =========  ===============  ===============  ===============  ==============  ==============  =======  ==========  =======
twotone  tt choke_dc=4.08                   0.06      14.2                                                  -122.81    62.69                                                                                      0.08            0.06            -60.12   -15.8
twotone  tt choke_dc=1.0                    0.12      14.08                                                 -119.48    59.24                                                                                      0.89            0.12            -60.24   -15.92
twotone  tt choke_dc=0.5                    0.26      14.06                                                 -119.13    58.61                                                                                      1.21            0.26            -60.52   -15.94
twotone  tt choke_dc=0.1                    0.38      14.04                                                 -118.85    58.08                                                                                      1.49            0.38            -60.77   -15.96
twotone  ss_cold choke_dc=4.08              -3.44     14.53                                                 -101.59    48.47                                                                                      -3.44           -3.44           -53.12   -15.47
twotone  ss_cold choke_dc=1.0               -2.71     14.37                                                 -100.81    46.22                                                                                      -1.78           -2.71           -54.58   -15.63
twotone  ss_cold choke_dc=0.5               -2.49     14.34                                                 -101.02    46                                                                                         -1.26           -2.49           -55.02   -15.66
twotone  ss_cold choke_dc=0.1               -2.31     14.32                                                 -101.28    45.9                                                                                       -0.77           -2.31           -55.38   -15.68
twotone  ss_hot choke_dc=4.08               2.23      13.8                                                  -129.95    65.49                                                                                      2.66            2.23            -64.46   -16.2
twotone  ss_hot choke_dc=1.0                1.75      13.72                                                 -128.67    65.18                                                                                      3.93            1.75            -63.49   -16.28
twotone  ss_hot choke_dc=0.5                1.69      13.7                                                  -128.47    65.09                                                                                      4.12            1.69            -63.38   -16.3
twotone  ss_hot choke_dc=0.1                1.65      13.69                                                 -128.32    65.02                                                                                      4.25            1.65            -63.3    -16.31
twotone  ff_cold choke_dc=4.08              -5.14     14.52                                                 -109.21    59.49                                                                                      -5.14           -5.06           -49.72   -15.48
twotone  ff_cold choke_dc=1.0               -4.6      14.35                                                 -105.5     54.69                                                                                      -4.55           -4.6            -50.8    -15.65
twotone  ff_cold choke_dc=0.5               -4.42     14.32                                                 -105.27    54.12                                                                                      -4.35           -4.42           -51.15   -15.68
twotone  ff_cold choke_dc=0.1               -4.27     14.3                                                  -105.17    53.71                                                                                      -4.17           -4.27           -51.46   -15.7
twotone  ff_hot choke_dc=4.08               -1.36     14.07                                                 -131.34    74.05                                                                                      -1.36           -1.26           -57.29   -15.93
twotone  ff_hot choke_dc=1.0                -1.66     13.98                                                 -128.74    72.05                                                                                      -1.66           -1.51           -56.68   -16.02
twotone  ff_hot choke_dc=0.5                -1.65     13.96                                                 -128.54    71.85                                                                                      -1.65           -1.49           -56.7    -16.04
twotone  ff_hot choke_dc=0.1                -1.64     13.95                                                 -128.23    71.51                                                                                      -1.64           -1.47           -56.72   -16.05
core_dc  tt choke_dc=4.08       59.158                         3.0875      15.039      2.0427                                           16.301      0.0030875  3.0246           3.0877           3.1396                                                                0.47556
core_dc  tt choke_dc=1.0        75.577                         3.0894      15.016      2.0372                                           16.299      0.0030894  3.0267           3.0896           3.1413                                                                0.47556
core_dc  tt choke_dc=0.5        78.625                         3.0897      15.013      2.0362                                           16.298      0.0030897  3.027            3.0899           3.1416                                                                0.47556
core_dc  tt choke_dc=0.1        81.136                         3.0899      15.01       2.0355                                           16.298      0.0030899  3.0272           3.0901           3.1419                                                                0.47556
core_dc  ss_cold choke_dc=4.08  57.697                         2.7752      16.69       2.6385                                           19.444      0.0027752  2.7755           2.8507           2.9047                                                                0.57114
core_dc  ss_cold choke_dc=1.0   76.986                         2.7764      16.695      2.6356                                           19.441      0.0027764  2.7768           2.8519           2.9059                                                                0.57114
core_dc  ss_cold choke_dc=0.5   80.611                         2.7767      16.696      2.6351                                           19.441      0.0027766  2.777            2.8521           2.9061                                                                0.57114
core_dc  ss_cold choke_dc=0.1   83.626                         2.7768      16.697      2.6348                                           19.44       0.0027768  2.7771           2.8523           2.9062                                                                0.57114
core_dc  ss_hot choke_dc=4.08   57.074                         3.1061      11.811      2.3273                                           15.027      0.0031061  3.1063           3.1803           3.2341                                                                0.47905
core_dc  ss_hot choke_dc=1.0    70.536                         3.1084      11.788      2.3212                                           15.025      0.0031084  3.1086           3.1825           3.2361                                                                0.47905
core_dc  ss_hot choke_dc=0.5    73.001                         3.1087      11.784      2.3201                                           15.024      0.0031087  3.109            3.1828           3.2364                                                                0.47905
core_dc  ss_hot choke_dc=0.1    75.031                         3.109       11.781      2.3193                                           15.024      0.003109   3.1093           3.1831           3.2367                                                                0.47905
core_dc  ff_cold choke_dc=4.08  61.575                         3.0707      15.932      1.9173                                           17.837      0.0030707  2.9647           3.0226           3.0709                                                                0.46425
core_dc  ff_cold choke_dc=1.0   81.683                         3.0721      15.925      1.9133                                           17.835      0.0030721  2.9663           3.0242           3.0724                                                                0.46425
core_dc  ff_cold choke_dc=0.5   85.476                         3.0724      15.924      1.9127                                           17.835      0.0030724  2.9666           3.0244           3.0726                                                                0.46425
core_dc  ff_cold choke_dc=0.1   88.626                         3.0725      15.923      1.9121                                           17.835      0.0030725  2.9668           3.0246           3.0728                                                                0.46425
core_dc  ff_hot choke_dc=4.08   59.574                         3.4494      10.211      1.7804                                           14.127      0.0034494  3.337            3.3975           3.4496                                                                0.36238
core_dc  ff_hot choke_dc=1.0    74.159                         3.4516      10.188      1.7729                                           14.127      0.0034516  3.3397           3.4              3.4518                                                                0.36238
core_dc  ff_hot choke_dc=0.5    76.837                         3.452       10.185      1.7717                                           14.126      0.003452   3.3402           3.4004           3.4522                                                                0.36238
core_dc  ff_hot choke_dc=0.1    79.039                         3.4523      10.182      1.7707                                           14.126      0.0034523  3.3405           3.4007           3.4525                                                                0.36238
=======  =====================  ==========  ========  =======  ==========  ==========  ===================  =========  ===============  ==========  =========  ===============  ===============  ===============  ==============  ==============  =======  ==========  =======

Rows missed:

- row iip3_typical, missed: -5.14 dBm (at least -4) at ff_cold choke_dc=4.08; 20 values from -5.14 to 2.23, 4 outside

21. Offset between the cells' VSS
---------------------------------

The PMOS bias legs in laor_amp first mirrored a gate voltage, NB, from
laor_bias; they now mirror a current, PREF, through a diode drawn among
them. The record just below is of the stage as it is, the one after it of
the stage before the change.

.. record ground_offset

Offset between the cells' VSS
-----------------------------

The core PMOS and NMOS currents with laor_bias's VSS 5 mV below and above laor_amp's, from core copies held at the stage's bias; the choke is its DC resistance alone.

Run on 2026-12-23 at commit 9caa82b with uncommitted changes.

Command::

    signoff sim records/laor.records.toml ground_offset --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 8 --out build/records/ground_offset_0

View: extracted laor_amp, laor_core on the schematic. Wall time 9 s on 8 cores.

=============  =======  =======  ==================  =================  =======  ==================  =================
Bench          Where    pmos_ua  pmos_minus_5mv_pct  pmos_plus_5mv_pct  nmos_ma  nmos_minus_5mv_pct  nmos_plus_5mv_pct
=============  =======  =======  ==================  =================  =======  ==================  =================
ground_offset  tt       58.669   0.015027            -0.015081          3.0877   0.012345            -0.012344
ground_offset  ss_cold  49.071   0.015051            -0.023179          2.7755   0.013065            -0.01112
ground_offset  ss_hot   54.364   0.012011            -0.044313          3.1063   0.023612            -0.027232
ground_offset  ff_cold  64.173   0.020865            -0.015055          3.071    0.01031             -0.010431
ground_offset  ff_hot   65.387   0.028332            0.0099283          3.4497   0.013377            -0.013523
=============  =======  =======  ==================  =================  =======  ==================  =================

.. end ground_offset

Before the change (legs on laor_bias's NB):

The core PMOS and NMOS currents with laor_bias's VSS 5 mV below and above laor_amp's, from core copies held at the stage's bias; the choke is its DC resistance alone.

Run on 2026-12-23 at commit 1c9f566.

Command::

    signoff sim records/laor.records.toml ground_offset --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 3 --out build/records/ground_offset_0

View: extracted laor_amp, laor_core on the schematic. Wall time 11 s on 3 cores.

=============  =======  =======  ==================  =================  =======  ==================  =================
Bench          Where    pmos_ua  pmos_minus_5mv_pct  pmos_plus_5mv_pct  nmos_ma  nmos_minus_5mv_pct  nmos_plus_5mv_pct
=============  =======  =======  ==================  =================  =======  ==================  =================
ground_offset  tt       59.158   -4.0792             4.2313             3.0877   0.01241             -0.012409
ground_offset  ss_cold  57.697   -5.2634             5.4771             2.7755   0.011054            -0.011172
ground_offset  ss_hot   57.074   -3.1582             3.1917             3.1063   0.025192            -0.025806
ground_offset  ff_cold  61.575   -5.1614             5.4049             3.0709   0.010359            -0.010358
ground_offset  ff_hot   59.574   -3.1139             3.1549             3.4496   0.013482            -0.015059
=============  =======  =======  ==================  =================  =======  ==================  =================

22. Enable waveforms
--------------------

The enable time is the latest of three band settles after EN rises, each
the end of the last carrier period outside its band: the supply current
(mean over the period) within 2 % of its final value, the output amplitude
(rms over the period) within 2 %, and the core PMOS V_SG (mean over the
period) within 0.5 mV. The final values are the mean of the last 100
periods, 1.3 us after EN; the 100 periods before them must agree within a
tenth of the band. doc/laor_enable.png shows the waveforms of the run
below.

.. record enable

Enable waveforms
----------------

EN rises with one -30 dBm tone running: the supply current, the output amplitude and the core PMOS V_SG, one value a carrier period, with their band settles and overshoots at the five corners. make enable draws the waveforms into doc/laor_enable.png.

Run on 2026-12-23 at commit 9caa82b.

Command::

    signoff sim records/laor.records.toml function --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 8 --out build/records/enable_0

View: extracted. Wall time 181 s on 8 cores.

========  =======  =========  =============  ===================  =============  =================  =======================  ==========  ======  =======  ===================  =============  =================  =============  ==============  =========  ============  ======
Bench     Where    enable_ns  idd_settle_ns  amplitude_settle_ns  vsg_settle_ns  idd_overshoot_pct  amplitude_overshoot_pct  idd_off_ua  idd_ma  gain_db  amplitude_drift_pct  idd_drift_pct  idd_off_drift_pct  idd_off_op_ua  iref_pin_off_v  settle_ns  vsg_drift_mv  vsg_mv
========  =======  =========  =============  ===================  =============  =================  =======================  ==========  ======  =======  ===================  =============  =================  =============  ==============  =========  ============  ======
function  tt       449.82     220.31         333.97               449.82         17.051             11.04                    0.014657    3.5823  14.217   4.8053e-06           4.4309e-07     0.31635            0.013936       0.67855         449.82     4.0634e-06    351.27
function  ss_cold  448.73     349.27         394.08               448.73         10.71              14.508                   0.00059049  3.2673  14.648   -1.0887e-05          -4.8581e-07    0.11533            0.00010824     0.74434         448.73     1.219e-05     478.08
function  ss_hot   568.95     294.63         387.52               568.95         7.1978             8.5036                   0.068395    3.5775  13.816   -2.6396e-06          -1.1092e-06    0.23211            0.067122       0.77128         568.95     6.0951e-06    357.15
function  ff_cold  358.02     237.8          281.51               358.02         28.533             15.489                   0.0067188   3.592   14.546   8.9037e-06           -2.6514e-06    0.14001            0.0062042      0.59572         358.02     -6.0951e-06   336.64
function  ff_hot   436.7      256.38         152.55               436.7          11.41              1.728                    2.0991      3.9455  14.047   -2.5008e-05          8.0461e-07     0.080475           2.0581         0.61965         436.7      3.0476e-06    204.08
========  =======  =========  =============  ===================  =============  =================  =======================  ==========  ======  =======  ===================  =============  =================  =============  ==============  =========  ============  ======

.. end enable

23. IM3 of the model by its terms
---------------------------------

``make im3_decomposition`` runs laor.decompose: the Verilog-A model, fitted
at each corner from the extracted cells, in the two-tone bench with groups
of its terms set to zero in copies of its card. The model's switches
pmos_series and cascode_series (off by default; the model_alone bench's tt run
gives -1.475 dBm with them in the source, waveform for waveform as
before) replace the PMOS and cascode laws by their own Taylor series, so
that orders of one device can be left out; the series reproduce the laws'
IM3 within 0.6 to 7.5 % at four corners and 17 % at ss_cold. The reading of
the run below:

- The cubic balance alone (NMOS a3 with the cascode's cubic term against
  the PMOS's b3 c^3, every second-order and fifth-order term out) lies at
  160 to 164 degrees at every corner (cubic_angle_deg).
- The fifth order of all devices together is 4.6 to 15 dB under the whole
  IM3 (im3_all_fifth_dbc), farthest under at ff_hot; a5 alone is under 3 %.
- Single second-order terms are no shares: the cascode law's inverse at X
  takes its third order from d2 squared and d3 together, and the NMOS a2
  current mixes in it with the tone, so a2 or d3 taken out alone raise the
  IM3 by 11 to 22 dB. The cascode law taken out whole is the group that
  reads. With the cascode linear, the NMOS alone and the PMOS share lie at
  157 to 174 degrees at every corner (linear_cascode_angle_deg). What the
  cascode law adds to the NMOS alone is larger than the rest of it at every
  corner and lies at 119 and 122 degrees to the PMOS share at ff_cold and
  ff_hot, against 146 to 162 degrees at tt, ss_cold and ss_hot; that turns
  the NMOS IM3 to 138 degrees from the PMOS share at ff (im3_angle_deg).
- The transistors (third run, leaf schematics) give the same angle at
  ff_hot (137 degrees) and within 8 degrees at tt and ss_hot, but 177
  degrees at ss_cold and ff_cold. There the extracted stage that the model
  stands for reads 3.8 to 3.9 dB less IIP3 (datasheet, IIP3 row) than the
  schematic does here, and the model's PMOS over-cancels (cubic_ratio 0.59
  and 0.49).
- The best ispec scale is 0.21 to 0.50 at ff, 0.35 to 1.31 at ss and 0.63
  at tt. It follows neither a3 nor a3/a1, which fall from cold to hot while
  the best current rises. It follows the cubic balance's current (the
  scale a3 / (b3 c^3), which carries the PMOS's b3 per microampere, 2.7 to
  3.2 times larger at -40 C than at 105 C) times 0.43 to 0.51 at ff,
  0.60 to 0.89 at ss and 0.67 at tt (best_over_cubic), and the first-order
  null of the IM3 phasor in the PMOS current (null_scale) predicts it
  within 0.1.

IM3 of the model by its terms
-----------------------------

The Verilog-A model, fitted at each corner from its block runs, in the two-tone bench at -30 dBm per tone, once as fitted and once with each group of its terms set to zero in a copy of its card: the PMOS removed, the NMOS a2, a3, a5 and a4 with a5, the gate capacitances' bias terms, the PMOS V_SD terms, and orders of the PMOS and cascode laws' own Taylor series (b and d). Levels are IM3 phasors at the side of worse IIP3, in dB against the whole model's tone; shares are projections on the whole model's IM3. The second run scales the PMOS law's ispec from 0.25 to 2; the third runs the transistors with and without the core PMOS (ds_benefit, on the leaf schematics) for the angle between the NMOS IM3 and the PMOS share that the model's first lines give.

Run on 2026-12-23 at commit 45310b5 with uncommitted changes.

Command::

    signoff sim records/laor.records.toml decompose --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 3 --out build/records/im3_decomposition_0

View: extracted. Wall time 783 s on 3 cores.

==================================  ========  =========  ========  ========  ========
Figure                              tt        ss_cold    ss_hot    ff_cold   ff_hot
==================================  ========  =========  ========  ========  ========
iip3_whole_dbm                      -1.475    -4.336     1.429     -6.084    -1.822
iip3_nmos_dbm                       -3.799    -3.384     -3.118    -3.234    -2.428
iip3_gain_db                        2.324     -0.9516    4.547     -2.85     0.6065
im3_whole_dbc                       -57.05    -51.33     -62.86    -47.83    -56.36
im3_nmos_dbc                        -51.78    -52.54     -53.3     -52.69    -54.57
im3_pmos_dbc                        -50.03    -46.24     -55.37    -45.23    -52.98
im3_angle_deg                       154       162.7      163.4     138.1     137.8
im3_cubic_dbc                       -49.52    -47.44     -46.55    -49.45    -51.51
im3_cubic_nmos_dbc                  -41.15    -38.35     -42.04    -40.38    -44.08
im3_cubic_pmos_dbc                  -44.28    -39.67     -49.22    -39.48    -47.87
cubic_angle_deg                     164       160        163.1     161.7     163.2
cubic_share_pct                     -235.4    -80.63     16.86     3.645     -171.1
im3_second_dbc                      -46.5     -43.99     -46.51    -45.55    -47.74
second_share_pct                    335.5     187.7      88.47     99.19     267.8
im3_all_fifth_dbc                   -65.51    -55.94     -68.36    -57.01    -71.72
all_fifth_share_pct                 19.41     -21.64     31.41     -16.1     12.84
crossed_share_pct                   -20.87    -0.002177  -35.04    7.703     -9.463
im3_linear_cascode_dbc              -50.8     -45.96     -57.13    -44.75    -53.21
im3_linear_cascode_nmos_dbc         -58.07    -59.87     -60.07    -60.23    -61.51
im3_linear_cascode_pmos_dbc         -47.85    -44.38     -52.69    -43.42    -50.64
linear_cascode_angle_deg            162.5     173.5      164.2     169.9     157.4
a2_share_pct                        -653.6    -523.1     -42.13    -270      -426.5
a2_network_share_pct                -17.54    9.77       -191.8    4.878     -4.089
a3_share_pct                        3.897     -64.68     358       -33.78    -4.266
fifth_share_pct                     2.321     8.861      -2.28     3.938     0.2145
a5_share_pct                        -0.02225  2.55       -2.767    1.207     0.01796
b2_share_pct                        -20.43    -74.51     107.5     -41.74    -9.569
b3_share_pct                        191.5     351.5      -252.5    225.2     113.9
pmos_fifth_share_pct                -17.74    -69.92     25.91     -34.57    -4.94
d2_share_pct                        375.3     234.4      253.1     118.9     278.9
d3_share_pct                        -649.1    -672.1     -70.82    -281      -399.8
cascode_nonlinear_share_pct         -45.91    -92.99     165       -40.11    -1.511
gate_caps_share_pct                 22.76     12.72      -10.95    7.743     19.14
sd_share_pct                        25.59     31.78      -25.45    22.52     16.94
series_error_pct                    5.047     17.37      2.013     7.548     0.6016
pmos_current_ua                     58.64     48.69      54.42     63.93     66.52
nmos_current_ma                     3.079     2.775      3.09      3.068     3.419
a1                                  0.05487   0.05818    0.0508    0.05948   0.05295
a2                                  0.3131    0.3868     0.263     0.3706    0.2604
a3                                  0.7433    0.8874     0.5497    0.8491    0.5119
a3_over_a1                          13.55     15.25      10.82     14.28     9.667
b1                                  0.001415  0.001547   0.001139  0.001769  0.001267
b2                                  0.01548   0.02196    0.01091   0.02199   0.01114
b3                                  0.09448   0.1688     0.05947   0.1495    0.05685
b3_over_b1                          66.75     109.1      52.21     84.49     44.87
pmos_drive                          2.035     2.076      1.849     2.27      2.095
cubic_ratio                         0.9341    0.5877     1.463     0.4854    0.9787
cubic_pmos_share_pct                250.9     364.6      -245.4    238.1     154
g_beat_mv                           0.01177   0.01611    0.01216   0.01295   0.01109
g_second_mv                         0.2335    0.301      0.2458    0.2234    0.1815
g_tone_mv                           19.86     19.8       20.58     18.97     19.62
iip3_cascode_linear_dbm             -4.765    -7.164     -1.869    -7.679    -3.516
iip3_cubic_nmos_dbm                 -9.149    -10.48     -8.785    -9.43     -7.744
iip3_cubic_only_dbm                 -5.581    -6.507     -6.885    -5.436    -4.604
iip3_linear_cascode_nmos_dbm        -0.669    0.2652     0.2539    0.5241    1.03
iip3_linear_cascode_without_a2_dbm  -3.811    -6.629     -1.212    -7.304    -2.247
iip3_pmos_linear_dbm                -4.087    -3.904     -3.41     -3.514    -2.574
iip3_series_dbm                     -1.422    -3.676     1.355     -5.84     -1.826
iip3_without_a2_dbm                 -10.67    -12.54     -9.691    -11.93    -9.409
iip3_without_a3_dbm                 -5.678    -7.518     -3.867    -7.897    -4.648
iip3_without_a5_dbm                 -1.478    -4.227     1.31      -6.032    -1.821
iip3_without_all_fifth_dbm          -0.7151   -5.229     2.248     -6.642    -1.263
iip3_without_b2_dbm                 -3.599    -6.772     2.094     -7.729    -2.897
iip3_without_b3_dbm                 -7.077    -9.265     -5.386    -8.916    -4.966
iip3_without_d2_dbm                 -6.093    -7.848     -6.891    -5.789    -4.608
iip3_without_d3_dbm                 -10.49    -13.37     -9.559    -11.96    -8.995
iip3_without_fifth_dbm              -1.375    -3.931     1.33      -5.908    -1.812
iip3_without_gate_caps_dbm          -0.4259   -3.74      0.5112    -5.729    -0.9249
iip3_without_pmos_fifth_dbm         -2.395    -6.357     2.416     -7.27     -2.084
iip3_without_sd_dbm                 -0.6099   -2.688     0.2325    -4.974    -1.17
iip3_without_second_dbm             -5.606    -6.712     -6.871    -5.274    -4.511
im3_cascode_linear_dbc              -50.8     -45.96     -57.13    -44.75    -53.21
im3_cubic_only_dbc                  -49.52    -47.44     -46.55    -49.45    -51.51
im3_linear_cascode_without_a2_dbc   -52.41    -46.79     -57.59    -45.43    -55.52
im3_pmos_linear_dbc                 -51.74    -52.05     -53.13    -52.82    -54.79
im3_series_dbc                      -57.15    -52.64     -62.71    -48.32    -56.35
im3_without_a2_dbc                  -38.93    -35.3      -40.89    -36.46    -41.45
im3_without_a3_dbc                  -49.09    -45.39     -53.23    -44.34    -50.99
im3_without_a5_dbc                  -57.04    -51.54     -62.62    -47.94    -56.36
im3_without_all_fifth_dbc           -58.57    -50.02     -64.49    -46.73    -57.48
im3_without_b2_dbc                  -52.92    -46.72     -65.2     -44.65    -54.23
im3_without_b3_dbc                  -45.7     -41.21     -49.15    -41.9     -49.98
im3_without_d2_dbc                  -48.21    -44.64     -46.29    -49.32    -51.26
im3_without_d3_dbc                  -39.18    -33.55     -41.03    -36.25    -42.11
im3_without_fifth_dbc               -57.25    -52.13     -62.66    -48.18    -56.38
im3_without_gate_caps_dbc           -59.14    -52.51     -61.01    -48.53    -58.14
im3_without_pmos_fifth_dbc          -55.22    -47.33     -64.84    -45.49    -55.84
im3_without_sd_dbc                  -58.73    -54.56     -60.43    -49.98    -57.62
im3_without_second_dbc              -49.45    -47.04     -46.58    -49.87    -51.72
linear_cascode_pmos_share_pct       174.6     215.5      -162.4    155.1     114.9
min_floor_margin_db                 55.18     44.4       57.74     51.8      62.27
not_cubic_share_pct                 334.1     166.1      84.85     90.79     271.2
out_beat_mv                         0.6431    0.8039     0.549     0.7501    0.52
out_second_mv                       4.243     5.22       3.636     4.994     3.595
out_tone_mv                         70.34     70.14      64.32     76.95     72.71
pg_beat_mv                          0.06704   0.1046     0.03794   0.1041    0.04835
pg_second_mv                        1.758     2.114      1.485     2.108     1.517
pg_tone_mv                          29.83     29.12      26.08     34.12     31.52
pmos_nonlinear_share_pct            148.4     167.7      -110.2    127.2     98.43
pmos_share_pct                      133.7     173.5      -120.8    124.7     83.41
series_share_pct                    1.303     14.56      -1.704    5.561     -0.107
sg_beat_mv                          0.64      0.8116     0.5359    0.7562    0.5147
sg_second_mv                        2.486     3.107      2.152     2.887     2.078
sg_tone_mv                          40.52     41.02      38.24     42.85     41.19
x_beat_mv                           1.294     1.599      1.248     1.46      1.246
x_second_mv                         0.4674    0.6205     0.4767    0.4822    0.3892
x_tone_mv                           26.64     27.54      27.07     26.48     26.3
==================================  ========  =========  ========  ========  ========

Command::

    signoff sim records/laor.records.toml decompose_scaling --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 3 --out build/records/im3_decomposition_1

View: extracted. Wall time 349 s on 3 cores.

=====================  ========  ========  ========  ========  ========
Figure                 tt        ss_cold   ss_hot    ff_cold   ff_hot
=====================  ========  ========  ========  ========  ========
iip3_nmos_dbm          -3.799    -3.384    -3.118    -3.234    -2.428
iip3_ispec_25pct_dbm   -2.029    0.7753    -2.012    -1.636    -1.278
iip3_ispec_50pct_dbm   -0.5955   0.05422   -0.8246   -3.542    -0.8386
iip3_ispec_75pct_dbm   -0.5609   -2.784    0.3879    -5.093    -1.18
iip3_ispec_100pct_dbm  -1.475    -4.336    1.429     -6.084    -1.822
iip3_ispec_125pct_dbm  -2.391    -5.304    1.943     -6.743    -2.443
iip3_ispec_150pct_dbm  -3.105    -5.96     1.8       -7.195    -2.961
iip3_ispec_200pct_dbm  -4.033    -6.757    0.7605    -7.727    -3.694
best_scale             0.625     0.35      1.309     0.208     0.497
best_iip3_dbm          -0.3786   1.862     1.962     -1.55     -0.839
best_pmos_current_ua   36.65     17.04     71.24     13.3      33.06
null_scale             0.7118    0.4408    1.224     0.2861    0.5806
cubic_scale            0.9341    0.5877    1.463     0.4854    0.9787
best_over_cubic        0.6691    0.5955    0.8946    0.4285    0.5078
cubic_pmos_current_ua  54.78     28.61     79.63     31.03     65.1
pmos_current_ua        58.64     48.69     54.42     63.93     66.52
nmos_current_ma        3.079     2.775     3.09      3.068     3.419
a1                     0.05487   0.05818   0.0508    0.05948   0.05295
a2                     0.3131    0.3868    0.263     0.3706    0.2604
a3                     0.7433    0.8874    0.5497    0.8491    0.5119
a3_over_a1             13.55     15.25     10.82     14.28     9.667
b1                     0.001415  0.001547  0.001139  0.001769  0.001267
b2                     0.01548   0.02196   0.01091   0.02199   0.01114
b3                     0.09448   0.1688    0.05947   0.1495    0.05685
b3_over_b1             66.75     109.1     52.21     84.49     44.87
pmos_drive             2.035     2.076     1.849     2.27      2.095
cubic_ratio            0.9341    0.5877    1.463     0.4854    0.9787
best_fit_error_db      0.01784   0.06145   0.02561   0.03049   0.008951
min_floor_margin_db    70.14     58.38     76.67     62.68     86.15
=====================  ========  ========  ========  ========  ========

Command::

    signoff sim records/laor.records.toml ds_benefit --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 3 --out build/records/im3_decomposition_2

View: schematic. Wall time 517 s on 3 cores.

================  ======  =======  ======  =======  ======
Figure            tt      ss_cold  ss_hot  ff_cold  ff_hot
================  ======  =======  ======  =======  ======
iip3_gain_db      4.58    3.89     3.5     2.21     -0
im3_angle_deg     160.95  177.59   155.59  176.96   137.02
iip3_with_dbm     0.7     -0.44    0.68    -1.47    -0.63
iip3_without_dbm  -3.88   -4.34    -2.83   -3.68    -0.63
vsg_tone_mv       36.59   38.68    35.68   37.28    35.75
================  ======  =======  ======  =======  ======

Rows missed:

- row ds_benefit, missed on the schematic: -0 dB (at least 3) at ff_hot; 5 values from -0 to 4.58, 2 outside

.. end im3_decomposition

24. PMOS current sweep
----------------------

``make pmos_sweep``. The sweep that centres the canceller on the drawn
stage: each corner's best trim code, the current that reaches it, and the
trim's reach past its ends.

.. record pmos_sweep

PMOS current sweep
------------------

Two-tone IIP3 of the drawn stage and the core PMOS current (core_dc's copy of the core at the stage's bias) at the eight trim codes (code k gives 2 + 4k fingers of the PMOS bias legs, IREF/12 each; code 100 the default 18, 15 uA) at the five corners, and at codes 000, 100 and 111 at the crossings (ff_hot_low is ff at 1.08 V and 105 C); past the trim's ends at the five corners, with the always-on leg redrawn alike in laor_amp's schematic and merged extraction (laor.variants): 1 finger at code 000 (0.83 uA of legs), and 20 at code 111 (40 uA); and the drive c = v_sg / v_g at 915 MHz in magnitude and phase.

Run on 2026-12-24 at commit bb45eed.

Command::

    signoff sim records/laor.records.toml twotone core_dc --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 6 --out build/records/pmos_sweep_0 --at trim_code=0,1,2,3,4,5,6,7

View: extracted laor_amp, laor_core on the schematic. Wall time 1247 s on 6 cores.

=======  =====================  ========  ==========  ==============  ==============  ==========  ===================  =========  ===============  =======  ==========  =========  ===============  ===============  ===============  ==========  =======  ==========  =======
Bench    Where                  iip3_dbm  id_pmos_ua  iip3_lower_dbm  iip3_upper_dbm  a3_over_a1  core_vdd_spread_pct  floor_dbc  floor_margin_db  gain_db  gm_over_id  id_core    id_core_1v08_ma  id_core_1v20_ma  id_core_1v32_ma  id_core_ma  im3_dbc  output_dbm  vg_bias
=======  =====================  ========  ==========  ==============  ==============  ==========  ===================  =========  ===============  =======  ==========  =========  ===============  ===============  ===============  ==========  =======  ==========  =======
twotone  tt trim_code=0.0       -1.02                 -1.02           -0.99                                            -105.12    47.17            14.73                                                                                          -57.96   -15.27
twotone  tt trim_code=1.0       0.89                  0.89            0.94                                             -97        35.21            14.57                                                                                          -61.79   -15.43
twotone  tt trim_code=2.0       -0.5                  -0.46           -0.5                                             -102.19    43.19            14.43                                                                                          -59      -15.57
twotone  tt trim_code=3.0       -0.88                 -0.76           -0.88                                            -110.11    51.87            14.3                                                                                           -58.24   -15.7
twotone  tt trim_code=4.0       -0.68                 -0.43           -0.68                                            -118.15    59.51            14.19                                                                                          -58.63   -15.81
twotone  tt trim_code=5.0       -0.14                 0.38            -0.14                                            -118.84    59.12            14.09                                                                                          -59.72   -15.91
twotone  tt trim_code=6.0       0.61                  1.68            0.61                                             -117.45    56.23            13.99                                                                                          -61.22   -16.01
twotone  tt trim_code=7.0       1.4                   3.81            1.4                                              -117.67    54.87            13.9                                                                                           -62.8    -16.1
twotone  ss_cold trim_code=0.0  -1.75                 -1.75           -1.68                                            -97.02     40.53            15.18                                                                                          -56.49   -14.82
twotone  ss_cold trim_code=1.0  -4.4                  -4.4            -4.32                                            -92.45     41.24            14.97                                                                                          -51.21   -15.03
twotone  ss_cold trim_code=2.0  -4.83                 -4.83           -4.81                                            -100.37    50.03            14.81                                                                                          -50.34   -15.19
twotone  ss_cold trim_code=3.0  -4.66                 -4.6            -4.66                                            -105.09    54.4             14.69                                                                                          -50.69   -15.31
twotone  ss_cold trim_code=4.0  -4.26                 -4.1            -4.26                                            -102.05    50.57            14.58                                                                                          -51.47   -15.42
twotone  ss_cold trim_code=5.0  -3.75                 -3.43           -3.75                                            -100.13    47.64            14.49                                                                                          -52.49   -15.51
twotone  ss_cold trim_code=6.0  -3.3                  -2.8            -3.3                                             -99.63     46.24            14.43                                                                                          -53.4    -15.57
twotone  ss_cold trim_code=7.0  -3.17                 -2.58           -3.17                                            -99.61     45.94            14.41                                                                                          -53.67   -15.59
twotone  ss_hot trim_code=0.0   -1.75                 -1.75           -1.74                                            -111.97    55.48            14.22                                                                                          -56.49   -15.78
twotone  ss_hot trim_code=1.0   0.56                  0.57            0.56                                             -99.5      38.37            14.1                                                                                           -61.13   -15.9
twotone  ss_hot trim_code=2.0   1.64                  1.81            1.64                                             -100.33    37.05            14                                                                                             -63.28   -16
twotone  ss_hot trim_code=3.0   1.93                  2.39            1.93                                             -104.51    40.66            13.9                                                                                           -63.85   -16.1
twotone  ss_hot trim_code=4.0   2.03                  2.85            2.03                                             -109.39    45.34            13.81                                                                                          -64.05   -16.19
twotone  ss_hot trim_code=5.0   2.09                  3.38            2.09                                             -114.52    50.35            13.73                                                                                          -64.18   -16.27
twotone  ss_hot trim_code=6.0   2.06                  3.83            2.06                                             -119.36    55.24            13.66                                                                                          -64.12   -16.34
twotone  ss_hot trim_code=7.0   1.91                  3.98            1.91                                             -123.4     59.57            13.59                                                                                          -63.82   -16.41
twotone  ff_cold trim_code=0.0  -1.76                 -1.76           -1.67                                            -99.03     42.56            15.19                                                                                          -56.47   -14.81
twotone  ff_cold trim_code=1.0  -5.18                 -5.18           -5.11                                            -97.6      47.96            14.96                                                                                          -49.64   -15.04
twotone  ff_cold trim_code=2.0  -5.8                  -5.8            -5.76                                            -108.33    59.94            14.77                                                                                          -48.39   -15.23
twotone  ff_cold trim_code=3.0  -5.75                 -5.75           -5.73                                            -108.42    59.93            14.62                                                                                          -48.49   -15.38
twotone  ff_cold trim_code=4.0  -5.41                 -5.41           -5.41                                            -106.75    57.56            14.48                                                                                          -49.18   -15.52
twotone  ff_cold trim_code=5.0  -4.9                  -4.85           -4.9                                             -104.3     54.1             14.35                                                                                          -50.21   -15.65
twotone  ff_cold trim_code=6.0  -4.24                 -4.12           -4.24                                            -103.91    52.39            14.23                                                                                          -51.52   -15.77
twotone  ff_cold trim_code=7.0  -3.44                 -3.22           -3.44                                            -104.8     51.69            14.11                                                                                          -53.11   -15.89
twotone  ff_hot trim_code=0.0   5.28                  5.28            6.27                                             -109.66    39.1             14.49                                                                                          -70.56   -15.51
twotone  ff_hot trim_code=1.0   0.95                  0.95            1.09                                             -102.2     40.3             14.37                                                                                          -61.9    -15.63
twotone  ff_hot trim_code=2.0   -0.95                 -0.95           -0.85                                            -105.01    46.91            14.25                                                                                          -58.11   -15.75
twotone  ff_hot trim_code=3.0   -1.66                 -1.66           -1.57                                            -111.3     54.62            14.13                                                                                          -56.68   -15.87
twotone  ff_hot trim_code=4.0   -1.87                 -1.87           -1.78                                            -118.75    62.49            14.02                                                                                          -56.25   -15.98
twotone  ff_hot trim_code=5.0   -1.83                 -1.83           -1.71                                            -126.7     70.36            13.92                                                                                          -56.34   -16.08
twotone  ff_hot trim_code=6.0   -1.61                 -1.61           -1.46                                            -132.96    76.18            13.82                                                                                          -56.78   -16.18
twotone  ff_hot trim_code=7.0   -1.27                 -1.27           -1.06                                            -132.42    74.95            13.72                                                                                          -57.47   -16.28
core_dc  tt trim_code=0.0                 6.9255                                      15.039      2.0425                                                    16.301      0.0030875  3.0247           3.0877           3.1397           3.0875                           0.47556
core_dc  tt trim_code=1.0                 19.291                                      15.039      2.0426                                                    16.301      0.0030875  3.0246           3.0877           3.1396           3.0875                           0.47556
core_dc  tt trim_code=2.0                 31.927                                      15.039      2.0426                                                    16.301      0.0030875  3.0246           3.0877           3.1396           3.0875                           0.47556
core_dc  tt trim_code=3.0                 45.033                                      15.039      2.0427                                                    16.301      0.0030874  3.0246           3.0877           3.1396           3.0875                           0.47556
core_dc  tt trim_code=4.0                 58.129                                      15.039      2.0426                                                    16.301      0.0030874  3.0246           3.0877           3.1396           3.0874                           0.47556
core_dc  tt trim_code=5.0                 71.825                                      15.04       2.0427                                                    16.301      0.0030874  3.0246           3.0876           3.1396           3.0874                           0.47556
core_dc  tt trim_code=6.0                 85.611                                      15.04       2.0427                                                    16.301      0.0030874  3.0246           3.0876           3.1396           3.0874                           0.47556
core_dc  tt trim_code=7.0                 99.537                                      15.04       2.0427                                                    16.301      0.0030874  3.0245           3.0876           3.1395           3.0874                           0.47556
core_dc  ss_cold trim_code=0.0            5.5619                                      16.69       2.6385                                                    19.444      0.0027752  2.7755           2.8508           2.9048           2.7752                           0.57114
core_dc  ss_cold trim_code=1.0            16.292                                      16.69       2.6386                                                    19.444      0.0027752  2.7755           2.8508           2.9048           2.7752                           0.57114
core_dc  ss_cold trim_code=2.0            27.122                                      16.69       2.6386                                                    19.444      0.0027752  2.7755           2.8507           2.9048           2.7752                           0.57114
core_dc  ss_cold trim_code=3.0            38.121                                      16.69       2.6385                                                    19.444      0.0027752  2.7755           2.8507           2.9048           2.7752                           0.57114
core_dc  ss_cold trim_code=4.0            48.531                                      16.69       2.6386                                                    19.444      0.0027752  2.7755           2.8507           2.9048           2.7752                           0.57114
core_dc  ss_cold trim_code=5.0            58.63                                       16.69       2.6385                                                    19.444      0.0027752  2.7755           2.8507           2.9047           2.7752                           0.57114
core_dc  ss_cold trim_code=6.0            66.589                                      16.69       2.6385                                                    19.444      0.0027752  2.7755           2.8507           2.9047           2.7752                           0.57114
core_dc  ss_cold trim_code=7.0            69.422                                      16.69       2.6383                                                    19.444      0.0027751  2.7755           2.8507           2.9047           2.7752                           0.57114
core_dc  ss_hot trim_code=0.0             6.6451                                      11.81       2.3258                                                    15.027      0.0031062  3.1064           3.1804           3.2341           3.1061                           0.47905
core_dc  ss_hot trim_code=1.0             18.212                                      11.81       2.3258                                                    15.027      0.0031061  3.1064           3.1803           3.2341           3.1061                           0.47905
core_dc  ss_hot trim_code=2.0             29.948                                      11.81       2.3258                                                    15.027      0.0031061  3.1064           3.1803           3.2341           3.1061                           0.47905
core_dc  ss_hot trim_code=3.0             41.998                                      11.811      2.3259                                                    15.027      0.0031061  3.1063           3.1803           3.2341           3.1061                           0.47905
core_dc  ss_hot trim_code=4.0             53.734                                      11.811      2.3259                                                    15.027      0.0031061  3.1063           3.1803           3.2341           3.1061                           0.47905
core_dc  ss_hot trim_code=5.0             65.891                                      11.811      2.3259                                                    15.027      0.0031061  3.1063           3.1803           3.2341           3.1061                           0.47905
core_dc  ss_hot trim_code=6.0             77.618                                      11.811      2.326                                                     15.027      0.003106   3.1063           3.1803           3.234            3.1061                           0.47905
core_dc  ss_hot trim_code=7.0             88.304                                      11.811      2.3259                                                    15.027      0.003106   3.1063           3.1803           3.234            3.106                            0.47905
core_dc  ff_cold trim_code=0.0            7.4212                                      15.932      1.9173                                                    17.837      0.0030708  2.9647           3.0227           3.0711           3.0708                           0.46425
core_dc  ff_cold trim_code=1.0            20.783                                      15.932      1.9173                                                    17.837      0.0030707  2.9647           3.0227           3.071            3.0707                           0.46425
core_dc  ff_cold trim_code=2.0            34.556                                      15.932      1.9173                                                    17.837      0.0030707  2.9647           3.0226           3.071            3.0707                           0.46425
core_dc  ff_cold trim_code=3.0            49.099                                      288.32      1.9173                                                    17.793      0.003071   2.9647           3.0226           3.071            3.071                            0.46425
core_dc  ff_cold trim_code=4.0            63.533                                      15.932      1.9174                                                    17.837      0.0030707  2.9647           3.0226           3.071            3.0707                           0.46425
core_dc  ff_cold trim_code=5.0            78.886                                      15.932      1.9174                                                    17.837      0.0030707  2.9646           3.0226           3.071            3.0707                           0.46425
core_dc  ff_cold trim_code=6.0            94.55                                       15.932      1.9174                                                    17.837      0.0030707  2.9646           3.0226           3.071            3.0707                           0.46425
core_dc  ff_cold trim_code=7.0            110.61                                      15.932      1.9174                                                    17.837      0.0030707  2.9646           3.0226           3.071            3.0707                           0.46425
core_dc  ff_hot trim_code=0.0             9.6246                                      10.211      1.7804                                                    14.127      0.0034495  3.3372           3.3977           3.4497           3.4495                           0.36239
core_dc  ff_hot trim_code=1.0             21.93                                       10.211      1.7804                                                    14.127      0.0034495  3.3372           3.3977           3.4497           3.4495                           0.36239
core_dc  ff_hot trim_code=2.0             35.739                                      10.211      1.7805                                                    14.127      0.0034495  3.3372           3.3977           3.4497           3.4495                           0.36239
core_dc  ff_hot trim_code=3.0             50.248                                      10.211      1.7805                                                    14.127      0.0034495  3.3372           3.3977           3.4497           3.4495                           0.36239
core_dc  ff_hot trim_code=4.0             64.995                                      10.212      1.7806                                                    14.127      0.0034495  3.3371           3.3976           3.4497           3.4495                           0.36239
core_dc  ff_hot trim_code=5.0             80.484                                      10.212      1.7806                                                    14.127      0.0034495  3.3371           3.3976           3.4497           3.4495                           0.36239
core_dc  ff_hot trim_code=6.0             96.346                                      10.212      1.7806                                                    14.127      0.0034494  3.3371           3.3976           3.4496           3.4494                           0.36239
core_dc  ff_hot trim_code=7.0             112.7                                       10.212      1.7806                                                    14.127      0.0034494  3.3371           3.3976           3.4496           3.4494                           0.36239
=======  =====================  ========  ==========  ==============  ==============  ==========  ===================  =========  ===============  =======  ==========  =========  ===============  ===============  ===============  ==========  =======  ==========  =======

Rows missed:

- row iip3_typical, missed: -5.8 dBm (at least -4) at ff_cold trim_code=2.0; 40 values from -5.8 to 5.28, 10 outside
- row iip3_drawn, missed: -5.8 dBm (at least -2) at ff_cold trim_code=2.0; 40 values from -5.8 to 5.28, 14 outside

Command::

    signoff sim records/laor.records.toml twotone core_dc --corner ss_cold_high,ff_hot_low,ff_hot_wcs,ss_cold_bcs --samples 0 -j 6 --out build/records/pmos_sweep_1 --at trim_code=0,4,7

View: extracted laor_amp, laor_core on the schematic. Wall time 359 s on 6 cores.

=======  ==========================  ========  ==========  ==============  ==============  ==========  ===================  =========  ===============  =======  ==========  =========  ===============  ===============  ===============  ==========  =======  ==========  =======
Bench    Where                       iip3_dbm  id_pmos_ua  iip3_lower_dbm  iip3_upper_dbm  a3_over_a1  core_vdd_spread_pct  floor_dbc  floor_margin_db  gain_db  gm_over_id  id_core    id_core_1v08_ma  id_core_1v20_ma  id_core_1v32_ma  id_core_ma  im3_dbc  output_dbm  vg_bias
=======  ==========================  ========  ==========  ==============  ==============  ==========  ===================  =========  ===============  =======  ==========  =========  ===============  ===============  ===============  ==========  =======  ==========  =======
twotone  ss_cold_high trim_code=0.0  -2.22                 -2.22           -2.1                                             -95.06     39.5             15.49                                                                                          -55.56   -14.51
twotone  ss_cold_high trim_code=4.0  -3.92                 -3.61           -3.92                                            -98.79     46.64            14.83                                                                                          -52.15   -15.17
twotone  ss_cold_high trim_code=7.0  -1.68                 2.44            -1.68                                            -100.2     43.57            14.51                                                                                          -56.64   -15.49
twotone  ff_hot_low trim_code=0.0    1.8                   1.8             1.86                                             -111.16    47.57            14.14                                                                                          -63.59   -15.86
twotone  ff_hot_low trim_code=4.0    -0.17                 -0.17           -0.16                                            -117.5     57.84            13.7                                                                                           -59.67   -16.3
twotone  ff_hot_low trim_code=7.0    0.44                  0.51            0.44                                             -133.31    72.43            13.43                                                                                          -60.88   -16.57
twotone  ff_hot_wcs trim_code=0.0    1.78                  1.78            2.14                                             -109.86    46.29            14.61                                                                                          -63.57   -15.39
twotone  ff_hot_wcs trim_code=4.0    1.52                  1.52            1.62                                             -113.25    50.22            14.18                                                                                          -63.03   -15.82
twotone  ff_hot_wcs trim_code=7.0    3.42                  3.42            3.49                                             -129.8     62.95            13.9                                                                                           -66.85   -16.1
twotone  ss_cold_bcs trim_code=0.0   -4                    -4              -3.96                                            -97.79     45.79            15.12                                                                                          -51.99   -14.88
twotone  ss_cold_bcs trim_code=4.0   -6.67                 -6.67           -6.65                                            -100.32    53.67            14.46                                                                                          -46.65   -15.54
twotone  ss_cold_bcs trim_code=7.0   -5.55                 -5.52           -5.55                                            -96.99     48.09            14.22                                                                                          -48.9    -15.78
core_dc  ss_cold_high trim_code=0.0            6.3071                                      16.642      2.6441                                                    19.176      0.0029119  2.7826           2.8581           2.9123           2.912                            0.57196
core_dc  ss_cold_high trim_code=4.0            57.416                                      16.642      2.6441                                                    19.176      0.0029119  2.7825           2.8581           2.9123           2.9119                           0.57196
core_dc  ss_cold_high trim_code=7.0            99.048                                      16.642      2.6438                                                    19.177      0.0029119  2.7825           2.858            2.9122           2.9119                           0.57196
core_dc  ff_hot_low trim_code=0.0              8.9324                                      10.927      1.781                                                     14.199      0.0033288  3.329            3.3894           3.4413           3.3288                           0.36217
core_dc  ff_hot_low trim_code=4.0              60.213                                      10.927      1.7812                                                    14.199      0.0033287  3.3289           3.3893           3.4412           3.3287                           0.36217
core_dc  ff_hot_low trim_code=7.0              103.11                                      10.928      1.7814                                                    14.199      0.0033286  3.3289           3.3892           3.4411           3.3286                           0.36217
core_dc  ff_hot_wcs trim_code=0.0              9.051                                       10.088      1.7474                                                    14.129      0.0034708  3.3602           3.42             3.471            3.4708                           0.36172
core_dc  ff_hot_wcs trim_code=4.0              66.436                                      10.089      1.7475                                                    14.129      0.0034707  3.3601           3.4199           3.4709           3.4707                           0.36172
core_dc  ff_hot_wcs trim_code=7.0              116.78                                      10.089      1.7477                                                    14.129      0.0034707  3.3601           3.4198           3.4708           3.4707                           0.36172
core_dc  ss_cold_bcs trim_code=0.0             5.5305                                      16.275      2.3276                                                    19.443      0.0027738  2.7741           2.8402           2.8908           2.7738                           0.57177
core_dc  ss_cold_bcs trim_code=4.0             47.65                                       16.275      2.3277                                                    19.443      0.0027738  2.7741           2.8402           2.8908           2.7738                           0.57177
core_dc  ss_cold_bcs trim_code=7.0             73.865                                      16.274      2.3276                                                    19.443      0.0027737  2.774            2.8401           2.8908           2.7737                           0.57177
=======  ==========================  ========  ==========  ==============  ==============  ==========  ===================  =========  ===============  =======  ==========  =========  ===============  ===============  ===============  ==========  =======  ==========  =======

Rows missed:

- row iip3_typical, missed: -6.67 dBm (at least -4) at ss_cold_bcs trim_code=4.0; 12 values from -6.67 to 3.42, 2 outside
- row iip3_drawn, missed: -6.67 dBm (at least -2) at ss_cold_bcs trim_code=4.0; 12 values from -6.67 to 3.42, 5 outside

Command::

    signoff sim records/laor.records.toml twotone core_dc --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 6 --out build/records/pmos_sweep_2 --at trim_code=0 -D amp=build/records/pmos_sweep_2_amp/laor_amp.spice -D extracted=build/records/pmos_sweep_2_amp/laor_amp.sim.spice

View: extracted laor_amp, laor_core on the schematic. Wall time 235 s on 6 cores.

=======  =====================  ========  ==========  ==============  ==============  ==========  ===================  =========  ===============  =======  ==========  =========  ===============  ===============  ===============  ==========  =======  ==========  =======
Bench    Where                  iip3_dbm  id_pmos_ua  iip3_lower_dbm  iip3_upper_dbm  a3_over_a1  core_vdd_spread_pct  floor_dbc  floor_margin_db  gain_db  gm_over_id  id_core    id_core_1v08_ma  id_core_1v20_ma  id_core_1v32_ma  id_core_ma  im3_dbc  output_dbm  vg_bias
=======  =====================  ========  ==========  ==============  ==============  ==========  ===================  =========  ===============  =======  ==========  =========  ===============  ===============  ===============  ==========  =======  ==========  =======
twotone  tt trim_code=0.0       -2.55                 -2.55           -2.52                                            -115.29    60.39            14.78                                                                                          -54.9    -15.22
twotone  ss_cold trim_code=0.0  -2.2                  -2.2            -2.2                                             -107.58    51.98            15.25                                                                                          -55.6    -14.75
twotone  ss_hot trim_code=0.0   -2.45                 -2.45           -2.43                                            -115.64    60.54            14.25                                                                                          -55.11   -15.75
twotone  ff_cold trim_code=0.0  -0.95                 -0.95           -0.9                                             -107.18    49.09            15.27                                                                                          -58.09   -14.73
twotone  ff_hot trim_code=0.0   4.73                  4.73            5.5                                              -113.78    44.33            14.51                                                                                          -69.45   -15.49
core_dc  tt trim_code=0.0                 3.8115                                      15.039      2.0425                                                    16.301      0.0030875  3.0247           3.0877           3.1397           3.0875                           0.47556
core_dc  ss_cold trim_code=0.0            2.879                                       16.69       2.6385                                                    19.444      0.0027752  2.7755           2.8508           2.9048           2.7752                           0.57114
core_dc  ss_hot trim_code=0.0             3.8004                                      11.81       2.3258                                                    15.027      0.0031062  3.1064           3.1804           3.2342           3.1062                           0.47905
core_dc  ff_cold trim_code=0.0            4.0681                                      15.932      1.9172                                                    17.837      0.0030708  2.9647           3.0227           3.0711           3.0708                           0.46425
core_dc  ff_hot trim_code=0.0             7.9825                                      10.211      1.7804                                                    14.127      0.0034495  3.3372           3.3977           3.4497           3.4495                           0.36239
=======  =====================  ========  ==========  ==============  ==============  ==========  ===================  =========  ===============  =======  ==========  =========  ===============  ===============  ===============  ==========  =======  ==========  =======

Rows missed:

- row iip3_drawn, missed: -2.55 dBm (at least -2) at tt trim_code=0.0; 5 values from -2.55 to 4.73, 3 outside

Command::

    signoff sim records/laor.records.toml twotone core_dc --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 6 --out build/records/pmos_sweep_3 --at trim_code=7 -D amp=build/records/pmos_sweep_3_amp/laor_amp.spice -D extracted=build/records/pmos_sweep_3_amp/laor_amp.sim.spice

View: extracted laor_amp, laor_core on the schematic. Wall time 235 s on 6 cores.

=======  =====================  ========  ==========  ==============  ==============  ==========  ===================  =========  ===============  =======  ==========  =========  ===============  ===============  ===============  ==========  =======  ==========  =======
Bench    Where                  iip3_dbm  id_pmos_ua  iip3_lower_dbm  iip3_upper_dbm  a3_over_a1  core_vdd_spread_pct  floor_dbc  floor_margin_db  gain_db  gm_over_id  id_core    id_core_1v08_ma  id_core_1v20_ma  id_core_1v32_ma  id_core_ma  im3_dbc  output_dbm  vg_bias
=======  =====================  ========  ==========  ==============  ==============  ==========  ===================  =========  ===============  =======  ==========  =========  ===============  ===============  ===============  ==========  =======  ==========  =======
twotone  tt trim_code=7.0       0.27                  1.95            0.27                                             -128.54    68.01            13.58                                                                                          -60.53   -16.42
twotone  ss_cold trim_code=7.0  -4.82                 -4.7            -4.82                                            -104.58    54.22            14.89                                                                                          -50.36   -15.11
twotone  ss_hot trim_code=7.0   1.81                  3.93            1.81                                             -129.1     65.47            13.71                                                                                          -63.63   -16.29
twotone  ff_cold trim_code=7.0  -0.18                 2.47            -0.18                                            -115.37    55.73            13.66                                                                                          -59.64   -16.34
twotone  ff_hot trim_code=7.0   1.23                  1.23            2.64                                             -140.91    78.45            13.32                                                                                          -62.46   -16.68
core_dc  tt trim_code=7.0                 155.26                                      15.041      2.0415                                                    16.301      0.0030873  3.0245           3.0875           3.1395           3.0873                           0.47556
core_dc  ss_cold trim_code=7.0            21.325                                      16.69       2.637                                                     19.444      0.0027752  2.7755           2.8507           2.9047           2.7752                           0.57114
core_dc  ss_hot trim_code=7.0             68.587                                      11.811      2.3242                                                    15.027      0.003106   3.1063           3.1802           3.234            3.106                            0.47905
core_dc  ff_cold trim_code=7.0            185.2                                       15.932      1.9171                                                    17.837      0.0030706  2.9646           3.0225           3.0709           3.0706                           0.46425
core_dc  ff_hot trim_code=7.0             190.75                                      10.213      1.7807                                                    14.127      0.0034493  3.337            3.3975           3.4495           3.4493                           0.36239
=======  =====================  ========  ==========  ==============  ==============  ==========  ===================  =========  ===============  =======  ==========  =========  ===============  ===============  ===============  ==========  =======  ==========  =======

Rows missed:

- row iip3_typical, missed: -4.82 dBm (at least -4) at ss_cold trim_code=7.0; 5 values from -4.82 to 1.81, 1 outside
- row iip3_drawn, missed: -4.82 dBm (at least -2) at ss_cold trim_code=7.0; 5 values from -4.82 to 1.81, 1 outside

Command::

    signoff sim records/laor.records.toml drive --corner tt,ss_cold,ss_hot,ff_cold,ff_hot,ss_cold_high,ff_hot_low,ff_hot_wcs,ss_cold_bcs --samples 0 -j 6 --out build/records/pmos_sweep_4

View: extracted. Wall time 13 s on 6 cores.

=====  ============  ======  ======  ===============
Bench  Where         gain    drive   drive_phase_deg
=====  ============  ======  ======  ===============
drive  tt            3.5461  2.0431  176.65
drive  ss_cold       3.572   2.0872  176.43
drive  ss_hot        3.1257  1.8591  175.53
drive  ff_cold       4.0868  2.2749  177.84
drive  ff_hot        3.7111  2.1037  177.45
drive  ss_cold_high  3.6615  2.1163  177.01
drive  ff_hot_low    3.6     2.0599  176.52
drive  ff_hot_wcs    3.2735  1.9023  177.03
drive  ss_cold_bcs   4.0701  2.3243  176.83
=====  ============  ======  ======  ===============

twotone's iip3_dbm by run and corner; the last line names the line of the highest value at each corner:

======================  ===================  ===================  ===================  ====================  ===================  ===================  ===================  ===================  ===================  =====
Run                     tt                   ss_cold              ss_hot               ff_cold               ff_hot               ss_cold_high         ff_hot_low           ff_hot_wcs           ss_cold_bcs          Worst
======================  ===================  ===================  ===================  ====================  ===================  ===================  ===================  ===================  ===================  =====
code, trim_code=0.0     -1.02                -1.75                -1.75                -1.76                 5.28                 -2.22                1.80                 1.78                 -4.00                -4.00
code, trim_code=1.0     0.89                 -4.40                0.56                 -5.18                 0.95                                                                                                     -5.18
code, trim_code=2.0     -0.50                -4.83                1.64                 -5.80                 -0.95                                                                                                    -5.80
code, trim_code=3.0     -0.88                -4.66                1.93                 -5.75                 -1.66                                                                                                    -5.75
code, trim_code=4.0     -0.68                -4.26                2.03                 -5.41                 -1.87                -3.92                -0.17                1.52                 -6.67                -6.67
code, trim_code=5.0     -0.14                -3.75                2.09                 -4.90                 -1.83                                                                                                    -4.90
code, trim_code=6.0     0.61                 -3.30                2.06                 -4.24                 -1.61                                                                                                    -4.24
code, trim_code=7.0     1.40                 -3.17                1.91                 -3.44                 -1.27                -1.68                0.44                 3.42                 -5.55                -5.55
0.83 uA, trim_code=0.0  -2.55                -2.20                -2.45                -0.95                 4.73                                                                                                     -2.55
40 uA, trim_code=7.0    0.27                 -4.82                1.81                 -0.18                 1.23                                                                                                     -4.82
Best                    code, trim_code=7.0  code, trim_code=0.0  code, trim_code=5.0  40 uA, trim_code=7.0  code, trim_code=0.0  code, trim_code=7.0  code, trim_code=0.0  code, trim_code=7.0  code, trim_code=0.0
======================  ===================  ===================  ===================  ====================  ===================  ===================  ===================  ===================  ===================  =====

.. end pmos_sweep

25. Canceller off
-----------------

``make canceller_off``. CANCEL low leaves the core PMOS's gate at VDD, one
choke drop over its source, so it still carries a little current; the
PMOS removed from the netlists beside it gives the stage without it.

.. record canceller_off

Canceller off
-------------

The canceller bench (two-tone with CANCEL high, then low) beside the two-tone with the core PMOS removed from laor_amp's schematic and merged extraction, at the five corners, at the default trim code.

Run on 2026-12-24 at commit f74bad5 with uncommitted changes.

Command::

    signoff sim records/laor.records.toml cancel --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 2 --out build/records/canceller_off_0

View: extracted. Wall time 1421 s on 2 cores.

======  =======  ===========  ============  ===================  ===========  ==========
Bench   Where    iip3_on_dbm  iip3_off_dbm  iip3_cancel_gain_db  pmos_off_ua  pmos_on_ua
======  =======  ===========  ============  ===================  ===========  ==========
cancel  tt       -0.68        -4.33         3.65                 0.004267     58.36
cancel  ss_cold  -4.25        -5.1          0.85                 1.723e-06    48.74
cancel  ss_hot   2.03         -3.39         5.42                 0.01352      54.02
cancel  ff_cold  -5.4         -4.53         -0.87                0.001594     63.85
cancel  ff_hot   -1.88        -0.35         -1.53                0.8124       66.2
======  =======  ===========  ============  ===================  ===========  ==========

Rows missed:

- row cancel_benefit, missed: -1.53 dB (at least 3) at ff_hot; 5 values from -1.53 to 5.42, 3 outside

Command::

    signoff sim records/laor.records.toml twotone --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 2 --out build/records/canceller_off_1 -D amp=build/records/canceller_off_1_amp/laor_amp.spice -D extracted=build/records/canceller_off_1_amp/laor_amp.sim.spice

View: extracted. Wall time 964 s on 2 cores.

=======  =======  ========  =========  ===============  =======  ==============  ==============  =======  ==========
Bench    Where    iip3_dbm  floor_dbc  floor_margin_db  gain_db  iip3_lower_dbm  iip3_upper_dbm  im3_dbc  output_dbm
=======  =======  ========  =========  ===============  =======  ==============  ==============  =======  ==========
twotone  tt       -4.4      -135.74    84.54            14.87    -4.4            -4.37           -51.2    -15.13
twotone  ss_cold  -5.19     -127.04    77.42            15.37    -5.18           -5.19           -49.62   -14.63
twotone  ss_hot   -3.45     -140.5     87.41            14.32    -3.45           -3.44           -53.09   -15.68
twotone  ff_cold  -4.59     -135.38    84.55            15.39    -4.59           -4.57           -50.83   -14.61
twotone  ff_hot   -0.78     -136.59    78.16            14.63    -0.78           -0.67           -58.43   -15.37
=======  =======  ========  =========  ===============  =======  ==============  ==============  =======  ==========

Rows missed:

- row iip3_typical, missed: -5.19 dBm (at least -4) at ss_cold; 5 values from -5.19 to -0.78, 3 outside
- row iip3_drawn, missed: -5.19 dBm (at least -2) at ss_cold; 5 values from -5.19 to -0.78, 4 outside

.. end canceller_off

26. Core PMOS current by trim code
----------------------------------

``make trim_current``. The core PMOS current at each trim code, at the
five corners and the crossings: the datasheet's trim table takes it.

.. record trim_current

Core PMOS current by trim code
------------------------------

The core PMOS current (core_dc's copy of the core at the stage's bias) at the eight trim codes, at the five corners and the crossings.

Run on 2026-12-24 at commit effd912 with uncommitted changes.

Command::

    signoff sim records/laor.records.toml core_dc --corner tt,ss_cold,ss_hot,ff_cold,ff_hot,ss_cold_high,ff_hot_low,ff_hot_wcs,ss_cold_bcs --samples 0 -j 1 --out build/records/trim_current_0 --at trim_code=0,1,2,3,4,5,6,7

View: extracted laor_amp, laor_core on the schematic. Wall time 295 s on 1 cores.

=======  ==========================  ==========  ==========  ==========  ===================  ==========  =========  ===============  ===============  ===============  =======
Bench    Where                       id_pmos_ua  id_core_ma  a3_over_a1  core_vdd_spread_pct  gm_over_id  id_core    id_core_1v08_ma  id_core_1v20_ma  id_core_1v32_ma  vg_bias
=======  ==========================  ==========  ==========  ==========  ===================  ==========  =========  ===============  ===============  ===============  =======
core_dc  tt trim_code=0.0            6.9255      3.0875      15.039      2.0425               16.301      0.0030875  3.0247           3.0877           3.1397           0.47556
core_dc  tt trim_code=1.0            19.291      3.0875      15.039      2.0426               16.301      0.0030875  3.0246           3.0877           3.1396           0.47556
core_dc  tt trim_code=2.0            31.927      3.0875      15.039      2.0426               16.301      0.0030875  3.0246           3.0877           3.1396           0.47556
core_dc  tt trim_code=3.0            45.033      3.0875      15.039      2.0427               16.301      0.0030874  3.0246           3.0877           3.1396           0.47556
core_dc  tt trim_code=4.0            58.129      3.0874      15.039      2.0426               16.301      0.0030874  3.0246           3.0877           3.1396           0.47556
core_dc  tt trim_code=5.0            71.825      3.0874      15.04       2.0427               16.301      0.0030874  3.0246           3.0876           3.1396           0.47556
core_dc  tt trim_code=6.0            85.611      3.0874      15.04       2.0427               16.301      0.0030874  3.0246           3.0876           3.1396           0.47556
core_dc  tt trim_code=7.0            99.537      3.0874      15.04       2.0427               16.301      0.0030874  3.0245           3.0876           3.1395           0.47556
core_dc  ss_cold trim_code=0.0       5.5619      2.7752      16.69       2.6385               19.444      0.0027752  2.7755           2.8508           2.9048           0.57114
core_dc  ss_cold trim_code=1.0       16.292      2.7752      16.69       2.6386               19.444      0.0027752  2.7755           2.8508           2.9048           0.57114
core_dc  ss_cold trim_code=2.0       27.122      2.7752      16.69       2.6386               19.444      0.0027752  2.7755           2.8507           2.9048           0.57114
core_dc  ss_cold trim_code=3.0       38.121      2.7752      16.69       2.6385               19.444      0.0027752  2.7755           2.8507           2.9048           0.57114
core_dc  ss_cold trim_code=4.0       48.531      2.7752      16.69       2.6386               19.444      0.0027752  2.7755           2.8507           2.9048           0.57114
core_dc  ss_cold trim_code=5.0       58.63       2.7752      16.69       2.6385               19.444      0.0027752  2.7755           2.8507           2.9047           0.57114
core_dc  ss_cold trim_code=6.0       66.589      2.7752      16.69       2.6385               19.444      0.0027752  2.7755           2.8507           2.9047           0.57114
core_dc  ss_cold trim_code=7.0       69.422      2.7752      16.69       2.6383               19.444      0.0027751  2.7755           2.8507           2.9047           0.57114
core_dc  ss_hot trim_code=0.0        6.6451      3.1061      11.81       2.3258               15.027      0.0031062  3.1064           3.1804           3.2341           0.47905
core_dc  ss_hot trim_code=1.0        18.212      3.1061      11.81       2.3258               15.027      0.0031061  3.1064           3.1803           3.2341           0.47905
core_dc  ss_hot trim_code=2.0        29.948      3.1061      11.81       2.3258               15.027      0.0031061  3.1064           3.1803           3.2341           0.47905
core_dc  ss_hot trim_code=3.0        41.998      3.1061      11.811      2.3259               15.027      0.0031061  3.1063           3.1803           3.2341           0.47905
core_dc  ss_hot trim_code=4.0        53.734      3.1061      11.811      2.3259               15.027      0.0031061  3.1063           3.1803           3.2341           0.47905
core_dc  ss_hot trim_code=5.0        65.891      3.1061      11.811      2.3259               15.027      0.0031061  3.1063           3.1803           3.2341           0.47905
core_dc  ss_hot trim_code=6.0        77.618      3.1061      11.811      2.326                15.027      0.003106   3.1063           3.1803           3.234            0.47905
core_dc  ss_hot trim_code=7.0        88.304      3.106       11.811      2.3259               15.027      0.003106   3.1063           3.1803           3.234            0.47905
core_dc  ff_cold trim_code=0.0       7.4212      3.0708      15.932      1.9173               17.837      0.0030708  2.9647           3.0227           3.0711           0.46425
core_dc  ff_cold trim_code=1.0       20.783      3.0707      15.932      1.9173               17.837      0.0030707  2.9647           3.0227           3.071            0.46425
core_dc  ff_cold trim_code=2.0       34.556      3.0707      15.932      1.9173               17.837      0.0030707  2.9647           3.0226           3.071            0.46425
core_dc  ff_cold trim_code=3.0       49.099      3.071       288.32      1.9173               17.793      0.003071   2.9647           3.0226           3.071            0.46425
core_dc  ff_cold trim_code=4.0       63.533      3.0707      15.932      1.9174               17.837      0.0030707  2.9647           3.0226           3.071            0.46425
core_dc  ff_cold trim_code=5.0       78.886      3.0707      15.932      1.9174               17.837      0.0030707  2.9646           3.0226           3.071            0.46425
core_dc  ff_cold trim_code=6.0       94.55       3.0707      15.932      1.9174               17.837      0.0030707  2.9646           3.0226           3.071            0.46425
core_dc  ff_cold trim_code=7.0       110.61      3.0707      15.932      1.9174               17.837      0.0030707  2.9646           3.0226           3.071            0.46425
core_dc  ff_hot trim_code=0.0        9.6246      3.4495      10.211      1.7804               14.127      0.0034495  3.3372           3.3977           3.4497           0.36239
core_dc  ff_hot trim_code=1.0        21.93       3.4495      10.211      1.7804               14.127      0.0034495  3.3372           3.3977           3.4497           0.36239
core_dc  ff_hot trim_code=2.0        35.739      3.4495      10.211      1.7805               14.127      0.0034495  3.3372           3.3977           3.4497           0.36239
core_dc  ff_hot trim_code=3.0        50.248      3.4495      10.211      1.7805               14.127      0.0034495  3.3372           3.3977           3.4497           0.36239
core_dc  ff_hot trim_code=4.0        64.995      3.4495      10.212      1.7806               14.127      0.0034495  3.3371           3.3976           3.4497           0.36239
core_dc  ff_hot trim_code=5.0        80.484      3.4495      10.212      1.7806               14.127      0.0034495  3.3371           3.3976           3.4497           0.36239
core_dc  ff_hot trim_code=6.0        96.346      3.4494      10.212      1.7806               14.127      0.0034494  3.3371           3.3976           3.4496           0.36239
core_dc  ff_hot trim_code=7.0        112.7       3.4494      10.212      1.7806               14.127      0.0034494  3.3371           3.3976           3.4496           0.36239
core_dc  ss_cold_high trim_code=0.0  6.3071      2.912       16.642      2.6441               19.176      0.0029119  2.7826           2.8581           2.9123           0.57196
core_dc  ss_cold_high trim_code=1.0  18.427      2.9119      16.642      2.6441               19.176      0.0029119  2.7825           2.8581           2.9123           0.57196
core_dc  ss_cold_high trim_code=2.0  31.017      2.9119      16.642      2.6441               19.176      0.0029119  2.7825           2.8581           2.9123           0.57196
core_dc  ss_cold_high trim_code=3.0  44.206      2.9119      16.642      2.6442               19.176      0.0029119  2.7825           2.8581           2.9123           0.57196
core_dc  ss_cold_high trim_code=4.0  57.416      2.9119      16.642      2.6441               19.176      0.0029119  2.7825           2.8581           2.9123           0.57196
core_dc  ss_cold_high trim_code=5.0  71.228      2.9119      16.642      2.6441               19.176      0.0029119  2.7825           2.8581           2.9123           0.57196
core_dc  ss_cold_high trim_code=6.0  85.108      2.9119      16.642      2.6441               19.177      0.0029119  2.7825           2.8581           2.9122           0.57196
core_dc  ss_cold_high trim_code=7.0  99.048      2.9119      16.642      2.6438               19.177      0.0029119  2.7825           2.858            2.9122           0.57196
core_dc  ff_hot_low trim_code=0.0    8.9324      3.3288      10.927      1.781                14.199      0.0033288  3.329            3.3894           3.4413           0.36217
core_dc  ff_hot_low trim_code=1.0    20.511      3.3288      10.927      1.7811               14.199      0.0033288  3.329            3.3894           3.4413           0.36217
core_dc  ff_hot_low trim_code=2.0    33.351      3.3287      10.927      1.8446               14.199      0.0033288  3.329            3.3915           3.4412           0.36217
core_dc  ff_hot_low trim_code=3.0    46.762      3.3287      10.927      1.7811               14.199      0.0033287  3.3289           3.3893           3.4412           0.36217
core_dc  ff_hot_low trim_code=4.0    60.213      3.3287      10.927      1.7812               14.199      0.0033287  3.3289           3.3893           3.4412           0.36217
core_dc  ff_hot_low trim_code=5.0    74.286      3.3287      10.928      1.7813               14.199      0.0033287  3.3289           3.3893           3.4412           0.36217
core_dc  ff_hot_low trim_code=6.0    88.577      3.3287      10.928      1.7813               14.199      0.0033287  3.3289           3.3893           3.4412           0.36217
core_dc  ff_hot_low trim_code=7.0    103.11      3.3286      10.928      1.7814               14.199      0.0033286  3.3289           3.3892           3.4411           0.36217
core_dc  ff_hot_wcs trim_code=0.0    9.051       3.4708      10.088      1.7474               14.129      0.0034708  3.3602           3.42             3.471            0.36172
core_dc  ff_hot_wcs trim_code=1.0    21.748      3.4708      10.088      1.7474               14.129      0.0034708  3.3602           3.42             3.471            0.36172
core_dc  ff_hot_wcs trim_code=2.0    35.977      3.4707      10.088      1.7475               14.129      0.0034707  3.3602           3.42             3.471            0.36172
core_dc  ff_hot_wcs trim_code=3.0    51.037      3.4707      10.088      1.7475               14.129      0.0034707  3.3602           3.4199           3.4709           0.36172
core_dc  ff_hot_wcs trim_code=4.0    66.436      3.4707      10.089      1.7475               14.129      0.0034707  3.3601           3.4199           3.4709           0.36172
core_dc  ff_hot_wcs trim_code=5.0    82.716      3.4707      10.089      1.7476               14.129      0.0034707  3.3601           3.4199           3.4709           0.36172
core_dc  ff_hot_wcs trim_code=6.0    99.447      3.4707      10.089      1.7476               14.129      0.0034707  3.3601           3.4199           3.4709           0.36172
core_dc  ff_hot_wcs trim_code=7.0    116.78      3.4707      10.089      1.7477               14.129      0.0034707  3.3601           3.4198           3.4708           0.36172
core_dc  ss_cold_bcs trim_code=0.0   5.5305      2.7738      16.275      2.3276               19.443      0.0027738  2.7741           2.8402           2.8908           0.57177
core_dc  ss_cold_bcs trim_code=1.0   16.041      2.7738      16.275      2.3277               19.443      0.0027738  2.7741           2.8402           2.8908           0.57177
core_dc  ss_cold_bcs trim_code=2.0   26.631      2.7738      16.275      2.3277               19.443      0.0027738  2.7741           2.8402           2.8908           0.57177
core_dc  ss_cold_bcs trim_code=3.0   37.38       2.7738      16.275      2.3277               19.443      0.0027738  2.7741           2.8402           2.8908           0.57177
core_dc  ss_cold_bcs trim_code=4.0   47.65       2.7738      16.275      2.3277               19.443      0.0027738  2.7741           2.8402           2.8908           0.57177
core_dc  ss_cold_bcs trim_code=5.0   57.919      2.7737      16.274      2.3277               19.443      0.0027737  2.774            2.8402           2.8908           0.57177
core_dc  ss_cold_bcs trim_code=6.0   67.127      2.7737      16.274      2.3276               19.443      0.0027737  2.774            2.8401           2.8908           0.57177
core_dc  ss_cold_bcs trim_code=7.0   73.865      2.7737      16.274      2.3276               19.443      0.0027737  2.774            2.8401           2.8908           0.57177
=======  ==========================  ==========  ==========  ==========  ===================  ==========  =========  ===============  ===============  ===============  =======

.. end trim_current

27. PMOS current sweep at low current
-------------------------------------

Section 24 found IIP3 peaking at the low end of the PMOS current, below
the trim's range, at ss_cold and ff_hot; this run filled in that end at 1,
3, 5 and 7 units of the first trim (a unit 1.25 uA of leg, the default 12
units). It led to the trim of today (code k gives 2 + 4k fingers of
IREF/12, down to 1.67 uA of leg at code 000), whose PMOS sweep of section 24
covers that end, so the study is no longer run: its command is that of
``python3 -m laor.records pmos_low_current`` at the commit named below.

.. record pmos_low_current

PMOS current sweep at low current
---------------------------------

Two-tone IIP3 of the drawn stage and the core PMOS current with the always-on leg redrawn to 1 unit (laor.variants), at codes 000 to 011: 1, 3, 5 and 7 units, at the five corners. With section 24's 2, 4 and 6 units and section 25's PMOS removed it maps the weak-inversion end.

Run on 2026-12-24 at commit bedce3c.

Command::

    signoff sim records/laor.records.toml twotone core_dc --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 4 --out build/records/pmos_low_current_0 --at trim_code=0,1,2,3 -D amp=build/records/pmos_low_current_0_amp/laor_amp.spice -D extracted=build/records/pmos_low_current_0_amp/laor_amp.sim.spice

View: extracted laor_amp, laor_core on the schematic. Wall time 958 s on 4 cores.

=======  =====================  ========  ==========  ==============  ==============  ==========  ===================  =========  ===============  =======  ==========  =========  ===============  ===============  ===============  ==========  =======  ==========  =======
Bench    Where                  iip3_dbm  id_pmos_ua  iip3_lower_dbm  iip3_upper_dbm  a3_over_a1  core_vdd_spread_pct  floor_dbc  floor_margin_db  gain_db  gm_over_id  id_core    id_core_1v08_ma  id_core_1v20_ma  id_core_1v32_ma  id_core_ma  im3_dbc  output_dbm  vg_bias
=======  =====================  ========  ==========  ==============  ==============  ==========  ===================  =========  ===============  =======  ==========  =========  ===============  ===============  ===============  ==========  =======  ==========  =======
twotone  tt trim_code=0.0       -1.78                 -1.78           -1.75                                            -109.22    52.78            14.76                                                                                          -56.44   -15.24
twotone  tt trim_code=1.0       1.28                  1.28            1.35                                             -97.21     34.65            14.63                                                                                          -62.56   -15.37
twotone  tt trim_code=2.0       0.25                  0.25            0.26                                             -98.37     37.88            14.51                                                                                          -60.5    -15.49
twotone  tt trim_code=3.0       -0.6                  -0.55           -0.6                                             -103.23    44.42            14.41                                                                                          -58.81   -15.59
twotone  ss_cold trim_code=0.0  -1.61                 -1.61           -1.58                                            -101.13    44.35            15.21                                                                                          -56.78   -14.79
twotone  ss_cold trim_code=1.0  -3.81                 -3.81           -3.72                                            -91.2      38.83            15.04                                                                                          -52.37   -14.96
twotone  ss_cold trim_code=2.0  -4.69                 -4.69           -4.63                                            -95.03     44.4             14.91                                                                                          -50.63   -15.09
twotone  ss_cold trim_code=3.0  -4.83                 -4.83           -4.81                                            -101.66    51.31            14.8                                                                                           -50.35   -15.2
twotone  ss_hot trim_code=0.0   -2.1                  -2.1            -2.08                                            -116.51    60.71            14.24                                                                                          -55.8    -15.76
twotone  ss_hot trim_code=1.0   -0.18                 -0.18           -0.18                                            -101.42    41.79            14.14                                                                                          -59.63   -15.86
twotone  ss_hot trim_code=2.0   1.1                   1.15            1.1                                              -99.13     36.92            14.06                                                                                          -62.21   -15.94
twotone  ss_hot trim_code=3.0   1.7                   1.91            1.7                                              -100.81    37.41            13.98                                                                                          -63.41   -16.02
twotone  ff_cold trim_code=0.0  -0.99                 -0.99           -0.9                                             -102.14    44.11            15.23                                                                                          -58.03   -14.77
twotone  ff_cold trim_code=1.0  -4.52                 -4.52           -4.44                                            -95.43     44.47            15.03                                                                                          -50.96   -14.97
twotone  ff_cold trim_code=2.0  -5.55                 -5.55           -5.49                                            -101.26    52.35            14.88                                                                                          -48.91   -15.12
twotone  ff_cold trim_code=3.0  -5.82                 -5.82           -5.78                                            -109.19    60.84            14.75                                                                                          -48.35   -15.25
twotone  ff_hot trim_code=0.0   4.99                  4.99            5.87                                             -111.98    41.99            14.51                                                                                          -69.99   -15.49
twotone  ff_hot trim_code=1.0   2.42                  2.42            2.66                                             -103.14    38.3             14.42                                                                                          -64.84   -15.58
twotone  ff_hot trim_code=2.0   0.01                  0.01            0.12                                             -102.62    42.6             14.33                                                                                          -60.02   -15.67
twotone  ff_hot trim_code=3.0   -1.08                 -1.08           -0.99                                            -105.75    47.91            14.23                                                                                          -57.84   -15.77
core_dc  tt trim_code=0.0                 5.3735                                      15.039      2.0425                                                    16.301      0.0030875  3.0247           3.0877           3.1397           3.0875                           0.47556
core_dc  tt trim_code=1.0                 14.615                                      15.039      2.0426                                                    16.301      0.0030875  3.0246           3.0877           3.1396           3.0875                           0.47556
core_dc  tt trim_code=2.0                 23.957                                      15.039      2.0426                                                    16.301      0.0030875  3.0246           3.0877           3.1396           3.0875                           0.47556
core_dc  tt trim_code=3.0                 33.589                                      15.039      2.0426                                                    16.301      0.0030875  3.0246           3.0877           3.1396           3.0875                           0.47556
core_dc  ss_cold trim_code=0.0            4.2205                                      16.69       2.6385                                                    19.444      0.0027752  2.7755           2.8508           2.9048           2.7752                           0.57114
core_dc  ss_cold trim_code=1.0            12.228                                      16.69       2.6386                                                    19.444      0.0027752  2.7755           2.8508           2.9048           2.7752                           0.57114
core_dc  ss_cold trim_code=2.0            20.305                                      16.69       2.6385                                                    19.444      0.0027752  2.7755           2.8507           2.9048           2.7752                           0.57114
core_dc  ss_cold trim_code=3.0            28.542                                      16.69       2.6386                                                    19.444      0.0027752  2.7755           2.8507           2.9048           2.7752                           0.57114
core_dc  ss_hot trim_code=0.0             5.2027                                      11.81       2.3258                                                    15.027      0.0031062  3.1064           3.1804           3.2342           3.1061                           0.47905
core_dc  ss_hot trim_code=1.0             13.835                                      11.81       2.3258                                                    15.027      0.0031061  3.1064           3.1803           3.2341           3.1061                           0.47905
core_dc  ss_hot trim_code=2.0             22.549                                      11.81       2.3259                                                    15.027      0.0031061  3.1064           3.1803           3.2341           3.1061                           0.47905
core_dc  ss_hot trim_code=3.0             31.481                                      11.811      2.3259                                                    15.027      0.0031061  3.1064           3.1803           3.2341           3.1061                           0.47905
core_dc  ff_cold trim_code=0.0            5.7697                                      15.932      1.9172                                                    17.837      0.0030708  2.9647           3.0227           3.0711           3.0708                           0.46425
core_dc  ff_cold trim_code=1.0            15.739                                      15.932      1.9173                                                    17.837      0.0030708  2.9647           3.0227           3.071            3.0707                           0.46425
core_dc  ff_cold trim_code=2.0            25.888                                      15.932      1.9173                                                    17.837      0.0030707  2.9647           3.0227           3.071            3.0707                           0.46425
core_dc  ff_cold trim_code=3.0            36.419                                      15.932      1.9173                                                    17.837      0.0030707  2.9647           3.0226           3.071            3.0707                           0.46425
core_dc  ff_hot trim_code=0.0             8.5325                                      10.211      1.7804                                                    14.127      0.0034495  3.3372           3.3977           3.4497           3.4495                           0.36239
core_dc  ff_hot trim_code=1.0             16.973                                      10.211      1.7804                                                    14.127      0.0034495  3.3372           3.3977           3.4497           3.4495                           0.36239
core_dc  ff_hot trim_code=2.0             26.978                                      10.211      1.7805                                                    14.127      0.0034495  3.3372           3.3977           3.4497           3.4495                           0.36239
core_dc  ff_hot trim_code=3.0             37.531                                      10.211      1.7805                                                    14.127      0.0034495  3.3372           3.3977           3.4497           3.4495                           0.36239
=======  =====================  ========  ==========  ==============  ==============  ==========  ===================  =========  ===============  =======  ==========  =========  ===============  ===============  ===============  ==========  =======  ==========  =======

Rows missed:

- row iip3_typical, missed: -5.82 dBm (at least -4) at ff_cold trim_code=3.0; 20 values from -5.82 to 4.99, 5 outside
- row iip3_drawn, missed: -5.82 dBm (at least -2) at ff_cold trim_code=3.0; 20 values from -5.82 to 4.99, 7 outside

twotone's iip3_dbm by run and corner; the last line names the line of the highest value at each corner:

===========================  ===========================  ===========================  ===========================  ===========================  ===========================  =====
Run                          tt                           ss_cold                      ss_hot                       ff_cold                      ff_hot                       Worst
===========================  ===========================  ===========================  ===========================  ===========================  ===========================  =====
1 + 2k units, trim_code=0.0  -1.78                        -1.61                        -2.10                        -0.99                        4.99                         -2.10
1 + 2k units, trim_code=1.0  1.28                         -3.81                        -0.18                        -4.52                        2.42                         -4.52
1 + 2k units, trim_code=2.0  0.25                         -4.69                        1.10                         -5.55                        0.01                         -5.55
1 + 2k units, trim_code=3.0  -0.60                        -4.83                        1.70                         -5.82                        -1.08                        -5.82
Best                         1 + 2k units, trim_code=1.0  1 + 2k units, trim_code=0.0  1 + 2k units, trim_code=3.0  1 + 2k units, trim_code=0.0  1 + 2k units, trim_code=0.0
===========================  ===========================  ===========================  ===========================  ===========================  ===========================  =====

.. end pmos_low_current
