ZAPCAP datasheet
================

ZAPCAP is one capacitively coupled ECG channel on SKY130. Each lead reaches a 100-unit
MIM input capacitor (Cin, 40.0 pF at tt, K1), and a two-unit feedback capacitor (Cf,
0.80 pF, K1) closes the loop around a two-stage Miller op-amp, so the passband gain is
Cin/Cf = 50 (33.98 dB). The non-inverting side is a mirror image: Cf+ and the
pseudo-resistor PR+ run from XP to VREF. OUT is single-ended about VREF and drives the SoC
ADC's 2 pF sampling capacitor. A sequencer on the 32.768 kHz clock powers the channel up
and raises READY 1.63 ms after EN. A window detector on OUT and a RESTORE pin let the
sequencer restore the channel after an electrode-motion step, in about 2 ms and without EN
(Restore).

Operating conditions rule out a sampling capacitor that is discharged to VSS before each
sample. Such a capacitor pulls OUT well below XN at every sample, which forward-biases the
p+ diffusion of PR- on XN against its n-well on OUT, and OUT's level then walks away from
VREF with every sample, fastest at 85 C. No bench here samples OUT that way, and every one
holds a fixed 2 pF on OUT.

Every channel bench simulates the op-amp, the array, the pseudo-resistors and the switch
block from their Magic extractions, and the bias, the window detector and the seven
switch-driver inverters from their schematics with junction areas and estimated wire loads.
Because of those, signoff labels such a figure "on the schematic"; this sheet calls it
"extracted core". The runs named in the tables are listed at the end.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDDA
     - supply
     - analog blocks, 1.62 to 1.98 V
   * - VDDD
     - supply
     - sequencer, switch drivers and the switches' well drivers, same voltage; must be up
       whenever VDDA is
   * - VSS
     - ground
     - one ground for both
   * - VREF
     - input
     - mid-rail reference from the SoC
   * - INP, INN
     - input
     - electrode leads, AC-coupled, up to +/-300 mV of electrode offset
   * - OUT
     - output
     - signal about VREF into 2 pF (Operating conditions)
   * - CLK
     - input
     - 32.768 kHz
   * - EN
     - input
     - enable, asynchronous; low resets the sequencer and must be low while VDDD rises
   * - SETTLE_COUNT[3:0]
     - input
     - extra fast-settle cycles, 0 to 15
   * - RESTORE
     - input
     - host request for a restore, asynchronous, at least two CLK periods high (Restore)
   * - READY
     - output
     - high once OUT is valid, low while a restore runs or OUT is held outside the window
   * - OUT_HIGH, OUT_LOW
     - analog top to sequencer
     - window detector outputs, OUT above or below VREF +/- 0.1875 VDDA; nets between the
       analog blocks and the sequencer, not pins of the macro

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - VDDA, VDDD
     - 1.62 to 1.98 V
   * - Temperature
     - -20 to 85 C
   * - VREF
     - mid-rail (0.81, 0.90 and 0.99 V at the three corners)
   * - Each lead
     - 10 kohm in parallel with 10 nF, in series with up to +/-300 mV of electrode offset
   * - Common mode on both leads
     - 200 mVpp at 50 Hz
   * - Load on OUT
     - 2 pF, either connected throughout or a sampling capacitor precharged to VREF between
       samples
   * - CLK
     - 32.768 kHz

The corners are tt_27C_1v80, ss_m20C_1v62 (ss, -20 C, 1.62 V, resistors and capacitors
high) and ff_85C_1v98 (ff, 85 C, 1.98 V, resistors and capacitors low). Mismatch rows take
30 fixed-seed samples at tt_27C_1v80.

Operation
---------

While EN is low, PARK holds OUT at VREF, and the closed fast-settle switches hold XP at VREF
and XN at OUT, so no node floats and the input capacitors keep tracking the electrode
offsets. The bias and the op-amp draw only leakage. When EN rises, the sequencer
synchronises it, turns the bias on for 4 cycles with PARK still on, then releases PARK. The
op-amp is a unity-gain follower of XP = VREF for 24 + SETTLE_COUNT cycles while Cin+ and
Cin- charge to the electrode offsets through the leads. S+ and S- are identical and open
on the same edge, so their charge cancels at OUT to first order. After 8 more cycles READY
rises. Enable to ready is 1.17 ms with SETTLE_COUNT at 0 and 1.63 ms at 15 (``wake`` bench,
T4 and Y2).

S+ and S- each sit in an n-well of their own. While the switches are closed, a small nfet
ties each well to its switch's low end (VREF for S+, OUT for S-), so the switches have no
body effect and keep their on-resistance. One inverter after the switches' gate drive, a
small pfet lifts both wells to VDDA. From then on the switches' p+ diffusions on XP and XN
are reverse-biased whatever the common mode and the output swing, so they cannot rectify
the 50 Hz common mode at 85 C. The wells step only once the gates have opened, so no
junction is forward-biased at the release. With VDDD down every driver's output is at 0 V:
the nfets are off and the pfets hold the wells on VDDA, so no path runs from VDDA through a
well to VREF or OUT, but the channel's controls no longer follow the sequencer. VDDD must
be up whenever VDDA is.

.. list-table:: Sequence
   :header-rows: 1

   * - State
     - Cycles
     - PD_B
     - PARK_B
     - SETTLE_B
     - READY
   * - OFF
     - while EN is low, and 2 to 3 after it rises (synchroniser)
     - 0
     - 0
     - 0
     - 0
   * - BIAS
     - 4
     - 1
     - 0
     - 0
     - 0
   * - SETTLE
     - 24 + SETTLE_COUNT
     - 1
     - 1
     - 0
     - 0
   * - WAIT
     - 8
     - 1
     - 1
     - 1
     - 0
   * - READY
     - until EN falls
     - 1
     - 1
     - 1
     - 1

The sequencer's outputs are low-active flops, all reset to zero by EN low, so OFF is the
state that every flop, and ngspice's Verilated model, starts in. State codes that the
sequence never holds (7 and 9 to 15), and any count that its state never holds (BIAS above
3, SETTLE above 38, WAIT above 7, READY or OFF above 0), return to OFF on the next clock, and the sequence starts again from BIAS
if EN is still high. An upset can therefore never stretch the wake-up past 2 ms. Kit
inverters (sky130_fd_sc_hd__inv_1) turn each control into the levels the switches need: one
inverter drives both fast-settle gates, and a seventh, after it, drives the switches' well
drivers.

Restore
-------

The pseudo-resistors put the high-pass corner at millihertz or below except at 85 C, so an
electrode-motion step would leave OUT far from VREF for minutes. After a 10 mV step at tt,
OUT sits near 500 mV from VREF and needs at least ten minutes to come back within 5 mV
(review of the drawn DC path, E6). A
restore recloses S+ and S- for a short SETTLE and WAIT, exactly as at wake-up but without
BIAS, so the op-amp follows VREF again and its offset is stored again on Cin-. It starts in
two ways: on its own, when OUT stays outside a window around VREF, and on a request from the
host on the RESTORE pin.

Window detector
~~~~~~~~~~~~~~~

``zapcap_window`` compares OUT with two taps of one res_high_po string from VDDA to VSS,
16 equal units of W0.35/L650 (634 kohm each), with the upper tap 11 units and the lower tap
5 units above VSS. VREF is mid-rail, so the window is VREF +/- 0.1875 VDDA: +/-338 mV at
1.8 V, +/-304 mV at 1.62 V and +/-371 mV at 1.98 V. A 5 mV R wave on the 50 Hz residue
reaches about 250 mV at OUT and stays inside. A 10 mV electrode step moves OUT by about
490 mV. At tt and ss OUT then stays there for seconds, but at 85 C the pseudo-resistor on
XN conducts hard in one direction, and a -10 mV step can pull OUT back to about -275 mV
within a millisecond and to -140 mV within 10 ms, where it sits inside any window that passes
the R wave. The window is set narrow enough that such an excursion stays outside for more
than two clock periods (about 110 us at ff_85C_1v98, read on the waveform of the run that
missed it, Design failures), and the sequencer acts on two samples.

The upper comparator has an nfet_01v8 pair (W4/L1) under pfet_01v8_lvt loads, and the lower
one a pfet_01v8_lvt pair in its own well under nfet loads, so that both keep their headroom
at ss, -20 C and 1.62 V. Each is followed by current-starved inverters (sources of W1/L16),
so a slow OUT that sits on a threshold costs tens of nanoamps and not the tens of microamps
of a plain inverter. The tails copy about 31 nA each from a second mirror output of the
bias (IBIAS_WINDOW, Bias). In power-down a pfet in series cuts the string, the tails
are off with the bias, and eleven small clamps tie every inner node to a rail, so both
outputs are low and nothing floats.

.. list-table:: Window detector (``window`` bench, schematic, run U2)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Upper threshold, OUT from VREF (mV)
     - 338.0
     - 304.0
     - 371.6
     - 280 to 400
   * - Lower threshold, OUT from VREF (mV)
     - -338.7
     - -305.0
     - -372.2
     - -400 to -280
   * - VDDA current, OUT at VREF (nA)
     - 333
     - 265
     - 419
     - at most 500
   * - VDDA current, OUT on a threshold (nA)
     - 383
     - 302
     - 476
     - at most 1000
   * - VDDA current in power-down, entered with OUT on a threshold (nA)
     - 0.0018
     - 0.00037
     - 0.163
     - at most 5

The currents are the block's own. The bias's window leg (Bias) comes on top, and both count
in the channel's ``active_current`` and ``powerdown_current`` rows. The thresholds' limits
come from the largest signal (about 250 mV at 1.62 V) and from the brief excursion of a
-10 mV step at 85 C (about 430 mV).
The comparators have no designed hysteresis. The 3 to 4 mV between the rising and falling
trip points in the bench is their delay at the bench's 0.25 mV/us ramp, and a slow crossing
trips within 1.5 mV of its tap. A noisy OUT that rests on a threshold can therefore make an
output chatter, which the sequencer's 32-cycle count absorbs.

Sequencer states for the restore
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

OUT_HIGH, OUT_LOW and RESTORE each pass through a two-flop synchroniser on CLK. The
restore adds three states to the sequence of Operation:

.. list-table::
   :header-rows: 1

   * - State (code)
     - Cycles
     - PD_B
     - PARK_B
     - SETTLE_B
     - READY
   * - RESTORE_SETTLE (5)
     - 24 + SETTLE_COUNT
     - 1
     - 1
     - 0
     - 0
   * - RESTORE_WAIT (6)
     - 8
     - 1
     - 1
     - 1
     - 0
   * - HOLDING (8)
     - until OUT is inside the window for 32 cycles, or a host restore
     - 1
     - 1
     - 1
     - 0

The state is four bits wide. Codes 7 and 9 to 15 are never held and return to OFF on the
next clock, like every count that its state never holds.

- Automatic restore. In READY a counter counts consecutive cycles with OUT_HIGH or OUT_LOW
  asserted. After two of them a restore starts, if the trigger is armed, and the trigger is
  disarmed. One cycle inside the window clears the count, so a single sample outside is
  ignored.
- Re-arming. The trigger is armed at the end of a wake-up and of a host restore, and once OUT
  has stayed inside the window for 512 consecutive cycles (15.6 ms). A channel whose OUT
  cannot come back therefore does not restore back to back.
- Holding. When OUT has been outside for two cycles and the trigger is disarmed, the
  sequencer enters HOLDING. The switches stay as in READY, but READY is low, so the host
  sees that OUT is not valid. It returns to READY after 32 cycles inside the window.
- Host restore. A rising edge of the synchronised RESTORE starts a restore from READY or
  HOLDING on the third CLK edge after RESTORE rises. An edge during BIAS, SETTLE or
  RESTORE_SETTLE is dropped, because the settle in progress already does what it asks. An
  edge during WAIT or RESTORE_WAIT, when the switches are already open, is kept and starts a
  restore in place of READY. If a host edge and the automatic trigger fall in the same
  cycle, the host's request is taken and re-arms the trigger.

A restore after a step, with SETTLE_COUNT at 0::

    step       |
    OUT      --/''''''''''\______________________________________
    OUT_HIGH __/''''''''''\______________________________________
    READY    ''''''''''\_________________________________/'''''''
    SETTLE_B ''''''''''\________________________/''''''''''''''''
                |<-2+2->|<------ 24 cycles ----->|<- 8 ->|
                |<----------------- 1.1 ms ----------------->|

Using RESTORE
~~~~~~~~~~~~~

RESTORE is asynchronous. A pulse must last at least two CLK periods (61.04 us), so that it
always contains a rising CLK edge with half a period to spare on each side. A shorter pulse
can be missed. Holding RESTORE high starts one restore only. Another one needs RESTORE to
fall and rise again, and while it is held the automatic trigger keeps working. READY falls
on the third CLK edge after RESTORE rises and rises again 32 + SETTLE_COUNT cycles later,
about 1 ms with SETTLE_COUNT at 0. The host should discard the data while READY is low.

The host needs RESTORE for a disturbance that stays inside the window, for example a 5 mV
step that leaves OUT 250 mV from VREF, and after HOLDING when it knows the input is back.
A restore stores the common mode of that instant on Cin+ and Cin-, so OUT carries a little
of it as an offset afterwards, as after a wake-up.

Recovery
~~~~~~~~

.. list-table:: Restore rows, every corner unless named (run U2)
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - ``recovery_time``: +/-10 mV step 10 ms after READY and again 50 ms later, RESTORE low,
       from each step to 1 ms after READY returns (ms)
     - at most 10
     - 2.16
     - 2.17
     - 2.16
   * - ``recovery_settled``: OUT from VREF over that 1 ms (mV)
     - at most 5
     - 0.19
     - 0.14
     - 0.34
   * - ``host_restore_time``: +/-5 mV step inside the window, then one 61 us RESTORE pulse
       starting on a CLK edge or half a period after it (ms)
     - at most 10
     - 2.07
     - 2.07
     - 2.07
   * - ``host_restore_settled`` (mV)
     - at most 5
     - 0.06
     - 0.09
     - 0.19
   * - ``restore_offset``: OUT from VREF 1 ms after READY returns, 30 samples at tt (mV)
     - -8 to 8
     - -1.93 to 1.44
     -
     -
   * - ``no_false_restore_channel``, ``no_false_window_channel``: restores and window
       assertions in the channel bench
     - 0
     - 0
     - 0
     - 0
   * - ``no_false_restore_rwave``: window assertions under R waves of 4 and 5 mV of each sign
       on the common mode
     - 0
     - 0
     - 0
     - 0
   * - ``no_false_restore_tone``: window assertions over 2 s of a 2 and a 5 mVpp 100 Hz
       tone on the common mode, ff_85C_1v98
     - 0
     -
     -
     - 0
   * - ``tone_mean_shift``: OUT's mean from VREF after those 2 s (mV, printed)
     - none
     -
     -
     - -3.8 to 30.0

The runs of seconds (R waves and tones) drive the switch controls from sources with 5 ns
edges and judge the window detector's outputs, because a co-simulated clock over 2 s would
take most of CI's time. The recovery and host-restore runs keep the sequencer in the loop.

Op-amp
------

The op-amp is sized by the two-stage procedure of Allen and Holberg, CMOS Analog Circuit
Design, section 6.3. Its hardest load is the fast-settle loop, where S- connects OUT to
XN and the op-amp drives the 42 pF on XN through the switch. Each step below gives the
hand figure and, beside it, what the benches measured in T4 (the ``opamp`` bench feeds each
op-amp copy from its own bias cell).

1. Cc from phase margin. The planned Cc of 8 pF with Rz near 1/gm6 left the settle loop only
   23 to 34 deg of margin, because the 42 pF on XN puts the second-stage pole near 110 kHz,
   right at GBW. Rz was raised to 140 kohm (2 x W0.69/L150 of res_high_po, about 4.2/gm6),
   whose left-half-plane zero near 128 kHz cancels that pole, and Cc is 14 units of
   20 x 20 um (11.4 pF at tt, 11.9 pF as extracted, K1). Measured: 76.6, 80.1 and 72.6 deg
   in the settle loop and 91.2, 91.3 and 91.2 deg in the amplifier loop at tt, ss and ff;
   the op-amp alone at unity gain has 71.8, 79.1 and 68.8 deg.
2. Tail current from slew rate. M5 carries twice the 0.5 uA from the bias cell, 1 uA, which
   gives I5/Cc = 0.09 V/us, ample for charging Cin- by 300 mV during the 732 us of
   fast-settle. Measured: the bias gives 0.52, 0.40 and 0.71 uA, and a step in the settle
   loop reaches 99 % in 3.1, 4.9 and 1.9 us.
3. Input gm from GBW. GBW = gm1 / (2 pi Cc): 175 kHz with Cc = 11.4 pF needs gm1 = 12.5 uS,
   the pair in weak inversion at 0.5 uA a side. The pair's area is set by flicker noise:
   4 units of W10/L4 a side. Measured: GBW 174, 129 and 235 kHz; input capacitance
   0.49 pF; the op-amp's own noise 3.45, 3.37 and 3.64 uVrms over 0.5 to 500 Hz.
4. Second stage from the right-half-plane zero. With Rz = 0 the zero would sit at gm6/Cc,
   so gm6 near 10 gm1 puts it at 10 GBW. M7 sinks 4 uA, which gives gm6 near 30 uS. The
   nulling resistor then moves the zero into the left half-plane (step 1). M6 is 8 units of
   W2/L6, so (W/L)6/(W/L)4 = 2 (W/L)7/(W/L)5 = 8. Measured: systematic offset -0.024,
   -0.029 and -0.015 mV, and 5.4, 4.0 and 7.4 uA from VDDA for the op-amp with its bias.
5. Fast-settle switch. Ron of S- must stay under 1/(2 pi 3 GBW C_XN), about 8 kohm, at
   ss, -20 C and 1.62 V. W = 11 um, L = 0.35 um gives 7.34 kohm worst over VREF +/- 180 mV,
   extracted, with the switch's well on its low end as it is while closed.
6. Headroom. The pfet_01v8_lvt mirror keeps the pair's drains near 1 V, so with the
   inputs at VREF - 180 mV = 0.63 V at ss the tail still has 0.18 V, and the open-loop gain
   over VREF +/- 180 mV stays within 0.54 dB of mid-rail.

Closed-loop phase margin (``stability`` bench, T4, extracted core):

.. list-table::
   :header-rows: 1

   * - Loop
     - tt
     - ss
     - ff
   * - Amplifier (switches open)
     - 91.2 deg
     - 91.3 deg
     - 91.2 deg
   * - Fast-settle (S+ and S- closed)
     - 76.6 deg
     - 80.1 deg
     - 72.6 deg

Bias
----

A beta multiplier sets I = n UT ln K / R with K = 8 (eight nfet_01v8 units of W4/L2 against
one) and R = 8 x 17.1 kohm of res_high_po. At tt the op-amp's leg carries 0.52 uA, so I R =
71 mV and n = 1.33. The current is proportional to absolute temperature, so the pair's gm and
the GBW hold over temperature. A second leg (pfet_01v8 W1/L16) feeds the window detector
about an eighth of that, 63 nA at tt (48 nA at ss, 81 nA at ff, U2). Start-up is a ratioed
detector (a 4x copy of the core NMOS against a 0.1 uA hold-up) that pulls the mirror gate
while the core is off and EN is high. It draws nothing in power-down.

.. list-table:: Bias start-up (``startup`` and ``bias`` benches, run U2)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - EN to 90 % of the final current, from power-down
     - 0.28 us
     - 0.33 us
     - 0.25 us
   * - Op-amp leg after VDDA ramps with EN already high
     - 0.52 uA
     - 0.40 uA
     - 0.71 uA

The window detector's leg loads the mirror gate, which made the start-up about 0.05 us
slower than before it was added.

Supply rejection
----------------

Ripple on VDDA reaches OUT mainly through the Miller capacitor, and only the op-amp's loop
gain pushes it back, so the rejection falls with frequency as the loop gain does. At 500 Hz
and 1 kHz the rejection referred to the input is the loop gain plus about 34 dB at every
corner. The ``psrr`` bench puts the ripple on VDDA alone (VDDD stays clean) and divides the
differential gain by the gain from VDDA to OUT at the same frequency. It reads the channel at
the state a release leaves, like the ``ac`` bench.

.. list-table:: Rejection of VDDA ripple, referred to the input (``psrr`` bench, run U2)
   :header-rows: 1

   * - Frequency
     - tt
     - ss
     - ff
     - Row
   * - 50 Hz
     - 70.3 dB
     - 67.7 dB
     - 72.8 dB
     - at least 60 dB
   * - 500 Hz
     - 50.3 dB
     - 47.7 dB
     - 53.0 dB
     - printed
   * - 1 kHz
     - 44.3 dB
     - 41.7 dB
     - 46.9 dB
     - at least 40 dB

The VDDA ripple that keeps the input-referred term under 1 uVrms follows from the worst
corner, ss:

.. list-table:: Largest VDDA ripple for 1 uVrms at the input (run U2)
   :header-rows: 1

   * - Frequency
     - tt
     - ss
     - ff
   * - 50 Hz
     - 3.259 mVrms
     - 2.426 mVrms
     - 4.381 mVrms
   * - 500 Hz
     - 0.328 mVrms
     - 0.244 mVrms
     - 0.444 mVrms
   * - 1 kHz
     - 0.164 mVrms
     - 0.122 mVrms
     - 0.222 mVrms

A supply that keeps its ripple under 2.4 mVrms at 50 Hz and under 0.12 mVrms near 1 kHz
therefore adds less than 1 uVrms at the input at every corner. VDDD feeds only the switch
drivers and the sequencer. The review of the drawn core read over 120 dB of rejection from
it, and no bench here repeats that figure.

Pseudo-resistors, switches and array
------------------------------------

Each pseudo-resistor is two back-to-back diode-connected pfet_g5v0d10v5 (thick oxide,
W0.84/L8, nf = 2) in one n-well tied to its low-impedance end, VREF for PR+ and OUT for PR-.
XP or XN touches only the middle diffusion of one device. The thick oxide's higher threshold
keeps the channel's current down at 85 C, and its junctions leak less than the thin-oxide
devices', so the pseudo-resistor stays above 1 Tohm at ff and 85 C: 4.76 Tohm at 0 V, and
1.54 and 13.1 Tohm with 50 mV a device, XP side positive and negative (T4, extracted). The
high-pass corner at ff is 0.216 Hz (T4). Every DC path on XP lands on VREF and every one on
XN on OUT, so the DC gain from the op-amp's offset to OUT is 0.999 to 1.0014 in all 30
mismatch samples (T4).

S+ and S- are pfet_01v8_lvt, W11/L0.35 with nf = 2, XP or XN on the middle diffusion, each
in its own switched n-well (Operation). Their on-resistance over VREF +/- 180 mV is 1.77,
7.34 and 1.10 kohm at tt, ss and ff (T4, extracted). The park gate is a minimum lvt
transmission gate from OUT to VREF.

Once the switches are open, their p+ diffusions on XP and XN are reverse-biased against the
wells on VDDA and leak into XP and XN, about 40 fA a node at ff and 85 C. Only the
pseudo-resistor returns that current, at the voltage where its exponential characteristic
carries it, so XP rests above VREF and XN above OUT by the same amount. Because the two
lifts are alike, OUT stays at VREF, and the op-amp's inputs stay well inside their window.
The ``steady`` bench solves that state with the switches open and gmin at 1e-19, solves it
again with abstol and gmin ten times lower, and prints the state only where it holds within
0.5 mV:

.. list-table:: Steady state with the switches open (``steady`` bench, run U2, and the model, M4)
   :header-rows: 1

   * - Figure
     - tt
     - ss at 85 C, 1.62 V
     - ff
   * - XP above VREF, 30 samples (mV)
     - 65.3, nominal (model, M4)
     - 92.0 to 95.7
     - 76.3 to 81.5
   * - Move when abstol and gmin fall tenfold, 30 samples (mV)
     - 0.34 to 4.6, and 628 in one sample that fell back
     -
     - 0.021
   * - Op-amp gain at the steady XP -/+ 100 mV against mid-rail, worst of 30 (dB)
     -
     - -0.74
     - -0.23

At tt the devices carry femtoamps on XP and XN, and the point moves by more than 0.5 mV in
every sample, so the bench prints no offset there and ``steady_offset`` and
``steady_gmin_move`` stand in the pending list as unresolved. The model's rest points come
from the pseudo-resistor's and the switch's own sweeps, which hold within 0.1 mV when the
tolerances fall tenfold: XP rests 65.3 mV above VREF and OUT 0.013 mV from VREF at tt, and
over five mismatch samples the model's offset spreads from -5.3 to +2.8 mV, mostly from the
difference of the two pseudo-resistors (M4). The offset after a real release, which a
transient reaches and gmin does not set, is the ``release_offset`` row: -2.02 to 1.52 mV over 30
samples.

At tt and ss, gmin of 1e-15 puts about 2 fA on XP and XN, more than the devices' own 0.04 to
0.32 fA (T4). The ``ac``, ``noise``, ``cmrr``, ``psrr`` and ``stability`` benches therefore hold XP
on VREF and XN on OUT there, the state that the circuit has at the release, and print that
they did (``held_at_release``). Their tt and ss figures are read at that state, which holds
for hours after a release or a restore (the review of the drawn DC path saw the held nodes
move 1.75 mV in 30 s at tt).
Each of these benches also solves the devices' own rest point with the hold open and prints
it where it holds within 0.5 mV. It does at ff (78.9 mV, U2), where the hold lets go anyway, and
not at tt and ss, where the check falls back or moves by more. At the free point at tt the
gain at 100 Hz was 0.0019 dB below the held figure (B1), so the held rows read the same
channel. Each bench fails on a transient fallback of the operating point that its rows read.

With the switches' junctions reverse-biased, the 50 Hz common mode is no longer rectified at
85 C: with the release at -90, -45 and 0 deg of the common mode the tone gain is 33.774 dB
at worst (ff, -90 deg), and 33.879 dB or more at tt and ss. Under that common mode the
pseudo-resistor's own p+ on XP, in its n-well on VREF, rectifies at 85 C. Over an 8.5 s
synthetic ECG at ff the review of the drawn DC path saw it hold XP 25 to 30 mV below VREF,
rising about 1 mV/s, well inside the op-amp's window. No bench here runs that long: over the
channel bench's 40 ms, XP's mean sits where the release left it, VREF less the common mode at
that instant, which the bench prints as ``xp_from_vref_mv``. A large tone also shifts OUT's mean at 85 C, through the pseudo-resistor on XN: after
2 s of a 100 Hz tone the mean is -3.8 mV from VREF with 2 mVpp at the input and
30.0 mV with 5 mVpp (``tone_mean_shift``). That shift has not settled at 2 s, and its
settled value is in the pending list (``settled_tone_shift``).

The array is a 14 x 20 grid of cap_mim_m3_1 units of 14 x 14 um: a ring of 64 dummies, a
checkerboard of 100 Cin+ and 100 Cin- units, and the four Cf units cross-coupled at the
centre inside a fence of 12 dummies. Top plates face XP and XN. Instances are named by row
and column (C_R01_C01) so that the layout can follow the schematic. The drawn array must
keep the extracted capacitances of XP and XN, with their wires to the op-amp, within 20 fF
of each other: 100 fF of imbalance alone would bring CMRR down to about 52 dB while gain and
noise hardly move. That is why the cmrr bench runs on the extracted array and op-amp.

Layout
------

The op-amp, the array, the pseudo-resistor and the switch block are drawn by
``layout/zapcap_opamp.tcl``, ``layout/zapcap_capacitor_array.tcl``,
``layout/zapcap_pseudoresistor.tcl`` and ``layout/zapcap_switch.tcl``, which place the kit's
own device generators in Magic and wire them, with the helpers of ``layout/devices.tcl``.
All four pass the kit's DRC in KLayout and Magic and match their schematics in LVS, each in
a configuration of its own that read SIGNOFF PASS in T4, and every channel bench simulates
their Magic extractions.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (mm2)
     - Own row (T4)
   * - zapcap_opamp
     - 161.1 x 73.4
     - 0.0118
     - open-loop gain at 1 kHz 44.0 to 44.7 dB (42 to 48)
   * - zapcap_capacitor_array
     - 364.0 x 253.8
     - 0.0924
     - XP/XN imbalance 0.17 fF (at most 20)
   * - zapcap_pseudoresistor
     - 36.8 x 3.5
     - 0.00013
     - 4.76 Tohm at 0 V at ff (at least 1)
   * - zapcap_switch
     - 16.6 x 8.6
     - 0.00014
     - on-resistance 7.34 kohm at ss (at most 8)
   * - zapcap_sequencer (OpenROAD flow)
     - 80 x 80 die
     - 0.0064
     - routed, no violation (below)

The op-amp's Miller capacitor, 7 x 2 units of 20 x 20 um, fills the bottom of the cell, with
the two 150 um nulling resistors along its top edge. The input pair is a common centroid
(ABBA over BAAB) with a dummy at every row end, and the mirror, second stage and bias units
sit in rows to its right. Extraction adds 0.53 pF between OUT and NZ (K1). That is Magic's
metal4 term on the Cc units (below), which silicon does not have. It makes the extracted Cc
4.5 % larger, and 20 log(11.90/11.37) = 0.40 dB accounts for the 0.4 dB by which the
extracted op-amp's open-loop gain at 1 kHz reads below the schematic's (T2).

INP and INN leave the op-amp on metal4 at its left edge, the edge that faces the array, 2 um
either side of the input pair's axis. INN takes every gate's top contact and INP the bottom
one, so the two gate nets are mirror images apart from their trunks, 1 um apart. With both
inputs moving together, INN carries 0.19 fF more than INP (M3; 4.36 fF in M2, before the
pins moved), and the channel's CMRR with no mismatch at tt rose from 73.2 to 78.9 dB (M2,
M3).

In the array XP and XN run on two metal5 tracks a row, down four metal4 spines beside the
centre line, and leave on metal4 drops 2 um either side of the centre line at the bottom
edge, facing the op-amp's pins. The XN wiring is the XP wiring mirrored, so the extracted
totals agree within 0.17 fF (T4). The tracks pass over the other net's top plates, which
puts 0.84 pF between XP and XN, the same for both.

The pseudo-resistor's two devices each have a guard ring, and the rings share their middle
edge, so the pair sits in one n-well with one tap, on B. A and B take the middle diffusions.
The switch block draws S+ and its well drivers as the mirror image of S- and its drivers
about the cell's centre line, with the well drivers and the park gate in two rows between
the switches and XP and XN on metal2 at the top corners. On XP and XN the extractions carry
the same diffusion as the schematics: 0.1218 um2 and 1.42 um of the pseudo-resistor's
middle diffusion, and 1.595 um2 and 11.58 um of the switch's (the two fingers' halves of
0.7975 um2 and 5.79 um each), read from the extracted netlists of the T4 benches. The
switch block's extracted wiring puts 1.32 fF from XP to VREF and from XN to OUT, and 0.17 fF
from each to its own well, the same on both sides.

Magic orders the MIM top plate above metal5, so extraction counts the metal4 over a unit's
own top plate as coupling to its bottom plate, 18.8 fF on a 14 x 14 um unit. In silicon the
top plate lies between the two, and the term does not exist. The extracted netlist carries
it as one parasitic capacitor between the two plate nets of each capacitor, beside the MIM
devices. We quote Cin, Cf and Cc without it, as their units alone. The kit's MIM model gives
a unit 2 fF/um2 over its drawn size plus 0.15 um on each side, which is 400.4 fF for
14 x 14 um and 812.0 fF for 20 x 20 um at tt, and the silicon value is that times the unit
count. As a check, the extracted Cin and Cf that the model bench measures (M2), less the
parasitic capacitor, equal their units alone to within 1 fF.

.. list-table:: MIM capacitors at tt
   :header-rows: 1

   * - Capacitor
     - Units
     - Extracted
     - Metal4 term (K1)
     - Silicon
   * - Cin, each side
     - 100 of 14 x 14 um
     - 41.93 pF (M2)
     - 1.881 pF, 18.8 fF a unit
     - 40.04 pF
   * - Cf, each side
     - 2 of 14 x 14 um
     - 0.838 pF (M2)
     - 37.3 fF (Cf+) and 37.4 fF (Cf-)
     - 0.801 pF
   * - Cc
     - 14 of 20 x 20 um
     - 11.90 pF, units and term
     - 0.533 pF, 38.0 fF a unit
     - 11.37 pF

The term raises Cin and Cf alike by 4.7 %, so the ratio of 50.02 on the extracted array (T4)
is 50.00 in silicon.

.. image:: figures/layout_opamp.png

.. image:: figures/layout_array.png

.. image:: figures/layout_pseudoresistor.png

.. image:: figures/layout_switch.png

Sequencer
---------

The sequencer goes through the stock OpenROAD flow on sky130_fd_sc_hd (``make flow``, driven
by ``flow/run.sh``), with CORNERS = slow fast (ss_100C_1v60 and ff_n40C_1v95), a 5 % derate
and the 32.768 kHz clock. EN, RESTORE, OUT_HIGH and OUT_LOW each pass a two-flop
synchroniser, so their release is bounded to one clock period and their removal is not
timed. Synthesis keeps the RTL's state codes, so the return of unused codes to OFF is in the
gates.

.. list-table:: Sequencer through the flow (run U2)
   :header-rows: 1

   * - Figure
     - Value
   * - Worst setup slack, slow corner
     - 24409.9 ns
   * - Worst hold slack, fast corner
     - 0.159 ns
   * - Detailed-route violations
     - 0
   * - Cells after synthesis
     - 203 (1965.6 um2), 35 of them flops
   * - Die and core
     - 80 x 80 um, core 10 to 70 um

With EN low the sequencer and the seven switch-driver inverters of the analog top draw only
leakage from VDDD. The flow reads each library below in its own OpenROAD session and sets
the powered-down state on the routed netlist: EN, CLK, RESTORE, OUT_HIGH, OUT_LOW and
SETTLE_COUNT low (the window detector holds its outputs low in power-down), and every flop at
its reset value. The state must leave no pin undetermined and nothing switching, or the
bench fails. OpenSTA's leakage of the sequencer in that state is added to the inverters'
leakage from the same library's inv_1 table, and the sum is divided by the library's VPWR.
The clock's switching is not included: CLK is held low, so a running CLK adds its dynamic
power on top of these figures.

.. list-table:: Power-down current of the macro (run U2)
   :header-rows: 1

   * - Supply
     - Source
     - Figure
   * - VDDA, analog blocks (``powerdown_current``, limit 100 nA)
     - extracted core, ngspice
     - 0.015 nA at tt, 0.00059 nA at ss, 2.674 nA at ff
   * - VDDD, sequencer and seven drivers, tt 25 C Liberty
     - routed sequencer, OpenSTA
     - 0.618 nA
   * - VDDD, tt 100 C Liberty
     - routed sequencer, OpenSTA
     - 182.4 nA
   * - VDDD, ss 100 C Liberty
     - routed sequencer, OpenSTA
     - 882.5 nA
   * - VDDD, ff 100 C Liberty
     - routed sequencer, OpenSTA
     - 1389 nA

The 100 nA row of the specification covers VDDA alone. The hd libraries leak about 300 times
more at 100 C than at 25 C, so in a hot part the sequencer's VDDD leakage is well above the
analog blocks' VDDA current. The restore doubled the sequencer's flops and its leakage.

The sequencer's self-checking Verilator bench compares the RTL with its own model of the
sequence from every state code, count, synchroniser value and SETTLE_COUNT, with EN dropped
in every state, and covers the restore: both triggers at their boundaries (one and two
samples outside, 31 and 32 cycles inside to leave HOLDING, 511 and 512 to re-arm), host
edges during every state, RESTORE held high, a chattering OUT_HIGH, and the shortest RESTORE
pulse stepped across the CLK period in sixteenths with every event order where an edge
coincides. It read zero failures in U2.

The Icarus reset test runs two copies of the sequencer whose flops start unknown. EN falls
100 ns in, from high in one copy and from unknown in the other. The outputs are sampled 1 us
later, before the first CLK edge, and then on every falling CLK edge through the whole
wake-up and a restore, and every output bit that reads x or z at a sample counts. READY must
rise in both copies, and both must show a restore. A flop that lost its asynchronous clear
stays unknown until the first CLK edge, so the first sample catches it. Icarus takes an
unknown input in an ``if`` as false, so the test shows that EN clears every flop, not how
the logic treats an unknown RESTORE. It read zero unknown outputs in U2.

Model
-----

``model/channel.py`` is the channel's error and noise model. The ``model`` bench
(``model/check.py``) builds it at each corner from block simulations of the extracted
op-amp, array, pseudo-resistor and switch block, then simulates the extracted channel's
gain at 100 Hz and compares. Its parts:

* The op-amp's open-loop gain A(f) and common-mode gain from AC runs with a DC servo, its
  2 x 2 input admittance (each input's own capacitance and what couples to the other), its
  input-referred noise from .noise, and its static transfer about the operating point.
* The array's 6 x 6 capacitance matrix between INP, INN, XP, XN, VREF and OUT, from one AC
  run a terminal. It carries the 0.84 pF between XP and XN.
* The leaks from XP to VREF and from XN to OUT (pseudo-resistor plus open switch): current
  against voltage over +/-0.6 V, their small-signal conductance and capacitance at 0 V, and
  sweeps near 0 V with gmin at 1e-19 in 1 mV steps, each side from its own pseudo-resistor
  and switch instance, from which the model solves where each node rests once the switches
  open: the voltage at which the pseudo-resistor returns the open switch's leakage
  (Pseudo-resistors, switches and array). The sweeps are repeated with abstol and gmin ten
  times lower, and a rest point is kept only where the two agree within 0.5 mV. Where they
  do not, where that leakage lies within ten times the sweeps' scatter, or where ngspice fell
  back on a transient operating point, the rest point is reported as not resolved and the
  leaks are taken at 0 V. At ss, -20 C most sweep points fall back, so it is not resolved
  there.

The passband is the solution of the node equations of XP, XN and OUT with
OUT = A (XP - XN) + Acm (XP + XN) / 2 and the op-amp's input admittance on XP and XN. With an
ideal op-amp and no parasitics it is exactly Cin/Cf. From the same equations:

* the high-pass corner is f_hp = G_XN / (2 pi Cf), where G_XN is the leak across Cf- at its
  rest point (the XP side's corner lies C_XP/Cf times lower);
* the upper corner is where the gain falls 3 dB below its value at 100 Hz, as the ac bench
  reads it; by hand it is near GBW Cf / (Cin + Cf + Cp);
* the noise factor is the op-amp's input noise at OUT over the channel's gain, with the
  op-amp's noise as a source in the node equations.

The input noise density is the op-amp's times the noise factor, the noise of both leaks
referred to the input as i / (2 pi f Cin), and both leads' 4kT Re(Z). A leak's current noise
is 4kTG of its conductance at rest plus 4q|I| of the switch's leakage there (2qI from the
switch and as much again from the pseudo-resistor that returns it). Unlike .noise and the
noise bench's estimate, this carries the whole conductance of the pseudo-resistors. The
output offset in the steady state is OUT - VREF = (XP - VREF) - (XN - OUT) - Vos, from both
rest points and the op-amp's input offset, since every DC path on XP lands on VREF and every
one on XN on OUT. At tt it is 0.013 mV with no mismatch and -5.3 to +2.8 mV over five
mismatch samples, mostly from the difference between the two pseudo-resistors (M4). One
seed draws different devices in the block decks and in the channel, so only the spread can
be compared with the ``steady`` bench, not each sample. CMRR comes from the same
node equations with both inputs driven together; neither it nor the bench's nominal figure
beside it (``channel_cmrr_no_mismatch_db``) carries mismatch. THD integrates the XP and XN
charge balance in time, with the op-amp's static transfer and the leaks' measured current
against voltage, and takes harmonics 2 to 10 of the last of 20 periods.

The model agrees with the extracted channel within 0.015 dB at every corner (row
``model_agreement``, 0.0006, 0.014 and 0.010 dB at tt, ss and ff, T4). The first version read
0.05 dB high because it left out the 3.7 fF of S-'s drain junction across Cf- (see the
failure log). Its high-pass corner at ff, 0.206 Hz, is the ac bench's 0.216 Hz within 5 %
(M3, T4); before the rest point it was taken at 0 V and read 1.01 Hz (M2).

.. include:: model_records.rst

THD at 5 mVpp and 10 Hz is 0.31 % at ff, within the 1 % stretch row (M3, T4). The
thick-oxide pseudo-resistor conducts far less at 85 C than the thin-oxide one did (1.58 % in
M2). At 20 mVpp (0.5 V across each pseudo-resistor) the model gives 10.5 % at ff (M3).

The planted bias fault (every bias resistor segment at L = 3.6 instead of 36 um) runs the
analog blocks at 70.8 uA, which the ``active_current`` row catches (T4). In the model at tt
it moves the upper corner from 3.16 to 20.5 kHz, the input noise from 3.72 to 4.23 uVrms and
CMRR from 78.8 to 64.0 dB (Q1 against M3). The extracted channel itself falls to 28.8 dB at
100 Hz in the same run, so ``model_agreement`` would miss by 5.0 dB as well.

.. image:: figures/model.png

.. image:: figures/noise_density.png

Noise
-----

ngspice's junctions are silent in .noise, so the noise bench prints an estimate of the
junctions' noise on XP and XN beside its .noise figure: shot noise 4q|I| a node, from the
devices' own current on that node at the operating point (2qI of the switch's leakage and as
much again from the pseudo-resistor that returns it). It is 0.07 uVrms at tt and 0.08 at
ss, where the devices' currents are below a femtoamp, and 1.37 uVrms at ff, which brings the
channel from 4.01 to 4.24 uVrms against the 8 uVrms limit (T4). The model, which carries
the leaks' 4kTG at their rest point and the same shot noise, gives 4.34 uVrms at ff (M3).
The ``noise`` bench takes Cin+ for the input referral from XP's own source on its array
copy, so that INP's other capacitance does not enter it.

Rows
----

Every row in run U2, with the source of its figure. "Extracted core" means the op-amp, the
array, the pseudo-resistors and the switch block from their Magic extractions, with the bias,
the window detector and the switch drivers as schematics. Mismatch rows are at tt over 30
samples, and rows judged at one corner show it alone. At tt and ss the small-signal rows
are read with XP and XN where a release leaves them (Pseudo-resistors, switches and array).
The vddd_powerdown rows are in Sequencer, and each drawn block's own row is in Layout.

.. csv-table::
   :header: "Row", "Limit", "tt", "ss", "ff", "Source", "Status"
   :widths: 22, 10, 9, 9, 9, 14, 12

   "gain (dB)", "33.5 to 34.5", "33.884", "33.881", "33.874", "extracted core", "met"
   "noise, .noise (uVrms)", "at most 8", "3.78", "3.66", "4.01", "extracted core", "met"
   "cmrr, worst of 30 (dB)", "at least 60", "73.2", "", "", "extracted core", "met"
   "offset, worst of 30 (mV)", "-8 to 8", "-2.03 to 1.34", "", "", "extracted core", "met"
   "active_current (uA)", "at most 24", "7.48", "", "", "extracted core, bias and window", "met"
   "powerdown_current (nA)", "at most 100", "0.015", "0.00059", "2.674", "extracted core", "met"
   "ready_time (ms)", "at most 2", "1.630", "1.630", "1.630", "extracted core, RTL", "met"
   "ready_settled (mV)", "at most 5", "0.084", "0.027", "0.216", "extracted core, RTL", "met"
   "disabled_output (mV)", "at most 5", "4.8e-05", "1.3e-06", "0.0092", "extracted core, RTL", "met"
   "upper_corner (Hz)", "at least 500", "3138", "2334", "4246", "extracted core", "met"
   "function_typical (dB)", "33.5 to 34.5", "33.886", "", "", "extracted core, RTL", "met"
   "function (dB)", "33.5 to 34.5", "33.886", "33.886", "33.876", "extracted core, RTL", "met"
   "amplifier_phase_margin (deg)", "at least 45", "91.2", "91.3", "91.2", "extracted core", "met"
   "settle_phase_margin (deg)", "at least 45", "76.6", "80.1", "72.6", "extracted core", "met"
   "bias_startup (us)", "at most 100", "0.28", "0.33", "0.25", "schematic", "met"
   "model_agreement (dB)", "at most 0.3", "0.00061", "0.014", "0.01", "model, extracted core", "met"
   "sequencer_bench (failures)", "0", "0", "", "", "RTL, Verilator", "met"
   "sequencer_reset (unknown outputs)", "0", "0", "", "", "RTL, Icarus", "met"
   "flow_setup_slack (ns)", "at least 0", "24410", "", "", "routed sequencer, slow", "met"
   "flow_hold_slack (ns)", "at least 0", "0.159", "", "", "routed sequencer, fast", "met"
   "flow_violations", "0", "0", "", "", "routed sequencer", "met"
   "highpass_corner (Hz, stretch)", "at most 1", "0.00054", "0.00034", "0.217", "extracted core", "met; tt and ss are gmin's"
   "model_thd (%, stretch)", "at most 1", "0.0033", "0.0017", "0.311", "model", "met"
   "offset_dc_gain, every sample", "0.95 to 1.05", "0.9990 to 1.0009", "", "", "extracted core", "met"
   "steady_offset, every sample (mV)", "-8 to 8", "", "", "", "extracted core", "pending: unresolved at tt"
   "steady_window, every sample (dB)", "at least -6", "", "", "-0.23", "extracted core", "met"
   "steady_window_slow_hot, ss at 85 C, every sample (dB)", "at least -6", "", "-0.74", "", "extracted core", "met"
   "steady_gmin_move, every sample (mV)", "at most 0.5", "", "", "", "extracted core", "met at ff; pending at tt"
   "release_offset, every sample (mV)", "-8 to 8", "-2.02 to 1.52", "", "", "extracted core, RTL", "met"
   "gmin_shift (%)", "at most 5", "", "", "4.07", "extracted core", "met"
   "function_trough (dB)", "33.5 to 34.5", "", "33.882", "", "extracted core, RTL", "met"
   "function_release (dB)", "33.5 to 34.5", "33.879", "33.882", "33.774", "extracted core, RTL", "met"
   "pseudoresistor_zero_bias (Tohm)", "at least 1", "347.6", "499.4", "4.756", "extracted pseudo-resistor", "met"
   "pseudoresistor_forward (Tohm)", "at least 1", "199.2", "492.7", "1.540", "extracted pseudo-resistor", "met"
   "pseudoresistor_reverse (Tohm)", "at least 1", "444.3", "499.9", "13.12", "extracted pseudo-resistor", "met"
   "settle_switch (kohm)", "at most 8", "1.77", "7.34", "1.10", "extracted switch block", "met"
   "bias_ramp_start (uA)", "at least 0.25", "0.522", "0.396", "0.707", "schematic", "met"
   "capacitor_ratio_plus", "49.9 to 50.1", "50.020 to 50.020", "50.018 to 50.018", "50.023 to 50.023", "extracted array", "met"
   "capacitor_ratio_minus", "49.9 to 50.1", "50.016 to 50.016", "50.014 to 50.014", "50.017 to 50.017", "extracted array", "met"
   "opamp_window_low (dB)", "at least -6", "0.18", "0.28", "0.13", "extracted op-amp", "met"
   "opamp_window_high (dB)", "at least -6", "-0.26", "-0.54", "-0.16", "extracted op-amp", "met"
   "opamp_noise_budget (uVrms)", "at most 5.2", "3.45", "3.37", "3.64", "extracted op-amp", "met"
   "window_upper (mV)", "280 to 400", "338.0", "304.0", "371.6", "schematic window", "met"
   "window_lower (mV)", "-400 to -280", "-338.7", "-305.0", "-372.2", "schematic window", "met"
   "window_active_current (nA)", "at most 500", "333", "265", "419", "schematic window", "met"
   "window_threshold_current (nA)", "at most 1000", "383", "302", "476", "schematic window", "met"
   "window_powerdown_current (nA)", "at most 5", "0.0018", "0.00037", "0.163", "schematic window", "met"
   "recovery_time, +/-10 mV, two steps (ms)", "at most 10", "2.16", "2.17", "2.16", "extracted core, RTL", "met"
   "recovery_settled (mV)", "at most 5", "0.19", "0.14", "0.34", "extracted core, RTL", "met"
   "host_restore_time, +/-5 mV, two phases (ms)", "at most 10", "2.07", "2.07", "2.07", "extracted core, RTL", "met"
   "host_restore_settled (mV)", "at most 5", "0.06", "0.09", "0.19", "extracted core, RTL", "met"
   "host_restore_alone (restores before the pulse)", "0", "0", "0", "0", "extracted core, RTL", "met"
   "restore_offset, every sample (mV)", "-8 to 8", "-1.93 to 1.44", "", "", "extracted core, RTL", "met"
   "no_false_restore_channel (READY falls)", "0", "0", "0", "0", "extracted core, RTL", "met"
   "no_false_window_channel (assertions)", "0", "0", "0", "0", "extracted core, RTL", "met"
   "no_false_restore_rwave, 4 and 5 mV (assertions)", "0", "0", "0", "0", "extracted core", "met"
   "no_false_restore_tone, 2 and 5 mVpp for 2 s (assertions)", "0", "", "", "0", "extracted core", "met"
   "tone_mean_shift, 2 and 5 mVpp after 2 s (mV, printed)", "none", "", "", "-3.8 to 30.0", "extracted core", "printed"
   "supply_rejection_50 (dB)", "at least 60", "70.3", "67.7", "72.8", "extracted core", "met"
   "supply_rejection_500 (dB, printed)", "none", "50.3", "47.7", "53.0", "extracted core", "printed"
   "supply_rejection_1k (dB)", "at least 40", "44.3", "41.7", "46.9", "extracted core", "met"

Every row is met in U2 but two that stand in the pending list: ``steady_offset`` and
``steady_gmin_move`` at tt, where ngspice cannot resolve the open-switch steady state (the
point moves 0.34 to 4.6 mV over the 30 samples when abstol and gmin fall tenfold, and one
sample's second point fell back on the transient operating point). The rest of
the pending list is the settled shift of OUT's mean under a large tone at 85 C
(``settled_tone_shift``), the channel's top cell with the wires of XP and XN
(``channel_top_cell``), and the later work of the specification, a second channel and a
lead-off detector.

Figures
-------

The figures are drawn by ``scripts/plot_datasheet.py`` from fresh runs (Y2): the ``ac``,
``stability``, ``wake`` and ``channel`` benches at tt, and the model bench at every corner
(M3).

.. image:: figures/passband.png

.. image:: figures/loop_gain.png

.. image:: figures/wake.png

The wake-up plot shows both channels of the wake bench with +0.3 V on INP and -0.3 V on
INN stepped at the EN edge. The spikes at release are the switches' charge on the 40 pF
nodes and the op-amp's recovery, and they die out well before READY.

.. image:: figures/channel.png

The whole channel with the 2 mVpp tone, 0.3 V of electrode offset and 200 mVpp of 50 Hz
common mode. OUT starts from VREF at the release, so it carries the tone's value at that
instant as an offset, which the high-pass corner removes over minutes at tt.

.. image:: figures/recovery.png

Two +10 mV electrode steps at tt, 50 ms apart (``recovery`` bench, Y3). Each step throws OUT
about 490 mV off, OUT_HIGH asserts, and two samples later READY falls and the switches close.
OUT is back at VREF within microseconds of the settle, and READY rises 32 cycles later.

Runs
----

Every figure in this sheet names the run that made it. All runs were made on 2026-12-25.

.. list-table::
   :header-rows: 1

   * - Run
     - What was run
   * - T1
     - ``signoff run signoff/zapcap.toml`` at commit d92f249, every block a schematic with
       estimated wire loads (the design review's status column quotes it)
   * - T2
     - ``signoff run`` of every configuration at commit 64007ee, the first run on the drawn core
   * - T3
     - ``signoff run signoff/zapcap.toml`` at commit b1d0ad3, and ``signoff run`` of
       ``signoff/zapcap_opamp.toml`` and ``signoff/zapcap_capacitor_array.toml`` on the same
       sources (commit 2d4a216)
   * - M1
     - ``make model-records`` at commit b1d0ad3, the model's long records
   * - M2
     - ``make model-records`` at commit dfb49b2: ``signoff sim`` of the model bench at the
       three corners, the model's long records below
   * - K1
     - ``signoff extract`` of ``signoff/zapcap_capacitor_array.toml`` and
       ``signoff/zapcap_opamp.toml`` at commit c68c3d4, read for Magic's metal4 term on the
       MIM capacitors (Layout)
   * - Y1
     - ``make plots`` at commit b1d0ad3, the figures below
   * - L1
     - ``signoff sim signoff/zapcap.toml`` of the ``flow`` and ``reset`` benches at
       tt_27C_1v80, commit 0567c87
   * - S6
     - ``signoff sim`` of the ``ac`` bench at ss_m20C_1v62 on a copy of commit c68c3d4 with the
       thick-oxide pseudo-resistor, read for ngspice's transient fallback (Design failures)
   * - S7
     - ``signoff sim`` of the ``steady`` bench at tt_27C_1v80 with gmin from 1e-18 to 1e-22, on
       the reworked channel before the op-amp's and array's pins moved (D8)
   * - W1 to W3
     - ``make drift`` at ff_85C_1v98 (outside CI then): W1 and W2 on the reworked channel,
       W3 on the design of commit c68c3d4. The bench took its tone as the differential peak, so
       W1 and W3 drove 10 mVpp and W2 4 mVpp, not the 5 and 2 mVpp that they were labelled
       with (Design failures)
   * - X2
     - ``signoff sim`` of the crossings configuration at ss_85C_1v62 and ff_85C_1v62 on the
       reworked channel (Crossings)
   * - M3
     - ``make model-records`` at commit f294dec: the model bench at the three corners on the
       drawn pseudo-resistors and switch block, the model's long records below
   * - Y2
     - the ``make plots`` runs at commit 381b946 (the ``ac``, ``stability``, ``wake`` and
       ``channel`` benches at tt) and the plot script at commit d4c0a1a, the figures below
   * - Q1
     - ``signoff sim`` of the ``model`` bench at tt_27C_1v80 on a copy of commit 7e3618d with
       the planted bias fault applied
   * - T4
     - ``.ci/run`` from a clean clone with an empty HOME at commit 7e3618d: ``signoff run
       signoff/zapcap.toml``, then ``signoff run`` of the four drawn blocks' configurations on
       the same clone. Every row of the channel was met. The channel's verdict was SIGNOFF
       FAIL for one item alone: its pending list still held ``steady_gmin_move``, which the
       run met (1.70 mV against 2), so signoff asked for that row to be removed. It was
       removed in the next commit. The four blocks read SIGNOFF PASS.
   * - S8
     - ``signoff sim`` of scratch copies of the ``steady`` bench at tt_27C_1v80 on commit
       8f3d211: the free operating point at abstol 1e-12 to 1e-19 with reltol 1e-3 and 1e-5,
       and XP forced through 1 ohm in sweeps of 5, 20 and 25 mV steps (Design failures)
   * - S9
     - ``signoff sim`` of a scratch copy of the ``ac`` bench at tt_27C_1v80 on commit cf6fcad
       with the forced rest-point search added (Design failures)
   * - S10
     - ``signoff run signoff/zapcap.toml`` in the work tree at commit 0cb4c1f, with the window at
       VREF +/- 0.222 VDDA and a 32-cycle outside count (Design failures)
   * - B1
     - ``signoff sim`` of the ``ac`` bench at tt_27C_1v80 on commit 4e875a9, with the rest
       point solved at gmin 1e-19 and the 100 Hz gain read there
   * - M4
     - ``signoff sim`` of the ``model`` and ``steady`` benches at tt_27C_1v80 and ff_85C_1v98,
       nominal and over five mismatch samples, on commit 48fdab4 (the model's rest points
       from each side's own sweeps)
   * - X3
     - ``make crossings`` at ss_85C_1v62 and ff_85C_1v62 on commit 2471101, with the
       four drawn blocks and the ``steady`` bench (Crossings)
   * - U1
     - ``.ci/run`` from a clean clone with an empty HOME at commit 5a4c563. The channel read
       SIGNOFF FAIL: the drift bench drove a 10 mVpp tone where its row names 5 mVpp, which
       asserted OUT_HIGH (Design failures), and the two tt steady-state rows failed as
       listed. The make loop stops at the first failure, so the four blocks were not run.
   * - U2
     - ``.ci/run`` from a clean clone with an empty HOME at commit 3cc67e2: ``signoff run`` of
       ``signoff/zapcap.toml`` and then of the four drawn blocks' configurations on the same
       clone, in 19 min 10 s on 8 cores. The channel read SIGNOFF OPEN, with only the two pending steady-state rows at tt failing, and the four blocks read SIGNOFF PASS. Every planted fault was caught. The commits after it change only the
       documents, the crossings record and the junction estimate's parser, whose output was
       compared on one noise run.
   * - U3
     - ``.ci/run`` from a clean clone with an empty HOME at commit c1b58d0, after the parser
       change and the documents: the same verdicts as U2 and every figure of the channel's
       table equal to U2's, in 20 min 0 s on 8 cores
   * - Y3
     - ``scripts/plot_datasheet.py recovery`` on the ``recovery`` bench's run at tt_27C_1v80
       with +10 mV steps from U2, the figure above
