.. ===========================================================================
.. design_review.rst   review findings on the laor plan and their cover
.. ===========================================================================

laor design review
==================

The plan of laor was reviewed before any design work by reviewers who had
no part in it, working concrete cases by hand. A second reading of the plan
added cases C1 to C3. Each finding below carries its failing case, its
severity, the fix taken and the run or test that covers it. Figures are
from ``signoff run signoff/laor.toml`` on the leaf schematics (no layout
yet) unless a row says otherwise.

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
     - Core biased on the weak-inversion side, gm/ID 16.8 /V at tt.
     - core_dc row core_a3 (a3/a1 > 0): 5.7 to 21.6 /V2 over the five
       corners, covered. The plan's 20 /V2 at every corner is not reached.
   * - R2
     - Tones of 18 mV at G drive an undamped PMOS with 90 mV each and
       over-drive it.
     - serious
     - PG bootstrapped to OUT by C_b (15 fF), PMOS in moderate inversion
       (about 23 uA, gm/ID near 16 /V), sized from two-tone runs at -30 dBm.
     - ds_benefit 5.85 dB at tt, covered. The level sweep from -40 to
       -25 dBm is open (pending: level_sweep).
   * - R3
     - A between 3 and 5 moves the cancellation by x0.5 to x1.7.
     - serious
     - Low-Q output match (choke 10.6 nH, series 3.76 pF).
     - Open: make budget is not built (pending: budget).
   * - R4
     - A fixed PMOS current does not track the cancellation over
       temperature.
     - serious
     - None yet beyond a supply-referenced replica.
     - iip3 at five corners, -4.78 dBm worst (ss_cold), covered against the
       -8 dBm limit. The IM3 reduction at each corner is not yet measured
       (ds_benefit runs at tt only).
   * - R5
     - The PMOS replica sees neither the core's source voltage nor its V_SD.
     - serious
     - rppd of 835 ohm in the replica source copies the 12 mV choke drop.
     - Open: the DIBL spread run (pending: dibl_spread).
   * - R6
     - A cubic-only model cannot follow a cancelled stage.
     - serious
     - Two paths modelled apart, fitted from DC sweeps.
     - Open: the model is not built (pending: model).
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
     - tests/test_netlist.py (a misspelled name fails), covered. The same
       figure before and after the layout key waits for the layout.
   * - R9
     - The kit's default MOS branch omits gate resistance and NQS delay.
     - moderate
     - rfmode=1 on every core, cascode and core PMOS device.
     - Open: the recorded rfmode comparison and the extracted netlist
       (pending: rfmode_record, layout_laor_amp).
   * - C1
     - Nothing isolates OUT from G, so K cannot exceed 1.
     - serious
     - Held: a plain core gave K = 0.99 near 0.8 GHz. A cascode of five
       100 um cells with its gate on VDD, and C_c and C_b cut to 250 fF and
       15 fF.
     - sparam row k_factor, 1.19 worst (ff_hot), covered. The cascode is an
       architecture change awaiting review (pending: cascode_review).
   * - C2
     - Constant-current bias lets the cancellation ratio swing x1.7 cold and
       x0.6 hot, leaving about -9.5 dBm at -40 C.
     - serious
     - The swing is real, but its failing figure does not hold here: the
       NMOS alone is more linear than the case assumed, and IIP3 with the
       PMOS stays at -4.78 dBm or better at every corner.
     - iip3 at five corners, covered. No PTAT slope was added.
   * - C3
     - The model omits the NMOS second-order term that mixes into the PMOS.
     - serious
     - Rule for the model: even NMOS terms in the fit, and OUT and PG solved
       through C_c, C_b and the load.
     - Open: the model is not built (pending: model).
