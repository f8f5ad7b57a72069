.. ===========================================================================
.. failures.rst   design failures met on the way, with cause and fix
.. ===========================================================================

laor design failures
====================

Each failure below was met while the stage was sized and drawn. The first
five came from sizing sweeps of a stand-in netlist (ideal bias sources or ideal
replica currents in place of the bias cells) run outside the project; the
run that now covers each one is named with it.

1. Failures
-----------

The table lists each failure with its cause and fix.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 30

   * - No.
     - Failure
     - Cause
     - Fix, and the run that covers it
   * - F1
     - Rollett K fell to 0.99 near 0.8 GHz with a plain common-source core,
       and to 0.47 with C_c = 1 pF and C_b = 0.3 pF.
     - The gate-drain capacitance of a 1000 um core and the series C_c, C_b
       path couple OUT back to G.
     - A cascode (five 100 um cells, gate on VDD) between the core drain and
       OUT, and C_c cut to 250 fF, C_b to 15 fF. K is 1.39 at tt in the
       sparam bench.
   * - F2
     - The first PMOS (40 um, about 0.17 mA) made IM3 worse: -40 dBc against
       -59 dBc for the NMOS alone.
     - The PMOS path over-cancelled by about 20 dB. The NMOS cubic term left
       at the stage output is far smaller than the device's own a3, because
       the output and cascode compress a little.
     - PMOS cut to 8 um at about 23 uA, drive set by C_c and C_b from
       two-tone runs at -30 dBm. ds_benefit covers it.
   * - F3
     - More PMOS current (60 uA and up in 8 um) made IIP3 worse although
       the net IM3 stayed expansive.
     - Toward strong inversion the PMOS third-order coefficient falls through
       zero and changes sign, so it adds to the NMOS term.
     - The PMOS runs in moderate inversion (gm/ID near 16 /V). ds_benefit
       and twotone at every corner cover it.
   * - F4
     - NF read 5.1 dB at ss_hot with one 1000 um core device.
     - The kit's RF MOS model puts about 40 ohm of gate contact resistance
       in each instance, whatever its finger count (the input resistance at
       915 MHz read 42 ohm for 250, 500 and 1000 fingers). Its noise was
       half the source's.
     - The core is five 200 um cells in parallel and the cascode five
       100 um cells. The gate match then takes its real part from R_G
       (396 ohm). The noise bench covers it.
   * - F5
     - A mirror ratio of 31.25 by fingers gave 3.1 mA in the core, not
       2.5 mA.
     - The replica runs at V_DS = V_GS (0.45 V) and the core drain at
       0.64 V. DIBL gives the core about 25 % more current a finger.
     - The current is taken as it is (3.3 mA total, limit 8.5 mA) and the
       match and PMOS were sized at it. The core current moves from about
       1.8 mA (ss, 1.08 V) to 3.6 mA (ff, 1.32 V) because the cascode gate
       follows VDD and the diode replica does not. A cascoded replica is
       the planned cure.
   * - F6
     - The supply current of the first function run included the bench's
       10 uA reference.
     - The reference source hung from VDD.
     - The reference has a supply of its own in every bench.
   * - F7
     - The noise bench read NF 0.15 dB high at ss_hot (4.29 against 4.13 dB).
     - The source resistor carried an instance temp= of 16.85 C to make it
       noise at 290 K. ngspice gave it the noise of about 317 K instead.
     - The source resistor is noiseless (noisy=0) and F = 1 + the
       input-referred noise over 4 k 290 K 50 ohm. A hand calculation from
       the total input noise, less the source's noise at 105 C, gives the
       same 4.13 dB. The noise bench covers it.
   * - F8
     - The 8 um PMOS saw 95 mV per -30 dBm tone (its drive v_sg / v_g was
       4.3) and cut off on every beat; IIP3 moved 2.4 dB between -40 and
       -30 dBm.
     - C_c (250 fF) far above C_b (15 fF) held PG to G, so V_SG took the
       whole output swing plus the input.
     - C_c cut to 8 fF and C_b raised to 50 fF, so that PG followed OUT
       and the drive fell near 1.2 (26 mV a tone), PMOS 150 um at about
       0.4 uA/um: IIP3 held within 0.9 dB from -40 to -25 dBm at tt but
       1.85 dB at ss_cold, on the first bias. On the cascoded bias the drive
       was raised again (F18), and the level_sweep record (3.9 dB at tt)
       carries the case in the pending list.
   * - F9
     - The PMOS gains 4.7 dB of IIP3 at tt but 0.8 to 1.7 dB at ss_cold,
       ss_hot and ff_cold, and costs 3.5 dB at ff_hot.
     - The PMOS is driven from OUT, so its IM3 goes as the cube of the
       gain A, which spans 2.9 (ss, 1.08 V) to 4.7 (ff, 1.32 V) while the
       core current follows VDD (F5). At ff_hot the NMOS IM3 left at the
       output is small and 83 degrees from the PMOS share: there the
       core's cubic term, after its second-order products mix again, is no
       longer positive, so any PMOS current adds IM3.
     - The core current held by the cascoded replica at VC (F11), so that
       S21 holds within 13.8 to 14.7 dB over the corners, and the
       drive re-sized on that bias (F18): ds_benefit_corners reads 3.4 to
       5.4 dB at four corners and 0.19 dB at ff_hot, where the IM3 products
       are 136 degrees apart. The 3 dB aim at ff_hot is in the pending list.
   * - F10
     - With the cascode gate on its own port VC, decoupled by 2 pF, K fell
       to 0.98 at ff_hot near 1.15 GHz on plain devices (rfmode=0).
     - 2 pF is about 70 ohm near 1.2 GHz, and a cascode whose gate sees an
       impedance there feeds OUT back to X and G. With VC held ideally K
       read 1.77.
     - VC decoupling raised to 20 pF (K 1.17) while C_c was 250 fF; once
       C_c fell to 20 fF a single 5 pF MIM keeps K at 1.59 or more
       extracted (F14). The stability record covers it.
   * - F11
     - A low-voltage cascode replica (the reference current dropped
       through an rppd from the cascode's gate node to the replica's gate)
       left the replica cascode in triode at ff_hot: 0.11 V of V_DS against
       0.19 V of V_DSsat.
     - At ff_hot the replica V_GS is only 0.36 V, and the rppd's drop
       falls from ss_cold to ff_hot while the V_DS the core needs rises.
     - An rppd and a diode shift the cascode drain 0.19 to 0.27 V above the
       replica gate, and VC comes from a strong-inversion diode fed by a
       mirror of the replica. The core current stays within 2.4 % of its
       1.2 V value at 1.08 and 1.32 V (row core_vdd_spread); the shift
       closes a local loop, covered by the replica_loop and startup rows.
   * - F12
     - Enable settling rose to 619 ns at tt and 660 ns at ff_hot, against
       the function bench's 800 ns window.
     - The NREF mirror on L = 4 um, its reference leg at 10 uA, slewed its
       6 pF of gate capacitance slowly.
     - Reference leg at 20 uA, with a cascode whose gate sits on the IREF
       pin. The function bench covers it.
   * - F13
     - The kit's KLayout deck refused the 10 pF replica-gate MIM and the
       20 pF VC MIM (rule MIM.g, at most 5625 um2 a device).
     - One square per capacitor in the schematic; LVS compares each MIM's
       area and perimeter, so the drawing alone could not split them.
     - Each decoupling capacitor is drawn as several MIMs in the schematic
       too (replica gate 2 x 5 pF). drc in signoff/laor_amp.toml covers it.
   * - F14
     - With VC decoupled by 20 pF, enable settling rose to 670 to 780 ns
       and the transient gain at ss_cold read 11.2 dB against 14.6 dB of
       S21, since VC had not settled when the bench measured.
     - About 10 uA charged 20 pF through 0.87 V.
     - VC decoupling cut to one 5 pF MIM (K 1.59 or more extracted, once
       C_c was 20 fF) and the VC mirror doubled to about 20 uA: settling is
       208 to 350 ns. The function bench covers it.
   * - F15
     - Merging the extracted fingers into one device a net set (w summed,
       ng the count) read S21 2 dB and IIP3 2.4 dB higher than the 800
       fingers as extracted.
     - The kit divides the lv devices' outer fringe capacitance by ng, so
       the merged device lost about 0.4 pF of gate capacitance.
     - laor/extracted.py merges fingers with m = count and mean junction
       terms; gate capacitance, current and gm match the fingers, and the
       two-tone takes 36 s against 861 s. tests/test_extracted.py covers
       the merge.
   * - F16
     - LVS found OUT shorted to the substrate after a change of guard-ring
       spacing.
     - Magic read device cells of an earlier run from the working folder,
       because their names matched.
     - make layout removes ``build/layout/*.mag`` before it draws.
   * - F17
     - The extracted laor_amp read S11 of -7.25 dB at tt and -7.87 dB at
       ss_cold, against -9.9 dB on the schematic.
     - The drawn gate carries about 0.7 pF more than the schematic's: the
       per-finger fringe (F15) and about 0.3 pF of G wiring.
     - The 0.17 pF shunt MIM at G is removed and the series L kept at
       19 nH: S11 is -9.0 dB or better at the five corners, extracted.
   * - F18
     - Once the core was cascoded at VC (V_DS 0.3 V), the canceller of F8
       gained only 1.05 dB of IIP3 at tt, under the specification's 3 dB.
     - The core's a3/a1 rose from 10.7 to 15.1 /V2 at its lower V_DS, so
       the PMOS share sized on the first bias fell short.
     - C_c raised to 20 fF and C_b cut to 8 fF, which raises the drive to
       about 36 mV a tone: ds_benefit 5.38 dB at tt and 0.19 to 4.47 dB
       at the other corners. The G to OUT path is then over the plan's
       8 fF (pending: g_out_coupling).
   * - F19
     - LVS found PG shorted to OUT when C_b shrank to a 2 um square.
     - The stack from C_b's top plate (OUT) down to its track met the
       Metal5 stub of its bottom plate (PG) passing the same height.
     - C_b is turned over, top plate on PG, so each plate's stub ends at
       its own track. lvs in signoff/laor_amp.toml covers it.
   * - F20
     - The first DIBL-spread trial changed nothing, even with CFL scaled a
       thousandfold.
     - The kit's .spiceinit puts $PDK_ROOT's model folder on ngspice's
       source path, which wins over the folder of the including file, so
       the altered copy was never read.
     - The recorded run points PDK_ROOT at the altered copy of the kit.
   * - F21
     - Magic's own DRC count rose from 26 to 30 when the replica cascode got
       its dummies; the kit's KLayout deck passed.
     - The dummies' Metal3 strap ran 0.21 um from REPLICA_X's, under the
       0.24 um that Magic's M3.e asks of wide metal.
     - The strap starts 0.2 um above the row centre, 0.3 um from
       REPLICA_X: Magic's count is back to 26. drc in
       signoff/laor_amp.toml covers the kit's rules.
   * - F22
     - A schematic run after a change to laor_nbias read the same figures
       as before it, to the last digit.
     - laor_amp's schematic in the sign-off configuration is the
       concatenated netlist that the layout rule writes; make netlist
       rewrites the leaves but not that file.
     - The bench targets of the Makefile now list that file among their
       prerequisites with VIEW=sch, so a schematic run rebuilds it.
   * - F23
     - With EN low, VDD drew 2.24 uA at ff_hot (extracted), against the
       1 uA of the bias plan.
     - At V_GS = 0 and 1.32 V the PMOS canceller leaks 1.09 uA and the
       core stack 1.02 uA; VC floated down to 0.07 V only, so the cascode
       stayed barely off. The bias cells add 0.11 uA.
     - VC is pulled to VSS while disabled (MVCOFF in laor_nbias), which
       cuts the stack to 0.73 uA: 1.94 uA extracted, settling within
       19 ns of before. The canceller's share can only be cut in
       laor_core (a drain switch gated by VC gave 0.91 to 1.08 uA but
       moved IIP3 by up to 2.5 dB); the bias plan's 1 uA stays pending.
   * - F24
     - The first Verilog-A model (NMOS polynomial, PMOS law in V_SG alone,
       a three-port network of G, PG and OUT with a fixed cascode lag) read
       IIP3 4.4 dB under the transistors at ss_hot and 1.9 dB over them at
       ff_hot; 1.2 dB under at tt.
     - OUT is both the PMOS source and its V_SD, so the PMOS current moves
       with OUT beyond its V_SG (DIBL of the 0.13 um device); the gate
       capacitances of both devices move with bias; and the cascode's pole
       moves with the current (phase of the NMOS path from -31 to -7
       degrees over +-80 mV of gate bias at ff_hot).
     - The PMOS law takes V_SD (three PMOS sweeps at three V(OUT)), the gate
       capacitances follow their bias (admittance at nine bias offsets),
       and the cascode node is a node of the model with its own law, joined
       to G, PG and OUT through a four-port network. The model bench
       (model_iip3 row, the model's two-tone at 0.5 ps) reads 0.02 to
       1.01 dB over the five corners, 1.01 dB worst (ss_hot).
   * - F25
     - The model's block run at ss_cold fell back to a transient operating
       point (gmin and source stepping failed), and a DC sweep that started
       a whole span from the operating point did the same.
     - The stage's first operating point needs more Newton iterations than
       ngspice's default at -40 C; a sweep's first step of 0.25 V is too
       long a jump.
     - itl1=500 in bench/model_blocks.sp, and every sweep runs outward
       from the operating point in two halves. laor/command.py fails a run
       whose source stepping fails (the fall-back to a transient operating
       point); failed gmin stepping that source stepping completes passes.
   * - F26
     - A model fitted with the gate-capacitance tables taken with VC free
       disagreed with the DC transfer by up to 26 % in transconductance at
       +-80 mV of gate bias.
     - Moving G's DC level draws current through the NMOS replica's 360 ohm
       feed, which moves the replica and with it VC; the cascode then sits
       at another bias in each row of the table.
     - VC is held in the DC sweeps and in the bias tables alike (bench
       model_blocks.sp); the transconductance from the tables then agrees
       with the DC transfer within 1.3 %.
   * - F27
     - The first draw of laor_bias had 56 Magic DRC errors, all Metal2
       spacing (M2.b): along the NB mirror's Metal2 gate bar and at the
       gate contacts of MCASCODE.
     - Over fingers 0.3 um wide, the kit's 0.32 um gate-to-contact gap puts
       a pair's Metal2 gate bar 0.18 um from the strips' Metal2; at
       l = 0.5 um the generator's own gate Metal2 lies 0.1 um from them.
     - A pair whose gates are joined in Metal2 takes a 0.4 um gap over
       narrow fingers, and so does any finger longer than 0.13 um and at
       least 0.6 um wide (layout/draw.tcl, gate_options). make layout now
       fails on any Magic DRC error in laor_bias or laor_match.
   * - F28
     - The first drain-hold amplifier of the PMOS replica, a common-gate
       pair without cascodes, left SENSE 3.5 to 22 mV above REFERENCE over
       the five corners (schematic), so the core PMOS current ran 4 to 30 %
       over its law, 84 uA at ff_hot against 59 uA at tt.
     - The kit's lv devices shift their threshold with V_DS even at 2 um
       (their halo implant): MSENSE works at 0.5 to 1.0 V of V_DS, the
       diode MREFERENCE at its V_GS. With ideal current sources and 4 um
       pairs the offset was still 8.5 to 15 mV.
     - Matched cascodes MSENSE_CASCODE and MREFERENCE_CASCODE hold MSENSE's
       drain at MREFERENCE's: the offset is -1.3 to 3.0 mV and the core
       PMOS current 57.1 to 61.7 uA over the five corners (core_dc on the
       schematic).
   * - F29
     - With the replica's drain tied straight to RSENSE, the supply current
       with EN low at ff_hot rose from 1.97 to 2.65 uA (function bench,
       schematic).
     - The replica is off with its gate pulled to VDD, but its 88 um of
       width leaks at 105 C, and RSENSE gave that leakage a path to VSS
       that the old diode replica, cut off by MENABLE, did not have.
     - MDRAIN, an NMOS switch on ENABLE between the replica's drain and
       SENSE: 2.04 uA at ff_hot, and 1 mV of drop when on.
   * - F30
     - Magic's DRC of the drawn laor_amp listed 30 M3.e, 8 M4.e and 2 Cnt.c
       boxes (26 errors by its count) while signoff's KLayout deck read zero.
     - The VSS strap under the core row, the cascode drain straps and the
       cross-quad straps stood 0.21 um from wide Metal3 and Metal4 bands,
       where M3.e and M4.e ask 0.24 um beside a line over 0.39 um wide; the
       kit deck's form of Mn.e finds none of these. The substrate tie's
       diffusion ended at its contact's ends.
     - The straps moved 0.015 to 0.03 um, no line thinner, no via removed;
       the tie's diffusion runs 0.1 um past the contact. Magic's count is
       zero and make layout fails on any other count or an unread one.
   * - F31
     - The model's block run at ss_cold stopped on the NMOS gate sweep's
       last step, 0.248 V above the operating point (0.819 of 0.821 V):
       no operating point by gmin or source stepping, and none by a
       transient. A first fix, both halves of the sweep cut to 0.20 V,
       moved the model's IIP3 at tt by -0.35 dB and took the model_iip3
       row to 1.505 dB there, over its 1.5 dB.
     - With the doubled NMOS replica the forced gate drives more current
       into the replica gate's feed at the sweep's top end, where the
       stage draws several milliamps through its forced OUT. The sweep's
       low end must turn the NMOS off, since the model takes the current
       left there as the other branches'; 0.20 V below the operating point
       does not quite.
     - The gate sweep runs 0.25 V down and 0.20 V up (span_g and span_g_up
       in bench model_blocks.sp); the model fits over +-0.12 V. The
       model_iip3 row reads 0.15 to 1.17 dB over the five corners.
   * - F32
     - The RF-branch run of the rfmode record (core devices on rfmode=1,
       leaf schematics, tt) stopped its two-tone at 50 fs: timestep too
       small, with trouble reported on the nodes of the PMOS replica's
       nine-unit reference chain.
     - A numerical start of the transient: it passes with the RF branch on
       the NMOS core and cascode alone, or on the PMOS alone, and with
       both on it passes at reltol 1e-4 or with a 1 ps step in place of
       the bench's 5 ps and 1e-5 (runs of the recorded deck by hand, 2 ns
       each). The same deck on plain devices runs, and so does every
       sign-off two-tone.
     - Not fixed: the two-tone bench keeps its converged 5 ps step and
       tolerance, which every recorded IIP3 is taken at. The record lists
       the run as failed and signoff/pending keeps it (rfmode_twotone).
   * - F33
     - With the PMOS replica fed from OUT and its gate decoupling CDEC
       moved from VDD to the replica's source PS, so that the replica's
       gate would follow its source at the carrier, the hold loop's gain
       stopped falling above 10 MHz and stayed near 0.45 at 175 to 185
       degrees out to 100 MHz: about 7 dB of gain margin (loop bench, tt,
       schematic).
     - The replica drives PS as a source follower (about 0.8 mS into
       RSOURCE and CSOURCE), and CDEC carried PS back onto PR, the
       replica's gate: a positive feedforward path around the hold
       amplifier.
     - CDEC stays on VDD, and CSOURCE (3.0 pF, PS to VDD) keeps 96 % of
       OUT's carrier off the replica's source instead. The loop reads 87 to
       89 degrees of phase margin at five corners.
   * - F34
     - The PMOS replica loop's signed gain, read with the probe at the
       replica's gate as before, came out at -570 at ss_cold and -1325 at
       ff_cold (+581 at tt) on the OUT-fed replica, while the stage started
       and an operating point with 1 nA pushed into PR moved PR by
       +16.5 uV, the sign of a stable loop.
     - The replica's source follows OUT, so a second loop runs from PR
       through PG, the core PMOS, the choke's 4.08 ohm and PS back to the
       replica. With the main loop opened at the replica's gate, that
       second loop has a gain of about three at the cold corners, and
       double injection there reads the main loop over one minus it.
     - The loop is opened at the hold amplifier's output (the drain of
       MSENSE_CASCODE), which both loops pass: 30.7 to 191 at five
       corners, 88 degrees of margin. A latched hold reads about zero
       there (planted fault replica_hold_swap: 1e-4), so the row's limit
       was raised from 0 to 10.
   * - F35
     - With the PMOS replica fed from OUT, the model's IIP3 missed the
       transistors' by 4.84 dB at ss_cold, 3.33 dB at ss_hot and 2.14 dB
       at ff_cold (model_iip3, at most 1.5 dB).
     - The model's block runs force PG and read the current into OUT. The
       feed resistor from PR to PG then carries up to 14 uA, which the hold
       amplifier cannot supply, so the replica's current moved with the
       forced PG, and it now flows from OUT: the PMOS law took the
       replica's current for the core PMOS's.
     - The block runs hold the replica's source PS at its operating point
       (laor.model finds PS in either view and adds its forcing source), so
       RSOURCE loads OUT as the damping resistor it is and the replica
       draws from the source: 0.06 to 0.80 dB over the five corners.
   * - F36
     - The first draw of laor_pbias's NOR (its ENB and CANCELB PMOS in
       series, two fingers of one diffusion with their gates apart) stopped
       in the channel router: the Metal2 of ENB's gate met CANCELB's.
     - At the kit's strip width the two gate contacts of l = 0.13 um
       fingers lie 0.51 um apart, so the 0.4 um landing of one gate on its
       track comes 0.18 um from the other gate's climbing Metal2, under
       the 0.21 um rule.
     - The pair is drawn with gate_to_diffcont 0.25 (strips 0.12 um wider),
       which sets its gates 0.63 um apart; Magic's DRC reads 0 and
       signoff's LVS of laor_amp matches (make pex).
   * - F37
     - With the NOR's ENB PMOS on the VDD side, the bias_tt cell check
       (make cell-check) failed: ngspice printed "Pivot for step = 342 not
       found" inside the gmin stepping of one trim code's operating point,
       and six singular-matrix warnings against one before; its figures
       agreed with the inverter's to four digits.
     - The series node adds an unknown that changes the matrix's pivot
       order; the direct Newton solve of some trim codes then fails at
       the rppd chains' inner nodes and gmin stepping is taken.
     - The CANCELB PMOS stands on the VDD side and the ENB PMOS at ENABLE,
       the same gate: bias_tt, bias_ss, bias_ff and enable_tt pass, their
       figures within 2 nA of the inverter's (bias_ss and bias_ff still
       print five and seven singular-matrix warnings that gmin stepping
       clears, against none before).
   * - F38
     - Centring the canceller on the drawn stage by its current alone (first
       of three attempts at IIP3 of at least -2 dBm and a canceller benefit
       of at least 3 dB at every corner). With the PMOS bias's always-on
       leg redrawn from 4 to 32 units of the first trim at code 000 (C_c
       3.6 um), the worst of the five corners read -4.41, -5.83, -4.55,
       -3.40, -4.00, -4.85 and -4.81 dBm at 4, 8, 16, 20, 24, 28 and 32
       units, against -5.39 dBm at the first default of 12 units. ss_cold
       never rose over -3.18 dBm (20 units) and fell to -4.85 dBm at 28,
       while ff_cold rose from -5.83 (8) to -0.19 dBm (32) and ff_hot from
       -1.73 (16) to 1.23 dBm (32). The PMOS removed reads -4.40, -5.19,
       -3.45, -4.59 and -0.78 dBm.
     - ss_cold and the ff corners ask opposite currents: ss_cold 20 units
       (about 82 uA of core PMOS), ff_cold and ff_hot 32 or more (about
       170 uA). The IM3 decomposition of the fitted model (laor recorded
       runs, section 23) finds the cascode node's own IM3 turning the NMOS
       IM3 to about 138 degrees from the PMOS share at ff, against 146 to
       162 degrees at tt and ss; the fixed ratio of the PMOS current to the
       reference follows neither.
     - Not enough alone; the drive and the replica's source filter were
       sized with it (F39, F40). Runs: ``signoff sim signoff/laor.toml
       twotone --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 --at
       trim_code=0 -D amp=DIR/laor_amp.spice -D
       extracted=DIR/laor_amp.sim.spice`` on netlists written by
       ``python3 -m laor.variants DIR --legs N`` (and ``--remove-pmos``);
       the sweep of the final stage is the laor recorded runs' section 24.
   * - F39
     - Second attempt: the drive c lowered. On the drawn stage c = v_sg /
       v_g is 2.04 at tt (176.7 degrees) against 1.62 (186 degrees) on
       the schematic, since PG's wiring adds 30.7 fF to VSS, which raises
       c, beside 14.8 fF to OUT. With C_c 3.0 um for 3.6 um at 20 units the
       five corners read 1.82, -2.45, 1.10, -2.70 and -0.37 dBm (worst
       -2.70, against -3.40); at 24 and 28 units ss_cold fell to -3.27 and
       -4.15 dBm. At tt and ss_cold, C_c 4.2 um gave 0.31 and -3.98 dBm, C_b
       1.5 um 1.16 and -3.42 dBm and C_b 3.0 um 1.85 and -2.54 dBm.
     - A lower drive asks more PMOS current for the same cubic term, and
       ss_cold, whose PMOS share over-cancels at higher current, gains
       from it; ff_cold still asks more current than ss_cold can take.
     - C_c 3.0 um (about 14 fF) kept, C_b as drawn. Runs as F38, with
       ``--cc`` and ``--cb`` of laor.variants; the drive is the drive bench
       of the laor recorded runs (section 24).
   * - F40
     - Third attempt: the replica's source kept off OUT's beat. The two-tone
       IM3 of the drawn stage is lopsided (at tt, 20 units, C_c 3.0 um: 9.14
       dBm on the lower side, 1.82 dBm on the upper), the mark of a
       product through the 10 MHz tone spacing. CSOURCE of 3 pF with the
       1.5 kohm RSOURCE passes most of OUT's 10 MHz beat to the replica's
       source, PS. With 12 pF, 20 units and C_c 3.0 um the corners
       read 2.21, -2.19, 1.19, -2.36 and -0.24 dBm (worst -2.36); at 22
       units -2.50 dBm at ss_cold and -1.56 dBm at ff_cold. CDEC doubled
       twice (6 pF) gave ss_cold -2.92 against -3.18 dBm but slows the
       hold loop that sets the enable time (F33's CDEC was halved for it).
     - The beat's path is one part of the second-order interaction;
       the rest (the cascode node, F38) is not reached by it.
     - CSOURCE 12 pF, as two 6 pF MIMs (F41), with the legs at 25 uA for
       code 100 (20 units of the first trim) and C_c 3.0 um was drawn and
       signed off: 2.18, -2.29, 1.49, -2.76 and -0.55 dBm at the five
       corners, the canceller gaining 6.56, 2.87, 4.93, 1.81 and -0.12 dB
       (cancel bench). It broke two rows of the specification and was
       taken back (F42).
   * - F41
     - signoff's DRC of laor_amp failed MIM.g (largest MIM 5625 um2) on the
       first 12 pF CSOURCE, one MIM of 89.4 um side; Magic's own DRC of the
       cell read 0.
     - The kit's largest MIM device is 75 um square; Magic's DRC did not
       flag the larger one.
     - CSOURCE drawn as two MIMs of 63.2 um side, in the schematic as
       CSOURCE[1:0]; signoff run signoff/laor_amp.toml passes.
   * - F42
     - The stage of F40, signed off with ``make signoff``, missed the
       specification's model_iip3 at tt (3.12 dB), ss_hot (1.54 dB) and
       ff_cold (1.81 dB), at most 1.5, and its ds_benefit at tt on the
       schematic (2.39 dB, at least 3). With C_c back at 3.6 um (12 pF, 20
       units) ds_benefit read 3.01 dB but the model still missed by 2.58 dB
       at tt and 1.59 dB at ff_cold; at 16 units it missed by 1.51 dB at tt
       while the drawn stage's worst corner read -4.64 dBm.
     - The model holds PG's feed at a fixed voltage, while on the
       transistors OUT's 10 MHz beat reaches PG through the replica's
       source and hold. Near the deeper cancellation that beat term sets
       the IM3's lopsidedness, and the model's has the other sign: at tt
       (C_c 3.6 um, 20 units) the model's IIP3 is -1.07 dBm on the lower
       side and 2.77 dBm on the upper, the transistors' 3.12 and 1.51 dBm.
       On the schematic, whose PG lacks the drawn 30.7 fF to VSS, the drive
       is 1.62 against 2.04, and a lower C_c leaves too little of it.
     - C_c, CSOURCE and the default current returned to the signed-off
       3.6 um, 3 pF and 12 units; the trim alone was re-centred (4 to 18
       units about code 100's 12, laor recorded runs, section 24). The
       drawn-stage rows stay open with these attempts as their record, and
       the model's beat path is in signoff/pending (model_beat). Runs:
       ``signoff sim signoff/laor.toml twotone model --corner
       tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -D
       amp=DIR/laor_amp.spice -D extracted=DIR/laor_amp.sim.spice`` and
       ``signoff sim signoff/laor.toml ds_benefit --corner tt --samples 0
       -D netlist=DIR`` on copies of the netlists with C_c and MLEG2
       redrawn.
   * - F43
     - The trim of F42 (4 to 18 units of 1.25 uA about code 100's 12) did
       not reach the best PMOS current at ss_cold, ff_cold and ff_hot: its
       code 000 read -4.41, -5.19 and 0.93 dBm there, and IIP3 still rose
       toward lower current.
     - The drawn stage drives the PMOS harder than the schematic (c of
       about 2.04 against 1.62, E1), and at the cold corners and at
       ff_hot its best IIP3 comes at about 4 to 9 uA of core PMOS, under
       the 16 to 22 uA of the trim's lowest code. The sweep at 1, 3, 5 and 7 units
       (laor recorded runs, section 27) found -1.61, -0.99 and 4.99 dBm
       at 1 unit there.
     - The legs count fingers of IREF/12 (the PREF diode 12 fingers, the
       always-on leg 2, TRIM0 4, TRIM1 8, TRIM2 16): code k gives 2 + 4k
       fingers, 1.67 to 25 uA of leg, code 100 still 15 uA, in one
       interdigitated array of 21 drain strips. laor recorded runs,
       section 24, the PMOS sweep on this trim (F44 for the finger width).
   * - F44
     - With the trim of F43 drawn in fingers 0.3 um wide, the sign-off's
       ds_benefit_corners read -0.01 dB at ff_hot (at least 0; 0.00
       before), on the schematic.
     - Twelve diode fingers at 10 uA run at two thirds of the old current
       density, so PREF's V_GS fell and the legs, whose drains sit higher,
       gave about 1 % more core PMOS current (65.90 against 65.14 uA at
       ff_hot); at ff_hot the canceller's benefit on the schematic is
       about zero, and that moved it under.
     - The array's fingers drawn 0.2 um wide, the old density; ds_benefit
       at ff_hot reads 0.00 dB again (``signoff sim signoff/laor.toml
       ds_benefit --corner ff_hot --samples 0 -D netlist=DIR`` on copies
       of the leaf netlists; 0.3 um fingers 6 um long gave 0.01 dB but a
       wider array). The sign-off of this stage covers it.

