ZAPCAP datasheet
================

ZAPCAP is one capacitively coupled ECG channel on SKY130. Each lead reaches a 100-unit
MIM input capacitor (Cin, 40.0 pF at tt, E1), and a two-unit feedback capacitor (Cf,
0.80 pF, E1) closes the loop around a two-stage Miller op-amp, so the passband gain is
Cin/Cf = 50 (33.98 dB). The non-inverting side is a mirror image: Cf+ and the
pseudo-resistor PR+ run from XP to VREF. OUT is single-ended about VREF and drives the SoC
ADC's 2 pF sampling capacitor. A sequencer on the 32.768 kHz clock powers the channel up
and raises READY 1.63 ms after EN.

Figures come from these runs, all on 2026-12-25, and most from R3:

.. list-table::
   :header-rows: 1

   * - Run
     - What was run
   * - R1
     - ``signoff run signoff/zapcap.toml`` at commit d92f249, every block a schematic with
       estimated wire loads (the design review's status column quotes it)
   * - R2
     - ``signoff run`` of every configuration at commit 64007ee, the first run on the drawn core
   * - R3
     - ``signoff run signoff/zapcap.toml`` at commit b1d0ad3, and ``signoff run`` of
       ``signoff/zapcap_opamp.toml`` and ``signoff/zapcap_capacitor_array.toml`` on the same
       sources (commit 2d4a216)
   * - M1
     - ``make model-records`` at commit b1d0ad3, the model's long records
   * - M2
     - ``make model-records`` at commit dfb49b2: ``signoff sim`` of the model bench at the
       three corners, the model's long records below
   * - E1
     - ``signoff extract`` of ``signoff/zapcap_capacitor_array.toml`` and
       ``signoff/zapcap_opamp.toml`` at commit c68c3d4, read for Magic's metal4 term on the
       MIM capacitors (Layout)
   * - P1
     - ``make plots`` at commit b1d0ad3, the figures below
   * - L1
     - ``signoff sim signoff/zapcap.toml`` of the ``flow`` and ``reset`` benches at
       tt_27C_1v80, commit 0567c87

Every channel bench simulates the op-amp and the array from their Magic extractions and the
pseudo-resistors, switches, bias and switch drivers from their schematics with junction
areas and estimated wire loads. signoff labels such a figure "on the schematic"; this sheet
calls it "extracted core".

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
     - 2 pF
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
rises. Enable to ready is 1.18 ms with SETTLE_COUNT at 0 and 1.63 ms at 15 (``wake`` bench,
R3 and P1).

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
state that every flop, and ngspice's Verilated model, starts in. State codes 5 to 7, and
any count that its state never holds (BIAS above 3, SETTLE above 38, WAIT above 7, READY
or OFF above 0), return to OFF on the next clock, and the sequence starts again from BIAS
if EN is still high. An upset can therefore never stretch the wake-up past 2 ms. Kit inverters (sky130_fd_sc_hd__inv_1) turn each control into
the levels the switches need, and one inverter drives both fast-settle gates.

Op-amp
------

The op-amp is sized by the two-stage procedure of Allen and Holberg, CMOS Analog Circuit
Design, section 6.3. Its hardest load is the fast-settle loop, where S- connects OUT to
XN and the op-amp drives the 42 pF on XN through the switch. Each step below gives the
hand figure and, beside it, what the benches measured in R3 (the ``opamp`` bench feeds each
op-amp copy from its own bias cell).

1. Cc from phase margin. The planned Cc of 8 pF with Rz near 1/gm6 left the settle loop only
   23 to 34 deg of margin, because the 42 pF on XN puts the second-stage pole near 110 kHz,
   right at GBW. Rz was raised to 140 kohm (2 x W0.69/L150 of res_high_po, about 4.2/gm6),
   whose left-half-plane zero near 128 kHz cancels that pole, and Cc is 14 units of
   20 x 20 um (11.4 pF at tt, 11.9 pF as extracted, E1). Measured: 76.6, 80.1 and 72.6 deg
   in the settle loop and 91.3, 91.3 and 91.2 deg in the amplifier loop at tt, ss and ff;
   the op-amp alone at unity gain has 71.9, 79.3 and 68.9 deg.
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
   ss, -20 C and 1.62 V. W = 11 um, L = 0.35 um gives 7.28 kohm worst over VREF +/- 180 mV.
6. Headroom. The pfet_01v8_lvt mirror keeps the pair's drains near 1 V, so with the
   inputs at VREF - 180 mV = 0.63 V at ss the tail still has 0.18 V, and the open-loop gain
   over VREF +/- 180 mV stays within 0.54 dB of mid-rail.

Closed-loop phase margin (``stability`` bench, R3, extracted core):

.. list-table::
   :header-rows: 1

   * - Loop
     - tt
     - ss
     - ff
   * - Amplifier (switches open)
     - 91.3 deg
     - 91.3 deg
     - 91.2 deg
   * - Fast-settle (S+ and S- closed)
     - 76.6 deg
     - 80.1 deg
     - 72.6 deg

Bias
----

A beta multiplier sets I = n UT ln K / R with K = 8 (eight nfet_01v8 units of W4/L2 against
one) and R = 8 x 17.1 kohm of res_high_po. At tt the ``bias`` bench reads 0.52 uA (R3), so
I R = 71 mV and n = 1.33. The current is proportional to absolute temperature, so the pair's
gm and the GBW hold over temperature. It is 0.40 uA at ss and 0.71 uA at ff (R3). Start-up is a ratioed detector (a 4x copy
of the core NMOS against a 0.1 uA hold-up) that pulls the mirror gate while the core is off
and EN is high. It draws nothing in power-down.

Bias start-up (``startup`` and ``bias`` benches, R3):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - EN to 90 % of the final current, from power-down
     - 0.23 us
     - 0.28 us
     - 0.20 us
   * - Current after VDDA ramps with EN already high
     - 0.52 uA
     - 0.40 uA
     - 0.71 uA

Pseudo-resistors, switches and array
------------------------------------

Each pseudo-resistor is two back-to-back diode-connected pfet_01v8 (W0.84/L8, nf = 2) in
one n-well tied to its low-impedance end. Every conductance on XP lands on VREF and every
one on XN on OUT, so the DC gain from the op-amp's offset to OUT is 0.9996 to 1.0003 in all
30 mismatch samples (R3). At ff and 85 C the XP-side junction to the well, not the channel,
sets the resistance at 0.27 Tohm, below the 1 Tohm that the high-pass corner and noise
budget assumed. The high-pass corner there is 1.001 Hz, and the junction noise estimate is
2.52 uVrms (R3). The failure log has the details.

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
(R3). This is open; the failure log and the three attempt records have the details.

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
     - Own row (R3)
   * - zapcap_opamp
     - 161.1 x 73.4
     - 0.0118
     - open-loop gain at 1 kHz 44.0 to 44.7 dB (42 to 48)
   * - zapcap_capacitor_array
     - 364.0 x 253.8
     - 0.0924
     - XP/XN imbalance 0.18 fF (at most 20)
   * - zapcap_sequencer (OpenROAD flow)
     - 80 x 80 die
     - 0.0064
     - routed, no violation (below)

The op-amp's Miller capacitor, 7 x 2 units of 20 x 20 um, fills the bottom of the cell, with
the two 150 um nulling resistors along its top edge. The input pair is a common centroid
(ABBA over BAAB) with a dummy at every row end, and the mirror, second stage and bias units
sit in rows to its right. Extraction adds 0.53 pF between OUT and NZ (E1). That is Magic's
metal4 term on the Cc units (below), which silicon does not have. It makes the extracted Cc
4.5 % larger, and 20 log(11.90/11.37) = 0.40 dB accounts for the 0.4 dB by which the
extracted op-amp's open-loop gain at 1 kHz reads below the schematic's (R2).

In the array XP and XN run on two metal5 tracks a row, down four metal4 spines beside the
centre line, to two pins at the bottom edge that face the op-amp. The XN wiring is the XP
wiring mirrored, so the extracted totals agree within 0.2 fF (R3). The tracks pass over the
other net's top plates, which puts 0.84 pF between XP and XN, the same for both.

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
     - Metal4 term (E1)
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

The term raises Cin and Cf alike by 4.7 %, so the ratio of 50.02 on the extracted array (R3)
is 50.00 in silicon.

.. image:: figures/layout_opamp.png

.. image:: figures/layout_array.png

Sequencer
---------

The sequencer goes through the stock OpenROAD flow on sky130_fd_sc_hd (``make flow``, driven
by ``flow/run.sh``), with CORNERS = slow fast (ss_100C_1v60 and ff_n40C_1v95), a 5 % derate
and the 32.768 kHz clock. EN's release is bounded to one clock period and its removal is not
timed, since EN passes a two-flop synchroniser. Synthesis keeps the RTL's state codes, so the
return of unused codes to OFF is in the gates.

.. list-table:: Sequencer through the flow (R3)
   :header-rows: 1

   * - Figure
     - Value
   * - Worst setup slack, slow corner
     - 24410 ns
   * - Worst hold slack, fast corner
     - 0.10 ns
   * - Detailed-route violations
     - 0
   * - Cells after synthesis
     - 90 (820.8 um2), 14 of them flops
   * - Die and core
     - 80 x 80 um, core 10 to 70 um

With EN low the sequencer and the six switch-driver inverters of the analog top draw only
leakage from VDDD. The flow reads each library below in its own OpenROAD session and sets
the powered-down state on the routed netlist: EN, CLK and SETTLE_COUNT low, and every flop
at its reset value. The state must leave no pin undetermined and nothing switching, or the
bench fails. OpenSTA's leakage of the sequencer in that state is added to the inverters'
leakage from the same library's inv_1 table (PD_B, PARK_B and SETTLE_B are low, so the first
inverter of each pair sees 0 and the second sees 1), and the sum is divided by the library's
VPWR.

.. list-table:: Power-down leakage from VDDD (L1)
   :header-rows: 1

   * - Library
     - Figure
     - Sequencer and drivers (nA)
     - Sequencer alone (nA)
   * - tt_025C_1v80
     - ``powerdown_leakage_tt_025c_na``
     - 0.289
     - 0.271
   * - tt_100C_1v80
     - ``powerdown_leakage_tt_100c_na``
     - 83.8
     - 79.9
   * - ss_100C_1v60
     - ``powerdown_leakage_ss_100c_na``
     - 412
     - 397
   * - ff_100C_1v95
     - ``powerdown_leakage_ff_100c_na``
     - 647
     - 623

The hd libraries leak about 300 times more at 100 C than at 25 C, so the hot libraries set
the power-down current of the macro. For comparison, the analog power-down current from
VDDA is 0.013 nA at tt and 2.5 nA at ff (R3).

The sequencer's self-checking Verilator bench compares the RTL with its own model of the
sequence from every state code, count, synchroniser value and SETTLE_COUNT, with EN dropped
in every state. It read zero failures in R3.

The Icarus reset test runs two copies of the sequencer whose flops start unknown. EN falls
100 ns in, from high in one copy and from unknown in the other. The outputs are sampled 1 us
later, before the first CLK edge, and then on every falling CLK edge through the whole
wake-up, and every output bit that reads x or z at a sample counts. READY must rise in both
copies. A flop that lost its asynchronous clear stays unknown until the first CLK edge, so
the first sample catches it. The test read zero unknown outputs in L1.

Model
-----

``model/channel.py`` is the channel's error and noise model. The ``model`` bench
(``model/check.py``) builds it at each corner from block simulations of the extracted op-amp
and array and of the pseudo-resistor and switch schematics, then simulates the extracted
channel's gain at 100 Hz and compares. Its parts:

* The op-amp's open-loop gain A(f) and common-mode gain from AC runs with a DC servo, its
  input capacitance with both inputs moving together (as they do in the loop), its
  input-referred noise from .noise, and its static transfer about the operating point.
* The array's 6 x 6 capacitance matrix between INP, INN, XP, XN, VREF and OUT, from one AC
  run a terminal.
* The leaks from XP to VREF and from XN to OUT (pseudo-resistor plus open switch): current
  against voltage over +/-0.6 V, and their small-signal conductance and capacitance.

The passband is the solution of the node equations of XP and XN with
OUT = A (XP - XN) + Acm (XP + XN) / 2. With an ideal op-amp and no parasitics it is exactly
Cin/Cf. The corners read:

* high-pass: f_hp = G_XN / (2 pi Cf), where G_XN is the leak across Cf- (the XP side's lies
  C_XP/Cf times lower);
* upper: f_up = GBW Cf / (Cin + Cf + Cp), with GBW = |A(1 kHz)| x 1 kHz.

The input noise density is the op-amp's times the noise factor (Cin + Cf + Cp)/Cin, the 4kTG
of both leaks referred to the input as sqrt(4kTG) / (2 pi f Cin), and both leads' 4kT Re(Z).
Unlike .noise and the noise bench's junction estimate, this carries the whole conductance of
the pseudo-resistors. The offset is the op-amp's, since every DC path on XN lands on OUT.
CMRR comes from the same node equations with both inputs driven together. THD integrates the
XP and XN charge balance in time, with the op-amp's static transfer and the leaks' measured
current against voltage, and takes harmonics 2 to 10 of the last of 20 periods.

The model agrees with the extracted channel within 0.004 dB at every corner (row
``model_agreement``, R3). The first version read 0.05 dB high because it left out the 3.7 fF
of S-'s drain junction across Cf- (see the failure log).

.. include:: model_records.rst

The THD figure of 1.58 % at ff for 5 mVpp misses the 1 % stretch row. At 85 C the
pseudo-resistor conducts 0.2 pA at -125 mV and 3.7 pA at +125 mV, and at 10 Hz its current
is not small against Cf's, so the output is distorted. At 20 mVpp (0.5 V across each
pseudo-resistor) it reaches 7 % even at tt.

The planted bias fault (every bias resistor segment at L = 3.6 instead of 36 um) runs the
analog blocks at 70.8 uA, which the ``active_current`` row catches. In the model at tt it
moves the upper corner from 3.32 to 23.1 kHz, the input noise from 3.66 to 4.17 uVrms and
CMRR from 79.3 to 65.9 dB.

.. image:: figures/model.png

.. image:: figures/noise_density.png

Noise
-----

ngspice's junctions are silent in .noise, so the noise bench prints the 4kTG noise of the
junctions on XP and XN beside its .noise figure. It is negligible at tt and ss, and at ff it
is 2.52 uVrms, which brings the channel from 4.00 to 4.73 uVrms against the 8 uVrms limit
(R3). The estimate assumes each junction at zero bias with the conductance of the operating
point. The model, which carries the whole leak conductance on XP and XN, gives 4.68 uVrms at
ff (M1).

Rows
----

Every row of the locked limits, in R3, with the source of its figure. "Extracted core" means
the op-amp and the array from their Magic extractions with the other blocks as schematics.
Mismatch rows are at tt over 30 samples, and rows judged at one corner show it alone.

.. csv-table::
   :header: "Row", "Limit", "tt", "ss", "ff", "Source", "Status"
   :widths: 22, 10, 9, 9, 9, 14, 12

   "gain (dB)", "33.5 to 34.5", "33.861", "33.859", "33.859", "extracted core", "met"
   "noise, .noise (uVrms)", "at most 8", "3.78", "3.66", "4.00", "extracted core", "met"
   "cmrr, worst of 30 (dB)", "at least 60", "69.8", "", "", "extracted core", "met"
   "offset, worst of 30 (mV)", "-8 to 8", "-2.07", "", "", "extracted core", "met"
   "active_current (uA)", "at most 24", "7.09", "", "", "extracted core", "met"
   "powerdown_current (nA)", "at most 100", "0.013", "0.0001", "2.51", "extracted core", "met"
   "ready_time (ms)", "at most 2", "1.630", "1.630", "1.630", "extracted core, RTL", "met"
   "ready_settled (mV)", "at most 5", "0.083", "0.025", "0.213", "extracted core, RTL", "met"
   "disabled_output (mV)", "at most 5", "0.00005", "0.000001", "0.0099", "extracted core, RTL", "met"
   "upper_corner (Hz)", "at least 500", "3146", "2341", "4216", "extracted core", "met"
   "function_typical (dB)", "33.5 to 34.5", "33.864", "", "", "extracted core, RTL", "met"
   "function (dB)", "33.5 to 34.5", "33.864", "33.865", "33.807", "extracted core, RTL", "met"
   "amplifier_phase_margin (deg)", "at least 45", "91.3", "91.3", "91.2", "extracted core", "met"
   "settle_phase_margin (deg)", "at least 45", "76.6", "80.1", "72.6", "extracted core", "met"
   "bias_startup (us)", "at most 100", "0.23", "0.28", "0.20", "schematic", "met"
   "model_agreement (dB)", "at most 0.3", "0.003", "0.002", "0.004", "model, extracted core", "met"
   "sequencer_bench (failures)", "0", "0", "", "", "RTL, Verilator", "met"
   "sequencer_reset (unknown outputs)", "0", "0", "", "", "RTL, Icarus", "met"
   "flow_setup_slack (ns)", "at least 0", "24410", "", "", "routed sequencer, slow", "met"
   "flow_hold_slack (ns)", "at least 0", "0.10", "", "", "routed sequencer, fast", "met"
   "flow_violations", "0", "0", "", "", "routed sequencer", "met"
   "highpass_corner (Hz, stretch)", "at most 1", "0.0026", "0.00034", "1.001", "extracted core", "missed at ff"
   "model_thd (%, stretch)", "at most 1", "0.063", "0.0017", "1.58", "model", "missed at ff"
   "offset_dc_gain, every sample", "0.95 to 1.05", "0.9996 to 1.0003", "", "", "extracted core", "met"
   "gmin_shift (%)", "at most 5", "", "", "0.054", "extracted core", "met"
   "function_trough (dB)", "33.5 to 34.5", "", "33.857", "", "extracted core, RTL", "met"
   "function_release (dB)", "33.5 to 34.5", "33.835", "33.857", "32.489", "extracted core, RTL", "missed at ff, open"
   "pseudoresistor_zero_bias (Tohm)", "at least 1", "97.8", "989", "0.266", "schematic", "missed at ff, open"
   "pseudoresistor_forward (Tohm)", "at least 1", "18.6", "915", "0.064", "schematic", "missed at ff, open"
   "pseudoresistor_reverse (Tohm)", "at least 1", "247", "996", "0.698", "schematic", "missed at ff, open"
   "settle_switch (kohm)", "at most 8", "1.81", "7.28", "1.15", "schematic", "met"
   "bias_ramp_start (uA)", "at least 0.25", "0.522", "0.396", "0.707", "schematic", "met"
   "capacitor_ratio_plus", "49.9 to 50.1", "50.020", "50.018", "50.023", "extracted array", "met"
   "capacitor_ratio_minus", "49.9 to 50.1", "50.016", "50.014", "50.018", "extracted array", "met"
   "opamp_window_low (dB)", "at least -6", "0.18", "0.28", "0.13", "extracted op-amp", "met"
   "opamp_window_high (dB)", "at least -6", "-0.26", "-0.54", "-0.16", "extracted op-amp", "met"
   "opamp_noise_budget (uVrms)", "at most 5.2", "3.45", "3.37", "3.64", "extracted op-amp", "met"
   "opamp_gain_1khz (dB), drawn op-amp alone", "42 to 48", "44.46", "44.00", "44.67", "extracted op-amp", "met, SIGNOFF PASS"
   "xp_xn_imbalance (fF), drawn array alone", "at most 20", "0.18", "0.18", "0.18", "extracted array", "met, SIGNOFF PASS"

The four rows still open are out of reach of the present pseudo-resistor and switch
junctions at 85 C. Each has three recorded attempts (Pseudo-resistor, attempts 1 to 3, and
Function at every release phase, attempts 1 to 3), and each stays in the pending list with
its best figure.

Figures
-------

The figures are drawn by ``scripts/plot_datasheet.py`` from fresh runs (P1): the ``ac``,
``stability``, ``wake`` and ``channel`` benches at tt, and the model bench at every corner
(M1).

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

