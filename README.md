# ZAPCAP

ZAPCAP is a hard-macro ECG front end for SKY130: one capacitively coupled biopotential
channel with 34 dB of gain and at most 8 uVrms of input noise from 0.5 to 500 Hz. Each
lead is AC-coupled through a 100-unit MIM capacitor into a two-stage Miller op-amp whose
feedback capacitor of 2 units sets the gain at 50. MOS pseudo-resistors set the DC point
and the high-pass corner. A sequencer on a 32.768 kHz clock powers the channel up and
raises READY within 2 ms of EN. During wake-up, fast-settle switches short both
pseudo-resistors, the op-amp follows VREF, and the op-amp's offset is stored on the
inverting input capacitor, so OUT leaves wake-up at VREF plus the offset rather than 51
times it.

After an electrode-motion step the pseudo-resistors alone would need minutes to bring OUT
back. A window detector watches OUT against VREF +/- 0.1875 VDDA, and when OUT leaves it
the sequencer recloses the fast-settle switches for a short settle and wait, the same as at
wake-up without the bias step, and READY is low meanwhile. The host can ask for the same
restore on the RESTORE pin.

```
 INP -||- XP --------+--------(+)\
     Cin+ 100u       +-[PR+]-+      \
                     +--||---+ VREF  >-----+------------ OUT (2 pF)
                     +-/S+/--+      /      |      |   |
 INN -||- XN --------+--------(-)/         |    PARK  +--[WINDOW]--> OUT_HIGH, OUT_LOW
     Cin- 100u       +-[PR-]---------------+      |
                     +--||-----------------+     VREF
                     +-/S-/----------------+
                          Cf 2u each
 BIAS (beta multiplier) -> op-amp, window    EN, RESTORE, OUT_HIGH, OUT_LOW -> SEQUENCER
                                             SEQUENCER -> sky130_fd_sc_hd inverters -> PD, PARK, SETTLE
```

## Results

Figures come from run U2: `.ci/run` from a clean clone with an empty HOME on 2026-12-25 at
commit 3cc67e2, which ran `signoff run` of `signoff/zapcap.toml` and then of the four drawn
blocks' configurations. The op-amp, the capacitor array, the pseudo-resistors and the switch
block are simulated from their Magic extractions ("extracted core" below). The bias, the
window detector and the switch drivers are schematics with junction areas and estimated wire
loads, so signoff labels every channel figure "on the schematic". Corners: tt_27C_1v80,
ss_m20C_1v62 (ss, -20 C, 1.62 V, res and cap high) and ff_85C_1v98 (ff, 85 C, 1.98 V, res
and cap low). Mismatch rows take 30 fixed-seed samples at tt_27C_1v80. At tt and ss the
small-signal rows (gain, noise, CMRR, supply rejection, phase margins) are read with XP and
XN where a release leaves them, because there ngspice's gmin outweighs the devices on those
nodes. That state holds for hours after a wake-up or a restore, and the devices' own rest
point moves the gain by about 0.002 dB (datasheet, Pseudo-resistors, switches and array).
The datasheet has every row with its source.

| Row | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| Midband gain at 100 Hz (dB) | 33.5 to 34.5 | 33.884 | 33.881 | 33.874 | extracted core | met |
| Input noise 0.5 to 500 Hz, .noise (uVrms) | at most 8 | 3.78 | 3.66 | 4.01 | extracted core | met |
| CMRR at 50 Hz, worst of 30 (dB) | at least 60 | 73.2 |  |  | extracted core | met |
| Output offset, 30 samples (mV) | -8 to 8 | -2.03 to 1.34 |  |  | extracted core | met |
| Active VDDA current, window detector included (uA) | at most 24 | 7.48 |  |  | extracted core | met |
| Power-down VDDA current (nA) | at most 100 | 0.015 | 0.00059 | 2.674 | extracted core | met |
| Power-down VDDD leakage, sequencer and drivers, Liberty tt 25 C / tt 100 C / ss 100 C / ff 100 C (nA) | none | 0.618 / 182.4 / 882.5 / 1389 | | | routed sequencer, OpenSTA | printed; CLK held, its switching not included |
| Enable to ready (ms) | at most 2 | 1.630 | 1.630 | 1.630 | extracted core, sequencer | met |
| OUT from VREF for 1 ms after ready (mV) | at most 5 | 0.084 | 0.027 | 0.216 | extracted core, sequencer | met |
| OUT from VREF while disabled (mV) | at most 5 | 4.8e-05 | 1.3e-06 | 0.0092 | extracted core, sequencer | met |
| Upper -3 dB corner (Hz) | at least 500 | 3138 | 2334 | 4246 | extracted core | met |
| Whole channel, tone gain, release at a crest (dB) | 33.5 to 34.5 | 33.886 | 33.886 | 33.876 | extracted core, sequencer | met |
| Amplifier-mode phase margin (deg) | at least 45 | 91.2 | 91.3 | 91.2 | extracted core | met |
| Fast-settle phase margin (deg) | at least 45 | 76.6 | 80.1 | 72.6 | extracted core | met |
| Bias start-up (us) | at most 100 | 0.28 | 0.33 | 0.25 | schematic | met |
| Model against the extracted core, midband gain (dB) | at most 0.3 | 0.00061 | 0.014 | 0.01 | model, extracted core | met |
| Recovery from two +/-10 mV steps, RESTORE low (ms) | at most 10 | 2.16 | 2.17 | 2.16 | extracted core, sequencer | met |
| OUT from VREF for 1 ms after each recovery (mV) | at most 5 | 0.19 | 0.14 | 0.34 | extracted core, sequencer | met |
| Host restore after a +/-5 mV step, shortest pulse (ms) | at most 10 | 2.07 | 2.07 | 2.07 | extracted core, sequencer | met |
| OUT from VREF 1 ms after a restore, 30 samples (mV) | -8 to 8 | -1.93 to 1.44 |  |  | extracted core, sequencer | met |
| Window assertions under 4 and 5 mV R waves | 0 | 0 | 0 | 0 | extracted core | met |
| Window assertions under a 2 and 5 mVpp tone for 2 s | 0 |  |  | 0 | extracted core | met |
| VDDA rejection at 50 Hz, input-referred (dB) | at least 60 | 70.3 | 67.7 | 72.8 | extracted core | met |
| VDDA rejection at 1 kHz, input-referred (dB) | at least 40 | 44.3 | 41.7 | 46.9 | extracted core | met |
| High-pass corner (Hz, stretch) | at most 1 | 0.00054 | 0.00034 | 0.217 | extracted core | met; tt and ss are gmin's |
| THD at 5 mVpp, 10 Hz (%, stretch) | at most 1 | 0.0033 | 0.0017 | 0.311 | model | met |

The project's own rows from the design reviews are in the datasheet's Rows section. Every
one is met in U2 except two steady-state rows at tt that ngspice cannot resolve: with the
switches open the devices carry femtoamps on XP and XN there, and the operating point moves
0.34 to 4.6 mV when abstol and gmin fall tenfold (one sample's second point fell back on the
transient operating point), so `steady_offset` and `steady_gmin_move`
stand in the pending list with the model's resolved figure (OUT 0.013 mV from VREF, XP 65.3
mV above it). The offset after a real release is met over 30 samples, -2.02 to 1.52 mV after a
wake-up and -1.93 to 1.44 mV after a restore.

Five planted faults are caught in U2: the Miller capacitor on the op-amp's node n1 (settle
phase margin), a bias resistor decimal slip (active current), an off-by-one in the
sequencer's settle bound, an outside count that an inside cycle does not clear (sequencer
bench), and an XN detour in the drawn array (imbalance).

Each block's shortest bench was also run at nine crossings outside the corners (`make
crossings`, recorded in `doc/crossings.rst`, with the drawn channel at the two 85 C
crossings in X3). What is still open, and why, is listed in `signoff/pending`, which CI
prints: the two steady-state rows at tt, the settled shift of OUT's mean under a large tone
at 85 C, the channel's top cell, and the specification's later work (a second channel and a
lead-off detector). In U2 `.ci/run` took 19 min 10 s on 8 cores from a clean clone with an
empty HOME. The longest single run was the model bench at ss_m20C_1v62, about 400 s, whose block sweeps fall back point by point at -20 C.

## Using it

Build everything (netlists, the sequencer's co-simulation library and the drawn core in
`build/layout/`) and run the whole channel with its sequencer at typical:

    make channel

Run the tests, then the sign-off of every configuration (this is what CI runs):

    make test

`make plots` redraws the datasheet's figures in `doc/figures/` from fresh runs, after
`make model-records` has rerun the model at the three corners and rewritten
`doc/model_records.rst`. `make flow` runs the sequencer through the stock OpenROAD flow in
`build/flow`, and `make sequencer-bench` and `make reset-test` run its logic benches.
`make crossings` runs each block's shortest bench at the crossings outside the corners, and
`make drift` the 2 s tone runs that CI also makes, outside CI.

The build needs the tools of this machine's image: ngspice 45 with XSPICE and
`vlnggen`, Verilator, Icarus Verilog, xschem, Magic, Netgen, KLayout, OpenROAD with
Yosys and OpenROAD-flow-scripts under `FLOW_HOME` (default `/opt/orfs/flow`), the sky130A
kit under `PDK_ROOT` (default `/opt/pdk`), Python 3 with NumPy and pytest (and matplotlib for `make plots`), and `signoff`. `signoff` is the project's sign-off tool and must be on the
path. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is on the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics; the capacitor array's is typed out by the script beside it, and the window detector's was first typed out by a script that was not kept and is edited by hand since |
| `layout/` | Magic Tcl scripts that draw the op-amp, the capacitor array, the pseudo-resistor and the switch block from the kit's device generators, and the helpers they share |
| `netlist/` | hand-written SPICE for the channel, the analog top and the sequencer's d_cosim block |
| `rtl/` | the sequencer in SystemVerilog and its d_cosim wrappers |
| `tb/` | the sequencer's Verilator bench and Icarus reset test |
| `flow/` | the OpenROAD flow configuration, constraints and driver script of the sequencer |
| `model/` | the channel's error and noise model, its block decks and its long records |
| `benches/` | ngspice decks, one per bench |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `scripts/` | the junction-noise estimate, the flow's figures, the datasheet's plots and the layout pictures |
| `tests/` | pytest of the scripts, planted faults and test inputs |
| `doc/` | datasheet, design review, failure log and attempt records |
