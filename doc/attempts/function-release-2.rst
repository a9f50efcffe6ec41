Function at every release phase, attempt 2
==========================================

Row: function_release.

Attempt: the thick-oxide pseudo-resistor and a well buffer for each of S+ and S-, so that the
switches' junctions and bodies follow XP and XN. The change went through the review of the
changed plan first (Design review, items V1 to V5). An ideal follower with 5 mV of offset in the
buffer's place gave 33.83 dB at ff, -45 deg. With the transistor buffers, run S3 (``signoff
sim`` on the uncommitted variant, 2026-12-25):

.. list-table::
   :header-rows: 1

   * - Corner
     - -90 deg
     - -45 deg
     - 0 deg
     - 90 deg
   * - tt_27C_1v80
     - 33.906
     - 33.908
     - 33.912
     - 33.913
   * - ff_85C_1v98
     - 33.807
     - 33.829
     - 33.888
     - 33.906
   * - ss 85 C 1.62 V
     - 33.835
     - 33.852
     - not run
     - not run

The ss_m20C_1v62 row was not run. The row was met where it was run, with 50 Hz at OUT down to 2.1 mV at ff. The variant was not
kept, because it broke the DC point at -20 C (upper corner 323 Hz at ss_m20C_1v62, XP at 0.34 V)
and, by the review's hand analysis, the output offset row (item V1). Stability held (settle
margin 74.2 deg at ff), and the active current rose from 7.09 to 8.11 uA at tt.

Correction
----------

The broken DC point at -20 C (XP at 0.34 V, 323 Hz) was read from the ac bench's gmin 1e-16
pass, which fell back to a transient operating point (Pseudo-resistor, attempt 2, Correction;
run S6). The reason that stands for not keeping this variant is the buffers' offset current
into XP and XN (item V1).
