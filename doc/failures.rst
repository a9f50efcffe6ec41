Design failures
===============

Each entry is a failure met while building the channel, with its cause and the fix taken.
Entries that are still open say so. Figures come from the bench runs that found each
failure, and a named run (T1 to T4, M1 to M3, S6, S7 and the others) is one of the
datasheet's table of runs.

Pseudo-resistor below 1 Tohm at ff and 85 C
--------------------------------------------
The two-device pfet_01v8 stack measured 0.27 Tohm at 0 V and 0.064 Tohm with 100 mV
forward across it at ff_85C_1v98. The channel at VGS = 0 is about 30 Tohm there, so the
resistor was really the junction of the XP-side diffusion to its own n-well. The stack is
pfet_g5v0d10v5 now, whose junction leaks about 17 times less: 4.76, 1.54 and 13.1 Tohm at
ff, extracted (T4). A first try at that stack was retired for a DC point that was ngspice's, not the
circuit's (next entry but one).

Common mode rectified on XP and XN at 85 C
------------------------------------------
After the release the op-amp inputs follow the 200 mVpp common mode, so the p+ drains on XP and
XN swung up to 200 mV forward against their wells on VREF and OUT. At 85 C they rectified it:
XP walked, 5.4 mV of 50 Hz and 4.4 mV of 100 Hz reached OUT, and the tone gain read 32.5 dB at
ff_85C_1v98 with the release at a trough (run T2). The thick-oxide pseudo-resistor removed the
larger term. The switches' drains now sit in wells of their own, tied to VREF or OUT while the
switches are closed and to VDDA once they open, so they are reverse-biased by at least 0.5 V
whatever the common mode does: 33.77 dB at ff with the release at a trough (T4).

Transient fallback read as a lost DC point
------------------------------------------
The thick-oxide stack was first dropped because the ac bench at ss_m20C_1v62 found XP at
0.34 V and the upper corner at 323 Hz. That was the bench's second pass, at gmin 1e-16, where
gmin and source stepping failed and ngspice solved the operating point by a short transient
that left XP where the supply ramp put it. The pass that the rows read had converged with XP
at VREF (run S6). The benches that rest on XP and XN now fail on any transient fallback, and
the records of the attempts carry the correction.

Low-side well switch leaked into OUT
------------------------------------
The first cut of the switched wells tied each well to its low end through a pfet_01v8_lvt
gated by SETTLE_B. Once the switch opened and the well rose to VDDA, that pfet's source was
the well and its gate was at VDDD, so Vgs was about zero and it leaked tens of nanoamps from
VDDA into OUT at ff 85 C. The well's step then coupled into OUT through it, and OUT left the
release 2.5 mV from VREF at ff (0.2 mV before). An nfet_01v8_lvt gated by SETTLE has
Vgs = -VREF once open, and the offset is back to 0.21 mV (T4).

Tone at twice the mains frequency
---------------------------------
The channel bench's 100 Hz tone shared its DFT bin with the second harmonic of the rectified
common mode, so rectification read as gain. The tone is at 75 Hz now, over a 40 ms window that
holds whole periods of both, and the bench prints the 50 and 100 Hz content of OUT beside it.

Pseudo-resistor bench divided by zero
-------------------------------------
At ff, -20 C and 1.98 V the low-gmin repeat took the difference of two DC currents 2 mV apart,
which came out exactly zero, and the run was void. The zero-bias resistance now comes from an
AC run at the operating point.

Array ratio read the bottom plates' wiring
------------------------------------------
On the extracted array the ratio bench read 49.03 and 49.49 against 49.9, because it took Cin
and Cf from the driving sources, whose currents include the bottom plates' wiring to the
substrate and to each other. It now reads the charge where it lands, in XP or XN (50.02).

Miller-capacitor fault no longer reached the simulation
-------------------------------------------------------
Once the op-amp was simulated from its extraction, the planted fault, a patch to the schematic
generator alone, changed nothing that was simulated and went uncaught. The patch now moves the
capacitor's via stack in the layout script as well.

Bias start-up dead after a supply ramp
--------------------------------------
The first start-up sensed a PMOS copy of the core current on a node reset by EN_B, with
no static leg. With VDDA ramping and EN high, junction coupling and subthreshold current
charged the sense node before the core could run (it needs about 1.3 V), and the bias
stayed off. A zero-static latch failed the same way because the detector's drain
capacitance held it in the "running" state. The fix is a ratioed detector, a 4x copy of
the core NMOS against a 0.1 uA hold-up that is off in power-down.

Start-up overshoot read as a fast start
---------------------------------------
The start-up pull overshoots IBIAS to 7 to 18 uA for about 0.2 us, so the first 90 %
crossing read 0.011 us. The start-up time is now taken where IBIAS last enters and stays
within 10 % of its final value.

Bias current readings alternating under trapezoidal integration
---------------------------------------------------------------
The 0 V sense sources in the bias benches read 0.49 and 0.55 uA on alternate steps.
Both bias benches use Gear integration.

Models stop at L = 20 um
------------------------
nfet_01v8 at L = 40 um and an hvt device at L = 50 um stopped ngspice with "could not find
a valid modelname", since the kit's bins end at 20 um. Longer devices are series stacks.

Park gate too weak at ss
------------------------
A minimum nfet_01v8 and pfet_01v8 transmission gate measured 1.7 Mohm at ss_m20C_1v62,
because VREF = 0.81 V leaves both devices nearly off. Both are lvt now (60 kohm).

Fast-settle switch without margin
---------------------------------
S+ and S- at W = 10 um gave 7.97 kohm at ss, against the 8 kohm that the settle loop's
phase margin needs. They are W = 11 um now (7.3 kohm).

Teraohm nodes and the operating point
-------------------------------------
With gmin at 1e-18 the operating point of the enabled channel failed at ss_m20C_1v62 and
ngspice fell back to a transient operating point that left XP and XN near ground (gain
read -54 dB). The pseudo-resistor there is above 1e4 Tohm, so nothing but gmin conditions
those nodes. gmin is 1e-15 in every simulation now. At tt and ss the high-pass corner
then follows gmin, which the ``gmin_shift`` row accepts only at ff and 85 C, where the
devices set it.

The ratio (OUT - VREF)/(XN - XP) from an operating point with the switches open read
anywhere from -11 to 2.5, because ngspice resolves XP and XN only to tens of microvolts
there. The offset is now taken with the switches closed, where the op-amp follows VREF,
and the DC gain from a 1 nHz AC analysis with the switches open, which is exact.

Sequencer outputs undefined at power-up
---------------------------------------
Verilator starts every flop at zero and sees no reset edge when EN starts low, so the first
sequencer drove PD, PARK and SETTLE low at time zero and the operating point was solved
for an enabled channel with open switches. The sequencer's flops now all reset to zero in
OFF and its outputs are low-active (PD_B, PARK_B, SETTLE_B), so the simulator's start and
the reset state agree and the operating point is the powered-down channel.

Second d_cosim instance crashes ngspice
---------------------------------------
ngspice 45 stops with a segmentation fault when a deck holds two d_cosim instances, with
Verilator or Icarus, even from two copies of the library. The wake bench runs both of its
sequencers in one Verilated model.

Digital net named like an analog port
-------------------------------------
In the two-sequencer subcircuit the bridge's digital net en_a was the analog port EN_A,
since ngspice folds case. At 1.8 V it happened to work, and at 1.62 V the sequencers never
left OFF. Digital nets end in _d now.

Tone gain from a windowed sum
-----------------------------
The channel bench first took its 100 Hz DFT from the whole record multiplied by a 0/1
window, which let the 0.6 V electrode offset and the output's reset step leak into the
tone bin and read 32.9 dB against 33.9 dB. It now takes exactly 10,000 samples of the
2 us grid, removes their mean, and agrees with a NumPy DFT of the same record.

Model 0.05 dB above the channel
-------------------------------
The first model read the midband gain 0.044 to 0.050 dB above the extracted channel at
every corner (model bench before commit 2d4a216), and the error was flat from the high-pass corner to 1 kHz, so Cf was too
small in the model. The open fast-settle switch S- has its drain on XN and its n-well on
OUT, and that junction puts 3.7 fF across Cf- (0.5 % of it). The leak blocks now report
the capacitance across each leak beside its conductance, and the model adds it to Cf. The
error fell to 0.004 dB at most (T3).

Sequencer count not range-checked
---------------------------------
A count above its state's length, after an upset or with EN high while VDDD rises, was
counted down from where it stood. From BIAS with a count of 63 the wake-up took 2.81 ms
(design review, C6).
Only the pairs of state and count that the sequence holds are decoded now, and every other
pair goes to OFF on the next edge.

Unused state codes lost in synthesis
------------------------------------
Yosys's default synthesis recodes the sequencer's state one-hot over the reachable states
only, so the return of codes 5 to 7 to OFF was gone from the gates, while every RTL
simulation still showed it. The flow synthesises with -nofsm, and the state register
carries fsm_encoding = "none" for any other Yosys script.

Distortion at ff and 85 C (stretch, met since the rework)
---------------------------------------------------------
On the model a 5 mVpp, 10 Hz input gives 1.58 % THD at ff_85C_1v98, against 0.06 % at tt
(T3 and M1).
OUT swings 125 mV about VREF, which puts about 60 mV on each pseudo-resistor device. At
85 C the stack conducts 0.2 pA at -125 mV and 3.7 pA at +125 mV, so the current through it
is far from linear, and at 10 Hz its impedance is not small against Cf's. A pseudo-resistor
that is linear over 125 mV at 85 C is the same problem as the open C1 and pseudo-resistor
rows. The row is a stretch row and gates nothing. With the thick-oxide pseudo-resistor
the same input gives 0.31 % at ff (M3, T4).

Switch bench divided by zero with the well on VDDA
--------------------------------------------------
With S+'s well on VDDA its off current no longer changes with the voltage across it, and the
difference of two DC currents 20 mV apart came out exactly zero at ss_m20C_1v62. The off
resistance comes from an AC run at the operating point now, as the pseudo-resistor's does. It
reads 1/gmin at every corner, so the open switch conducts less than gmin.

Noise bench's Cin was all of INP's capacitance
----------------------------------------------
The array copy that gives Cin to the junction estimate drove INP with every other port on one
source, so it read all of INP's capacitance, 43.25 pF at tt against 41.93 pF between INP and
XP. XP of the copy has its own source now, and Cin is read there.

Steady state at tt below ngspice's resolution
---------------------------------------------
The ``steady_gmin_move`` row asks that OUT, XP and XN move at most 2 mV when gmin falls from
1e-19 to 1e-20 with the switches open. At tt the devices' currents on XP and XN are
attoamps, and the sign-off run of the channel on the extracted pseudo-resistor and switch
block at commit c3491da, before the pins moved, read 4.74 mV.
Over gmin from 1e-18 to 1e-22 OUT - VREF read -2.9, +2.6, +2.3, -1.0 and -0.6 mV with no
trend (S7), and tighter abstol or reltol lost the operating point to the transient
fallback, so the move is ngspice's resolution, not a drift of the circuit. No fix was
taken in the circuit. After the op-amp's and array's pins moved (D8) the nominal run reads
1.70 mV and meets the row (T4), but the mismatch samples print moves of up to 5.2 mV in the
same run, so the tt steady-state figures carry a few millivolts of the simulator's
resolution. The ``release_offset`` row reads the offset after a real release in a
transient, where gmin does not set it.

The cause was found later (run S8). ngspice's default reltol of 1e-3 leaves the
pseudo-resistor's inner node, between its two back-to-back devices, unconverged, so the
free operating point read the devices' currents on XP 20 to 80 times low (23 aA at XP =
VREF against 1.8 fA with reltol 1e-5 and abstol 1e-18) and put XP 67 mV above VREF. With
XP free, reltol 1e-5 loses the point to the transient fallback. The ``steady`` bench now
forces XP and XN through sources and finds where the current through each crosses zero,
by regula falsi at abstol 1e-18 and reltol 1e-5, then again at abstol 1e-17 and gmin ten
times higher. XP rests about 170 mV above VREF at tt, and the two searches agree within
half a millivolt. abstol 1e-19 is past what ngspice converges there.

Rest point in the held benches not resolved at tt and ss
--------------------------------------------------------
The benches that hold XP and XN where a release leaves them print the devices' own rest
point from a free operating point at gmin 1e-19, then solve it again with abstol, gmin and
reltol ten times lower. At tt and ss that second point is reached only by the transient
fallback, so the rest figures are dropped and ``rest_point_fallbacks`` is printed
instead. Putting the steady bench's forced search into the ``ac`` bench, through a
forcing path switched from 1e30 ohm to 1 ohm, fell back at every point of the search
(run S9). The resolved rest point and the gain there come from the ``steady`` bench.

Window detector woke with a false OUT_LOW
----------------------------------------
The first lower comparator was wired so that its first stage rested high inside the window,
while the power-down clamp held it low. Each wake-up at ss_m20C_1v62 then drove a pulse onto
OUT_LOW about 7 us after PD fell. The stage is now wired to rest at VSS inside the window,
the same level the clamp leaves.

State code of the hold lost in synthesis
----------------------------------------
With the restore's states on codes 5 to 7, Yosys found the fourth state bit constant and
removed it, so the built sequencer had no unused code left and the return of unused codes
to OFF checked nothing. The hold state takes code 8, so the fourth bit is kept and codes
7 and 9 to 15 are unused in the gates too.

Restore bench's phase not seen by signoff
-----------------------------------------
``signoff`` refused the restore bench with "never uses {restore_phase}" while the deck
used the name inside a longer expression (``{pulse_edge + restore_phase * clock_period}``).
It finds a parameter only where the name stands next to a brace, so the expression was
turned round to ``{restore_phase * clock_period + pulse_edge}``.

Second -10 mV step at ff missed by the window
---------------------------------------------
With the window at VREF +/- 0.222 VDDA (+/-440 mV at 1.98 V) and a 32-cycle count, the
recovery run at ff_85C_1v98 restored the first -10 mV step but not the second, 50 ms later
(run S10). At that instant the 50 Hz common mode had the
opposite phase, and the pseudo-resistor on XN conducted hard enough to pull OUT from a peak
of -428 mV back to -275 mV within 0.7 ms and to -141 mV after 10 ms. OUT never crossed
-440 mV, and it then sat inside the window with a 141 mV offset. The window is now VREF +/-
0.1875 VDDA (+/-371 mV at 1.98 V, still above the 250 mV of a 5 mV R wave at 1.62 V), which
that excursion leaves for about 110 us, and the sequencer restores after two samples outside
instead of 32. HOLDING still needs 32 cycles inside to return to READY.

Drift bench drove twice its tone
--------------------------------
The ``drift`` bench gave each lead half of its ``tone`` parameter as amplitude, with opposite
signs, so INP - INN swung ``tone`` peak, twice the peak-to-peak value that its rows and
records named. Runs W1 to W3 therefore drove 10 and 4 mVpp, not 5 and 2. In the first sign-off
run with the bench in CI (U1) the "5 mVpp" case drove OUT to +374 mV and asserted OUT_HIGH
against the 371 mV threshold at 1.98 V. Each lead now takes a quarter of ``tone``, and with a
true 5 mVpp OUT stays within -192 and +154 mV over the 2 s.
