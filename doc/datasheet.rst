ZAPCAP datasheet
================

ZAPCAP is one capacitively coupled ECG channel on SKY130. Each lead reaches a 100-unit
MIM input capacitor (Cin, 40 pF at tt), and a two-unit feedback capacitor (Cf, 0.80 pF)
closes the loop around a two-stage Miller op-amp, so the passband gain is Cin/Cf = 50
(33.98 dB). The non-inverting side is a mirror image: Cf+ and the pseudo-resistor PR+ run
from XP to VREF. OUT is single-ended about VREF and drives the SoC ADC's 2 pF sampling
capacitor. The figures quoted here are from run R1 (``signoff run signoff/zapcap.toml`` on
2026-12-25 at commit d92f249, schematics with estimated wire loads) unless another run is
named. The README's tables give every row at every corner.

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
     - sequencer and switch drivers, same voltage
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
     - signal about VREF into 2 pF
   * - CLK
     - input
     - 32.768 kHz
   * - EN
     - input
     - enable, asynchronous; low resets the sequencer and must be low while VDDD rises
   * - SETTLE_COUNT[3:0]
     - input
     - extra fast-settle cycles, 0 to 15
   * - READY
     - output
     - high once OUT is valid

Operation
---------

While EN is low, PARK holds OUT at VREF, and the closed fast-settle switches hold XP at VREF
and XN at OUT, so no node floats and the input capacitors keep tracking the electrode
offsets. The bias and the op-amp draw only leakage. When EN rises, the sequencer
synchronises it, turns the bias on for 4 cycles with PARK still on, then releases PARK. The
op-amp is a unity-gain follower of XP = VREF for 24 + SETTLE_COUNT cycles while Cin+ and
Cin- charge to the electrode offsets through the leads. S+ and S- are identical and open
on the same edge, so their charge cancels at OUT to first order. After 8 more cycles READY
rises. Enable to ready is 1.18 ms with SETTLE_COUNT at 0 and 1.63 ms at 15.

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
state that every flop, and ngspice's Verilated model, starts in. State codes 5 to 7 return
to OFF on the next clock. Kit inverters (sky130_fd_sc_hd__inv_1) turn each control into
the levels the switches need, and one inverter drives both fast-settle gates.

Op-amp
------

The op-amp is sized by the two-stage procedure of Allen and Holberg, CMOS Analog Circuit
Design, section 6.3. Its hardest load is the fast-settle loop, where S- connects OUT to
XN and the op-amp drives the 42 pF on XN through the switch.

1. Compensation. The planned Cc of 8 pF with Rz near 1/gm6 left the settle loop only 23
   to 34 deg of margin, because the 42 pF load puts the second-stage pole near 110 kHz,
   right at GBW. Rz was raised to 140 kohm (about 4.2/gm6), whose left-half-plane zero near
   128 kHz cancels that pole, and Cc is 14 units of 20 x 20 um (11.4 pF at tt).
2. Tail current from slew rate. M5 carries 1 uA, which gives 0.09 V/us on Cc, ample for
   charging Cin- by 300 mV during the 732 us of fast-settle.
3. Input gm from GBW. GBW = gm1 / (2 pi Cc): 175 kHz with Cc = 11.4 pF needs
   gm1 = 12.5 uS, the pair in weak inversion at 0.5 uA a side. The pair's area is set by
   flicker noise: 4 units of W10/L4 a side give 3.45 uVrms over the band at tt with
   Cp = 0.45 pF, which costs the channel a noise factor of (40 + 0.8 + 0.45)/40 = 1.03.
4. Second stage. M7 sinks 4 uA. M6 is 8 units of W2/L6, so (W/L)6/(W/L)4 = 2 (W/L)7/(W/L)5 = 8
   and the systematic offset is under 0.03 mV.
5. Fast-settle switch. Ron of S- must stay under 1/(2 pi 3 GBW C_XN), about 8 kohm, at
   ss, -20 C and 1.62 V. W = 11 um, L = 0.35 um gives 7.3 kohm over VREF +/- 180 mV.
6. Headroom. The pfet_01v8_lvt mirror keeps the pair's drains near 1 V, so with the
   inputs at VREF - 180 mV = 0.63 V at ss the tail still has 0.18 V, and the open-loop gain
   over VREF +/- 180 mV stays within 0.6 dB of mid-rail.

.. list-table:: Op-amp alone (opamp and opamp_noise benches, R1 and the runs of those benches at each corner on 2026-12-25)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - DC gain (dB)
     - 77.8
     - 77.5
     - 77.4
   * - GBW (kHz)
     - 183
     - 134
     - 248
   * - Input noise, 0.5 to 500 Hz (uVrms)
     - 3.45
     - 3.37
     - 3.64
   * - Supply current with its own bias copy (uA)
     - 5.9
     -
     - 8.1

Bias
----

A beta multiplier sets I = n UT ln K / R with K = 8 (eight nfet_01v8 units of W4/L2 against
one) and R = 8 x 17.1 kohm of res_high_po. At tt, I R = 71 mV gives n = 1.33 and 0.52 uA.
The current is proportional to absolute temperature, so the pair's gm and the GBW hold over
temperature. It is 0.40 uA at ss and 0.71 uA at ff. Start-up is a ratioed detector (a 4x copy
of the core NMOS against a 0.1 uA hold-up) that pulls the mirror gate while the core is off
and EN is high. It draws nothing in power-down, and it starts the core in 0.2 to 0.3 us,
also when VDDA ramps with EN already high.

Pseudo-resistors, switches and array
------------------------------------

Each pseudo-resistor is two back-to-back diode-connected pfet_01v8 (W0.84/L8, nf = 2) in
one n-well tied to its low-impedance end. Every conductance on XP lands on VREF and every
one on XN on OUT, so the DC gain from the op-amp's offset to OUT is 1.000 in all 30
mismatch samples. At ff and 85 C the XP-side junction to the well, not the channel, sets
the resistance at 0.27 Tohm, below the 1 Tohm that the high-pass corner and noise budget
assumed. The high-pass corner there is 1.06 Hz, and the junction noise estimate is
2.75 uVrms. The failure log has the details.

S+ and S- are single pfet_01v8_lvt devices, W11/L0.35 with XP or XN on the middle diffusion,
their n-wells on VREF and OUT. The park gate is a minimum lvt transmission gate from OUT to
VREF.

The array is a 14 x 20 grid of cap_mim_m3_1 units of 14 x 14 um: a ring of 64 dummies, a
checkerboard of 100 Cin+ and 100 Cin- units, and the four Cf units cross-coupled at the
centre inside a fence of 12 dummies. Top plates face XP and XN. Instances are named by row
and column (C_R01_C01) so that the layout can follow the schematic. The drawn array must
keep the extracted capacitances of XP and XN, with their wires to the op-amp, within 20 fF
of each other: 100 fF of imbalance alone would bring CMRR down to about 52 dB while gain and
noise hardly move. That is why the cmrr bench runs on the extracted array and op-amp.

At 85 C the drains on XP and XN rectify the 50 Hz common mode once the switches open: with
the release at a trough the tone gain falls to 32.5 dB at ff and 5.4 mV of 50 Hz reaches OUT
(run R2 in the README). This is open; the failure log and the three attempt records have the
details.

Layout
------

The op-amp and the array are drawn by ``layout/zapcap_opamp.tcl`` and
``layout/zapcap_capacitor_array.tcl``, which place the kit's own device generators in Magic
and wire them. Both pass the kit's DRC in KLayout and Magic and match their schematics in
LVS, and every channel bench simulates their Magic extractions.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (mm2)
     - Own row (run R2)
   * - zapcap_opamp
     - 161.1 x 73.4
     - 0.0118
     - open-loop gain at 1 kHz 44.0 to 44.7 dB (42 to 48)
   * - zapcap_capacitor_array
     - 364.0 x 253.8
     - 0.0924
     - XP/XN imbalance 0.18 fF (at most 20)

The op-amp's Miller capacitor, 7 x 2 units of 20 x 20 um, fills the bottom of the cell, with
the two 150 um nulling resistors along its top edge. The input pair is a common centroid
(ABBA over BAAB) with a dummy at every row end, and the mirror, second stage and bias units
sit in rows to its right. Extraction adds 0.53 pF between OUT and NZ, mostly fringe of the
kit's capacitor cells, which lowers the open-loop gain at 1 kHz by about 0.4 dB.

In the array XP and XN run on two metal5 tracks a row, down four metal4 spines beside the
centre line, to two pins at the bottom edge that face the op-amp. The XN wiring is the XP
wiring mirrored, so the extracted totals agree within 0.2 fF. The tracks pass over the other
net's top plates, which puts 0.84 pF between XP and XN, the same for both. The kit's
extraction also counts 18.8 fF a unit from the top plate's metal4 to its own bottom plate,
which raises Cin and Cf alike by 4.7 % and leaves the ratio at 50.02.

.. image:: figures/layout_opamp.png

.. image:: figures/layout_array.png

Noise
-----

ngspice's junctions are silent in .noise, so the noise bench prints the 4kTG noise of the
junctions on XP and XN beside its .noise figure. It is negligible at tt and ss, and at ff it
is 2.75 uVrms, which brings the channel from 3.79 to 4.69 uVrms against the 8 uVrms limit.
The estimate assumes each junction at zero bias with the conductance of the operating point.

Figures
-------

The figures are drawn by ``scripts/plot_datasheet.py`` from fresh bench runs
(``make plots``, 2026-12-25, at commit d92f249).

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
