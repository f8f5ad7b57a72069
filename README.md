# laor

laor is a 915 MHz single-ended receive gain stage for IHP SG13G2 (sg13_lv
devices, 1.2 V). A cascoded common-source NMOS in moderate inversion gives the
gain, and a small PMOS in parallel, its source on the output and its gate
coupled from the input, cancels the NMOS third-order distortion (derivative
superposition). Replica biases set both devices from a 10 uA reference. The
stage takes 3.3 mA from 1.2 V.

## 1 Block diagram

```
           C_blk   L_in
 RFIN ─────||────UUU────┬───────────── G ──────┬──────────────┐
                        │                      │              │ C_c 250 fF
                     C_sh 0.17 pF        NMOS core 5 x 200u   ||
                        │                      │              │
                       VSS               cascode 5 x 100u   PG ──||── OUT
                                         (gate on VDD)            C_b 15 fF
 VDD ─────UUU──────────────────────────────── OUT ───── PMOS 8u source/body
        L_choke                                │        (drain VSS)
                                               └────||──── RFOUT
                                                   C_out
 IREF, EN ──► laor_bias ──NREF──► laor_nbias ──R_G──► G
                        ──NB────► laor_pbias ──rppd─► PG     (TRIM2..0)
```

The cells are listed below.

| Cell | Kind | Ports | Contents |
|---|---|---|---|
| laor | SPICE, design/laor.spice | RFIN RFOUT IREF EN TRIM2 TRIM1 TRIM0 VDD VSS | input and output match, DC block, choke (lumped L with Q = 15), laor_amp, laor_bias |
| laor_amp | SPICE, design/laor_amp.spice | G OUT NREF NB ENB TRIM2 TRIM1 TRIM0 VDD VSS | laor_core, laor_nbias, laor_pbias |
| laor_core | xschem | G PG OUT VDD VSS | NMOS core, cascode, PMOS canceller, C_c, C_b, cascode-gate decoupling |
| laor_nbias | xschem | NREF G ENB VDD VSS | NMOS replica (16 of the core's 500 fingers), R_G feed, decoupling, pull-down |
| laor_pbias | xschem | NB PG TRIM2 TRIM1 TRIM0 ENB VDD VSS | PMOS replica with choke-drop rppd, trimmed sink legs, feed to PG, pull-up |
| laor_bias | xschem | IREF EN NREF NB ENB VDD VSS | IREF diode, 80 uA mirror to NREF, ENB inverter, off switches |

## 2 Results

The figures below come from `signoff run signoff/laor.toml`, run by `make check`
in a clean clone on 2026-12-22, on the commit that made the noise bench's source
resistor noiseless.
Every one is from the leaf schematics with estimated wire loads: laor_amp is
not drawn yet, so no figure is from an extracted layout, and the
specification's extracted rows are met on the schematic only.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Source |
|---|---|---|---|---|---|---|---|
| S21 at 915 MHz (dB) | >= 10 | 15.06 | 13.56 | 13.31 | 16.54 | 16.51 | schematic |
| IIP3, -30 dBm tones (dBm) | >= -8 | 3.11 | -4.78 | 0.18 | -0.34 | -1.44 | schematic |
| IIP3 over PMOS removed (dB) | >= 3 | 5.85 | | | | | schematic |
| NF at 915 MHz (dB) | <= 5 | 3.49 | 2.96 | 4.13 | 2.91 | 4.04 | schematic |
| S11, 902 to 928 MHz (dB) | <= -8 | -11.97 | -11.77 | -12.73 | -11.16 | -11.48 | schematic |
| Rollett K, 0.1 to 6 GHz | > 1 | 1.39 | 1.69 | 1.53 | 1.33 | 1.19 | schematic |
| \|delta\|, 0.1 to 6 GHz | < 1 | 0.928 | 0.922 | 0.920 | 0.938 | 0.937 | schematic |
| Supply current (mA) | <= 8.5 | 3.33 | | | | | schematic |
| Transient gain after EN rises (dB) | >= 10 | 15.04 | 13.57 | 13.30 | 16.51 | 16.47 | schematic |
| Model IIP3 error (dB) | <= 1.5 | not built | | | | | |
| IIP3 at tt, stretch (dBm) | >= -4 | 3.11 | | | | | schematic |
| IIP3, 20 mismatch samples, stretch (dBm) | >= -9 | 2.04 worst | | | | | schematic |
| Core a3/a1, project row (1/V2) | > 0 | 10.7 | 21.6 | 10.7 | 13.3 | 5.7 | schematic |

Parts not built yet, and every row not met, are listed in signoff/pending,
which `make check` prints.

## 3 Use

Set up the Python packages, then run the build, the tests and the sign-off:

```
python3 -m pip install numpy scipy scikit-rf pytest matplotlib
make check
```

`make check` netlists the xschem cells, runs pytest, runs `signoff run
signoff/laor.toml` and prints signoff/pending. While designing, one bench at
one corner runs with `make sparam CORNER=ss_cold` (also noise, twotone,
function, core_dc and ds_benefit; `make sim` runs the first three). VIEW=sch
is the default; VIEW=pex stops until laor_amp is drawn. The make targets
budget, layout, pex, model and datasheet are not built yet and say so.

The tools the project needs are ngspice, xschem, the IHP SG13G2 kit under
$PDK_ROOT, Python 3 with the packages above, and `signoff`, the sign-off
command. The last line of `signoff run` decides: only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything failing is on the pending list.

## 4 Files

| Folder | Contents |
|---|---|
| design/ | xschem leaf cells, the two SPICE levels, cell check decks in design/check |
| bench/ | ngspice decks, one a bench |
| laor/ | Python: raw-file reader, two-tone IIP3, worst-case picker, netlist edits, ds_benefit |
| tests/ | pytest cases, planted faults in tests/faults |
| signoff/ | sign-off configuration, the copied limits, the pending list |
| doc/ | design review table, design failures |
| mk/ | make fragment that netlists the xschem cells |
