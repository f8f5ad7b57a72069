# laor

laor is a 915 MHz single-ended receive gain stage for IHP SG13G2 (sg13_lv
devices, 1.2 V). A cascoded common-source NMOS in moderate inversion gives the
gain, and a PMOS in parallel, its source on the output and its gate coupled
from the input, cancels the NMOS third-order distortion (derivative
superposition). Replica biases set both devices from a 10 uA reference: the
NMOS replica is cascoded at the core's own cascode gate VC, so the core
current holds within 3 % of its 1.2 V value over the supply range. The PMOS
replica is fed from the output node through the core's damping resistor, so
that the choke's DC drop moves it and the core PMOS alike, and its drain is
held near VSS, as the core PMOS drain is, by a small amplifier, so that
DIBL and the supply move both alike; its bias legs mirror a current sent
from laor_bias, trimmed by TRIM2..0 from a ninth to five thirds of the
default of code 100. The stage takes 3.6 mA from 1.2 V. CANCEL high (the
default) runs the canceller; low turns the core PMOS off through the
pull-up that EN low uses, with the NMOS bias unchanged. laor_amp (core
and replica biases), laor_bias (reference, enable and cancel inverters)
and laor_match (the two matching capacitors) are drawn in Magic and simulated
from their extracted netlists; the inductors stay lumped. The stage ships with
a Verilog-A model fitted per corner from block runs (model/laor.va), a
receiver budget (`make budget`) and a datasheet (doc/datasheet.rst, with its
plots and a Touchstone file of the extracted stage).

## 1 Block diagram

```
           C_blk    L_in
 RFIN ─────||──INPUT──UUU──────── G ──────┬──────────────┐
                                          │              │ C_c 20 fF
                                   NMOS core 500 x 2u    ||
                                          │ X            │
                                   cascode 250 x 2u     PG ──||── OUT
                                   (gate VC, 5 pF)           C_b 8 fF
 VDD ─────UUU──────────────────────────── OUT ───── PMOS 75 x 2u, source/body
        L_choke                           │         (drain VSS)
                                          └────||──── RFOUT
                                              C_out
 IREF, EN, CANCEL ──► laor_bias ──NREF──► laor_nbias ──R_G──► G, and VC
                      (drawn)   ──PREF──► laor_pbias ──rppd─► PG     (TRIM2..0)
                                          (PMOS replica, drain held at 70 mV;
                                           off with ENB or CANCELB high)

 C_blk and C_out form laor_match (drawn); L_in and L_choke are lumped.
```

The cells are listed below.

| Cell | Kind | Ports | Contents |
|---|---|---|---|
| laor | SPICE, design/laor.spice | RFIN RFOUT IREF EN CANCEL TRIM2 TRIM1 TRIM0 VDD VSS | series L of the input match and choke (lumped L with Q = 15), laor_match, laor_amp, laor_bias |
| laor_match | xschem; drawn, layout/laor_match.tcl | RFIN INPUT OUT RFOUT | C_blk (5 pF DC block, RFIN to INPUT, the node before L_in) and C_out (3.76 pF series C of the output match) |
| laor_amp | SPICE, design/laor_amp.spice; drawn, layout/laor_amp.tcl | G OUT NREF PREF ENB CANCELB TRIM2 TRIM1 TRIM0 VDD VSS | laor_core, laor_nbias, laor_pbias |
| laor_core | xschem | G PG OUT VC VDD VSS | NMOS core, cascode, PMOS canceller, C_c, C_b, VC and supply decoupling |
| laor_nbias | xschem | NREF G VC ENB VDD VSS | NMOS replica (32 of 500 fingers) with its cascode at VC, level-shift rppd and diode, VC diode and its mirror, R_G feed, pull-down |
| laor_pbias | xschem | PREF OUT PG TRIM2 TRIM1 TRIM0 ENB CANCELB VDD VSS | PMOS replica fed from OUT through the 1.5 kohm damping rppd (held to VDD at RF by 3 pF), its drain held near VSS by a cascoded common-gate amplifier on a nine-to-one resistor reference, eight units of the damping rppd that shift PG's feed by the replica's source drop, PREF diode and trimmed mirror legs, feed to PG, pull-ups switched by a NOR of ENB and CANCELB |
| laor_bias | xschem; drawn, layout/laor_bias.tcl | IREF EN CANCEL NREF PREF ENB CANCELB VDD VSS | IREF diode, cascoded 260 uA mirror to NREF and 10 uA to PREF, ENB and CANCELB inverters, off switches |

laor_core has a VDD port, which the plan's port list does not give it: its
supply decoupling hangs from VDD. The core's damping rppd at OUT is drawn
in laor_pbias, since it also feeds the PMOS replica.

## 2 Results

The figures below come from one `signoff run signoff/laor.toml`, named
above the table, which `make datasheet` writes; the last column names the
view and the bench of each row. The simulated circuit is the
extracted laor_amp (Magic, capacitance only, fingers merged by
laor/extracted.py), laor_bias and laor_match as signoff extracts them, and
the lumped inductors, except where the last column says schematic. signoff
labels these rows "configured" in its values.csv: in a configuration of
kind models that is its word for the netlists the configuration names,
here the extractions of laor_amp, laor_bias and laor_match. It writes
"schematic" only where a cell of a bench simulates from its schematic; of
the binding rows only ds_benefit does, as the specification states it on
the schematic. The drawn gate feed (about 1.55 ohm) is not in the
extracted netlist: with it added, NF at ss_hot reads 3.54 dB against
3.41 dB and K rises (laor recorded runs, section 8).

<!-- begin results (make datasheet) -->

Generated by `make datasheet` (`python3 -m laor.datasheet`) from `signoff run signoff/laor.toml` of 2026-12-24 06:32 UTC (signoff 1.6c, SIGNOFF OPEN, sources of commit bb45eed).

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | View, bench |
|---|---|---|---|---|---|---|---|
| S21 at 915 MHz (dB) | >= 10 | 14.26 | 14.72 | 13.85 | 14.62 | 14.09 | extracted, sparam |
| IIP3, -30 dBm tones (dBm) | >= -8 | -0.68 | -4.26 | 2.03 | -5.41 | -1.87 | extracted, twotone |
| IIP3 over PMOS removed (dB) | >= 3 | 4.60 |  |  |  |  | schematic, ds_benefit |
| NF at 915 MHz (dB) | <= 5 | 2.92 | 2.33 | 3.42 | 2.43 | 3.51 | extracted, noise |
| S11, 902 to 928 MHz (dB) | <= -8 | -10.05 | -9.12 | -10.35 | -9.59 | -10.66 | extracted, sparam |
| Rollett K, 0.1 to 6 GHz | > 1 | 1.77 | 1.73 | 1.64 | 1.94 | 1.77 | extracted, sparam |
| \|delta\|, 0.1 to 6 GHz | < 1 | 0.931 | 0.926 | 0.924 | 0.938 | 0.938 | extracted, sparam |
| Supply current (mA) | <= 8.5 | 3.58 |  |  |  |  | extracted, function |
| Transient gain after EN rises, tt alone (dB) | >= 10 | 14.22 |  |  |  |  | extracted, function |
| Transient gain after EN rises (dB) | >= 10 | 14.22 | 14.65 | 13.82 | 14.55 | 14.05 | extracted, function |
| Model IIP3 error (dB) | <= 1.5 | 0.79 | 0.09 | 0.58 | 0.68 | 0.06 | model, model |
| IIP3 at tt, stretch (dBm) | >= -4 | -0.68 |  |  |  |  | extracted, twotone |
| IIP3, 20 mismatch samples, stretch (dBm) | >= -9 | -2.59 worst |  |  |  |  | extracted, twotone, 20 samples |
| Core a3/a1, project row (1/V2) | >= 0 | 15.0 | 16.7 | 11.8 | 15.9 | 10.2 | schematic, core_dc |
| Core current change from 1.2 V, at 1.08 and 1.32 V, project row (%) | <= 3 | 2.04 | 2.64 | 2.33 | 1.92 | 1.78 | schematic copy at the extracted bias, core_dc |
| NMOS replica loop gain, project row | >= 0 | 1.09 | 1.12 | 1.24 | 1.21 | 1.15 | schematic, replica_loop |
| NMOS replica phase margin, project row (deg) | >= 60 | 117 | 124 | 117 | 117 | 112 | schematic, replica_loop |
| PMOS replica loop gain, project row | >= 10 | 128.8 | 192.0 | 109.2 | 139.6 | 30.7 | schematic, pmos_replica_loop |
| PMOS replica phase margin, project row (deg) | >= 60 | 87 | 88 | 88 | 87 | 88 | schematic, pmos_replica_loop |
| Start-up error, project row (%) | <= 1 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | extracted, startup |
| Core PMOS current change, choke 4.08 to 0.1 ohm, project row (%) | <= 5 | 0.37 | 0.30 | 0.36 | 0.43 | 1.39 | schematic copy at the extracted bias, choke_dc |
| Enable time, band settle, project row (ns) | <= 1000 | 460 | 463 | 583 | 365 | 443 | extracted, function |
| IIP3 over PMOS removed, every corner, project row (dB) | >= 0 | 4.60 | 3.85 | 3.52 | 2.18 | 0.00 | schematic, ds_benefit |
| IIP3 of the drawn stage, default code, project row (dBm) | >= -2 | -0.68 | -4.26 | 2.03 | -5.41 | -1.87 | extracted, twotone |
| IIP3, CANCEL high over low, project row (dB) | >= 3 | 3.65 | 0.84 | 5.41 | -0.88 | -1.53 | extracted, cancel |
| core PMOS current with CANCEL low, drawn stage, project row (uA) | <= 2 | 0.004 | 0.000 | 0.014 | 0.002 | 0.812 | extracted, cancel |
| Two-tone floor margin, project row (dB) | >= 20 | 59.5 | 50.6 | 45.3 | 57.6 | 62.5 | extracted, twotone |
| Model IIP3, -30 dBm tones, project row (dBm) | >= -8 | -1.47 | -4.35 | 1.44 | -6.09 | -1.82 | model, model_alone |

<!-- end results -->

The IIP3-over-PMOS-removed row runs at tt for the specification and at every
corner as a row of the project's own (at least 0 dB); at ff_hot it reads
-0.00 dB, the IIP3 with and without the PMOS equal to within 0.005 dB, so the
canceller gains nothing there (signoff/pending, ds_benefit_aim). The core a3/a1 row is
a V_GS sweep of a separate schematic copy of the core NMOS, and the replica
loops (the NMOS replica's at its gate, the PMOS replica's drain hold at its
amplifier's output) are opened in the leaf schematics. The choke row holds
a schematic copy of the core at the extracted stage's bias and reads its
PMOS current with the choke's DC resistance at 4.08 and 0.1 ohm, the loss at
915 MHz unchanged. The enable row is the latest band settle of the supply
current, the output amplitude and the core PMOS V_SG after EN rises. The
model rows compare the Verilog-A model, fitted at each corner from block
runs of the extracted laor_amp and laor_bias, with the transistors' two-tone
at the same corner. The drawn stage's own rows (IIP3 at the default code,
at least -2 dBm, and the canceller's benefit read with CANCEL high against
low, at least 3 dB) are open: after three recorded attempts to centre the
canceller on the drawn stage (doc/failures.rst, F38 to F42), each attempt
that met them at more corners broke the specification's model row, so the
signed-off centring stands and both rows are in signoff/pending with their
figures. The trim reaches lower than before (doc/failures.rst, F43 and
F44): at each corner's best code IIP3 reads 1.40, -1.75, 2.09, -1.76 and
5.28 dBm at tt, ss_cold, ss_hot, ff_cold and ff_hot (laor recorded runs,
section 24), which a part-by-part trim can take. The five planted circuit faults are caught: a slipped
output capacitor fails S21, C_c entered 36 um square for 3.6 um (schematic
and layout alike) fails the model's own IIP3, the drain-hold amplifier's
inputs swapped fails the PMOS replica's loop gain, the replica's source
resistor fed from VDD (schematic and layout alike) fails the choke row, and
the cancel inverter fed from EN (schematic and layout alike) fails the row
that bounds the core PMOS current with CANCEL low.
`signoff run signoff/laor_amp.toml` (run by `make check` through `make pex`)
gives laor_amp zero DRC errors in the kit's KLayout deck, an LVS match, a
core current of 3.11 to 3.58 mA with its fixed references at the five
corners, and an area of 138446 um2; its planted layout fault is caught by
LVS. `signoff run signoff/laor_bias.toml` and `signoff run
signoff/laor_match.toml` (also run by `make pex`) give each zero DRC errors
in the kit's deck, and an LVS match; `make layout` fails unless Magic's own
DRC of each of the three drawn cells reads zero. Extracted, laor_bias gives
239.8 to 258.2 uA at NREF into laor_nbias and 9.50 to 9.95 uA at PREF into
laor_pbias at the five corners (row on NREF: 234 to 286 uA), in 27958 um2;
C_blk reads 4.50 to 5.50 pF and C_out 3.39 to 4.14 pF at 915 MHz, at most
10.1 % from 5 pF and 3.76 pF (row: 12 %), in 8271 um2.

Every open aim of the plan and every open row of the project's own, with its
figure and the attempts made, is listed in signoff/pending, which `make
check` prints; no row of the specification is open. Longer runs (level
sweep, crossings, mismatch, the core current's mismatch by draw and by
device, RF model branch, supply ripple, DIBL spread, RF at the bias nodes,
the model's IIP3 against level and tone spacing, the model's IM3 taken apart
by its terms, the choke's DC resistance, an offset between the cells' VSS,
the enable waveforms, the PMOS current sweep over the trim codes with the
best code per corner, and the canceller off beside the PMOS removed) are
recorded in doc/records.rst;
doc/datasheet.rst is the datasheet, doc/design_review.rst holds the review
findings and their cover, and doc/failures.rst the failures met on the way.

## 3 Use

Set up the Python packages, then run the build, the tests and the sign-off:

```
python3 -m pip install numpy scipy scikit-rf pytest matplotlib spicelib
make check
```

`make check` netlists the xschem cells, runs pytest, draws laor_amp, laor_bias
and laor_match and extracts them (laor_amp and laor_bias with their fingers
merged by laor/extracted.py), runs `signoff run` on signoff/laor.toml,
signoff/laor_amp.toml, signoff/laor_bias.toml and signoff/laor_match.toml,
runs the receiver budget on the sign-off's figures and model fits, and prints
signoff/pending. While designing, one bench at one corner runs with `make
sparam CORNER=ss_cold` (also noise, twotone, function, core_dc and ds_benefit;
`make sim` runs the first three). VIEW=sch (the default) uses the leaf
schematics, and VIEW=pex the drawn cells extracted, for example `make twotone
CORNER=ff_hot VIEW=pex`, which prints gain, IM3 and IIP3. `make layout` draws
laor_amp, laor_bias and laor_match and fails on any Magic DRC error in them,
`make pex` extracts them and signs each off, `make layout-png` draws the three
layout pictures in doc/, and `make records` (or one of its studies, with
CORES=N) rewrites doc/records.rst. `make datasheet` writes doc/datasheet.rst,
its plots and the Touchstone file from the last `make signoff`. `make model`
fits the Verilog-A model at the five corners and compares its IIP3 with the
transistors'; `make budget` derives the stage's NF and IIP3 allotment in a
915 MHz receiver and checks it against the worst corners of the last sign-off
run.

The tools the project needs are ngspice, OpenVAF, xschem, Magic, Netgen,
KLayout with its Python module, the IHP SG13G2 kit under $PDK_ROOT, Python 3
with the packages above, and `signoff`, the sign-off command. The last line of
`signoff run` decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything failing is on the pending list.

## 4 Files

| Folder | Contents |
|---|---|
| design/ | xschem leaf cells, the two SPICE levels, cell check decks in design/check |
| layout/ | Magic scripts of laor_amp, laor_bias and laor_match, their shared placement and routing procedures (layout/draw.tcl), the GDS fix for rppd, the layout picture script |
| bench/ | ngspice decks, one a bench |
| model/ | Verilog-A model of laor_amp with its bias, and the netlist that puts it in place of the two cells |
| laor/ | Python: raw-file reader, two-tone IIP3, worst-case picker, netlist edits, ds_benefit, replica loop, finger merge, model fit and bench, model sweeps, the model's IM3 by its terms, mismatch shares by device, receiver budget, datasheet, recorded runs |
| records/ | configuration of the recorded runs (crossing corners, ripple, RF leakage, model sweep and device mismatch benches) |
| tests/ | pytest cases, test inputs in tests/cases, planted faults in tests/faults |
| signoff/ | sign-off configurations, the copied limits, the pending list |
| doc/ | datasheet with its plots and Touchstone file (doc/datasheet), design review, design failures, recorded runs, layout pictures of laor_amp, laor_bias and laor_match (`make layout-png`) |
| mk/ | make fragment that netlists the xschem cells |
