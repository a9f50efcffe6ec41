Pseudo-resistor, attempt 2
==========================

Rows: pseudoresistor_zero_bias, pseudoresistor_forward and pseudoresistor_reverse, at least
1 Tohm at every corner.

The first attempt showed that the XP-side p+ junction of the pfet_01v8 stack, not its channel,
is the resistor at 85 C. This attempt kept the topology (two diode-connected devices back to
back, one n-well on the VREF or OUT end, XP on the middle diffusion, W 0.84 um, L 8 um, nf 2)
and changed the devices to pfet_g5v0d10v5, whose junction leaks far less. The switches and
their wells were left as they were.

Run S1 (``signoff sim`` of the pseudoresistor bench on the uncommitted variant, 2026-12-25,
gmin 1e-15):

.. list-table::
   :header-rows: 1

   * - Corner
     - r0 (Tohm)
     - r50p (Tohm)
     - r50n (Tohm)
   * - tt_27C_1v80
     - 551
     - 283
     - 806
   * - ss_m20C_1v62
     - 998
     - 975
     - 1000
   * - ff_85C_1v98
     - 4.61
     - 1.51
     - 12.8
   * - ss 85 C 1.62 V
     - 8.04
     - 2.20
     - 22.5
   * - ff 85 C 1.62 V
     - 4.61
     - 1.51
     - 12.8
   * - ff -20 C 1.98 V
     - 992
     - 913
     - 998

Result: the three rows are met at every corner and crossing. The variant was not kept. With
the leaky junction gone, nothing but gmin holds XP and XN near VREF at ss_m20C_1v62. In the
operating point of the ac bench XP and XN settled at 0.41 V against VREF = 0.81 V (the same
with the op-amp's input taken off XP, so the pull comes from the other devices on XP), and the
upper corner fell from 2542 to 1324 Hz. The pfet_01v8 stack had hidden this: its junction
conductance at -20 C is what held XP there in simulation. Channel tone gain with this variant
is in attempt 1 of the release row (Function at every release phase, attempt 1).

Correction
----------

The "lost DC point" above was not the circuit. The ac bench ran a second pass with gmin at
1e-16 to check the high-pass corner, and in that pass gmin and source stepping both failed
and ngspice fell back to a transient operating point, which left XP wherever the supply ramp
had put it. The pass that the rows read, at gmin 1e-15, converged by true gmin stepping with
XP at VREF. Run S6 (``signoff sim`` of the ac bench at ss_m20C_1v62 on a copy with this stack
and the switches as they were, 2026-12-25) reads 33.858 dB and 2341 Hz from the converged
pass, and its log shows "Transient op started" in the 1e-16 pass alone. The committed stack
of the time falls back in the same pass (XP at 0.48 V in the review's run), so the fault
retired a working variant. The benches now fail on any transient fallback
(``scripts/operating_point.py``) and print XP from VREF and XN from OUT. The stack is the
committed pseudo-resistor since run T4.
