Function at every release phase, attempt 1
==========================================

Row: function_release, tone gain 33.5 to 34.5 dB with the fast-settle release at -90, -45 and
0 deg of the 50 Hz common mode, at every corner.

Diagnosis first. Copies of the ff_85C_1v98 channel deck with the release at -90 deg (the 100 Hz
tone of the first bench) were run with junction areas set to zero (run S5, 2026-12-25). Removing
the pseudo-resistor's XP- and XN-side junctions alone took the gain from 32.65 to 33.88 dB, as
read by a least-squares fit of the record. Removing the switches' junctions as well gave 33.99
dB. The pseudo-resistor's junction is the main source, the switches second.

Attempt: the thick-oxide pseudo-resistor of Pseudo-resistor, attempt 2, with S+ and S- as they
are. Run S2 (``signoff sim`` of the channel bench on the uncommitted variant, 75 Hz tone):

.. list-table::
   :header-rows: 1

   * - Corner
     - -90 deg
     - -45 deg
     - 0 deg
     - 90 deg
   * - tt_27C_1v80
     - 33.857
     - 33.861
     - 33.869
     - 33.873
   * - ss_m20C_1v62
     - 33.865
     - 33.867
     - 33.870
     - 33.873
   * - ff_85C_1v98
     - 33.515
     - 33.452
     - 33.769
     - 33.852
   * - ss 85 C 1.62 V
     - 33.555
     - 33.495
     - 33.788
     - 33.858

Result: missed at ff and at the 85 C crossing, by up to 0.05 dB. 50 Hz at OUT was 6.5 mV at ff
against 0.6 mV at tt, from the switches' junctions. The variant also lost the DC point of XP at
-20 C (Pseudo-resistor, attempt 2).

Correction
----------

The "lost DC point of XP at -20 C" quoted above came from ngspice's transient fallback in the
ac bench's gmin 1e-16 pass, not from the circuit (Pseudo-resistor, attempt 2, Correction; run
S6). The stack of this attempt is the committed pseudo-resistor since run T4.
