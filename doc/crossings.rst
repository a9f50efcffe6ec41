Crossings
=========
Each block's shortest bench was run once at nine crossings of process, supply, temperature
and passives outside the three sign-off corners, on the design of commit 64007ee with the
op-amp and array extracted. This is run X1: ``make crossings`` on 2026-12-25, which runs
``signoff sim`` of signoff/crossings/zapcap_crossings.toml (the sign-off configuration with the
crossings added as corners) for the pseudoresistor, switch, array, bias, startup, opamp, ac,
noise, stability, supply, wake and channel benches, the channel with the release at a trough
(-90 deg). The rows are those of the sign-off configuration.

Every binding row of the specification holds at every crossing. What misses is the open work
of the 85 C junctions, and a row that is held at ff and 85 C only:

- The pseudo-resistor rows miss at every 85 C crossing (0.266 to 0.267 Tohm at 0 V), as at
  ff_85C_1v98. Listed in the pending list.
- The tone gain with the release at a trough misses at every 85 C crossing (32.61 to 32.84 dB)
  for the same reason as at ff_85C_1v98 (function_release, listed).
- ``gmin_shift`` reads 11 to 90 % away from 85 C. There the high-pass corner is ngspice's gmin
  and not the devices', which is why the row is held at ff and 85 C only. At the 85 C crossings
  it is 0.04 %.

The tables give the worst of each bench's printed figures. Process, supply and temperature
crossings use the passives at their nominal; the last four mix them.

Channel, small signal
---------------------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain (dB)
     - Upper (Hz)
     - High-pass (Hz)
     - Noise (uVrms)
     - Junction est. (uVrms)
     - Amp. PM (deg)
     - Settle PM (deg)
     - Active (uA)
     - Power-down (nA)
   * - ff_85C_1v62
     - 33.86
     - 3086
     - 0.9018
     - 4.016
     - 2.238
     - 91.3
     - 75.36
     - 7.809
     - 2.47
   * - ff_85C_1v98_rchigh
     - 33.87
     - 2569
     - 0.7877
     - 4.001
     - 1.997
     - 91.49
     - 78.83
     - 7.257
     - 2.51
   * - ff_m20C_1v98
     - 33.86
     - 3085
     - 0.00038
     - 3.571
     - 0.03903
     - 91.24
     - 76.78
     - 6.397
     - 0.002415
   * - fs_27C_1v80
     - 33.86
     - 3122
     - 0.002593
     - 3.735
     - 0.1099
     - 91.22
     - 73.8
     - 7.087
     - 0.4149
   * - sf_27C_1v80
     - 33.86
     - 3170
     - 0.002519
     - 3.823
     - 0.11
     - 91.3
     - 78.52
     - 7.085
     - 0.01015
   * - ss_85C_1v62
     - 33.86
     - 3152
     - 0.8823
     - 4.074
     - 2.238
     - 91.27
     - 76.49
     - 7.988
     - 0.2359
   * - ss_m20C_1v62_rclow
     - 33.85
     - 3843
     - 0.0004295
     - 3.669
     - 0.044
     - 91.03
     - 73.67
     - 7.117
     - 0.0001415
   * - tt_27C_1v80_rchigh
     - 33.87
     - 2500
     - 0.002278
     - 3.78
     - 0.09832
     - 91.39
     - 79.41
     - 6.217
     - 0.01276
   * - tt_27C_1v80_rclow
     - 33.85
     - 4102
     - 0.002887
     - 3.788
     - 0.1237
     - 91.09
     - 73.08
     - 8.331
     - 0.01276

Supply, wake-up and whole channel
---------------------------------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Ready (ms)
     - Ready band (mV)
     - Tone, -90 deg (dB)
     - 50 Hz at OUT (mV)
   * - ff_85C_1v62
     - 1.63
     - 0.09507
     - 32.61
     - 5.242
   * - ff_85C_1v98_rchigh
     - 1.63
     - 0.1512
     - 32.84
     - 5.288
   * - ff_m20C_1v98
     - 1.63
     - 0.1477
     - 33.86
     - 1.077
   * - fs_27C_1v80
     - 1.63
     - 0.1256
     - 33.83
     - 1.275
   * - sf_27C_1v80
     - 1.63
     - 0.03969
     - 33.83
     - 1.151
   * - ss_85C_1v62
     - 1.63
     - 0.04072
     - 32.69
     - 5.342
   * - ss_m20C_1v62_rclow
     - 1.63
     - 0.01946
     - 33.84
     - 1.166
   * - tt_27C_1v80_rchigh
     - 1.63
     - 0.06972
     - 33.84
     - 1.099
   * - tt_27C_1v80_rclow
     - 1.63
     - 0.0995
     - 33.82
     - 1.282

Blocks
------

.. list-table::
   :header-rows: 1

   * - Crossing
     - PR r0 (Tohm)
     - Ron (kohm)
     - Op-amp window low / high (dB)
     - Bias (uA)
     - Start-up (us)
     - Cin/Cf
   * - ff_85C_1v62
     - 0.2661
     - 1.705
     - 0.1604 / -0.2555
     - 0.5819
     - 0.2366
     - 50.02
   * - ff_85C_1v98_rchigh
     - 0.2661
     - 1.147
     - 0.1275 / -0.1566
     - 0.5237
     - 0.2367
     - 50.02
   * - ff_m20C_1v98
     - 989.2
     - 1.152
     - 0.1982 / -0.2283
     - 0.4577
     - 0.2199
     - 50.02
   * - fs_27C_1v80
     - 95.88
     - 1.372
     - 0.156 / -0.1889
     - 0.5229
     - 0.2301
     - 50.02
   * - sf_27C_1v80
     - 98.29
     - 3.038
     - 0.2467 / -0.5157
     - 0.5214
     - 0.2276
     - 50.02
   * - ss_85C_1v62
     - 0.2672
     - 2.924
     - 0.223 / -0.5265
     - 0.5997
     - 0.2452
     - 50.02
   * - ss_m20C_1v62_rclow
     - 989.2
     - 7.285
     - 0.2944 / -0.665
     - 0.5364
     - 0.2325
     - 50.02
   * - tt_27C_1v80_rchigh
     - 97.77
     - 1.813
     - 0.1794 / -0.2481
     - 0.4563
     - 0.2462
     - 50.02
   * - tt_27C_1v80_rclow
     - 97.77
     - 1.813
     - 0.1845 / -0.2721
     - 0.6168
     - 0.2085
     - 50.02

The reworked DC path at the 85 C crossings
------------------------------------------

After the rework of XP and XN (thick-oxide pseudo-resistor, switch wells driven to VDDA once
open), the rows that rest on the 85 C junctions were run again at the two 85 C crossings at
low supply. This is run X2: ``signoff sim`` of signoff/crossings/zapcap_crossings.toml at
commit 184621b on 2026-12-25, for the channel bench with the release at -90, -45 and 0 deg,
the steady bench (30 mismatch samples) and the pseudoresistor bench. The op-amp and array were
extracted, the pseudo-resistor and switch block were schematics. Every row holds.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_85C_1v62
     - ff_85C_1v62
   * - Tone gain, release at -90 / -45 / 0 deg (dB)
     - 33.817 / 33.835 / 33.888
     - 33.795 / 33.805 / 33.861
   * - 50 Hz at OUT, release at -90 deg (mV)
     - 2.16
     - 2.29
   * - Pseudo-resistor r0 / r50p / r50n (Tohm)
     - 6.67 / 1.77 / 18.6
     - 4.76 / 1.54 / 13.1
   * - Steady XP from VREF, 30 samples (mV)
     - 84.0 to 87.6
     - 76.1 to 81.2
   * - Steady OUT from VREF, 30 samples (mV)
     - -2.31 to 2.08
     - -4.77 to 3.30
   * - Op-amp gain at steady XP -/+ 100 mV against mid-rail, worst of 30 (dB)
     - -0.92
     - -0.38
   * - gmin's move of the steady state, worst of 30 (mV)
     - 0.007
     - 0.016

The drawn blocks and the restore at the 85 C crossings
------------------------------------------------------

Run X3 repeats the two 85 C crossings at low supply on the channel as it is now: the op-amp,
array, pseudo-resistor and switch block from their extractions, the window detector and the
restore in the sequencer. It is ``make crossings`` with CROSSINGS set to ss_85C_1v62 and
ff_85C_1v62 on 2026-12-25 at commit 2471101, with the ``window`` and ``steady`` benches among
the crossing benches and the channel released at a trough. The steady bench ran its 30
mismatch samples there. Every row holds at both crossings.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_85C_1v62
     - ff_85C_1v62
   * - Tone gain, release at -90 deg (dB)
     - 33.809
     - 33.783
   * - Restores and window assertions in the channel bench
     - 0
     - 0
   * - Pseudo-resistor r0 / r50p / r50n (Tohm)
     - 7.80 / 2.16 / 21.6
     - 4.76 / 1.54 / 13.1
   * - Steady XP from VREF, 30 samples (mV)
     - 92.0 to 95.7
     - 76.1 to 81.2
   * - Steady OUT from VREF, 30 samples (mV)
     - -4.03 to 2.28
     - -4.76 to 3.31
   * - Op-amp gain at steady XP -/+ 100 mV against mid-rail, worst of 30 (dB)
     - -0.82
     - -0.38
   * - Move of the steady state when abstol and gmin fall tenfold, worst of 30 (mV)
     - 0.015
     - 0.019
   * - Window thresholds, upper / lower (mV)
     - 303.8 / -304.5
     - 304.1 / -302.3
   * - Window detector current, OUT at VREF / on a threshold (nA)
     - 334 / 386
     - 323 / 367
   * - Active / power-down current (uA / nA)
     - 8.39 / 0.25
     - 8.20 / 2.63
   * - Noise (uVrms)
     - 4.08
     - 4.03
   * - Settle phase margin (deg)
     - 76.5
     - 75.4
