Design review
=============

The plan was reviewed before any circuit work by reviewers who had only the requirements
and the plan. Each finding below was worked out by hand from the kit's models and fixed in
the plan before design started. A second reading of the plan later added the last row.
The status column says what the named run shows today. Runs (T1 to T4, U2, M1 to M4 and
the others) are those listed at the end of the datasheet, and their letters are never those
of a review's findings.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 20 12

   * - Item
     - Failing case
     - Severity
     - Fix taken
     - Test or run that covers it
     - Status
   * - R1
     - Pseudo-resistor sized at typical falls several hundred times at ff and 85 C, which moves the
       high-pass corner to tens of hertz and costs gain and noise at 100 Hz.
     - blocks gain, noise, function
     - Sized at ff_85C_1v98 for at least 1 Tohm at 0 V and with 50 mV per device.
     - ``pseudoresistor`` bench at every corner (rows ``pseudoresistor_*``); ``ac`` and ``noise`` at ff_85C_1v98
     - Met in T4 with the thick-oxide pseudo-resistor (D2): 4.76 Tohm at 0 V and 1.54 and 13.1 Tohm with
       50 mV a device at ff, extracted. Before it, 0.27 Tohm at ff (T1 to T3).
   * - R2
     - Junctions and ngspice's gmin from XN to a rail beat the pseudo-resistor, so the op-amp offset
       reaches OUT five to nine times larger.
     - blocks offset
     - Every conductance on XP lands on VREF and on XN lands on OUT (single pfet_01v8_lvt switches,
       wells tied to those nodes), gmin 1e-15.
     - ``offset`` prints the DC gain (OUT - VREF)/(XN - XP) in every sample (row ``offset_dc_gain``);
       ``ac`` reruns with gmin ten times lower (row ``gmin_shift``)
     - Met in T1: DC gain 0.9996 to 1.0004 over 30 samples; the corner moves 0.05 % at ff. At tt and ss the corner follows gmin (row held at ff only).
       Since the rework (D2) the switch wells go to VDDA once open, and their leakage lifts XP
       and XN alike (D3); in T4 the DC gain is 0.999 to 1.0014 and the corner moves 3.94 % at ff.
   * - R3
     - Junction conductance on XP and XN is noisy in silicon but silent in ngspice's .noise.
     - hidden miss of noise
     - Few, small junctions on XP and XN, Cin of 41 pF, and a printed estimate of their 4kTG noise.
     - ``noise`` bench at every corner with ``junction_estimate_uvrms``; pytest of the estimate with
       1 pA and 2 pA junctions
     - Run in T1: estimate 0.12, 0.04 and 2.75 uVrms at tt, ss and ff; 4.69 uVrms with .noise at ff. Pytest passes.
       The estimate is now shot noise of the devices' own current (F4): 0.07, 0.08 and 1.37 uVrms,
       4.24 uVrms with .noise at ff (T4).
   * - R4
     - Fast-settle release at a common-mode trough leaves the inputs 180 mV off VREF, and a standard-threshold
       mirror pushes the pair into triode at ss, -20 C and 1.62 V.
     - blocks function at ss
     - pfet_01v8_lvt mirror and second stage, input window VREF +/- 180 mV with the tail saturated.
     - ``channel`` at ss_m20C_1v62 released at the crest and at the trough (row ``function_trough``);
       ``opamp`` gain over the window (rows ``opamp_window_low`` and ``opamp_window_high``)
     - Met in T1: 33.862 dB at the trough and 33.867 dB at the crest at ss; op-amp gain within 0.6 dB over the window.
   * - R5
     - An electrode offset that arrives at enable leaves 5 to 7 mV at OUT if the switches open after
       five cycles.
     - blocks ready_settled
     - SETTLE lasts 24 + SETTLE_COUNT cycles and WAIT 8 cycles, 1.65 ms at most.
     - ``wake`` bench, two channels with SETTLE_COUNT 0 and 15, offsets stepped at the EN edge
     - Met in T1: ready at 1.63 ms, OUT within 0.22 mV of VREF for 1 ms after, both offsets, every corner.
   * - R6
     - 20 fF of XP/XN imbalance and 75 dB of op-amp CMRR add up to 59.6 dB.
     - removes the margin
     - Cf doubled to 0.82 pF, imbalance under 20 fF, op-amp CMRR at least 80 dB.
     - ``cmrr`` bench over 30 mismatch samples, with ``cmrr_xn_20ff_db`` for 20 fF more on XN
     - Met on the schematic in T1: worst CMRR 74.2 dB; 63 to 66 dB with 20 fF more on XN. Extracted run not yet possible.
   * - R7
     - In fast-settle, Ron of S- and C_XN put a pole in the feedback path, and the phase margin falls
       to 39 to 48 deg at ss.
     - blocks settle_phase_margin
     - GBW near 150 kHz and Ron of S- at most 8 kohm at ss.
     - ``stability`` bench in settle mode with the real switches at every corner
     - Met in T1: 78.2, 81.6 and 74.2 deg at tt, ss and ff. The planted Miller-capacitor fault drops it to 17 to 27 deg.
   * - R8
     - VDDD rising with EN high leaves the sequencer in a random state.
     - minor
     - EN low during power-up is a requirement of the macro. Unused state codes decode to OFF, and
       every flop resets to zero, which is OFF.
     - Icarus reset test from EN low at power-up (row ``sequencer_reset``); Verilator bench from every
       state code and count (row ``sequencer_bench``)
     - Met in T3: no unknown output after reset, 0 failures in the bench.
   * - P1
     - The drawn array could carry 100 fF more on XN than on XP. CMRR then falls to about 52 dB while
       gain and noise on the extracted core and CMRR on the schematic all pass.
     - hidden miss of CMRR
     - The cmrr bench moves to the extracted op-amp and array with the XP and XN wires, and the
       array gets its own row on the extracted XP/XN imbalance (20 fF at most).
     - extracted ``cmrr`` and the array's imbalance row, with the layout
     - Built. The drawn array's own row reads 0.17 fF (T4), and the planted XN detour, 66 fF, is
       caught (T4). The cmrr bench runs on the extracted core: 73.2 dB worst of 30, 63.3 to
       65.4 dB with 20 fF more on XN (T4).

Review of the first circuit
---------------------------

The channel at first-cut transistors was read as netlists, benches and waveforms, run from a
clean clone, and run at nine crossings outside the three corners. Its findings, and what the
named runs show now:

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 20 12

   * - Item
     - Failing case
     - Severity
     - Fix taken
     - Test or run that covers it
     - Status
   * - C1
     - At 85 C the p+ drains on XP and XN (S+, S- and the first pseudo-resistor device) are
       forward-biased by the common mode and the output swing against wells on VREF and OUT,
       and rectify it. Tone gain with the release at a trough: 33.21 dB at ff_85C_1v98.
     - blocks function at 85 C
     - Three attempts (Function at every release phase, attempts 1 to 3). The one that met the
       row, a thick-oxide pseudo-resistor with well buffers for the switches, was reviewed as a
       changed plan (V1 to V5) and not kept, because it loses the DC point of XP at -20 C and,
       by V1, the output offset.
     - ``function_release``: channel at every corner with the release at -90, -45 and 0 deg
     - Met in T4 with the reworked DC path (D2): 33.774 dB at worst (ff, -90 deg), 33.879 dB or
       more at tt and ss, 33.795 dB at the ff 85 C 1.62 V crossing (X2). Before it, 32.49 dB at
       ff, -90 deg (T2).
   * - C2
     - The pseudo-resistor rows fail at every 85 C crossing, ss at 1.62 V included, and the
       pending list named ff alone.
     - record
     - Pending list corrected; attempts 2 and 3 recorded (Pseudo-resistor, attempts 2 and 3).
     - ``pseudoresistor`` at the crossings (Crossings)
     - Met in T4 at ff (4.76 Tohm at 0 V, extracted) and at both 85 C crossings in X2 (6.67 and
       4.76 Tohm, schematic). Before the rework 0.27 Tohm (T2, X1).
   * - C3
     - The pseudo-resistor bench divided by a current difference of exactly zero at ff, -20 C,
       1.98 V, which voided the run.
     - check that can't run
     - Zero-bias resistance from an AC run at the operating point, which is defined everywhere.
     - ``pseudoresistor`` at ff -20 C 1.98 V (Crossings)
     - Fixed. Runs at every corner and crossing in X1.
   * - C4
     - The high-pass figures at tt and ss are gmin's, and the results table printed them as the
       channel's corner.
     - record
     - The README's table says so beside them.
     - ``ac`` with gmin ten times lower (``gmin_shift_pct``)
     - Fixed in the README. The corner moves 52 to 90 % with gmin at tt and ss; 68.6 and 89.9 % in T4.
   * - C5
     - The 100 Hz tone is the second harmonic of the mains, so rectified common mode read as gain.
     - measurement
     - Tone at 75 Hz over a 40 ms window (3 and 2 whole periods), with the 50 and 100 Hz content at
       OUT printed beside the gain (``mains_out_mv``, ``mains_second_out_mv``).
     - ``channel``
     - Fixed. 0.55 mV at 50 Hz on OUT at tt, 5 to 6 mV at ff with the release at a trough.
       Since the rework 0.57 mV at tt and 2.07 mV at ff with the release at a trough (T4).
   * - C6
     - The sequencer's 6-bit count is never range-checked. From BIAS with a count of 63 (an upset,
       or EN high while VDDD rises) READY comes 2.81 ms after the supply.
     - minor
     - Only the pairs of state and count that the sequence holds are decoded. Every other pair,
       the unused codes 5 to 7 included, goes to OFF on the next edge, and the sequence starts
       again from BIAS if EN is still high.
     - Verilator bench ``sequencer`` from every state code, count, synchroniser value and
       SETTLE_COUNT (row ``sequencer_bench``); planted fault ``settle_bound_off_by_one``
     - Fixed. The bench reads 0 failures in T3, 656,006 on the RTL before the fix and 1,400
       with the planted fault.

Review of the changed plan
--------------------------

The change tried for C1 (pfet_g5v0d10v5 pseudo-resistor, and S+ and S- in n-wells driven by
five-transistor followers of XP and XN) was read before it was built by one reviewer who had
only the specification and the changed plan. The reviewer worked the cases by hand and with
small decks of its own. Its findings:

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 20 12

   * - Item
     - Failing case
     - Severity
     - Fix proposed
     - Test or run that covers it
     - Status
   * - V1
     - The buffer's offset drives a junction current into XP or XN that only the exponential,
       saturating pseudo-resistor returns. At tt 27 C, +/-1 mV of buffer offset puts OUT +40 and
       -33 mV from VREF; at ff 85 C, +/-0.5 mV gives +79 and -88 mV. A 3 mV systematic offset moves
       XP by 81 mV at ff.
     - blocks offset
     - Keep DC off the wells (AC-coupled bootstrap), or put the wells back on VREF and OUT and shrink
       the junctions instead; check the operating point over mismatch at tt and ff.
     - ``ac`` at ss_m20C_1v62 on the built variant (XP at 0.34 V, upper corner 323 Hz)
     - Change not kept (Function at every release phase, attempt 2).
   * - V2
     - The pseudo-resistor's resistance at tt and ss is gmin's (553 against 1312 Tohm at tt, 998
       against 9849 at ss, for gmin 1e-15 and 1e-16), and operating points on XP and XN there are
       unreliable.
     - removes margin
     - Hold the gmin rule at ff 85 C only and say that the other corners are gmin-bound.
     - ``gmin_shift`` (held at ff only), README note of C4
     - Taken as it stands; the same holds for the committed design.
   * - V3
     - ngspice's .noise carries almost none of the pseudo-resistor's 4kT/R (0.007 of it at ff 85 C),
       and gmin's conductance is silent. By hand the two resistors add about 0.5 uVrms.
     - minor
     - Carry the whole small-signal conductance of each pseudo-resistor in the labelled estimate
       and in the model.
     - ``noise`` bench estimate; the model's noise term
     - The model carries 4kTG of the whole leak on XP and XN (pseudo-resistor and open switch)
       at its rest point, and the shot noise of the switch's leakage: 4.34 uVrms at ff (M3). The
       ``noise`` bench estimate covers the devices' shot noise only (F4).
   * - V4
     - The pseudo-resistor's own XP and XN junctions stay on VREF and OUT and still rectify, so the
       change leaves 0.15 dB of loss against a 0.1 dB budget.
     - removes margin
     - Budget 0.2 dB, or bring these junctions under the bootstrap.
     - ``function_release``
     - Change not kept.
   * - V5
     - In power-down the floating well is pulled to VDDA (1.978 V at ff 85 C) by the mirror's
       leakage, not a junction drop below VREF as the plan said.
     - minor
     - Correct the text.
     - none
     - Change not kept.

Review of the drawn core
------------------------

The channel with its op-amp and array drawn and extracted was read as netlists, benches,
layout pictures and extracted netlists, and run in cases of the review's own (a synthetic
ECG, wake with the mains common mode, supply ripple, an electrode-motion step, a fresh
mismatch draw). The recorded attempts at C1 were rebuilt on copies and rerun. Its findings,
and what the named runs show now:

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 20 12

   * - Item
     - Failing case
     - Severity
     - Fix taken
     - Test or run that covers it
     - Status
   * - D1
     - The cold "lost DC point" that retired the pfet_g5v0d10v5 pseudo-resistor (XP at 0.34 to
       0.41 V at ss_m20C_1v62) was ngspice's transient fallback in the ac bench's gmin 1e-16
       pass. The converged pass gave XP at VREF, 33.859 dB and 2341 Hz.
     - record; retired a working design
     - Records corrected (Pseudo-resistor, attempts 2 and 3; Function at every release phase,
       attempts 1 and 2; Design failures). Every bench whose rows rest on XP and XN through an
       operating point fails on a transient fallback (``scripts/operating_point.py``), and
       prints XP from VREF, XN from OUT and the currents that gmin and the devices put on each.
     - ``ac``, ``noise``, ``cmrr``, ``offset``, ``stability``, ``steady`` (post check);
       run S6 reproduces the fallback
     - Fixed. No fallback in T4.
   * - D2
     - With the thick-oxide stack the pseudo-resistor rows are met, but the switches' junctions
       still rectify at 85 C, and reverse-biasing them through wells on VDDA costs Ron (92 kohm)
       or, widened, release charge (60.5 mV at ff).
     - blocks function at 85 C
     - Thick-oxide pseudo-resistor, and S+ and S- in wells of their own that a small driver
       ties to VREF or OUT while closed and to VDDA once open (review of the reworked DC path
       below).
     - ``function_release`` at every corner, at -90, -45 and 0 deg, and at ss 85 C 1.62 V and
       ff 85 C 1.62 V (Crossings); ``settle_switch``; ``ready_settled``; ``pseudoresistor_*``
     - Met in T4 at the three corners. At the two 85 C crossings X2 ran the schematic
       pseudo-resistor and switch before they were drawn, and X3 reruns them drawn.
   * - D3
     - Reverse leakage from the switch wells lifts XP and XN 77 to 81 mV at ff in steady state,
       and no bench sees it.
     - removes margin
     - The ``steady`` bench: operating point with the switches open and gmin lowered until the
       devices set it, over mismatch.
     - ``steady_offset`` (tt, 30 samples), ``steady_window`` (ff, 30 samples),
       ``steady_window_slow_hot`` (ss at 85 C, 30 samples), ``steady_gmin_move``
     - Met at ff and at ss at 85 C (U2). At tt the state is not resolved (E1).
   * - D4
     - After a 10 mV electrode-motion step OUT needs minutes to return, and nothing restores
       the channel but EN.
     - beyond the specification's rows
     - A restore that recloses the fast-settle switches, on the window detector or on RESTORE
       (review of the restore plan, below).
     - ``recovery_time``, ``recovery_settled``, ``host_restore_*``, ``restore_offset``
     - Met at every corner (U2): 2.17 ms from the step to 1 ms after READY returns.
   * - D5
     - The sequencer's VDDD leakage was a default-probability figure from a report that mixed
       corners.
     - record
     - OpenSTA on the routed sequencer, one Liberty at a time, inputs and flops at their
       powered-down values, with the seven switch-driver inverters added from the Liberty.
     - ``flow`` bench figures ``powerdown_leakage_*_na``, recorded as goals
     - Fixed. 0.29, 84, 412 and 647 nA at tt 25 C, tt 100 C, ss 100 C and ff 100 C (L1,
       six drivers; T4 with seven).
   * - D6
     - 10 mV of VDDA ripple at 1 kHz reaches OUT as 2.86 mV (44.9 dB of rejection).
     - beyond the specification's rows
     - A supply bench at every corner and a statement of the allowed ripple (datasheet, Supply
       rejection).
     - ``psrr`` bench, rows ``supply_rejection_50`` and ``supply_rejection_1k`` (and 500 Hz,
       printed)
     - Met (U2): 67.7 dB at 50 Hz and 41.7 dB at 1 kHz worst, both at ss.
   * - D7
     - The datasheet quoted Cin, Cf and Cc with Magic's metal4-over-top-plate term and
       explained the op-amp's gain at 1 kHz by fringe capacitance.
     - record
     - Silicon values quoted beside the extracted ones, the fringe explanation dropped.
     - extracted netlists (K1)
     - Fixed in the datasheet.
   * - D8
     - The op-amp's INP and INN pins sit on different layers and edges, and inside the op-amp
       INN carries 4.1 fF more than INP.
     - removes margin
     - Pins on the edge that faces the array, one layer, mirror positions, gate nets drawn alike;
       the array's pins moved to match.
     - extracted op-amp netlist; ``cmrr``; ``model`` bench figure ``opamp_inn_less_inp_ff``
     - Fixed. INN carries 0.19 fF more than INP with both inputs moving together (M3; 4.36 fF
       in M2). The nominal CMRR at tt rose from 73.2 to 78.9 dB (M2, M3), the worst of 30 is
       73.2 dB (T4), and the array's imbalance is 0.17 fF (T4). The channel's top cell, and so
       the wires of XP and XN between the array and the op-amp, is not drawn yet: the channel
       netlist carries an estimated 3 fF on each. Listed as ``channel_top_cell``.
   * - D9
     - With ideal, balanced leads 2.1 to 2.3 mVpp of 50 Hz reaches OUT (nominal CMRR 73.7 dB);
       the model read 79.3 dB.
     - removes margin
     - The path is the op-amp's: its own common-mode gain and INN's extra input capacitance,
       about equal and in phase. The model now solves XP, XN and OUT with the 0.84 pF between XP
       and XN and the op-amp's 2 x 2 input admittance.
     - ``model`` bench figures ``cmrr_no_mismatch_db`` beside ``channel_cmrr_no_mismatch_db``
     - Fixed. 73.5, 73.7 and 72.7 dB in the model against 73.75, 73.70 and 72.70 dB on the
       channel (M2); after D8 78.8, 78.4 and 78.3 dB against 78.9, 76.6 and 78.4 dB (M3).

Review of the reworked DC path
------------------------------

The change for C1 and D2 (thick-oxide pseudo-resistor, switch wells driven to VDDA once open)
was read before it was built by one reviewer who had only the specification and the changed
plan. The reviewer worked the cases by hand and with small decks of its own around a
behavioural op-amp. The plan was amended while the review ran: the first cut's low-side well
switch was a pfet_01v8_lvt gated by SETTLE_B, driven from the first settle inverter, and it
became an nfet_01v8_lvt gated by a third inverter after SETTLE_B's drive, because the pfet
leaked into OUT once open and moved the release offset to 2.5 mV at ff (Design failures).
The reviewer's F5 and F6 concern the first cut. Its findings:

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 20 12

   * - Item
     - Failing case
     - Severity
     - Fix proposed
     - Test or run that covers it
     - Status
   * - F1
     - At 85 C a large signal shifts OUT's mean: the pseudo-resistor on XN sees the output swing
       across its exponential junction and channel, so its average current rises and the DC
       across it falls by about UT ln I0(b/UT) for an output amplitude b. With 5 mVpp at the
       input OUT's mean rose 20 mV after 0.5 s and 58 mV after 4 s in the reviewer's deck.
     - removes margin in use; no row of the specification has a signal
     - A DC path across Cf- whose junctions do not see the output swing, and a row for the
       shift under a tone.
     - ``drift`` bench (``make drift``, outside CI): runs W1 and W2
     - Open. On the channel +137 mV after 2 s with 10 mVpp and +20 mV with 4 mVpp at ff (W1,
       W2); the design before the rework reached +140 mV within 0.1 s (W3), so the shift is
       the pseudo-resistor's and the rework only slows it. Listed as ``tone_offset_drift``.
   * - F2
     - The plan's lift figures are low: the switch junction leaks 40 fA at 85 C and the
       devices alone lift XP about 87 mV at ff, 100 mV at ss 85 C 1.62 V and 74 mV at tt. XP
       can then reach VREF + 192 mV with the common mode.
     - record
     - Correct the figures; report the device-only lift beside the rows read at the release
       state.
     - ``steady`` (tt and ff), ``ac`` and ``noise`` print the node currents
     - Taken. The steady bench reads 68 mV at tt and 79 mV at ff (76 to 82 mV over 30 samples)
       with gmin at 1e-19 (T4); the op-amp's gain at the steady XP + 100 mV stays within
       0.24 dB of mid-rail at ff. The model's rest point is 65.4 mV at tt and 78.9 mV at ff (M3).
   * - F3
     - The gmin rule fails at tt: the high-pass corner moves 77 % when gmin falls tenfold.
     - minor
     - Hold the rule where the devices set the corner.
     - ``gmin_shift``
     - Taken as it stood: the row is held at ff_85C_1v98 only (review item V2).
   * - F4
     - The junction estimate's 4kTG misses the shot noise of the reverse-biased switch junction
       (1.24 uVrms against 0.29).
     - minor
     - 2qI at the lifted operating point.
     - ``noise`` bench ``junction_estimate_uvrms``; pytest of the estimate
     - Fixed. 4q|I| a node from the devices' own current: 1.37 uVrms at ff, 4.24 uVrms with
       .noise (T4).
   * - F5
     - The first cut's low-side well switches (pfet_01v8_lvt, Vgs = 0 once open) leak 215 nA
       each at ff 85 C from VDDA into VREF and OUT.
     - record
     - Longer L, or state the load.
     - ``switch``, ``wake`` at ff
     - Fixed before the review ended: the low-side switch is an nfet_01v8_lvt with Vgs = -VREF
       once open.
   * - F6
     - With VDDD off and VDDA up, the first cut's two well switches of a side both conduct, about
       21 uA a channel.
     - record
     - Require VDDD whenever VDDA is up, or drive the wells from VDDA.
     - none
     - With the nfet low-side switch, SETTLE at 0 V turns it off, so no path remains. The
       datasheet states that VDDD is up whenever VDDA is.

Review of the drawn DC path
---------------------------

The channel with the thick-oxide pseudo-resistors, the switched-well switches and all four
drawn blocks extracted was read as netlists, benches, layout and extracted netlists, run
from a clean clone, and run in cases of the review's own on the four extractions. Every
specification row held in every case. Its findings, and what the named runs show now:

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 20 12

   * - Item
     - Failing case
     - Severity
     - Fix taken
     - Test or run that covers it
     - Status
   * - E1
     - At tt the open-switch steady state rests on femtoamps, and changing abstol alone moved
       the nominal ``steady_offset`` from +0.84 to -1.20 mV, while ``steady_gmin_move`` was
       judged on the nominal run only.
     - record; a row that can't tell
     - The ``steady`` bench solves the point again with abstol and gmin ten times lower and
       prints the point's figures only where they hold within 0.5 mV. ``steady_gmin_move``
       is judged over the 30 samples, at 0.5 mV. A search with XP and XN forced through 1 ohm
       at abstol 1e-18 was tried and dropped (Design failures).
     - ``steady`` at tt and ff, 30 samples (``steady_offset``, ``steady_gmin_move``); the
       model's rest points (M4)
     - Unresolved at tt: the point moves 0.34 to 4.6 mV, and one sample's second point fell back (U2), so ``steady_offset`` and
       ``steady_gmin_move`` stand in the pending list with the model's resolved figure
       (XP 65.3 mV above VREF, OUT 0.013 mV from VREF, M4). Resolved at ff (at most
       0.021 mV over 30 samples, U2) and at ss at 85 C.
   * - E2
     - ``steady_window`` at ss_85C_1v62 existed only as a crossing run on the schematic
       pseudo-resistor and switch.
     - record
     - Row ``steady_window_slow_hot``: ss, 85 C, 1.62 V, 30 samples, in the configuration that
       CI runs. ``steady`` joins the crossing benches.
     - ``steady_window_slow_hot`` (U2); crossings at the 85 C crossings (X3)
     - Met: -0.74 dB worst of 30 (U2).
   * - E3
     - The held benches print XP at VREF by construction and never say where the devices alone
       would put it, or that the tt and ss rows are read at the release state.
     - record
     - The ``ac``, ``cmrr``, ``noise``, ``stability`` and ``psrr`` benches solve the devices' own
       rest point in the same deck with the hold open at gmin 1e-19, and again with abstol,
       gmin and reltol ten times lower. The figures are printed where both converge, and
       ``rest_point_fallbacks`` where they do not. The results tables say which rows are read
       at the release state.
     - those benches (``rest_*`` figures); the ``ac`` bench also prints the gain there
     - At ff the rest point is printed (78.9 mV, U2). At tt and ss the check pass falls back,
       so no rest figure is printed and the tables cite the model's (M4). At the free point at
       tt the gain moved 0.0019 dB (run B1).
   * - E4
     - VDDD's power-down leakage was not beside the 100 nA row, and its labels disagreed.
     - record
     - One row beside the VDDA figure in the README and the datasheet, one run label, the
       clock's switching stated as excluded.
     - ``flow`` bench, ``vddd_powerdown_*`` rows
     - Done with the restore's flops included (U2).
   * - E5
     - The shift of OUT's mean under a tone was listed as a part not built and had no row in CI.
     - record; threatens the restore window
     - The ``drift`` bench runs in CI at ff_85C_1v98 with 2 and 5 mVpp, prints the mean after
       2 s and judges the window detector's outputs.
     - ``no_false_restore_tone``, ``tone_mean_shift`` (U2)
     - Met: no window assertion; the mean shifts -3.8 and 30.0 mV after 2 s (U2).
   * - E6
     - Nothing but EN restored the channel after a 10 mV step (at least 585 s at tt).
     - blocks practical use
     - The restore (review of the restore plan, below).
     - ``recovery_time``, ``recovery_settled`` at every corner (U2)
     - Met: 2.17 ms worst from the step to 1 ms after READY returns (U2).
   * - E7
     - The model's output offset was the op-amp's alone, and XN's rest point reused XP's sweep.
     - model
     - Offset = (XP - VREF) - (XN - OUT) - Vos, each rest point from its own pseudo-resistor
       and switch sweeps, kept only where the sweeps hold within 0.5 mV when the tolerances
       fall tenfold.
     - ``model`` bench figure ``output_offset_mv``; pytest of the formula
     - Done. At tt the model and the ``steady`` bench disagree on the seed-by-seed offset,
       because one seed draws different devices in the block decks and in the channel; the
       model's spread over five samples is -5.3 to +2.8 mV (M4).
   * - E8
     - The trial floor plan puts unmirrored wiring under XP, and the blocks have no pin shapes.
     - removes margin when drawn
     - Left for the channel's top cell.
     - none yet
     - Open. Listed as ``channel_top_cell``.
   * - E9
     - The offset, wake and channel benches printed neither XP nor XN, and this table named a
       row ``opamp_window`` and quoted X2's figures as those of the sign-off run (now T4).
     - record
     - The three benches print XP from VREF and XN from OUT. Item R4 of this review now names
       ``opamp_window_low`` and ``opamp_window_high``, and X2's figures are quoted as X2's.
     - ``offset``, ``wake``, ``channel`` (U2)
     - Done.
   * - E10
     - Under the common mode at 85 C the pseudo-resistor's own junction holds XP 25 to 30 mV
       below VREF.
     - minor
     - Stated in the datasheet with the steady-state figures.
     - datasheet statement; the ``channel`` bench prints ``xp_from_vref_mv``
     - Stated with the review's figure. The channel bench's 40 ms show only where the release
       left XP, so no run here reproduces the 25 to 30 mV.

Review of the plan beyond the specification
-------------------------------------------

The plan's later steps were read by one fresh reviewer against the specification and the
earlier reviews, by hand arithmetic. Each finding was taken into the plan before the work
was issued.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 20 12

   * - Item
     - Failing case
     - Severity
     - Fix taken
     - Test or run that covers it
     - Status
   * - G1
     - An opening lead walks OUT out of the window within a millisecond, tens of milliseconds
       before a lead-off flag, so the automatic restore would repeat.
     - blocks the stated hold-off
     - The automatic trigger disarms after a restore and re-arms only after 512 cycles inside
       the window (HOLDING in between).
     - sequencer bench; the lead-off rows once built
     - The re-arming is built and in the sequencer bench (U2). The lead-off detector is not
       built (``lead_off``).
   * - G2
     - VDDA rejection follows the op-amp's loop gain, and 60 dB at 1 kHz would need about
       1 MHz of gain-bandwidth.
     - infeasible row
     - Rows at 60 dB at 50 Hz and 40 dB at 1 kHz, 500 Hz printed; Miller compensation kept.
     - ``supply_rejection_50``, ``supply_rejection_1k``, ``supply_rejection_500`` (U2)
     - Met: 41.7 dB at 1 kHz worst (ss), 67.7 dB at 50 Hz worst (U2).
   * - G3
     - Either restore trigger could be dead with both rows met, and a pulse shorter than a
       clock period can be lost.
     - check that can't fail
     - Recovery with RESTORE held low; host restore on a +/-5 mV step that stays inside the
       window, with the shortest pulse at two CLK phases; a held RESTORE defined.
     - ``recovery_*``, ``host_restore_*`` with ``host_restore_alone``; sequencer bench at 16
       phases
     - Met (U2).
   * - G4
     - A 2 s case with the sequencer co-simulated could take most of CI.
     - CI time
     - Runs of seconds go without the sequencer and judge the window detector's outputs.
     - ``drift``, ``rwave``
     - CI took 19 min 10 s on 8 cores, longest single run the model bench at ss_m20C_1v62, about 400 s, whose block sweeps fall back point by point at -20 C (U2).
   * - G5
     - Crosstalk between two schematic channels can't fail, and the gain match of identical
       subcircuits reads 0.000 dB.
     - checks that can't fail
     - Crosstalk judged on the extracted macro, gain match over mismatch.
     - none yet
     - Open with the second channel (``second_channel``).

Review of the restore plan
--------------------------

The restore (a window detector on OUT, a RESTORE pin and the sequencer's restore states) was
read before it was built by one reviewer who had only the specification and the changed
plan, by hand arithmetic from the kit's model files. Its findings:

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 20 12

   * - Item
     - Failing case
     - Severity
     - Fix taken
     - Test or run that covers it
     - Status
   * - H1
     - With the tone-driven shift of OUT's mean at 85 C (+137 mV at 2 s, read then as the shift
       under 5 mVpp but made with 10 mVpp), no fixed window both
       ignores the largest signal and catches a -10 mV step that arrives on top of the shift.
     - blocks a row in that case
     - The window is VREF +/- 0.1875 VDDA, which passes a 5 mV R wave at 1.62 V and catches the
       brief excursion of a -10 mV step at 85 C (Design failures). The step on top of a settled
       shift is listed.
     - ``no_false_restore_*``, ``recovery_*``
     - Open. Listed as ``settled_tone_shift``.
   * - H2
     - The shift at 2 s has not settled (time constant of order 10 s).
     - removes margin
     - A bench that finds the settled shift by balance.
     - none yet
     - Open. Listed as ``settled_tone_shift``.
   * - H3
     - The no-false-restore cases ran where the window is widest and with a 4 mV R wave.
     - check that can't fail
     - R waves of 4 and 5 mV of each sign at every corner, 1.62 V included.
     - ``no_false_restore_rwave`` (U2)
     - Met.
   * - H4
     - A pfet_01v8 pair has no headroom at the lower tap at ss, -20 C, 1.62 V, and an nfet
       pair under a pfet_01v8 mirror is in triode at the upper tap.
     - removes margin
     - pfet_01v8_lvt pair for the lower comparator, pfet_01v8_lvt loads for the upper.
     - ``window_upper``, ``window_lower`` at ss (U2)
     - Met: both trip within 1.5 mV of their taps at ss with full swing.
   * - H5
     - A plain inverter after a comparator draws tens of microamps while OUT sits on a
       threshold.
     - removes margin
     - Current-starved inverters.
     - ``window_threshold_current`` (U2)
     - Met: 476 nA worst.
   * - H6
     - A comparator node left floating in power-down, with OUT on a threshold, could hold an
       inverter mid-supply.
     - blocks a row
     - Every inner node clamped to a rail in power-down; outputs forced low through the
       clamps.
     - ``window_powerdown_current``, entered with OUT on a threshold (U2)
     - Met: 0.163 nA at ff.
   * - H7
     - Saturating 5 and 9-bit counters never reach 32 and 512, or fire one early.
     - blocks a row
     - The outside count is two samples and the re-arm count 512, each compared before it
       steps and checked on both sides of its boundary.
     - sequencer bench
     - Met (U2).
   * - H8
     - A second step within the re-arm time is never restored, and READY stays high.
     - record
     - HOLDING: READY low while OUT is outside and the trigger is disarmed.
     - sequencer bench
     - Met (U2).
   * - H9
     - A host edge during WAIT or RESTORE_WAIT is lost, and a host edge and the automatic
       trigger in one cycle leave the arming undefined.
     - minor
     - Such an edge is kept and restores in place of READY. The host request wins and re-arms.
     - sequencer bench
     - Met (U2).
   * - H10
     - Each release stores the common mode of that instant, which the recovery row without
       mismatch can't see.
     - removes margin
     - The ``restore_offset`` row runs over 30 samples with the 50 Hz common mode and the
       electrode offsets present.
     - ``restore_offset`` (U2)
     - Met: -1.93 to 1.44 mV (U2).
   * - H11
     - A logic bench that drives inputs on clock edges tests one phase of RESTORE.
     - check that can't fail
     - The Verilator bench steps the shortest pulse across the CLK period in sixteenths, with
       every event order where an edge coincides.
     - sequencer bench
     - Met (U2).

Found after the restore
-----------------------

One gap in the documents was found after the restore landed, by a bench outside the
project's runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 20 12

   * - Item
     - Failing case
     - Severity
     - Fix taken
     - Test or run that covers it
     - Status
   * - J1
     - An ADC capacitor discharged to VSS before each sample forward-biases PR-'s junction on
       XN, and OUT walks from VREF.
     - record
     - Load on OUT stated (datasheet, Operating conditions).
     - none, every bench holds 2 pF
     - Documented, not simulated here.
