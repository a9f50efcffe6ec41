Function at every release phase, attempt 3
==========================================

Row: function_release.

Attempt: the well buffers of attempt 2 for S+ and S-, with the pfet_01v8 pseudo-resistor kept,
to see whether the switches' wells alone carry the row while the pseudo-resistor keeps holding
XP at -20 C. Run S4 (``signoff sim`` on the uncommitted variant, 2026-12-25): 32.746 and
33.035 dB at ff_85C_1v98 with the release at -90 and -45 deg, 32.938 and 33.104 dB at ss 85 C
1.62 V. The ac bench at ss_m20C_1v62 gave 33.907 dB and 2530 Hz, so the DC point held.

Result: missed by up to 0.75 dB, against 32.489 dB for the committed design at ff, -90 deg. The
pseudo-resistor's XP-side junction is the larger term, as the diagnosis of attempt 1 showed. Best figure over the
three attempts: 33.807 dB (attempt 2), on a variant that was not kept. The committed design
is run T2.
