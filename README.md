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

```
 INP -||- XP --------+--------(+)\
     Cin+ 100u       +-[PR+]-+      \
                     +--||---+ VREF  >-----+------------ OUT (2 pF)
                     +-/S+/--+      /      |      |
 INN -||- XN --------+--------(-)/         |    PARK
     Cin- 100u       +-[PR-]---------------+      |
                     +--||-----------------+     VREF
                     +-/S-/----------------+
                          Cf 2u each
 BIAS (beta multiplier) -> op-amp       SEQUENCER -> sky130_fd_sc_hd inverters -> PD, PARK, SETTLE
```

## Results

Figures come from run T4: `.ci/run` from a clean clone with an empty HOME on 2026-12-25 at
commit 7e3618d, which ran `signoff run` of `signoff/zapcap.toml` and then of the four drawn
blocks' configurations. The op-amp, the capacitor array, the pseudo-resistors and the switch
block are simulated from their Magic extractions ("extracted core" below). The bias and the
switch drivers are schematics with junction areas and estimated wire loads, so signoff
labels every channel figure "on the schematic". Corners: tt_27C_1v80, ss_m20C_1v62 (ss,
-20 C, 1.62 V, res and cap high) and ff_85C_1v98 (ff, 85 C, 1.98 V, res and cap low).
Mismatch rows take 30 fixed-seed samples at tt_27C_1v80. The datasheet has every row with
its source.

| Row | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| Midband gain at 100 Hz (dB) | 33.5 to 34.5 | 33.884 | 33.881 | 33.874 | extracted core | met |
| Input noise 0.5 to 500 Hz, .noise (uVrms) | at most 8 | 3.78 | 3.66 | 4.01 | extracted core | met |
| CMRR at 50 Hz, worst of 30 (dB) | at least 60 | 73.2 | | | extracted core | met |
| Output offset, worst of 30 (mV) | -8 to 8 | -2.04 | | | extracted core | met |
| Active VDDA current (uA) | at most 24 | 7.09 | | | extracted core | met |
| Power-down VDDA current (nA) | at most 100 | 0.013 | 0.0001 | 2.51 | extracted core | met |
| Enable to ready (ms) | at most 2 | 1.630 | 1.630 | 1.630 | extracted core, sequencer | met |
| OUT from VREF for 1 ms after ready (mV) | at most 5 | 0.08 | 0.03 | 0.21 | extracted core, sequencer | met |
| OUT from VREF while disabled (mV) | at most 5 | 0.00005 | 0.000001 | 0.0092 | extracted core, sequencer | met |
| Upper -3 dB corner (Hz) | at least 500 | 3138 | 2334 | 4246 | extracted core | met |
| Whole channel, tone gain, release at a crest (dB) | 33.5 to 34.5 | 33.886 | 33.886 | 33.876 | extracted core, sequencer | met |
| Amplifier-mode phase margin (deg) | at least 45 | 91.2 | 91.3 | 91.2 | extracted core | met |
| Fast-settle phase margin (deg) | at least 45 | 76.6 | 80.1 | 72.6 | extracted core | met |
| Bias start-up (us) | at most 100 | 0.23 | 0.28 | 0.20 | schematic | met |
| Model against the extracted core, midband gain (dB) | at most 0.3 | 0.0006 | 0.014 | 0.010 | model, extracted core | met |
| Sequencer bench failures, reset-test unknown outputs | 0 | 0, 0 | | | RTL (Verilator, Icarus) | met |
| Flow setup slack, slow / hold slack, fast (ns) | at least 0 | 24410 / 0.10 | | | routed sequencer | met |
| Flow detailed-route violations | 0 | 0 | | | routed sequencer | met |
| High-pass corner (Hz, stretch) | at most 1 | 0.00055 | 0.00034 | 0.216 | extracted core | met; the tt and ss figures are ngspice's gmin, not the devices' |
| THD at 5 mVpp, 10 Hz (%, stretch) | at most 1 | 0.0033 | 0.0017 | 0.31 | model | met |

The project's own rows from the design reviews are in the datasheet's Rows section, and
every one is met in T4: among them the tone gain with the release at -90, -45 and 0 deg of
the mains (33.774 dB at worst, ff), the pseudo-resistor at ff (4.76 Tohm at 0 V), and the
new steady-state rows (OUT from VREF -4.90 to 4.87 mV with the switches open over 30
samples, -2.35 to 1.52 mV 1 ms after READY). The pseudo-resistors are thick-oxide
pfet_g5v0d10v5, and the fast-settle switches sit in wells that are tied to their low end
while closed and to VDDA once open, so their junctions on XP and XN never rectify the common
mode. At tt the steady-state figures carry ngspice's resolution of a few millivolts there
(the datasheet says how much).

Four planted faults are caught in T4: the Miller capacitor on N1 (settle phase margin
16.6 deg), a bias resistor decimal slip (active current 70.8 uA), an off-by-one in the
sequencer's settle bound (1,400 bench failures), and an XN detour in the drawn array
(66 fF of imbalance).

Each block's shortest bench was also run at nine crossings outside the corners (`make
crossings`, recorded in `doc/crossings.rst`, with the reworked channel at the two 85 C
crossings in X2). What is still open, and why, is listed in `signoff/pending`, which CI
prints: the shift of OUT's mean under a large signal at 85 C, a restore after an
electrode-motion step, a supply-rejection bench, the channel's top cell, and the
specification's later work (a second channel and a lead-off detector). In T4 `.ci/run` reached the end of the channel's
sign-off in 2 min 55 s on 8 cores from a clean clone with an empty HOME; the four block
configurations' checks took about 1 min 25 s more when run on the same clone.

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

The build needs the tools of this machine's image: ngspice 45 with XSPICE and
`vlnggen`, Verilator, Icarus Verilog, xschem, Magic, Netgen, KLayout, OpenROAD with
Yosys and OpenROAD-flow-scripts under `FLOW_HOME` (default `/opt/orfs/flow`), the sky130A
kit under `PDK_ROOT` (default `/opt/pdk`), Python 3 with NumPy and pytest, and `signoff`. `signoff` is the project's sign-off tool and must be on the
path. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is on the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics; only the capacitor array's is typed out, by the script beside it |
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
