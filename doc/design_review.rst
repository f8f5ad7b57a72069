.. ===========================================================================
.. design_review.rst   review findings on the laor plan and their cover
.. ===========================================================================

laor design review
==================

The plan of laor was reviewed before any design work by reviewers who had
no part in it, working concrete cases by hand. A second reading of the plan
added cases C1 to C3. Each finding below carries its failing case, its
severity, the fix taken and the run or test that covers it. The first cut
added a cascode, so it was reviewed once more, and its cases D1 to D6 are in
section 2; the cases of the review of the drawn stage are in section 3, and
those of the stage with the drain-held PMOS replica in section 4.
Figures are from ``signoff run signoff/laor.toml`` on the extracted laor_amp
(laor_bias on its schematic) unless a row says otherwise.

1. Findings
-----------

The table lists every finding and its state.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - ID
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R1
     - A core biased near gm/ID = 12 /V sits on the NMOS third-order null,
       where a3 changes sign with temperature and the PMOS adds IM3.
     - serious
     - Core biased on the weak-inversion side, gm/ID 16.3 /V at tt.
     - core_dc row core_a3 (a3/a1 > 0): 10.3 to 16.6 /V2 over the five
       corners, covered. The plan's 20 /V2 at every corner is not reached.
   * - R2
     - Tones of 18 mV at G drive an undamped PMOS with 90 mV each and
       over-drive it.
     - serious
     - PG bootstrapped to OUT (C_b and the PMOS C_gs), PMOS deep in weak
       inversion (150 um at about 0.4 uA/um), sized from two-tone runs at
       -30 dBm; see D1.
     - ds_benefit 5.38 dB at tt (schematic), covered. The level sweep holds
       IIP3 within 1 dB at ss_hot only (pending: level_sweep).
   * - R3
     - A between 3 and 5 moves the cancellation by x0.5 to x1.7.
     - serious
     - Low-Q output match (choke 10.6 nH, series 3.76 pF).
     - make budget prints A, a3, b3 and the ratio at five corners: A runs
       from 3.10 (ss_hot) to 3.99 (ff_cold), +-13 % about its middle
       against the +-8 % asked, and the ratio a3 / (b3 c^3) from 0.53 to
       1.66 (pending: plan_targets). IIP3 holds -4.44 dBm or better at
       every corner (extracted).
   * - R4
     - A fixed PMOS current does not track the cancellation over
       temperature.
     - serious
     - None beyond a supply-referenced replica; the drive was re-sized on
       the cascoded bias (D2).
     - iip3 at five corners, -4.44 dBm worst (ff_cold), covered against the
       -8 dBm limit. ds_benefit_corners: 3.4 to 5.4 dB except 0.19 dB at
       ff_hot, where the plan's 8 dB of IM3 reduction is not reached.
   * - R5
     - The PMOS replica sees neither the core's source voltage nor its V_SD.
     - serious
     - The replica's source is fed from OUT through the core's damping
       resistor, its drop matched in the gate feed (section 4, G5; it first
       copied the choke's drop from VDD), and the replica's drain is held
       near VSS as the core PMOS drain is (section 3, E11).
     - The DIBL spread record (laor recorded runs, section 7, schematic):
       the core PMOS current within -9.3 to +11.8 % of its nominal 53.5 to
       62.5 uA at the kit's DIBL ends, and IIP3 at -0.39 dBm or better (the
       replica fed from OUT sits 45 mV further below the core's V_SD than
       the one that copied the choke's drop, which read -6.1 to +7.5 %). With
       the first, diode replica it spanned 33 to 158 uA.
   * - R6
     - A cubic-only model cannot follow a cancelled stage.
     - serious
     - Two paths modelled apart, fitted from DC sweeps.
     - Rows model_iip3 (0.02 to 1.01 dB from the transistors at -30 dBm,
       five corners) and model_own_iip3; the model against the
       transistors at -40, -30 and -20 dBm in the model_level record;
       tests/test_model.py recovers a known quintic.
   * - R7
     - IREF has nowhere to go with EN low.
     - moderate
     - IREF always flows into its diode; EN gates only the mirror outputs.
     - function bench: IREF pin 0.47 to 0.61 V with EN low at every corner,
       settle 159 to 238 ns, covered. VDD current with EN low is 4.0 uA at
       ff_hot against the plan's 1 uA (pending: enable_leakage).
   * - R8
     - Deleting the PMOS by name in a flat extracted netlist removes nothing
       or the replica.
     - moderate
     - ds_benefit takes the leaf schematics, removes instance XMP of
       laor_core and fails unless exactly one logical line went.
     - tests/test_netlist.py (a misspelled name fails), covered. With the
       layout key, ds_benefit still lists the leaf cells and gets their
       schematics (5.38 dB at tt).
   * - R9
     - The kit's default MOS branch omits gate resistance and NQS delay.
     - moderate
     - Not taken: the RF branch's fixed 40 ohm gate offset a device would
       carry K and NF (D3, D6), so the core is on the plain branch
       (rfmode=0) in the schematic, and the extraction keeps that branch.
     - rfmode record at tt (schematic): rfmode 0 K 1.73, NF 2.82 dB, IIP3
       1.32 dBm; rfmode 1 K 3.59, NF 5.84 dB, S21 11.07 dB, its two-tone
       failed to start (laor design failures, F32; with the first PMOS
       replica it read IIP3 2.36 dBm).
       The extracted netlist, read once, has no rfmode (laor recorded runs,
       section 8).
   * - C1
     - Nothing isolates OUT from G, so K cannot exceed 1.
     - serious
     - Held: a plain core gave K = 0.99 near 0.8 GHz. A cascode of 250
       fingers of 2 um, its gate on VC from the bias and decoupled by 5 pF.
     - sparam row k_factor, 1.59 worst extracted (ss_hot), covered. The
       cascode was reviewed with the first cut (section 2).
   * - C2
     - Constant-current bias lets the cancellation ratio swing x1.7 cold and
       x0.6 hot, leaving about -9.5 dBm at -40 C.
     - serious
     - The swing is real, but its failing figure does not hold here: the
       NMOS alone is more linear than the case assumed, and IIP3 with the
       PMOS stays at -4.44 dBm or better at every corner (extracted).
     - iip3 at five corners, covered. No PTAT slope was added.
   * - C3
     - The model omits the NMOS second-order term that mixes into the PMOS.
     - serious
     - Rule for the model: even NMOS terms in the fit, and OUT and PG solved
       through C_c, C_b and the load.
     - model/laor.va carries a2 and a4, and solves PG, OUT and the cascode
       node through the fitted network and the stage's own load; row
       model_iip3.

2. Review of the first cut
--------------------------

The first cut added a cascode, which changed the architecture, so it was
reviewed once more by a reviewer with no part in it, working cases by hand
and with three single-corner runs; its cases were then checked against the
sign-off netlists of the first cut. The table lists each case, the fix and
its cover. Figures are from ``signoff run signoff/laor.toml`` (extracted
laor_amp) unless the row names a record of the laor recorded runs or the
schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - ID
     - Failing case
     - Severity
     - Fix
     - Cover
   * - D1
     - C_c 250 fF against C_b 15 fF drove the PMOS with 89 mV a tone; it
       cut off on every beat and IIP3 moved 2.4 dB from -40 to -30 dBm.
     - serious
     - PMOS 150 um (75 fingers of 2 um) at about 0.4 uA/um (48 to 79 uA
       over the corners), C_c 20 fF, C_b 8 fF with the PMOS C_gs
       bootstrapping PG to OUT. ds_benefit prints the PMOS V_SG: 35.5 to
       38.2 mV a tone at the five corners (schematic).
     - level_sweep record: IIP3 spreads 3.9 dB (tt), 3.6 dB (ss_cold) and
       0.93 dB (ss_hot) from -40 to -25 dBm, so the 1 dB aim is met at
       ss_hot only after three attempts (laor design failures, F8 and F18;
       pending: level_sweep).
   * - D2
     - The PMOS gained 5.85 dB of IIP3 at tt but 1.1 to 2.4 dB at three
       corners and cost 2.8 dB at ff_hot.
     - serious
     - The core current held by the cascoded replica (D4), and the drive
       re-sized on that bias. ds_benefit prints the angle between the NMOS
       IM3 and the PMOS share.
     - Row ds_benefit_corners (at least 0 dB, schematic): 5.38, 4.47, 3.92,
       3.36 and 0.19 dB at tt, ss_cold, ss_hot, ff_cold and ff_hot, angles
       164, 180, 158, 179 and 136 degrees. The 3 dB aim is missed at ff_hot
       (pending: ds_benefit_aim).
   * - D3
     - K rested on the RF branch's 40 ohm gate offset: 0.92 at ff_hot with
       rfmode=0.
     - serious
     - Core on plain devices (rfmode=0) as drawn and extracted, a drawn
       1.5 kohm rppd from OUT to VDD (NF cost 0.016 dB at ss_hot, S21 about
       0.5 dB), VC decoupled by 5 pF (laor design failures, F10).
     - stability record and the k_factor row: K 1.59 (ss_hot) to 2.04
       extracted, no gate resistance. The G to OUT path is about 11.7 fF
       through C_c (laor recorded runs, section 11) plus about 2.5 fF drawn,
       over the 8 fF budget (pending: g_out_coupling).
   * - D4
     - The cascode gate on VDD let the core current follow the supply by
       +-12 % at tt.
     - serious
     - VC from laor_nbias, the replica cascoded at the same VC with a
       level shift (laor design failures, F11); at ss_cold and 1.08 V the core
       V_DS is 0.265 V against 0.111 V of V_DSsat and VC 0.87 V.
     - Row core_vdd_spread (at most 3 %): 1.56 to 2.42 % at the five
       corners, 1.59 to 2.35 % at the crossings. Rows replica_loop_gain,
       replica_loop_pm (110 to 121 degrees) and startup cover the loop that
       the level shift closes.
   * - D5
     - Supply ripple reached the PMOS V_SG (66 % at 12 MHz) and X (0.88).
     - moderate
     - VC decoupled to VSS and set by the bias; C_c cut to 20 fF, so that
       PG follows OUT and not G. The PG feed was left at 49.4 kohm.
     - ripple record at five corners: at tt V_SG -32.8, -13.0 and -7.6 dB
       at 1, 12 and 100 MHz (the first cut: -21.5, -4.0 and -1.1 dB), X
       -20.9 to -22.7 dB (the first cut -1.3 to -6.3 dB).
   * - D6
     - Whether the extraction merges or splits the core changes NF and K,
       and neither reflects the drawn poly and metal.
     - moderate
     - Gate bus on Metal3 with TopMetal1 over it, fed from both ends:
       1.55 ohm to the worst finger by hand from the drawn widths.
     - laor recorded runs, section 8: the extracted netlist holds plain
       sg13_lv devices, one a finger, with no rfmode and no gate
       resistance. With 1.55 ohm added NF at ss_hot reads 3.54 dB against
       3.41 dB, and K rises (pending: drawn_gate_resistance).

3. Review of the drawn stage
----------------------------

The stage with laor_amp drawn and extracted, its model, budget and
datasheet was reviewed on its landed sources, with single-corner runs on
the sign-off decks (extracted laor_amp, laor_bias on its schematic); a
second reviewer read the revised plan and ran further cases (E7 to E11).
The table lists the cases taken up so far, each with its fix and its
cover; E10 concerns the modes and is not yet entered. Figures are from ``signoff sim`` on
signoff/laor.toml with every drawn cell from its layout unless the row
names a record of the laor recorded runs or the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - ID
     - Failing case
     - Severity
     - Fix
     - Cover
   * - E3
     - Magic's DRC of laor_amp listed 30 M3.e, 8 M4.e and 2 Cnt.c boxes:
       Metal3 and Metal4 straps 0.21 um beside wide bands, where the kit's
       rule asks 0.24 um. The kit's KLayout deck checks Mn.e in a form that
       finds none of them, so signoff's drc passed.
     - serious
     - Straps moved 0.015 to 0.03 um off the wide bands, no line thinner
       and no via removed (laor design failures, F30). Every drawn cell's
       Magic DRC count is printed by its script and make layout fails on
       any count but zero, or on a missing one. KLayout's
       ``space(0.24.um, projection_limits(1.001.um, nil))`` now finds 0
       pairs on Metal3 and Metal4 of laor_amp, against 12 and 2.
     - make layout in CI: Magic DRC 0 for laor_amp, laor_bias and
       laor_match. signoff's drc runs the kit's KLayout deck, as its help
       states, so the deck's form of Mn.e is the kit's and no fault of
       signoff; on the cells as drawn nothing fails under it, and Magic's
       count, gated by make layout, keeps the rule checked.
   * - E4
     - signoff labelled every row of the sign-off run schematic, because
       laor_bias and the two match capacitors had no layout.
     - serious
     - laor_bias drawn (mirrors interdigitated, end dummies), and C_blk and
       C_out drawn in a leaf of their own, laor_match; each has its layout
       key in signoff/laor.toml and a configuration of kind analog with one
       row on it alone (NREF current; the capacitance at 915 MHz). Only the
       inductors stay lumped.
     - signoff no longer labels any binding row schematic: its netlist
       column reads "configured" for every row whose bench instantiates
       laor, the word it gives when every cell comes from its layout (the
       same with Magic's own netlist of laor_amp in place of the merged
       one). The rows of benches that list the leaf cells (ds_benefit, the
       replica loops, core_a3) keep their schematics by design. The label
       was then kept in signoff/pending under a 'tool:' reason, wrongly
       (section 4, G2).
   * - E8
     - The kit draws an lv MOS instance's length and width once, with
       fixed sigmas, so the merged replica and the core each take one
       length draw: 5 % of core current before any threshold term, which no
       finger count changes.
     - serious
     - The bias is judged on its own share, the threshold and mobility
       terms with the length and width draws held at zero in a shadow copy
       of the kit's cards. That share read 3.49 % at first; the NMOS replica
       and its level-shift diode, which carried 82 % of it, were doubled
       (32 and 8 fingers, the core's finger and L) with NREF at 260 uA from
       a 2 um PMOS mirror (+0.14 mA of supply current). Nothing was upsized
       for the length draw.
     - laor recorded runs, section 18: threshold and mobility alone 2.79 %
       sigma of the mean over 20 seeds at tt, length and width alone
       4.68 %, all draws 4.14 %; section 19 sums the devices' shares to
       2.51 % on the leaf schematics.
   * - E11
     - A level-shifted diode can't hold the PMOS replica at the core's
       V_SD: the shift it would need moves from 0.44 V at ss_cold to
       0.96 V at ff_hot.
     - moderate
     - The replica's drain is held near VSS (about 70 mV) by a cascoded
       common-gate amplifier that compares it with a reference of nine
       units of its drain resistor; the replica then carries 9 x 3.75 less
       3.75 = 30 uA of the trimmed leg current, whatever the sheet
       resistance (laor design failures, F28 and F29).
     - Rows pmos_replica_loop_gain (30.7 to 192, opened at the hold
       amplifier's output since the replica is fed from OUT; at least 10)
       and pmos_replica_loop_pm (86.6 to 88.2 degrees) at five corners,
       the start-up row, and the planted fault replica_hold_swap. The DIBL spread record (section 7):
       the core PMOS current within -9.3 to +11.8 % at the kit's DIBL ends
       (-6.1 to +7.5 % before the replica was fed from OUT),
       against -42 to +101 % before.
   * - E1
     - The canceller was centred on the schematic: on the drawn stage it
       gained 4.49, 1.59, 5.55, 0.11 and -0.56 dB at tt, ss_cold, ss_hot,
       ff_cold and ff_hot. PG's wiring adds 30.7 fF to VSS and 14.8 fF to
       OUT, so the drive c is 2.04 drawn against 1.62 on the schematic.
     - serious
     - Sized on the extracted stage in three attempts (laor design
       failures, F38 to F40): the current alone, then C_c 3.0 um, then the
       replica source's filter at 12 pF. The third lifted the worst corner
       from -5.39 to -2.76 dBm, but broke the specification's model_iip3
       and ds_benefit rows (F42), so the signed-off centring stands and
       the two rows of the drawn stage stay open (signoff/pending). At the
       default the sign-off reads IIP3 -0.68, -4.26, 2.03, -5.41 and -1.87
       dBm and a benefit of 3.65, 0.84, 5.41, -0.88 and -1.53 dB with
       CANCEL at tt, ss_cold, ss_hot, ff_cold and ff_hot; at each corner's
       best trim code IIP3 reads 1.40, -1.75, 2.09, -1.76 and 5.28 dBm
       (E2).
     - Rows iip3_drawn (at least -2 dBm) and cancel_benefit (at least
       3 dB, CANCEL high against low) at five corners on the extracted
       stage, both open in signoff/pending naming F38 to F42; the cancel
       bench; the planted fault cancel_from_enable, caught by the row
       cancel_off_pmos.
   * - E2
     - No fixed PMOS current served every corner, and the trim (8 to 15
       units about code 100's 12) could not reach the best current.
     - serious
     - The trim is re-centred on code 100 and reaches down to the drawn
       stage's best at the cold corners: an always-on leg of 2 fingers
       and legs of 4, 8 and 16 fingers of IREF/12 give 1.67 to 25 uA of
       leg (a ninth to five thirds of the default 15 uA) in one
       interdigitated array with the PREF diode (laor design failures,
       F43 and F44). The current law that would follow the corners is not
       built (E7; signoff/pending, pmos_current_law).
     - laor recorded runs, sections 24, 26 and 27: IIP3 and the core PMOS
       current at the eight codes at five corners (codes 000, 100 and 111
       at the crossings), and past the trim's ends at 0.83 and 40 uA of
       leg. The best code brackets the best current at tt, ss_cold,
       ss_hot and ff_hot; at ff_cold both legs past the ends beat its best
       code 000 (signoff/pending, trim_reach). The datasheet lists the
       best code per corner.
   * - E5
     - IIP3 at -40 dBm tones lay 1.5 to 1.8 dB under the -30 dBm figure.
     - moderate
     - Not removed; it follows the centring, which stands (E1).
     - laor recorded runs, section 2, now at five corners from -40 to
       -25 dBm: at -40 dBm IIP3 lies 1.47, 2.05, 0.60, 1.57 and 0.78 dB
       under the -30 dBm figure at tt, ss_cold, ss_hot, ff_cold and
       ff_hot; the datasheet gives both; signoff/pending, level_sweep.
   * - E6
     - The core current spread 6.7 % (one sigma) with mismatch.
     - moderate
     - Judged on the bias's own share (E8).
     - The sign-off's 20 seeds at tt, and the record of 20 seeds at
       ff_cold, the corner of least IIP3, and at ff_hot (laor recorded
       runs, section 4, make mismatch) on the drawn stage at the default
       code: -6.82 to -4.47 dBm (sigma 0.67 dB) at ff_cold and -2.96 to
       -0.46 dBm at ff_hot, against the plan's aim of -4 dBm
       (signoff/pending, mismatch_aim).
   * - E7
     - The hot corners split by process, not supply, and the ff IM3 lay
       136 degrees from opposition.
     - serious
     - Decomposed on the fitted model (laor recorded runs, section 23):
       the cascode node's own IM3 turns the NMOS IM3 to about 138 degrees
       from the PMOS share at ff, against 146 to 162 degrees at tt and ss;
       the drive c turns by under 3 degrees over the corners. The law the
       records support is the weak-inversion cubic balance, core PMOS
       current proportional to (n U_T)^3 a3 / c^3 (a3 the NMOS's cubic
       term, c the drive): scaled to tt's best of 14.6 uA it asks 7.6,
       28.2, 5.7 and 17.6 uA at ss_cold, ss_hot, ff_cold and ff_hot,
       where the drawn stage does best at about 4, 36 or more, 6 and 8.5
       uA; the temperature term, U_T cubed, carries most of it. It is not
       built: IREF is flat with temperature, and the ff_hot share would
       still be off by two (signoff/pending, pmos_current_law).
     - Sections 23, 24 and 27 of the laor recorded runs (the drive c in
       magnitude and phase per corner in section 24). The law's currents
       were worked by hand from the sign-off's core_dc figures (a3/a1,
       gm/I_D and the core current) and section 24's drive, with n = 1.35.
   * - E9
     - With PG at VDD the off PMOS still carries current (0.82 uA at
       ff_hot), so a benefit read with CANCEL reads low.
     - moderate
     - CANCEL low pulls PG to VDD through the pull-up that EN uses; the
       row cancel_benefit is stated as conservative, and cancel_off_pmos
       bounds the off current at 2 uA (sign-off: 0.81 uA at ff_hot, under
       0.02 uA elsewhere).
     - laor recorded runs, section 25: with CANCEL low IIP3 reads -4.33,
       -5.10, -3.39, -4.53 and -0.35 dBm at tt, ss_cold, ss_hot, ff_cold
       and ff_hot, with the PMOS removed -4.40, -5.19, -3.45, -4.59 and
       -0.78 dBm: the CANCEL row reads 0.06 to 0.09 dB low, and 0.43 dB
       at ff_hot; the cancel bench prints the off current.

4. Review of the stage with the drain-held PMOS replica
-------------------------------------------------------

The stage with laor_amp, laor_bias and laor_match drawn and the PMOS
replica's drain held near VSS was reviewed on its sources, its extracted
netlists and its enable waveform, and run on its sign-off decks; a second
reviewer read the drawn stage and ran further cases (G5 to G7). The table
lists G2 to G7 with their fixes and cover. G1, a sweep of the PMOS current
on the drawn stage, concerns the canceller's centring and is not yet
entered. Figures are from the sign-off run on the extracted stage unless
the row names a record of the laor recorded runs or the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - ID
     - Failing case
     - Severity
     - Fix
     - Cover
   * - G2
     - signoff/pending held a 'tool:' row, extracted_label, saying that
       signoff was wrong to label the binding rows "configured".
     - moderate
     - None was wrong: in a configuration of kind models "configured" is
       signoff's word for the netlists the configuration names (here the
       extractions of laor_amp, laor_bias and laor_match), and it writes
       "schematic" only where a cell of a bench simulates from its
       schematic. The row is gone; the README and the datasheet say what
       the word means.
     - signoff/pending holds only open items; of the binding rows only
       ds_benefit reads schematic, as the specification states it.
   * - G3
     - The enable time was the last crossing of 98 % of the supply
       current, which the rising edge passes once: 275 ns at ss_cold while
       the current overshot by 12.3 % and stayed outside +-2 % until
       397 ns, and the core PMOS V_SG settled later still.
     - moderate
     - The function bench takes one value a carrier period (the supply
       current's mean, the amplitude's rms, the V_SG's mean) and prints the
       band settle of each: the end of the last period outside +-2 %,
       +-2 % and 0.5 mV of its final value. The enable time is the latest
       of the three. The PMOS hold loop's decoupling went from 3.0 to
       1.5 pF, which brought its unity gain back to 3.0 to 4.3 MHz (schematic, tt and
       ss_hot) after the
       replica's new source resistor had lowered it, and the enable time
       from 925 to 569 ns at ss_hot. The stage still overshoots (the
       supply current by 7.2 to 28.5 %, the amplitude by 1.7 to 15.5 %): VC's mirror is fed from the NMOS replica's own sink,
       so VC starts about 150 ns after EN; until then the replica's
       cascode is off, NREF winds up to 1.12 V at tt (0.71 V settled) and
       lifts the replica gate and G by 57 mV, and the core turns on with G
       too high. Halving VC's charging current cut the current overshoot
       at tt from 17 to 6 % with the enable time unchanged (build copies
       of the extracted netlist, not taken: it trims the overshoot and
       does not remove it).
     - Row enable_time, at most 1 us at every corner: 358 to 569 ns, set
       by the V_SG settle at every corner.
       laor recorded runs, section 22, with the waveforms in
       doc/laor_enable.png.
   * - G4
     - bench/bias_dc.sp loaded NREF and NB with typed copies of the NMOS
       replica's DC path and the PMOS mirror diode.
     - minor
     - The bench instantiates laor_nbias and laor_pbias themselves, from
       the netlists of their schematics, as the loads of NREF and PREF.
     - Row nref_current of signoff/laor_bias.toml: 239.8 to 258.2 uA
       (234 to 286 uA).
   * - G5
     - The PMOS replica's source resistor copied the lumped choke's 4.08
       ohm drop from VDD; with a real choke's DC resistance of 0.1 ohm the
       core PMOS current rose 37 % at tt (59.2 to 81.1 uA) and 44 % at
       ff_cold, the replica's not at all.
     - serious
     - The replica is fed from OUT through RSOURCE, the core's 1.5 kohm
       damping resistor, which CSOURCE (3.0 pF) holds to VDD at the
       carrier, so the choke's drop moves the replica and the core alike.
       RSOURCE's own 45 mV drop is matched in the gate feed: the 3.75 uA
       of XMSENSE_SOURCE flows through eight units of RSOURCE (RSHIFT1 to
       8, drawn in one row with it) from PB to PR, and PG is fed from PB,
       so the drop cancels whatever the sheet resistance. The hold loop is
       now opened at its amplifier's output (laor design failures, F33 and
       F34).
     - Row pmos_choke, at most 5 % from 4.08 to 0.1 ohm at every corner:
       0.30 to 1.41 %; planted fault replica_source_on_supply caught by
       it. laor recorded runs, section 20: IIP3 stays -5.74 dBm or better
       at any choke DC resistance from 0.1 to 4.08 ohm. PMOS loop rows
       at five corners; supply ripple record (section 6).
   * - G6
     - The PMOS bias legs in laor_amp mirrored NB, a gate voltage from
       laor_bias about 500 um away with separate VSS returns: 0.83 % of
       core PMOS current per mV between the cells' VSS.
     - serious
     - laor_bias sends a current, PREF (10 uA, two units at the centre of
       its PMOS mirror array), into MDIODE in laor_amp, drawn interdigitated
       with the legs it mirrors (MLEG, MLEG1, MLEG2; MLEG0 at the array's
       end).
     - laor recorded runs, section 21: at +-5 mV between the cells' VSS
       the core PMOS current moves at most 0.044 %, against 3.1 to 5.5 %
       before. LVS of laor_amp and laor_bias; Magic DRC zero.
   * - G7
     - The EN-low supply current was averaged over 45.75 carrier periods,
       where about 12 uA of the tone's current through the choke left
       -20 nA in the mean: -0.007 uA at tt against +0.014 uA at the
       operating point.
     - minor
     - EN stays low for 300 periods and the current is averaged over the
       last 100 whole periods; the 100 before must agree within 2 %.
     - The function bench's idd_off_ua: 0.0147 uA at tt against 0.0139 uA
       at the operating point, and 0.0006 to 2.10 uA over the five corners.

5. Departures from the plan
---------------------------

The plan was followed except in the details below, none of which changes
the architecture; each is listed with its reason and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Departure
     - Reason
     - Cover
   * - The PMOS replica's body is on its own source (PS), not on VDD.
     - The core PMOS has its body on its source (OUT), so a replica with
       its body on its source matches it with no body effect on either
       side. The two still sit in separate n-wells of the cross-quad.
     - LVS of laor_amp; the DIBL spread and mismatch records hold the
       replica's tracking.
   * - The Verilog-A model has the cascode node as a node of its own and
       gate capacitances that follow bias, beyond the plan's NMOS
       polynomial, PMOS law and network.
     - Without them the model's IIP3 missed the transistors' by up to
       4.4 dB (laor design failures, F24).
     - Rows model_iip3 and model_own_iip3 at the five corners.
   * - VC is pulled to VSS while the stage is disabled.
     - It stacks the cascode off under the core NMOS and cuts the
       disabled supply current (laor design failures, F23).
     - The function bench's settle time and disabled current.
