.. ===========================================================================
.. datasheet.rst   laor 915 MHz receive gain stage datasheet
.. ===========================================================================

laor datasheet
==============

laor is a 915 MHz single-ended receive gain stage on IHP SG13G2 (sg13_lv
devices, 1.2 V supply). The parts marked ``.. generated NAME`` are written
by ``make datasheet`` from the last sign-off run, the laor recorded runs and
one plot run of the sparam and noise benches, and each names the run that
made its figures. Every figure says whether it comes from the extracted
layout, the schematic or the model. Extracted means laor_amp, laor_bias and
laor_match simulated from their extractions (capacitance only; laor_amp's and
laor_bias's fingers merged) with the lumped inductors. signoff's values.csv
labels these rows "configured": in a configuration of kind models that is
its word for the netlists the configuration names, here those extractions.
It writes "schematic" only where a cell of a bench simulates from its
schematic; of the binding rows only the IIP3 over the stage with the PMOS
removed does, as the specification states it on the schematic.

1. Description
--------------

A cascoded common-source NMOS in moderate inversion gives the gain. A PMOS
in parallel, with its source and body on the output and its gate coupled
from the input through C_c, cancels the third-order distortion of the NMOS
(derivative superposition). C_b bootstraps the PMOS gate to the output.
Replica biases set both devices from a 10 uA reference. The NMOS replica is
cascoded at the core's own cascode gate VC, so the core current follows the
reference and not the supply. The PMOS replica is fed from the output
through the core's damping resistor, held at the carrier by a capacitor to
VDD, so its source follows the output's DC level as the core PMOS's does;
the resistor's own drop is matched by eight units of it in the gate feed.
Its drain is held near VSS, as the core PMOS drain is, by a cascoded
common-gate amplifier on a resistor reference, and it carries a fixed
multiple of the trimmed leg current, so the choke's DC resistance, DIBL and
the supply move the replica and the core PMOS alike. The PMOS bias legs
mirror a current that laor_bias sends, through a diode drawn among them. The input match is a DC block and a series
inductor, and the output has a choke to the supply and a series capacitor.
Both inductors are lumped with a Q of 15.

The block diagram is below.

::

               C_blk   L_in
     RFIN ─────||────UUU───────────── G ──────┬──────────────┐
                                              │              │ C_c 20 fF
                                       NMOS core 500 x 2u    ||
                                              │ X            │
                                       cascode 250 x 2u     PG ──||── OUT
                                       (gate VC, 5 pF)           C_b 8 fF
     VDD ─────UUU──────────────────────────── OUT ───── PMOS 75 x 2u, source/body
            L_choke                           │         (drain VSS)
                                              └────||──── RFOUT
                                                  C_out
     IREF, EN ──► laor_bias ──NREF──► laor_nbias ──R_G──► G, and VC
                            ──PREF──► laor_pbias ──rppd─► PG     (TRIM2..0)
                                      (PMOS replica, drain held at 70 mV)

laor_amp (laor_core, laor_nbias and laor_pbias), laor_bias and laor_match
(C_blk and C_out) are drawn; the inductors are lumped.

2. Pins
-------

The pins of laor are listed below.

=========  =========  ==========================================================
Pin        Kind       Function
=========  =========  ==========================================================
RFIN       RF input   50 ohm input, DC-blocked on chip
RFOUT      RF output  50 ohm output through the series capacitor C_out
IREF       input      reference current, 10 uA into the pin
EN         input      enable, CMOS level, high for on
CANCEL     input      canceller enable, CMOS level, high for on (default)
TRIM2..0   input      static trim of the PMOS bias, CMOS level, default 100
VDD        supply     1.2 V, also feeds the choke
VSS        ground
=========  =========  ==========================================================

With EN low the bias mirrors stop, G is pulled to VSS and PG to VDD, while
the reference still flows into its diode, so the IREF pin holds about one
V_GS in both states. CANCEL low turns the core PMOS off through the same
pull-up of PG and leaves the NMOS bias as it is; it is the canceller's
production test. With PG at VDD the core PMOS's gate sits one choke drop
over its source, so a leak of under 2 uA stays (row cancel_off_pmos), and
the benefit read with CANCEL is a little under the PMOS removed. TRIM2..0
set binary-weighted mirror legs of the PMOS replica bias (TRIM2 the
largest) beside an always-on leg: code k gives 2 + 4k fingers of IREF/12,
from 1.67 uA at code 000, a ninth of the default code 100's 15 uA, to 25
uA at code 111. The drawn stage's best current lies near code 000 at the
cold corners and at ff_hot, and near code 110 at ss_hot. Every figure outside the tables below is taken
at the default code 100, untrimmed.

.. generated trim

Generated by ``make datasheet`` (``python3 -m laor.datasheet``) from the
recorded study pmos_sweep (``python3 -m laor.records pmos_sweep``, run on
2026-12-24 at commit bb45eed: ``signoff sim records/laor.records.toml twotone
core_dc --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 6 --out
build/records/pmos_sweep_0 --at trim_code=0,1,2,3,4,5,6,7`` (view: extracted
laor_amp, laor_core on the schematic); ``signoff sim records/laor.records.toml
twotone core_dc --corner ss_cold_high,ff_hot_low,ff_hot_wcs,ss_cold_bcs
--samples 0 -j 6 --out build/records/pmos_sweep_1 --at trim_code=0,4,7``
(view: extracted laor_amp, laor_core on the schematic); ``signoff sim
records/laor.records.toml twotone core_dc --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 6 --out
build/records/pmos_sweep_2 --at trim_code=0 -D
amp=build/records/pmos_sweep_2_amp/laor_amp.spice -D
extracted=build/records/pmos_sweep_2_amp/laor_amp.sim.spice`` (view: extracted
laor_amp, laor_core on the schematic); ``signoff sim records/laor.records.toml
twotone core_dc --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 6
--out build/records/pmos_sweep_3 --at trim_code=7 -D
amp=build/records/pmos_sweep_3_amp/laor_amp.spice -D
extracted=build/records/pmos_sweep_3_amp/laor_amp.sim.spice`` (view: extracted
laor_amp, laor_core on the schematic); ``signoff sim records/laor.records.toml
drive --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot,ss_cold_high,ff_hot_low,ff_hot_wcs,ss_cold_bcs
--samples 0 -j 6 --out build/records/pmos_sweep_4`` (view: extracted)) and the
recorded study trim_current (``python3 -m laor.records trim_current``, run on
2026-12-24 at commit effd912 with uncommitted changes: ``signoff sim
records/laor.records.toml core_dc --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot,ss_cold_high,ff_hot_low,ff_hot_wcs,ss_cold_bcs
--samples 0 -j 1 --out build/records/trim_current_0 --at
trim_code=0,1,2,3,4,5,6,7`` (view: extracted laor_amp, laor_core on the
schematic)).

The figures for each trim code at tt are below (TRIM2 is the high bit; the leg
current is that of the PMOS bias legs at an IREF of 10 uA; the core PMOS
current is that of core_dc's copy of the core at the extracted stage's bias).

=============  =========  ==============  ==========  =========
TRIM2..0       Legs (uA)  Core PMOS (uA)  IIP3 (dBm)  Gain (dB)
=============  =========  ==============  ==========  =========
000            1.67       6.9             -1.02       14.73
001            5.00       19.3            0.89        14.57
010            8.33       31.9            -0.50       14.43
011            11.67      45.0            -0.88       14.30
100 (default)  15.00      58.1            -0.68       14.19
101            18.33      71.8            -0.14       14.09
110            21.67      85.6            0.61        13.99
111            25.00      99.5            1.40        13.90
=============  =========  ==============  ==========  =========

The best trim code at each corner and crossing is below, with IIP3 (dBm) at it
and at the default code; the last column names the legs redrawn past the
trim's ends that give more IIP3 than its best code.

============  =========  ============  ===========  ====================
Corner        Best code  IIP3 at best  IIP3 at 100  Better past the ends
============  =========  ============  ===========  ====================
tt            111        1.40          -0.68        none
ss_cold       000        -1.75         -4.26        none
ss_hot        101        2.09          2.03         none
ff_cold       000        -1.76         -5.41        0.83 uA, 40 uA
ff_hot        000        5.28          -1.87        none
ss_cold_high  111        -1.68         -3.92        not run
ff_hot_low    000        1.80          -0.17        not run
ff_hot_wcs    111        3.42          1.52         not run
ss_cold_bcs   000        -4.00         -6.67        not run
============  =========  ============  ===========  ====================

.. end trim

3. Operating conditions
-----------------------

The stage is specified over the conditions below.

==========================  =========  =========  =========  ======
Condition                   Least      Typical    Greatest   Unit
==========================  =========  =========  =========  ======
Supply VDD                  1.08       1.2        1.32       V
Temperature                 -40        27         105        C
Reference current IREF                 10                    uA
Source and load impedance              50                    ohm
Trim code TRIM2..0                     100
Choke DC resistance         0.1        4.08       4.08       ohm
==========================  =========  =========  =========  ======

The choke is specified as 10.63 nH with a Q of 15 at 915 MHz, 4.08 ohm of
loss, which the benches also take as its DC resistance. A real choke's DC
resistance lies lower: over 0.1 to 4.08 ohm of DC resistance, with the loss
at 915 MHz unchanged, the core PMOS current moves by at most 1.41 % (a row
of the project's own, at most 5 %), and IIP3 stays -5.74 dBm or better at
every corner (laor recorded runs, section 20, extracted).

The five sign-off corners combine these ends as below; the passives (res
and cap) follow the process.

========  =======  ========  ===========  ===============
Corner    Process  VDD (V)   Temp (C)     Passives
========  =======  ========  ===========  ===============
tt        tt       1.2       27           typical
ss_cold   ss       1.08      -40          wcs
ss_hot    ss       1.08      105          wcs
ff_cold   ff       1.32      -40          bcs
ff_hot    ff       1.32      105          bcs
========  =======  ========  ===========  ===============

4. Electrical characteristics
-----------------------------

Each row of the specification and of the project's own configuration is
given at the corners where it is judged. The bench names the deck that
printed the figure. The status is signoff's verdict on the row. The core
a3/a1 row is a V_GS sweep of a separate schematic copy of the core NMOS
inside the core_dc bench, and the mismatch row gives the least of 20
fixed-seed samples at tt. The IIP3 row uses two tones of -30 dBm at 910 and
920 MHz.

.. generated results

Generated by ``make datasheet`` (``python3 -m laor.datasheet``) from ``signoff
run signoff/laor.toml`` of 2026-12-24 06:32 UTC (signoff 1.6c, SIGNOFF OPEN,
sources of commit bb45eed).

The rows at the five corners are below.

===================================================================  =======  ===========  =======  ======  =======  ======  ==============================================  ================
Row                                                                  Limit    tt           ss_cold  ss_hot  ff_cold  ff_hot  View, bench                                     Status
===================================================================  =======  ===========  =======  ======  =======  ======  ==============================================  ================
S21 at 915 MHz (dB)                                                  >= 10    14.26        14.72    13.85   14.62    14.09   extracted, sparam                               met
IIP3, -30 dBm tones (dBm)                                            >= -8    -0.68        -4.26    2.03    -5.41    -1.87   extracted, twotone                              met
IIP3 over PMOS removed (dB)                                          >= 3     4.60                                           schematic, ds_benefit                           met
NF at 915 MHz (dB)                                                   <= 5     2.92         2.33     3.42    2.43     3.51    extracted, noise                                met
S11, 902 to 928 MHz (dB)                                             <= -8    -10.05       -9.12    -10.35  -9.59    -10.66  extracted, sparam                               met
Rollett K, 0.1 to 6 GHz                                              > 1      1.77         1.73     1.64    1.94     1.77    extracted, sparam                               met
\|delta\|, 0.1 to 6 GHz                                              < 1      0.931        0.926    0.924   0.938    0.938   extracted, sparam                               met
Supply current (mA)                                                  <= 8.5   3.58                                           extracted, function                             met
Transient gain after EN rises, tt alone (dB)                         >= 10    14.22                                          extracted, function                             met
Transient gain after EN rises (dB)                                   >= 10    14.22        14.65    13.82   14.55    14.05   extracted, function                             met
Model IIP3 error (dB)                                                <= 1.5   0.79         0.09     0.58    0.68     0.06    model, model                                    met
IIP3 at tt, stretch (dBm)                                            >= -4    -0.68                                          extracted, twotone                              stretch, printed
IIP3, 20 mismatch samples, stretch (dBm)                             >= -9    -2.59 worst                                    extracted, twotone, 20 samples                  stretch, printed
Core a3/a1, project row (1/V2)                                       >= 0     15.0         16.7     11.8    15.9     10.2    schematic, core_dc                              met
Core current change from 1.2 V, at 1.08 and 1.32 V, project row (%)  <= 3     2.04         2.64     2.33    1.92     1.78    schematic copy at the extracted bias, core_dc   met
NMOS replica loop gain, project row                                  >= 0     1.09         1.12     1.24    1.21     1.15    schematic, replica_loop                         met
NMOS replica phase margin, project row (deg)                         >= 60    117          124      117     117      112     schematic, replica_loop                         met
PMOS replica loop gain, project row                                  >= 10    128.8        192.0    109.2   139.6    30.7    schematic, pmos_replica_loop                    met
PMOS replica phase margin, project row (deg)                         >= 60    87           88       88      87       88      schematic, pmos_replica_loop                    met
Start-up error, project row (%)                                      <= 1     0.000        0.000    0.000   0.000    0.000   extracted, startup                              met
Core PMOS current change, choke 4.08 to 0.1 ohm, project row (%)     <= 5     0.37         0.30     0.36    0.43     1.39    schematic copy at the extracted bias, choke_dc  met
Enable time, band settle, project row (ns)                           <= 1000  460          463      583     365      443     extracted, function                             met
IIP3 over PMOS removed, every corner, project row (dB)               >= 0     4.60         3.85     3.52    2.18     0.00    schematic, ds_benefit                           met
IIP3 of the drawn stage, default code, project row (dBm)             >= -2    -0.68        -4.26    2.03    -5.41    -1.87   extracted, twotone                              open (pending)
IIP3, CANCEL high over low, project row (dB)                         >= 3     3.65         0.84     5.41    -0.88    -1.53   extracted, cancel                               open (pending)
core PMOS current with CANCEL low, drawn stage, project row (uA)     <= 2     0.004        0.000    0.014   0.002    0.812   extracted, cancel                               met
Two-tone floor margin, project row (dB)                              >= 20    59.5         50.6     45.3    57.6     62.5    extracted, twotone                              met
Model IIP3, -30 dBm tones, project row (dBm)                         >= -8    -1.47        -4.35    1.44    -6.09    -1.82   model, model_alone                              met
===================================================================  =======  ===========  =======  ======  =======  ======  ==============================================  ================

.. end results

4.1 Gain, match, stability and noise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The curves below are the extracted stage at tt, between 50 ohm ports.

.. generated curves

Generated by ``make datasheet`` (``python3 -m laor.datasheet``) from ``signoff
sim signoff/laor.toml sparam noise --corner tt --samples 0 -j 2 --out
build/datasheet/sim`` (extracted laor_amp, laor_bias and laor_match, sources
of commit bb45eed).

Over 0.1 to 6 GHz the least K is 1.768 (at 1.325 GHz) and the greatest
\|delta\| 0.931. S21 peaks at 14.41 dB at 0.875 GHz.

.. image:: datasheet/laor_sparameters.png
   :width: 640

.. image:: datasheet/laor_stability.png
   :width: 640

The noise figure from 0.5 to 1.5 GHz is 2.49 dB at its least, at 0.695 GHz.

.. image:: datasheet/laor_noise_figure.png
   :width: 640

.. end curves

5. Linearity
------------

IIP3 depends on the input level at tt and ss_cold, so the IIP3 of section
4 holds at -30 dBm per tone. The model figures come from the Verilog-A model
fitted per corner (section 10), and the transistor figures from the
extracted stage. At -40 dBm the model lies within 0.7 dB of the transistors
at the three corners of the level sweep. Against tone spacing it reads a
stronger trend than the transistors: 1.3 dB from 5 to 20 MHz at tt, where
the transistors move by 0.3 dB. The supply current rises with a strong tone, from 3.57 mA at -30 dBm
to 4.20 mA at -20 dBm and 5.65 mA at -15 dBm at tt (laor recorded runs,
section 15).

.. generated linearity

Generated by ``make datasheet`` (``python3 -m laor.datasheet``) from the
recorded study level_sweep (``python3 -m laor.records level_sweep``, run on
2026-12-24 at commit f74bad5 with uncommitted changes: ``signoff sim
records/laor.records.toml twotone --corner tt,ss_cold,ss_hot,ff_cold,ff_hot
--samples 0 -j 2 --out build/records/level_sweep_0 --at
pin_dbm=-40,-35,-30,-25`` (view: extracted)) and the recorded study
model_level (``python3 -m laor.records model_level``, run on 2026-12-23 at
commit 2634933 with uncommitted changes: ``signoff sim
records/laor.records.toml model_level --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 8 --out
build/records/model_level_0`` (view: extracted)).

IIP3 at each input level per tone (extracted laor_amp) is below.

===========  ==============  ========  ===================  =============  ==================  ============  ===================  =============  ==================  ============
Level (dBm)  tt transistors  tt model  ss_cold transistors  ss_cold model  ss_hot transistors  ss_hot model  ff_cold transistors  ff_cold model  ff_hot transistors  ff_hot model
===========  ==============  ========  ===================  =============  ==================  ============  ===================  =============  ==================  ============
-40          -2.15           -1.77     -6.30                -5.23          1.43                1.05          -6.97                -6.74          -2.66               -1.81
-35          -1.76           -1.60     -5.69                -4.83          1.60                1.06          -6.52                -6.48          -2.46               -1.73
-30          -0.68           -1.09     -4.25                -3.60          2.03                1.07          -5.40                -5.76          -1.88               -1.51
-25          1.67            0.20      -2.21                0.19           2.60                0.86          -3.51                -3.91          -0.28               -0.80
===========  ==============  ========  ===================  =============  ==================  ============  ===================  =============  ==================  ============

.. image:: datasheet/laor_iip3_level.png
   :width: 640

IIP3 against tone spacing, from the recorded study model_spacing (``python3 -m
laor.records model_spacing``, run on 2026-12-23 at commit 2634933 with
uncommitted changes: ``signoff sim records/laor.records.toml model_spacing
--corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 8 --out
build/records/model_spacing_0`` (view: extracted)), is below.

=======  =============  =================  ===========
Corner   Spacing (MHz)  Transistors (dBm)  Model (dBm)
=======  =============  =================  ===========
ff_cold  1                                 -5.66
ff_cold  2                                 -5.67
ff_cold  5              -5.17              -5.76
ff_cold  10             -5.14              -5.76
ff_cold  20             -5.29              -5.92
ff_cold  40                                -6.30
ff_hot   1                                 -0.98
ff_hot   2                                 -1.03
ff_hot   5              -1.34              -1.30
ff_hot   10             -1.36              -1.51
ff_hot   20             -1.63              -2.14
ff_hot   40                                -3.13
ss_cold  1                                 -3.56
ss_cold  2                                 -3.56
ss_cold  5              -3.46              -3.64
ss_cold  10             -3.44              -3.60
ss_cold  20             -3.59              -3.85
ss_cold  40                                -4.65
ss_hot   1                                 2.66
ss_hot   2                                 2.50
ss_hot   5              2.51               1.78
ss_hot   10             2.23               1.07
ss_hot   20             1.97               -0.45
ss_hot   40                                -2.31
tt       1                                 -0.20
tt       2                                 -0.29
tt       5              0.10               -0.75
tt       10             0.06               -1.09
tt       20             -0.22              -2.08
tt       40                                -3.51
=======  =============  =================  ===========

.. end linearity

6. Mismatch and crossings
-------------------------

The mismatch figures come from fixed-seed samples, and the crossings run
each bench at the corners that the specification's ranges allow beyond the
five sign-off corners (slow and cold at high supply, fast and hot at low
supply, passives against transistors).

.. generated records

Generated by ``make datasheet`` (``python3 -m laor.datasheet``) from the
recorded study mismatch (``python3 -m laor.records mismatch``, run on
2026-12-24 at commit bedce3c: ``signoff sim records/laor.records.toml twotone
--corner ff_cold,ff_hot --samples 20 -j 4 --out build/records/mismatch_0``
(view: extracted); ``signoff sim records/laor.records.toml core_dc --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 20 -j 4 --out
build/records/mismatch_1`` (view: extracted laor_amp, laor_core on the
schematic)).

The spreads over twenty fixed-seed mismatch samples are below.

=============================  =======  ======  ========  =====
Figure                         Corner   Least   Greatest  Sigma
=============================  =======  ======  ========  =====
IIP3 (dBm)                     ff_cold  -6.82   -4.47     0.668
IIP3 (dBm)                     ff_hot   -2.96   -0.46     0.544
Core current, every draw (mA)  tt       2.7616  3.4415    0.157
Core current, every draw (mA)  ss_cold  2.4723  3.1381    0.148
Core current, every draw (mA)  ss_hot   2.7651  3.4432    0.159
Core current, every draw (mA)  ff_cold  2.7485  3.4329    0.16
Core current, every draw (mA)  ff_hot   3.1048  3.7954    0.164
=============================  =======  ======  ========  =====

Generated by ``make datasheet`` (``python3 -m laor.datasheet``) from the
recorded study crossings (``python3 -m laor.records crossings``, run on
2026-12-23 at commit 2634933 with uncommitted changes: ``signoff sim
records/laor.records.toml sparam noise core_dc function twotone --corner
ss_cold_high,ff_hot_low,ff_hot_wcs,ss_cold_bcs --samples 0 -j 8 --out
build/records/crossings_0`` (view: extracted laor_amp, laor_core on the
schematic)), but for the IIP3 column, which comes from the recorded study
pmos_sweep (``python3 -m laor.records pmos_sweep``, run on 2026-12-24 at
commit bb45eed: ``signoff sim records/laor.records.toml twotone core_dc
--corner ss_cold_high,ff_hot_low,ff_hot_wcs,ss_cold_bcs --samples 0 -j 6 --out
build/records/pmos_sweep_1 --at trim_code=0,4,7`` (view: extracted laor_amp,
laor_core on the schematic)).

The main figures at the crossings of the supply, temperature and passive
ranges are below, with IIP3 at the default trim code 100.

============  ========  ========  =====  =======  =================  ========  =========  =========
Crossing      S21 (dB)  S11 (dB)  K      NF (dB)  IIP3 at 100 (dBm)  Idd (mA)  Gain (dB)  Core (mA)
============  ========  ========  =====  =======  =================  ========  =========  =========
ss_cold_high  14.9      -9.023    1.831  2.315    -3.92              3.43      14.85      2.912
ff_hot_low    13.79     -10.73    1.733  3.533    -0.17              3.796     13.75      3.329
ff_hot_wcs    14.27     -9.694    1.566  3.361    1.52               3.962     14.23      3.471
ss_cold_bcs   14.6      -10.12    1.93   2.428    -6.67              3.256     14.53      2.774
============  ========  ========  =====  =======  =================  ========  =========  =========

Rows missed at the crossings, as recorded; those of the two-tone bench are the
PMOS sweep's, over codes 000, 100, 111:

- row iip3_typical, missed: -6.67 dBm (at least -4) at ss_cold_bcs trim_code=4.0; 12 values from -6.67 to 3.42, 2 outside
- row iip3_drawn, missed: -6.67 dBm (at least -2) at ss_cold_bcs trim_code=4.0; 12 values from -6.67 to 3.42, 5 outside

.. end records

7. Enable and settling
----------------------

The function bench holds EN low for 300 carrier periods with one -30 dBm
tone at 915 MHz applied, then raises it. It takes one value a carrier
period of the supply current (its mean), the output amplitude (its rms)
and the core PMOS V_SG (its mean). Each settles at the end of the last
period after EN reaches VDD that lies outside its band about its final
value: 2 % for the current and the amplitude, 0.5 mV for V_SG, with the
final value the mean of the last 100 periods, 1.3 us after EN. The enable
time is the latest of the three and is at most 1 us at every corner (a row
of the project's own). The V_SG settles last, as the PMOS bias's hold loop
brings PG down from VDD. The supply current and the amplitude overshoot as
the stage turns on, because VC's mirror starts only once the NMOS replica
draws current and G rises above its final value meanwhile. The VDD current
and the IREF pin voltage while EN is low are the means over the last 100
whole periods before EN rises. With EN low the VDD current is the
subthreshold leakage of the core, which is largest when fast and hot; the
specification sets no limit on it.

The enable waveforms at the five corners are shown below (laor recorded
runs, section 22, extracted).

.. image:: laor_enable.png
   :width: 560

The start-up bench ramps VDD, EN and the trim pins from 0 V in 1 us with EN
tied high. Its settling time is when the supply current last leaves a band
of 2 % around its final value, counted from the start of the ramp, and its
error is the final supply current against the DC operating point.

.. generated enable

Generated by ``make datasheet`` (``python3 -m laor.datasheet``) from the
function and startup bench logs (extracted laor_amp) of ``signoff run
signoff/laor.toml`` of 2026-12-24 06:32 UTC (signoff 1.6c, SIGNOFF OPEN,
sources of commit bb45eed).

The enable and start-up figures at the five corners are below.

=======  ===========  ===================  =====================  ================  =====================  =======================  ========================  ====================  ======================  ==================
Corner   Enable (ns)  Current settle (ns)  Amplitude settle (ns)  V_SG settle (ns)  Current overshoot (%)  Amplitude overshoot (%)  VDD current, EN low (uA)  IREF pin, EN low (V)  Start-up settling (us)  Start-up error (%)
=======  ===========  ===================  =====================  ================  =====================  =======================  ========================  ====================  ======================  ==================
tt       460          220                  339                    460               17.0                   11.0                     0.015                     0.679                 1.01                    0.000
ss_cold  463          346                  400                    463               10.7                   14.5                     0.001                     0.744                 1.06                    0.000
ss_hot   583          295                  394                    583               7.2                    8.5                      0.069                     0.771                 1.02                    0.000
ff_cold  365          242                  287                    365               28.5                   15.4                     0.007                     0.596                 1.01                    0.000
ff_hot   443          259                  153                    443               11.4                   1.9                      2.109                     0.620                 1.01                    0.000
=======  ===========  ===================  =====================  ================  =====================  =======================  ========================  ====================  ======================  ==================

.. end enable

8. Layout and area
------------------

laor_amp (core, NMOS bias and PMOS bias), laor_bias and laor_match are
drawn in Magic from Tcl scripts that share their placement and routing
procedures. ``signoff run`` on signoff/laor_amp.toml, laor_bias.toml and
laor_match.toml runs DRC in the kit's KLayout deck, LVS and the extraction
on each, and make layout fails unless Magic's own DRC of each reads zero.
laor_bias covers 26396 um2 and laor_match 8271 um2 (``make pex`` of the
sources of this datasheet). The drawn laor_amp is shown below, then
laor_bias and laor_match.

.. image:: laor_amp_layout.png
   :width: 640

.. image:: laor_bias_layout.png
   :width: 480

.. image:: laor_match_layout.png
   :width: 320

.. generated area

Generated by ``make datasheet`` (``python3 -m laor.datasheet``) from ``signoff
run signoff/laor_amp.toml`` of 2026-12-24 05:11 UTC (signoff 1.6c, SIGNOFF
PASS).

The drawn laor_amp covers 138446 um2 (0.1384 mm2), as signoff measures it on
the GDS.

.. end area

9. S-parameter file
-------------------

.. generated touchstone

Generated by ``make datasheet`` (``python3 -m laor.datasheet``) from ``signoff
sim signoff/laor.toml sparam noise --corner tt --samples 0 -j 2 --out
build/datasheet/sim`` (extracted laor_amp, laor_bias and laor_match, sources
of commit bb45eed).

``doc/datasheet/laor_tt.s2p`` holds S11, S21, S12 and S22 of laor (extracted
laor_amp, laor_bias and laor_match, tt) from 0.1 to 6 GHz in 25 MHz steps (237
points), as real and imaginary parts, frequency in Hz, referred to 50 ohm
(Touchstone 1.0).

.. end touchstone

10. Behavioural model
---------------------

The Verilog-A model model/laor.va stands for laor_amp and laor_bias in the
stage's own benches: model/laor_model.spice puts it in place of the two
cells, and the input match, choke and output match stay as laor has them.
OpenVAF compiles it, and it uses no cross, timer, transition, idtmod or
absdelay. Its terminals are listed below.

=========  ================================================================
Terminal   Function
=========  ================================================================
G          gate of the core NMOS, with the bias feed of the NMOS replica
OUT        output, source and body of the PMOS canceller
PG         gate of the PMOS canceller, with the bias feed of its replica
VSS        ground
=========  ================================================================

The NMOS is a fifth-order polynomial of its gate voltage, even terms
included. It sinks its current from the cascode node, which is a node of
the model, and the cascode carries that current from OUT under an
inversion law of its own. The PMOS is an inversion law in V_SG with DIBL
and channel-length modulation in V_SD, which is OUT's own voltage. A
passive network joins G, PG, OUT and the cascode node, so PG and OUT are
solved and not driven. The gate capacitances of both devices follow their
bias. The model's noise is the thermal noise of the two bias feeds and a
source in series with the NMOS input that carries the stage's
short-circuit output noise.

The parameters are fitted at each corner by the model bench
(``python3 -m laor.model``, run by ``make model`` and by the sign-off) from
block runs of the extracted laor_amp and of laor_bias (bench
model_blocks.sp). These are DC sweeps of the core NMOS and PMOS with the
other ports held, the four-port admittance at 915 MHz, the admittances at
nine bias offsets, and .noise at 915 MHz. The two-tone of the model is
never used in the fit. The model's IIP3 at -30 dBm and its difference from
the transistors' are the model rows of section 4, and the IIP3 against
level and tone spacing of section 5 comes from it. The agreement rests on
fitting the cascode law over the NMOS polynomial's +-0.12 V window, and the
model holds VC fixed and the NMOS drain conductance constant (laor recorded
runs, sections 16 and 17). Beyond that window, at input levels above about
-20 dBm per tone, the polynomial goes on along its tangent and the model is
an extrapolation.

11. Receiver budget
-------------------

The stage's allotment of NF and IIP3 in a 915 MHz receiver is derived from
the cascade below with Friis and the cascaded-intercept formula. The figures
typed into the cascade name their source, and those without a document are
marked as assumptions of the budget. The last table gives the NMOS and PMOS
third-order coefficients of the model fit and their ratio a3 / (b3 c^3),
which the cancellation wants near 1; it leaves out the PMOS DIBL and the
second-order products, which move the cancellation too.

.. generated budget

The receiver budget below was printed by ``python3 -m laor.budget --fits
build/signoff/laor/spec/model`` from the same sign-off run and the fits that
its model bench left (exit status 0).

::

    1 Typed-in figures
      filter loss (dB)           2.5  TAI-SAW TA1423A, SAW Filter 915MHz, section B Electrical characteristics: insertion loss, 902 to 928 MHz, maximum
      filter IIP3 (dBm)           35  assumption: passive SAW, far above the other stages
      mixer gain (dB)             10  assumption: conversion gain with its baseband amplifier
      mixer NF (dB)               15  assumption: passive mixer and baseband amplifier
      mixer IIP3 (dBm)             5  assumption: passive mixer at 1.2 V
      sensitivity (dBm)         -102  assumption: sensitivity target of the 915 MHz sensor receiver that this stage serves
      noise bandwidth (Hz)    600000  assumption: noise bandwidth of the channel filter
      required SNR (dB)            0  assumption: despread DBPSK at 1 % PER, implementation loss included
      blocker tone (dBm)         -40  assumption: each of two in-band tones whose IM3 falls on the channel, wanted 3 dB above sensitivity
    
    2 Cascade at 915 MHz
      stage            gain dB   NF dB  IIP3 dBm
      antenna filter     -2.50    2.50     35.00   S21 of a matched attenuator
      laor               13.85   11.31             NF allotment at the lowest S21 (ss_hot)
      laor               14.72             -6.77   IIP3 allotment at the highest S21 (ss_cold)
      mixer              10.00   15.00      5.00
      system NF   <=  14.19 dB   sensitivity less kT0B and SNR
      system IIP3 >=  -9.00 dBm  IM3 up to sensitivity less SNR
    
    3 laor allotment against the worst corner of the sign-off run
      figure      allotment    worst   corner  margin
      NF (dB)         11.31     3.51   ff_hot    7.80  met
      IIP3 (dBm)      -6.77    -5.41  ff_cold    1.36  met
    
    4 Cubic ratio of the model fit, window 0.7 to 1.4 (plan target, not a limit)
      corner          A        c    a3 A/V3    b3 A/V3   ratio
      tt          3.534    2.036     0.7433    0.09411   0.936
      ss_cold     3.555    2.077     0.8874     0.1681   0.589
      ss_hot       3.11     1.85     0.5497    0.05915   1.468
      ff_cold     4.083    2.272     0.8491     0.1489   0.486
      ff_hot      3.698    2.096     0.5119    0.05668   0.980
      outside the window: ss_cold, ss_hot, ff_cold

.. end budget
