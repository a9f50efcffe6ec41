Pseudo-resistor, attempt 3
==========================

Rows: pseudoresistor_zero_bias, pseudoresistor_forward and pseudoresistor_reverse.

The thick-oxide stack of attempt 2, together with well buffers for S+ and S- (a five-transistor
follower for each, driving the switch's n-well from XP or XN), which was the change read by the
review of the changed plan (Design review, items V1 to V5).

The pseudo-resistor figures are those of attempt 2 (run S1), since the stack is the same, so
the rows were met again. In run S3 (``signoff sim`` on the uncommitted variant, 2026-12-25) the
ac bench at ss_m20C_1v62 found XP at 0.34 V and the upper corner at 323 Hz, under the 500 Hz
limit. The buffer's offset adds a current into XP through the switch's junction, and at -20 C
no conductance stronger than gmin returns it. The review reached the same fault by hand
(item V1) and showed the output offset row failing with under 1 mV of mismatch between the two
buffers. The variant was not kept.

What is left: the rows need a junction on XP and XN that leaks little at 85 C and a DC path to
VREF and OUT that still dominates the stray currents on those nodes at -20 C. Neither the
pfet_01v8 stack (too leaky hot) nor the thick-oxide stack (no anchor cold) gives both.

Correction
----------

The DC point at -20 C was not lost by the circuit but by ngspice's transient fallback in the
ac bench's gmin 1e-16 pass (Pseudo-resistor, attempt 2, Correction; run S6). The pass that the
rows read converged with XP at VREF. The well buffers' offset current (review item V1) is a
real fault and stands. The pseudo-resistor rows are met with this stack in run T4, with the
switches' wells driven to VDDA once open (Design review, review of the reworked DC path).
