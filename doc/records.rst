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

Run on 2026-12-23 at commit faf99ad.

Command::

    signoff sim records/laor.records.toml sparam --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 6 --out build/records/stability_0

View: extracted laor_amp, laor_bias on the schematic. Wall time 6 s on 6 cores.

======  =======  ======  =========  ======  =======
Bench   Where    k_min   delta_max  s21_db  s11_db
======  =======  ======  =========  ======  =======
sparam  tt       1.7589  0.93175    14.217  -9.9379
sparam  ss_cold  1.7831  0.92532    14.653  -9.0123
sparam  ss_hot   1.5887  0.92366    13.85   -10.243
sparam  ff_cold  2.0365  0.94108    14.425  -9.513
sparam  ff_hot   1.7348  0.93982    14.043  -10.543
======  =======  ======  =========  ======  =======

.. end stability

2. IIP3 against input level
---------------------------

.. record level_sweep

IIP3 against input level
------------------------

Two-tone IIP3 from -40 to -25 dBm per tone. Aim: within 1 dB across levels at each corner.

Run on 2026-12-23 at commit faf99ad.

Command::

    signoff sim records/laor.records.toml twotone --corner ss_cold,tt,ss_hot --samples 0 -j 6 --out build/records/level_sweep_0 --at pin_dbm=-40,-35,-30,-25

View: extracted laor_amp, laor_bias on the schematic. Wall time 199 s on 6 cores.

=======  =====================  ========  =======  =======  ===============  =========  ==============  ==============  ==========
Bench    Where                  iip3_dbm  gain_db  im3_dbc  floor_margin_db  floor_dbc  iip3_lower_dbm  iip3_upper_dbm  output_dbm
=======  =====================  ========  =======  =======  ===============  =========  ==============  ==============  ==========
twotone  ss_cold pin_dbm=-40.0  -5.35     14.6     -69.29   71.34            -140.64    -5.35           -5.3            -25.4
twotone  ss_cold pin_dbm=-35.0  -4.81     14.59    -60.37   69.01            -129.38    -4.81           -4.76           -20.41
twotone  ss_cold pin_dbm=-30.0  -3.51     14.55    -52.99   48.59            -101.58    -3.51           -3.47           -15.45
twotone  ss_cold pin_dbm=-25.0  -1.73     14.48    -46.54   35.33            -81.88     -1.73           -1.65           -10.52
twotone  tt pin_dbm=-40.0       -1.35     14.18    -77.31   62.97            -140.28    -1.35           -1.28           -25.82
twotone  tt pin_dbm=-35.0       -0.95     14.17    -68.1    72.2             -140.3     -0.95           -0.89           -20.83
twotone  tt pin_dbm=-30.0       0.14      14.16    -60.28   63               -123.28    0.14            0.2             -15.84
twotone  tt pin_dbm=-25.0       2.55      14.13    -55.1    44.02            -99.12     2.55            2.59            -10.87
twotone  ss_hot pin_dbm=-40.0   1.66      13.82    -83.33   53.53            -136.85    1.78            1.66            -26.18
twotone  ss_hot pin_dbm=-35.0   1.8       13.82    -73.61   65.75            -139.36    1.92            1.8             -21.18
twotone  ss_hot pin_dbm=-30.0   2.15      13.82    -64.29   66.39            -130.68    2.27            2.15            -16.18
twotone  ss_hot pin_dbm=-25.0   2.59      13.83    -55.18   49.02            -104.19    2.67            2.59            -11.17
=======  =====================  ========  =======  =======  ===============  =========  ==============  ==============  ==========

Rows missed:

- row iip3_typical, missed on the schematic: -5.35 dBm (at least -4) at ss_cold pin_dbm=-40.0; 12 values from -5.35 to 2.59, 2 outside

.. end level_sweep

3. Crossings
------------

.. record crossings

Crossings
---------

Each bench once at the crossings of the specification's ranges: slow and cold at 1.32 V, fast and hot at 1.08 V, and passives against transistors (fast with wcs passives, slow with bcs passives).

Run on 2026-12-23 at commit faf99ad.

Command::

    signoff sim records/laor.records.toml sparam noise core_dc function twotone --corner ss_cold_high,ff_hot_low,ff_hot_wcs,ss_cold_bcs --samples 0 -j 6 --out build/records/crossings_0

View: extracted laor_amp, laor_bias, laor_core on the schematic. Wall time 135 s on 6 cores.

========  ============  ======  =======  ======  =========  ======  ========  =======  ======  ==========  ==========  ===================  =========  ===============  ==========  =========  ===============  ===============  ===============  ==========  ===========  ==========  ==========  ==============  ==============  =======  ============  ==============  ==========  =========  ==========  =======  ========
Bench     Where         s21_db  s11_db   k_min   delta_max  nf_db   iip3_dbm  gain_db  idd_ma  id_core_ma  a3_over_a1  core_vdd_spread_pct  floor_dbc  floor_margin_db  gm_over_id  id_core    id_core_1v08_ma  id_core_1v20_ma  id_core_1v32_ma  id_pmos_ua  idd_off      idd_off_ua  idd_on      iip3_lower_dbm  iip3_upper_dbm  im3_dbc  iref_pin_off  iref_pin_off_v  output_dbm  settle_ns  settled     vg_bias  vout_rms
========  ============  ======  =======  ======  =========  ======  ========  =======  ======  ==========  ==========  ===================  =========  ===============  ==========  =========  ===============  ===============  ===============  ==========  ===========  ==========  ==========  ==============  ==============  =======  ============  ==============  ==========  =========  ==========  =======  ========
sparam    ss_cold_high  14.733  -8.9691  1.9554  0.92558
sparam    ff_hot_low    13.77   -10.624  1.6966  0.93993
sparam    ff_hot_wcs    14.186  -9.6399  1.5688  0.92416
sparam    ss_cold_bcs   14.6    -9.9746  1.9265  0.94071
twotone   ss_cold_high                                              -1.82     14.66                                                         -99.37     43.01                                                                                                                                       -1.6            -1.82           -56.36                                 -15.34
twotone   ff_hot_low                                                0.78      13.72                                                         -132.93    71.36                                                                                                                                       0.78            0.91            -61.57                                 -16.28
twotone   ff_hot_wcs                                                2.24      14.14                                                         -131.01    66.53                                                                                                                                       2.24            2.5             -64.48                                 -15.86
twotone   ss_cold_bcs                                               -6.22     14.44                                                         -100.13    52.57                                                                                                                                       -6.22           -6.14           -47.55                                 -15.56
noise     ss_cold_high                                      2.321
noise     ff_hot_low                                        3.528
noise     ff_hot_wcs                                        3.3649
noise     ss_cold_bcs                                       2.4211
function  ss_cold_high                                                        14.696   3.2879                                                                                                                                                                 1.8108e-08   -0.018108   -0.0032879                                           0.74505       0.74505                     293.3      3.943e-07            0.038397
function  ff_hot_low                                                          13.734   3.5977                                                                                                                                                                 -1.7107e-06  1.7107      -0.0035977                                           0.61884       0.61884                     303.86     4.0486e-07           0.034369
function  ff_hot_wcs                                                          14.147   3.7593                                                                                                                                                                 -1.9542e-06  1.9542      -0.0037593                                           0.65          0.65                        214.7      3.157e-07            0.036044
function  ss_cold_bcs                                                         14.53    3.123                                                                                                                                                                  2.237e-08    -0.02237    -0.003123                                            0.7148        0.7148                      300.66     4.0166e-07           0.037667
core_dc   ss_cold_high                                                                         2.9135      16.622      2.3512                                           19.173      0.0029135  2.8038           2.8713           2.9138           80.121                                                                                                                                                     0.57201
core_dc   ff_hot_low                                                                           3.3072      10.974      1.637                                            14.218      0.0033072  3.3075           3.3625           3.4095           49.252                                                                                                                                                     0.36191
core_dc   ff_hot_wcs                                                                           3.4412      10.148      1.5861                                           14.155      0.0034412  3.3419           3.3958           3.4414           62.726                                                                                                                                                     0.36136
core_dc   ss_cold_bcs                                                                          2.7934      16.179      1.9058                                           19.404      0.0027934  2.7938           2.8481           2.8881           53.806                                                                                                                                                     0.57206
========  ============  ======  =======  ======  =========  ======  ========  =======  ======  ==========  ==========  ===================  =========  ===============  ==========  =========  ===============  ===============  ===============  ==========  ===========  ==========  ==========  ==============  ==============  =======  ============  ==============  ==========  =========  ==========  =======  ========

Rows missed:

- row iip3_typical, missed on the schematic: -6.22 dBm (at least -4) at ss_cold_bcs; 4 values from -6.22 to 2.24, 1 outside

.. end crossings

4. Mismatch
-----------

.. record mismatch

Mismatch
--------

Twenty fixed-seed mismatch samples: two-tone IIP3 at the corner of least IIP3, and the core current with the bias mismatch alone.

Run on 2026-12-23 at commit faf99ad.

Command::

    signoff sim records/laor.records.toml twotone --corner ff_cold --samples 20 -j 6 --out build/records/mismatch_0

View: extracted laor_amp, laor_bias on the schematic. Wall time 336 s on 6 cores.

=======  ================  =========================  ============================  =========================  =========================  =========================  =========================  ==========================  ===========================
Bench    Where             iip3_dbm                   floor_dbc                     floor_margin_db            gain_db                    iip3_lower_dbm             iip3_upper_dbm             im3_dbc                     output_dbm
=======  ================  =========================  ============================  =========================  =========================  =========================  =========================  ==========================  ===========================
twotone  ff_cold           -4.44                      -106.37                       55.26                      14.32                      -4.44                      -4.36                      -51.11                      -15.68
twotone  ff_cold mismatch  -5.84..-3.46(sigma 0.696)  -109.34..-103.68(sigma 1.43)  54.29..57.28(sigma 0.889)  13.45..15.16(sigma 0.376)  -5.84..-3.46(sigma 0.696)  -5.74..-3.37(sigma 0.692)  -53.08..-48.33(sigma 1.39)  -16.55..-14.84(sigma 0.376)
=======  ================  =========================  ============================  =========================  =========================  =========================  =========================  ==========================  ===========================

Rows missed:

- row iip3_typical, missed on the schematic: -4.44 dBm (at least -4) at ff_cold

Command::

    signoff sim records/laor.records.toml core_dc --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 20 -j 6 --out build/records/mismatch_1

View: extracted laor_amp, laor_bias, laor_core on the schematic. Wall time 31 s on 6 cores.

=======  ================  ===========================  ===========================  ============================  ===========================  ====================================  ===========================  ===========================  ===========================  ==========================  ===============================
Bench    Where             id_core_ma                   a3_over_a1                   core_vdd_spread_pct           gm_over_id                   id_core                               id_core_1v08_ma              id_core_1v20_ma              id_core_1v32_ma              id_pmos_ua                  vg_bias
=======  ================  ===========================  ===========================  ============================  ===========================  ====================================  ===========================  ===========================  ===========================  ==========================  ===============================
core_dc  tt                3.08                         15.055                       1.7704                        16.31                        0.00308                               3.0257                       3.0802                       3.1244                       59.312                      0.47551
core_dc  ss_cold           2.7965                       16.589                       2.34                          19.403                       0.0027965                             2.7968                       2.8638                       2.9062                       57.763                      0.57145
core_dc  ss_hot            3.0957                       11.836                       2.4196                        15.039                       0.0030957                             3.096                        3.1728                       3.2208                       47.746                      0.47892
core_dc  ff_cold           3.0492                       15.964                       1.558                         17.87                        0.0030492                             2.9636                       3.0105                       3.0496                       77.96                       0.46402
core_dc  ff_hot            3.4177                       10.276                       1.6349                        14.155                       0.0034177                             3.3157                       3.3708                       3.4179                       59.958                      0.362
core_dc  tt mismatch       2.7269..3.4743(sigma 0.205)  14.094..15.955(sigma 0.571)  1.7205..1.8299(sigma 0.0325)  15.831..16.782(sigma 0.259)  0.0027269..0.0034743(sigma 0.000205)  2.6797..3.4116(sigma 0.201)  2.7272..3.4746(sigma 0.205)  2.7663..3.5247(sigma 0.207)  52.17..65.337(sigma 3.5)    0.47225..0.47873(sigma 0.00187)
core_dc  ss_cold mismatch  2.4681..3.1696(sigma 0.192)  14.994..18.826(sigma 1.08)   2.1032..2.9275(sigma 0.213)   18.75..20.06(sigma 0.353)    0.0024681..0.0031696(sigma 0.000192)  2.4684..3.1699(sigma 0.192)  2.5214..3.2588(sigma 0.199)  2.5581..3.308(sigma 0.202)   55.392..67.646(sigma 3.39)  0.56842..0.57434(sigma 0.0017)
core_dc  ss_hot mismatch   2.7472..3.4696(sigma 0.204)  11.016..12.851(sigma 0.546)  2.1856..2.8044(sigma 0.149)   14.583..15.49(sigma 0.276)   0.0027472..0.0034696(sigma 0.000204)  2.7475..3.4698(sigma 0.204)  2.8088..3.5699(sigma 0.213)  2.8507..3.6255(sigma 0.216)  46.241..51.454(sigma 1.53)  0.4754..0.48261(sigma 0.00201)
core_dc  ff_cold mismatch  2.6907..3.4656(sigma 0.209)  14.66..17.732(sigma 0.86)    1.5102..1.6019(sigma 0.0254)  17.315..18.431(sigma 0.279)  0.0026907..0.0034656(sigma 0.000209)  2.615..3.3682(sigma 0.203)   2.6563..3.4217(sigma 0.206)  2.6909..3.4659(sigma 0.209)  61.5..88.762(sigma 7.27)    0.4608..0.46736(sigma 0.00185)
core_dc  ff_hot mismatch   3.0584..3.8156(sigma 0.21)   9.5234..11.209(sigma 0.476)  1.616..1.6628(sigma 0.0137)   13.784..14.496(sigma 0.208)  0.0030584..0.0038156(sigma 0.00021)   2.9674..3.7004(sigma 0.203)  3.0165..3.7628(sigma 0.207)  3.0586..3.8158(sigma 0.21)   47.697..67.705(sigma 5.22)  0.35856..0.36542(sigma 0.00196)
=======  ================  ===========================  ===========================  ============================  ===========================  ====================================  ===========================  ===========================  ===========================  ==========================  ===============================

.. end mismatch

5. RF model branch
------------------

.. record rfmode

RF model branch
---------------

The core on plain devices (rfmode=0, as drawn and extracted) against the kit's RF branch (rfmode=1: non-quasi-static delay and a 40 ohm gate offset per instance), at tt on the leaf schematics.

Run on 2026-12-23 at commit faf99ad.

Command::

    signoff sim records/laor.records.toml sparam noise twotone --corner tt --samples 0 -j 6 --out build/records/rfmode_0 --schematic

View: schematic. Wall time 41 s on 6 cores.

=======  =====  ======  ======  =======  ======  ========  =======  =========  =========  ===============  ==============  ==============  =======  ==========
Bench    Where  k_min   s21_db  s11_db   nf_db   iip3_dbm  gain_db  delta_max  floor_dbc  floor_margin_db  iip3_lower_dbm  iip3_upper_dbm  im3_dbc  output_dbm
=======  =====  ======  ======  =======  ======  ========  =======  =========  =========  ===============  ==============  ==============  =======  ==========
sparam   tt     1.7382  15.231  -10.138                             0.92488
twotone  tt                                      1.54      15.22               -122.01    58.93            1.54            2.59            -63.08   -14.78
noise    tt                              2.8218
=======  =====  ======  ======  =======  ======  ========  =======  =========  =========  ===============  ==============  ==============  =======  ==========

Command::

    signoff sim records/laor.records.toml sparam noise twotone --corner tt --samples 0 -j 6 --out build/records/rfmode_1 --schematic -D netlist=build/records/rfmode_netlist -D amp=build/records/rfmode_netlist/laor_amp.spice

View: schematic. Wall time 55 s on 6 cores.

=======  =====  ======  ======  =======  ======  ========  =======  =========  =========  ===============  ==============  ==============  =======  ==========
Bench    Where  k_min   s21_db  s11_db   nf_db   iip3_dbm  gain_db  delta_max  floor_dbc  floor_margin_db  iip3_lower_dbm  iip3_upper_dbm  im3_dbc  output_dbm
=======  =====  ======  ======  =======  ======  ========  =======  =========  =========  ===============  ==============  ==============  =======  ==========
sparam   tt     3.6022  11.052  -21.052                             0.92777
twotone  tt                                      2.36      11.01               -142.33    77.62            2.36            2.36            -64.71   -18.99
noise    tt                              5.8447
=======  =====  ======  ======  =======  ======  ========  =======  =========  =========  ===============  ==============  ==============  =======  ==========

Rows missed:

- row nf, missed on the schematic: 5.84473 dB (at most 5) at tt

.. end rfmode

6. Supply ripple
----------------

.. record ripple

Supply ripple
-------------

AC from VDD to the PMOS V_SG and to the core current, 1 MHz to 1 GHz.

Run on 2026-12-23 at commit faf99ad.

Command::

    signoff sim records/laor.records.toml ripple --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 6 --out build/records/ripple_0 --schematic

View: schematic. Wall time 1 s on 6 cores.

======  =======  =================  ================  ===============  ==============  ============  ==========  ==============  =============  ============  ===========  ============  ===========  ==========  =========
Bench   Where    core_1000mhz_ma_v  core_100mhz_ma_v  core_12mhz_ma_v  core_1mhz_ma_v  vc_100mhz_db  vc_1mhz_db  vsg_1000mhz_db  vsg_100mhz_db  vsg_12mhz_db  vsg_1mhz_db  x_1000mhz_db  x_100mhz_db  x_12mhz_db  x_1mhz_db
======  =======  =================  ================  ===============  ==============  ============  ==========  ==============  =============  ============  ===========  ============  ===========  ==========  =========
ripple  tt       3.3151             0.67575           0.77519          0.44609         -27.056       -24.58      -6.9038         -7.5997        -13.024       -32.84       -18.457       -22.731      -22.259     -20.946
ripple  ss_cold  3.4542             0.52133           1.2548           0.94971         -27.731       -18.647     -7.603          -7.3602        -12.162       -31.913      -20.117       -23.671      -24.964     -18.154
ripple  ss_hot   3.2808             0.6734            1.037            1.0003          -26.36        -12.019     -6.5783         -7.1063        -12.116       -31.466      -17.391       -21.044      -19.467     -11.869
ripple  ff_cold  3.4394             0.70119           0.74622          0.34294         -26.396       -27.685     -7.3137         -8.2226        -14.095       -34.228      -19.391       -23.722      -22.764     -23.764
ripple  ff_hot   3.1922             0.73532           0.73274          0.39652         -26.262       -25.721     -6.2479         -7.8854        -13.986       -33.968      -17.145       -21.955      -21.371     -21.115
======  =======  =================  ================  ===============  ==============  ============  ==========  ==============  =============  ============  ===========  ============  ===========  ==========  =========

.. end ripple

7. DIBL spread
--------------

.. record dibl_spread

DIBL spread
-----------

The lv devices' DIBL moved to the ends of its spread (CFL of the kit's lv NMOS and PMOS cards scaled in a copy of its models: NMOS 54 and 80 mV/V, PMOS 25 and 75 mV/V; the NMOS can't go lower), at 1.08 and 1.32 V and at -40 and 105 C, on the leaf schematics. The plan's cover: core PMOS current within 15 % and IIP3 >= -8 dBm.

Run on 2026-12-23 at commit a7d51b1.

Command::

    signoff sim records/laor.records.toml core_dc twotone --corner tt_low_cold,tt_low_hot,tt_high_cold,tt_high_hot --samples 0 -j 2 --out build/records/dibl_spread_0 --schematic

View: schematic. Wall time 102 s on 2 cores.

=======  ============  ========  ==========  ==========  ==========  ===================  =========  ===============  =======  ==========  =========  ===============  ===============  ===============  ==============  ==============  =======  ==========  =======
Bench    Where         iip3_dbm  id_core_ma  id_pmos_ua  a3_over_a1  core_vdd_spread_pct  floor_dbc  floor_margin_db  gain_db  gm_over_id  id_core    id_core_1v08_ma  id_core_1v20_ma  id_core_1v32_ma  iip3_lower_dbm  iip3_upper_dbm  im3_dbc  output_dbm  vg_bias
=======  ============  ========  ==========  ==========  ==========  ===================  =========  ===============  =======  ==========  =========  ===============  ===============  ===============  ==============  ==============  =======  ==========  =======
twotone  tt_low_cold   0.27                                                               -108.61    48.06            15.35                                                                              0.27            0.38            -60.55   -14.65
twotone  tt_low_hot    1.57                                                               -126.41    63.26            14.61                                                                              1.57            1.73            -63.15   -15.39
twotone  tt_high_cold  2.02                                                               -108.2     44.15            15.56                                                                              2.32            2.02            -64.05   -14.44
twotone  tt_high_hot   0.04                                                               -124.71    64.64            14.89                                                                              0.23            0.04            -60.07   -15.11
core_dc  tt_low_cold             2.872       57.564      16.307      1.7965                                                    18.225      0.002872   2.8724           2.9249           2.9661                                                                0.5189
core_dc  tt_low_hot              3.2146      57.086      10.933      1.8111                                                    14.343      0.0032146  3.2147           3.274            3.3219                                                                0.4185
core_dc  tt_high_cold            2.9735      62.712      16.355      1.7988                                                    18.053      0.0029735  2.8798           2.9325           2.9738                                                                0.51922
core_dc  tt_high_hot             3.33        60.116      10.133      1.8119                                                    14.272      0.00333    3.2227           3.2822           3.3302                                                                0.41851
=======  ============  ========  ==========  ==========  ==========  ===================  =========  ===============  =======  ==========  =========  ===============  ===============  ===============  ==============  ==============  =======  ==========  =======

Command::

    PDK_ROOT=/work/main/build/records/dibl_spread_1_kit signoff sim records/laor.records.toml core_dc twotone --corner tt_low_cold,tt_low_hot,tt_high_cold,tt_high_hot --samples 0 -j 2 --out build/records/dibl_spread_1 --schematic

View: schematic. lv CFL scaled by 0.00 (NMOS) and 0.32 (PMOS). Wall time 98 s on 2 cores.

=======  ============  ========  ==========  ==========  ==========  ===================  =========  ===============  =======  ==========  =========  ===============  ===============  ===============  ==============  ==============  =======  ==========  =======
Bench    Where         iip3_dbm  id_core_ma  id_pmos_ua  a3_over_a1  core_vdd_spread_pct  floor_dbc  floor_margin_db  gain_db  gm_over_id  id_core    id_core_1v08_ma  id_core_1v20_ma  id_core_1v32_ma  iip3_lower_dbm  iip3_upper_dbm  im3_dbc  output_dbm  vg_bias
=======  ============  ========  ==========  ==========  ==========  ===================  =========  ===============  =======  ==========  =========  ===============  ===============  ===============  ==============  ==============  =======  ==========  =======
twotone  tt_low_cold   1.54                                                               -110.44    47.36            15.44                                                                              1.61            1.54            -63.08   -14.56
twotone  tt_low_hot    1.46                                                               -127.64    64.72            14.66                                                                              1.46            1.51            -62.92   -15.34
twotone  tt_high_cold  3.45                                                               -109.96    43.07            15.65                                                                              4.73            3.45            -66.9    -14.35
twotone  tt_high_hot   0.28                                                               -125.65    65.09            14.93                                                                              0.57            0.28            -60.56   -15.07
core_dc  tt_low_cold             2.8771      54.212      16.248      1.7074                                                    18.265      0.0028771  2.8774           2.9274           2.966                                                                 0.51962
core_dc  tt_low_hot              3.2071      54.699      11.017      1.7295                                                    14.387      0.0032071  3.2073           3.2637           3.3088                                                                0.41929
core_dc  tt_high_cold            2.9734      58.916      16.329      1.7098                                                    18.104      0.0029734  2.8847           2.9349           2.9737                                                                0.51997
core_dc  tt_high_hot             3.3168      57.527      10.236      1.7304                                                    14.322      0.0033168  3.2152           3.2718           3.317                                                                 0.41933
=======  ============  ========  ==========  ==========  ==========  ===================  =========  ===============  =======  ==========  =========  ===============  ===============  ===============  ==============  ==============  =======  ==========  =======

Command::

    PDK_ROOT=/work/main/build/records/dibl_spread_2_kit signoff sim records/laor.records.toml core_dc twotone --corner tt_low_cold,tt_low_hot,tt_high_cold,tt_high_hot --samples 0 -j 2 --out build/records/dibl_spread_2 --schematic

View: schematic. lv CFL scaled by 9.00 (NMOS) and 1.78 (PMOS). Wall time 98 s on 2 cores.

=======  ============  ========  ==========  ==========  ==========  ===================  =========  ===============  =======  ==========  =========  ===============  ===============  ===============  ==============  ==============  =======  ==========  =======
Bench    Where         iip3_dbm  id_core_ma  id_pmos_ua  a3_over_a1  core_vdd_spread_pct  floor_dbc  floor_margin_db  gain_db  gm_over_id  id_core    id_core_1v08_ma  id_core_1v20_ma  id_core_1v32_ma  iip3_lower_dbm  iip3_upper_dbm  im3_dbc  output_dbm  vg_bias
=======  ============  ========  ==========  ==========  ==========  ===================  =========  ===============  =======  ==========  =========  ===============  ===============  ===============  ==============  ==============  =======  ==========  =======
twotone  tt_low_cold   -0.29                                                              -108.29    48.86            14.96                                                                              -0.29           0.13            -59.43   -15.04
twotone  tt_low_hot    1.63                                                               -125.57    62.31            14.45                                                                              1.63            1.84            -63.26   -15.55
twotone  tt_high_cold  0.69                                                               -107.36    45.99            15.26                                                                              0.69            0.92            -61.37   -14.74
twotone  tt_high_hot   -0.3                                                               -129.8     70.4             14.83                                                                              -0.22           -0.3            -59.4    -15.17
core_dc  tt_low_cold             2.8423      61.842      16.508      2.6404                                                    17.892      0.0028423  2.8426           2.9197           2.9844                                                                0.5129
core_dc  tt_low_hot              3.2862      59.636      10.284      2.5526                                                    13.989      0.0032862  3.2864           3.3725           3.4473                                                                0.41229
core_dc  tt_high_cold            2.9918      67.203      16.258      2.6411                                                    17.628      0.0029918  2.8499           2.9272           2.9922                                                                0.513
core_dc  tt_high_hot             3.4555      62.6        9.3392      2.5541                                                    13.867      0.0034555  3.2945           3.3809           3.4558                                                                0.41199
=======  ============  ========  ==========  ==========  ==========  ===================  =========  ===============  =======  ==========  =========  ===============  ===============  ===============  ==============  ==============  =======  ==========  =======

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

.. record trim

Trim code
---------

Two-tone IIP3 and supply current at tt for the eight codes of TRIM2..0 (trim_code 0 to 7, TRIM2 the high bit); the default is 100.

Run on 2026-12-23 at commit faf99ad.

Command::

    signoff sim records/laor.records.toml twotone function --corner tt --samples 0 -j 6 --out build/records/trim_0 --at trim_code=0,1,2,3,4,5,6,7

View: extracted laor_amp, laor_bias on the schematic. Wall time 176 s on 6 cores.

========  ================  ========  ======  =======  =======  ===============  =========  ==========  ==========  ==========  ==============  ==============  ============  ==============  ==========  =========  ==========  ========
Bench     Where             iip3_dbm  idd_ma  gain_db  im3_dbc  floor_margin_db  floor_dbc  idd_off     idd_off_ua  idd_on      iip3_lower_dbm  iip3_upper_dbm  iref_pin_off  iref_pin_off_v  output_dbm  settle_ns  settled     vout_rms
========  ================  ========  ======  =======  =======  ===============  =========  ==========  ==========  ==========  ==============  ==============  ============  ==============  ==========  =========  ==========  ========
twotone   tt trim_code=0.0  -0.04             14.35    -59.92   60.34            -120.26                                        -0.04           0.09                                          -15.65
twotone   tt trim_code=1.0  -0.16             14.3     -59.68   62.34            -122.02                                        -0.16           -0.04                                         -15.7
twotone   tt trim_code=2.0  -0.16             14.25    -59.68   63.72            -123.39                                        -0.16           -0.06                                         -15.75
twotone   tt trim_code=3.0  -0.06             14.21    -59.88   63.87            -123.75                                        -0.06           0.02                                          -15.79
twotone   tt trim_code=4.0  0.14              14.16    -60.28   63               -123.28                                        0.14            0.2                                           -15.84
twotone   tt trim_code=5.0  0.44              14.11    -60.88   60.97            -121.84                                        0.44            0.47                                          -15.89
twotone   tt trim_code=6.0  0.83              14.07    -61.66   58.86            -120.52                                        0.84            0.83                                          -15.93
twotone   tt trim_code=7.0  1.28              14.02    -62.57   57.09            -119.66                                        1.36            1.28                                          -15.98
function  tt trim_code=0.0            3.3699  14.369                                        7.1014e-09  -0.0071014  -0.00337                                    0.67854       0.67854                     254.95     3.5595e-07  0.036976
function  tt trim_code=1.0            3.3777  14.321                                        7.101e-09   -0.007101   -0.0033777                                  0.67854       0.67854                     254.88     3.5588e-07  0.036774
function  tt trim_code=2.0            3.3855  14.274                                        7.1015e-09  -0.0071014  -0.0033855                                  0.67854       0.67854                     254.81     3.5581e-07  0.036573
function  tt trim_code=3.0            3.3935  14.226                                        7.1014e-09  -0.0071014  -0.0033935                                  0.67854       0.67854                     254.72     3.5573e-07  0.036372
function  tt trim_code=4.0            3.4016  14.178                                        7.1017e-09  -0.0071018  -0.0034016                                  0.67854       0.67854                     254.61     3.5561e-07  0.036175
function  tt trim_code=5.0            3.4099  14.131                                        7.1018e-09  -0.0071018  -0.0034099                                  0.67854       0.67854                     254.15     3.5515e-07  0.035976
function  tt trim_code=6.0            3.4183  14.083                                        7.1015e-09  -0.0071015  -0.0034183                                  0.67854       0.67854                     254.03     3.5503e-07  0.035779
function  tt trim_code=7.0            3.4269  14.035                                        7.1017e-09  -0.0071017  -0.0034269                                  0.67854       0.67854                     253.94     3.5494e-07  0.035582
========  ================  ========  ======  =======  =======  ===============  =========  ==========  ==========  ==========  ==============  ==============  ============  ==============  ==========  =========  ==========  ========

.. end trim

13. IIP3 against input level, from the model
--------------------------------------------

.. record model_level

IIP3 against input level, from the model
----------------------------------------

The Verilog-A model, fitted at each corner from its block runs, in the two-tone bench from -50 to -15 dBm per tone; the transistors at -40, -30 and -20 dBm beside it.

Run on 2026-12-23 at commit f8fa07f.

Command::

    signoff sim records/laor.records.toml model_level --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 4 --out build/records/model_level_0

View: extracted laor_amp, laor_bias on the schematic. Wall time 580 s on 4 cores.

===========  =======  ==============  ======
Bench        Where    model_iip3_dbm  points
===========  =======  ==============  ======
model_level  tt       -0.8174         11
model_level  ss_cold  -3.585          11
model_level  ss_hot   1.133           11
model_level  ff_cold  -5.241          11
model_level  ff_hot   -1.209          11
===========  =======  ==============  ======

Points, model and transistors:

=======  ===========  =======  ========
Corner   Source       pin_dbm  iip3_dbm
=======  ===========  =======  ========
ff_cold  model        -50      -6.38
ff_cold  model        -45      -6.36
ff_cold  model        -40      -6.27
ff_cold  model        -35      -6.00
ff_cold  model        -30      -5.24
ff_cold  model        -25      -3.31
ff_cold  model        -20      0.54
ff_cold  model        -15      1.04
ff_cold  transistors  -40      -5.77
ff_cold  transistors  -30      -4.44
ff_cold  transistors  -20      -2.88
ff_hot   model        -50      -1.54
ff_hot   model        -45      -1.53
ff_hot   model        -40      -1.51
ff_hot   model        -35      -1.44
ff_hot   model        -30      -1.21
ff_hot   model        -25      -0.50
ff_hot   model        -20      2.08
ff_hot   model        -15      4.21
ff_hot   transistors  -40      -1.99
ff_hot   transistors  -30      -1.23
ff_hot   transistors  -20      4.69
ss_cold  model        -50      -5.40
ss_cold  model        -45      -5.36
ss_cold  model        -40      -5.23
ss_cold  model        -35      -4.82
ss_cold  model        -30      -3.59
ss_cold  model        -25      0.15
ss_cold  model        -20      -3.44
ss_cold  model        -15      -0.87
ss_cold  transistors  -40      -5.35
ss_cold  transistors  -30      -3.51
ss_cold  transistors  -20      -2.59
ss_hot   model        -50      1.15
ss_hot   model        -45      1.15
ss_hot   model        -40      1.15
ss_hot   model        -35      1.15
ss_hot   model        -30      1.13
ss_hot   model        -25      0.88
ss_hot   model        -20      -1.24
ss_hot   model        -15      0.63
ss_hot   transistors  -40      1.66
ss_hot   transistors  -30      2.15
ss_hot   transistors  -20      1.86
tt       model        -50      -1.57
tt       model        -45      -1.55
tt       model        -40      -1.50
tt       model        -35      -1.33
tt       model        -30      -0.82
tt       model        -25      0.46
tt       model        -20      -0.07
tt       model        -15      0.76
tt       transistors  -40      -1.35
tt       transistors  -30      0.14
tt       transistors  -20      3.15
=======  ===========  =======  ========

Points whose IM3 lies less than 20 dB above the numeric floor:

- ff_hot model pin_dbm=-15 (18.7 dB)

.. end model_level

14. IIP3 against tone spacing, from the model
---------------------------------------------

.. record model_spacing

IIP3 against tone spacing, from the model
-----------------------------------------

The Verilog-A model in the two-tone bench at -30 dBm per tone, the tones 1 to 40 MHz apart about 915 MHz; the transistors at 5, 10 and 20 MHz beside it.

Run on 2026-12-23 at commit f8fa07f.

Command::

    signoff sim records/laor.records.toml model_spacing --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 4 --out build/records/model_spacing_0

View: extracted laor_amp, laor_bias on the schematic. Wall time 497 s on 4 cores.

=============  =======  ==============  ======
Bench          Where    model_iip3_dbm  points
=============  =======  ==============  ======
model_spacing  tt       -0.8174         9
model_spacing  ss_cold  -3.585          9
model_spacing  ss_hot   1.133           9
model_spacing  ff_cold  -5.241          9
model_spacing  ff_hot   -1.209          9
=============  =======  ==============  ======

Points, model and transistors:

=======  ===========  ===========  ========
Corner   Source       spacing_mhz  iip3_dbm
=======  ===========  ===========  ========
ff_cold  model        1            -5.10
ff_cold  model        2            -5.11
ff_cold  model        5            -5.22
ff_cold  model        10           -5.24
ff_cold  model        20           -5.46
ff_cold  model        40           -5.95
ff_cold  transistors  5            -4.44
ff_cold  transistors  10           -4.44
ff_cold  transistors  20           -4.64
ff_hot   model        1            -0.61
ff_hot   model        2            -0.67
ff_hot   model        5            -0.97
ff_hot   model        10           -1.21
ff_hot   model        20           -1.91
ff_hot   model        40           -2.98
ff_hot   transistors  5            -1.15
ff_hot   transistors  10           -1.23
ff_hot   transistors  20           -1.57
ss_cold  model        1            -3.55
ss_cold  model        2            -3.55
ss_cold  model        5            -3.63
ss_cold  model        10           -3.59
ss_cold  model        20           -3.83
ss_cold  model        40           -4.61
ss_cold  transistors  5            -3.48
ss_cold  transistors  10           -3.51
ss_cold  transistors  20           -3.66
ss_hot   model        1            2.55
ss_hot   model        2            2.42
ss_hot   model        5            1.79
ss_hot   model        10           1.13
ss_hot   model        20           -0.34
ss_hot   model        40           -2.21
ss_hot   transistors  5            2.23
ss_hot   transistors  10           2.15
ss_hot   transistors  20           1.74
tt       model        1            0.16
tt       model        2            0.06
tt       model        5            -0.44
tt       model        10           -0.82
tt       model        20           -1.88
tt       model        40           -3.39
tt       transistors  5            0.28
tt       transistors  10           0.14
tt       transistors  20           -0.18
=======  ===========  ===========  ========

.. end model_spacing

15. RF at the bias nodes
------------------------

.. record rf_leakage

RF at the bias nodes
--------------------

915 MHz at the NMOS replica gate, VC and the PMOS replica's gate, against G, on the leaf schematics (their nets are not labelled in the extracted cell); and the supply current and gain with one tone of -30, -20 and -15 dBm, on the extracted laor_amp, for the bias shift that the leakage rectifies.

Run on 2026-12-23 at commit 6f919a9.

Command::

    signoff sim records/laor.records.toml replica_leak --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 6 --out build/records/rf_leakage_0 --schematic

View: schematic. Wall time 1 s on 6 cores.

============  =======  ===============  =======  ===============
Bench         Where    replica_gate_db  vc_db    pmos_replica_db
============  =======  ===============  =======  ===============
replica_leak  tt       -27.13           -14.424  -53.243
replica_leak  ss_cold  -28.697          -14.745  -54.883
replica_leak  ss_hot   -28.798          -16.103  -56.599
replica_leak  ff_cold  -25.36           -12.551  -49.704
replica_leak  ff_hot   -25.449          -13.537  -51.013
============  =======  ===============  =======  ===============

Command::

    signoff sim records/laor.records.toml function --corner tt --samples 0 -j 6 --out build/records/rf_leakage_1 --at pin_dbm=-30,-20,-15

View: extracted laor_amp, laor_bias on the schematic. Wall time 43 s on 6 cores.

========  ================  ======  =======  ==========  ==========  ==========  ============  ==============  =========  ==========  ========
Bench     Where             idd_ma  gain_db  idd_off     idd_off_ua  idd_on      iref_pin_off  iref_pin_off_v  settle_ns  settled     vout_rms
========  ================  ======  =======  ==========  ==========  ==========  ============  ==============  =========  ==========  ========
function  tt pin_dbm=-30.0  3.4016  14.178   7.1017e-09  -0.0071018  -0.0034016  0.67854       0.67854         254.61     3.5561e-07  0.036175
function  tt pin_dbm=-20.0  4.026   14.242   5.8049e-08  -0.058049   -0.004026   0.67854       0.67854         898.55     9.9955e-07  0.11523
function  tt pin_dbm=-15.0  5.4708  14.424   1.0647e-07  -0.10647    -0.0054708  0.67854       0.67854         898.58     9.9958e-07  0.20926
========  ================  ======  =======  ==========  ==========  ==========  ============  ==============  =========  ==========  ========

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

Run on 2026-12-23 at commit 0936a60.

Command::

    signoff sim records/laor.records.toml model_step --corner tt --samples 0 -j 6 --out build/records/model_step_0

View: extracted laor_amp, laor_bias on the schematic. Wall time 124 s on 6 cores.

==========  =====  ==============  ======
Bench       Where  model_iip3_dbm  points
==========  =====  ==============  ======
model_step  tt     -0.8174         9
==========  =====  ==============  ======

Points, model and transistors:

======  ===========  =======  ========
Corner  Source       step_ps  iip3_dbm
======  ===========  =======  ========
tt      model        5        -0.58
tt      model        4        -1.43
tt      model        3        -1.31
tt      model        2        -1.12
tt      model        1        -0.92
tt      model        0.5      -0.82
tt      model        0.25     -0.77
tt      transistors  10       0.14
tt      transistors  5        0.14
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

Run on 2026-12-23 at commit 0936a60.

Command::

    signoff sim records/laor.records.toml model_window --corner tt,ss_hot,ff_cold --samples 0 -j 6 --out build/records/model_window_0

View: extracted laor_amp, laor_bias on the schematic. Wall time 79 s on 6 cores.

============  =======  ==============  ======
Bench         Where    model_iip3_dbm  points
============  =======  ==============  ======
model_window  tt       -0.8174         3
model_window  ss_hot   1.133           3
model_window  ff_cold  -5.241          3
============  =======  ==============  ======

Points, model and transistors:

=======  ===========  ================  ========
Corner   Source       cascode_window_v  iip3_dbm
=======  ===========  ================  ========
ff_cold  model        0.12              -5.24
ff_cold  model        0.05              -6.20
ff_cold  transistors  -                 -4.44
ss_hot   model        0.12              1.13
ss_hot   model        0.05              -0.46
ss_hot   transistors  -                 2.15
tt       model        0.12              -0.82
tt       model        0.05              -3.32
tt       transistors  -                 0.14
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
2.54 % of the mean (mean 3.066 mA), the length and width draws alone
5.74 %, the resistor draws 0.01 %, all draws together 5.05 %. A sigma over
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

Run on 2026-12-23 at commit 1a4dec5.

Command::

    signoff sim records/laor.records.toml core_dc --corner tt --samples 20 -j 2 --out build/records/mismatch_split_0

View: extracted laor_amp, laor_core on the schematic. Wall time 63 s on 2 cores.

=======  ===========  ==========================  ==========================  ============================  ===========================  ===================================  ===========================  ===========================  ===========================  ==========================  ===============================
Bench    Where        id_core_ma                  a3_over_a1                  core_vdd_spread_pct           gm_over_id                   id_core                              id_core_1v08_ma              id_core_1v20_ma              id_core_1v32_ma              id_pmos_ua                  vg_bias
=======  ===========  ==========================  ==========================  ============================  ===========================  ===================================  ===========================  ===========================  ===========================  ==========================  ===============================
core_dc  tt           3.0875                      15.039                      2.0427                        16.301                       0.0030875                            3.0246                       3.0877                       3.1396                       59.158                      0.47556
core_dc  tt mismatch  2.8797..3.497(sigma 0.156)  13.76..15.642(sigma 0.473)  1.9588..2.1787(sigma 0.0537)  15.814..16.568(sigma 0.193)  0.0028797..0.003497(sigma 0.000156)  2.8226..3.4279(sigma 0.154)  2.8799..3.4973(sigma 0.156)  2.9276..3.5545(sigma 0.158)  52.763..63.859(sigma 3.21)  0.47275..0.47711(sigma 0.00124)
=======  ===========  ==========================  ==========================  ============================  ===========================  ===================================  ===========================  ===========================  ===========================  ==========================  ===============================

Command::

    PDK_ROOT=/work/main/build/records/mismatch_split_1_kit signoff sim records/laor.records.toml core_dc --corner tt --samples 20 -j 2 --out build/records/mismatch_split_1

View: extracted laor_amp, laor_core on the schematic. Kit cards edited, resistors_mod_mismatch.lib: smm_rsh held at 0, smm_w held at 0, smm_l held at 0; sg13g2_moslv_mismatch.lib: sg13g2_lv_nmos_dw_mm held at 0, sg13g2_lv_nmos_dl_mm held at 0, sg13g2_lv_pmos_dw_mm held at 0, sg13g2_lv_pmos_dl_mm held at 0. Wall time 42 s on 2 cores.

=======  ===========  ============================  ===========================  ===========================  ==========================  ====================================  ===========================  ============================  ===========================  ==========================  ===============================
Bench    Where        id_core_ma                    a3_over_a1                   core_vdd_spread_pct          gm_over_id                  id_core                               id_core_1v08_ma              id_core_1v20_ma               id_core_1v32_ma              id_pmos_ua                  vg_bias
=======  ===========  ============================  ===========================  ===========================  ==========================  ====================================  ===========================  ============================  ===========================  ==========================  ===============================
core_dc  tt           3.0875                        15.039                       2.0427                       16.301                      0.0030875                             3.0246                       3.0877                        3.1396                       59.158                      0.47556
core_dc  tt mismatch  2.8534..3.1669(sigma 0.0778)  14.636..15.419(sigma 0.166)  1.9875..2.093(sigma 0.0334)  16.18..16.59(sigma 0.0978)  0.0028534..0.0031669(sigma 7.78e-05)  2.7939..3.102(sigma 0.0764)  2.8536..3.1672(sigma 0.0778)  2.9027..3.2207(sigma 0.079)  57.256..63.358(sigma 1.95)  0.47334..0.47931(sigma 0.00121)
=======  ===========  ============================  ===========================  ===========================  ==========================  ====================================  ===========================  ============================  ===========================  ==========================  ===============================

Command::

    PDK_ROOT=/work/main/build/records/mismatch_split_2_kit signoff sim records/laor.records.toml core_dc --corner tt --samples 20 -j 2 --out build/records/mismatch_split_2

View: extracted laor_amp, laor_core on the schematic. Kit cards edited, resistors_mod_mismatch.lib: smm_rsh held at 0, smm_w held at 0, smm_l held at 0; sg13g2_moslv_mismatch.lib: sg13g2_lv_nmos_delvto_mm held at 0, sg13g2_lv_nmos_factuo_mm held at 0, sg13g2_lv_pmos_delvto_mm held at 0, sg13g2_lv_pmos_factuo_mm held at 0. Wall time 39 s on 2 cores.

=======  ===========  ===========================  ===========================  ============================  ===========================  ====================================  ===========================  ==========================  ==========================  ==========================  ===============================
Bench    Where        id_core_ma                   a3_over_a1                   core_vdd_spread_pct           gm_over_id                   id_core                               id_core_1v08_ma              id_core_1v20_ma             id_core_1v32_ma             id_pmos_ua                  vg_bias
=======  ===========  ===========================  ===========================  ============================  ===========================  ====================================  ===========================  ==========================  ==========================  ==========================  ===============================
core_dc  tt           3.0875                       15.039                       2.0427                        16.301                       0.0030875                             3.0246                       3.0877                      3.1396                      59.158                      0.47556
core_dc  tt mismatch  2.7538..3.4695(sigma 0.178)  13.788..16.238(sigma 0.548)  1.9703..2.1485(sigma 0.0385)  15.848..16.735(sigma 0.223)  0.0027538..0.0034695(sigma 0.000178)  2.6984..3.4014(sigma 0.174)  2.754..3.4698(sigma 0.178)  2.8001..3.5263(sigma 0.18)  54.505..70.572(sigma 3.49)  0.47318..0.47842(sigma 0.00138)
=======  ===========  ===========================  ===========================  ============================  ===========================  ====================================  ===========================  ==========================  ==========================  ==========================  ===============================

Command::

    PDK_ROOT=/work/main/build/records/mismatch_split_3_kit signoff sim records/laor.records.toml core_dc --corner tt --samples 20 -j 2 --out build/records/mismatch_split_3

View: extracted laor_amp, laor_core on the schematic. Kit cards edited, sg13g2_moslv_mismatch.lib: sg13g2_lv_nmos_delvto_mm held at 0, sg13g2_lv_nmos_factuo_mm held at 0, sg13g2_lv_pmos_delvto_mm held at 0, sg13g2_lv_pmos_factuo_mm held at 0, sg13g2_lv_nmos_dw_mm held at 0, sg13g2_lv_nmos_dl_mm held at 0, sg13g2_lv_pmos_dw_mm held at 0, sg13g2_lv_pmos_dl_mm held at 0. Wall time 42 s on 2 cores.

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
1    all draws                            tt      20       3.094  0.156     5.05
2    lv MOS threshold and mobility alone  tt      20       3.066  0.0778    2.54
3    lv MOS length and width alone        tt      20       3.097  0.178     5.74
4    resistors alone                      tt      20       3.087  0.000289  0.01
===  ===================================  ======  =======  =====  ========  ==============

At tt the runs on an edited kit add in quadrature to 6.27 % of the mean, against 5.05 % with all draws.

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

Run on 2026-12-23 at commit d556f07 with uncommitted changes.

Command::

    signoff sim records/laor.records.toml mismatch_devices --corner tt --samples 0 -j 2 --out build/records/mismatch_devices_0 --schematic

View: schematic. Wall time 199 s on 2 cores.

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
