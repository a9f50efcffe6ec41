Pseudo-resistor, attempt 1
==========================

Row: pseudoresistor_zero_bias, pseudoresistor_forward and pseudoresistor_reverse, at
least 1 Tohm at ff_85C_1v98 (the sizing rule of the plan's design review, item R1).

What was tried, each with ``signoff sim`` of the pseudoresistor bench at ff_85C_1v98 on
2026-12-25, in a scratch configuration with the project's corners and gmin of 1e-15:

.. list-table::
   :header-rows: 1

   * - Variant
     - r0 (Tohm)
   * - two pfet_01v8, W0.84/L8, XP on an end diffusion
     - about 0.16
   * - the same with nf = 2 and XP on the middle diffusion (kept)
     - 0.266
   * - the same in pfet_01v8_hvt
     - 0.222
   * - pfet_01v8_lvt, L = 20
     - channel about 0.6 Gohm

Result: 0.266 Tohm at 0 V, 0.064 and 0.698 Tohm with 50 mV per device (run T1). The channel
at VGS = 0 is near 30 Tohm at ff, so the XP-side junction to the n-well is the resistor.
Its saturation current is set by the diffusion's field edge and area, and no arrangement
that keeps the well on VREF removes it. The next attempt should try an nfet in an isolated
p-well tied to VREF, whose junction parameters differ, and a shared diffusion between S+
and the pseudo-resistor to remove one junction from XP.
