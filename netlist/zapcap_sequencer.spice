* ZAPCAP sequencer in d_cosim, with bridges to the analog supply
* The deck defines the d_cosim models (the Verilated RTL), since only the deck knows where
* the project's build folder lies. The bridges swing from 0 to {vdd}, which every bench
* also puts on VDDD.

.subckt zapcap_sequencer CLK EN SETTLE_COUNT0 SETTLE_COUNT1 SETTLE_COUNT2 SETTLE_COUNT3
+ RESTORE OUT_HIGH OUT_LOW PD_B PARK_B SETTLE_B READY

ainputs [CLK EN SETTLE_COUNT0 SETTLE_COUNT1 SETTLE_COUNT2 SETTLE_COUNT3 RESTORE OUT_HIGH OUT_LOW]
+ [clk_d en_d count0_d count1_d count2_d count3_d restore_d out_high_d out_low_d] sequencer_input

* d_cosim lists each vector most significant bit first
alogic [out_low_d out_high_d restore_d count3_d count2_d count1_d count0_d en_d clk_d]
+ [ready_d settle_d park_d pd_d] null zapcap_sequencer_cosim

aoutputs [pd_d park_d settle_d ready_d] [PD_B PARK_B SETTLE_B READY] sequencer_output

.ends zapcap_sequencer

* Two sequencers in one d_cosim instance
* ngspice 45 crashes on a second d_cosim instance in one deck, so benches with two
* channels take this pair, one Verilated model holding both. Digital nets end in _d,
* because ngspice folds case and en_a would be the analog port EN_A.
.subckt zapcap_sequencer_pair CLK
+ EN_A SETTLE_COUNT0_A SETTLE_COUNT1_A SETTLE_COUNT2_A SETTLE_COUNT3_A RESTORE_A OUT_HIGH_A OUT_LOW_A
+ PD_B_A PARK_B_A SETTLE_B_A READY_A
+ EN_B SETTLE_COUNT0_B SETTLE_COUNT1_B SETTLE_COUNT2_B SETTLE_COUNT3_B RESTORE_B OUT_HIGH_B OUT_LOW_B
+ PD_B_B PARK_B_B SETTLE_B_B READY_B

ainputs_a [CLK EN_A SETTLE_COUNT0_A SETTLE_COUNT1_A SETTLE_COUNT2_A SETTLE_COUNT3_A RESTORE_A OUT_HIGH_A OUT_LOW_A]
+ [clk_a_d en_a_d count0_a_d count1_a_d count2_a_d count3_a_d restore_a_d out_high_a_d out_low_a_d] sequencer_input
ainputs_b [CLK EN_B SETTLE_COUNT0_B SETTLE_COUNT1_B SETTLE_COUNT2_B SETTLE_COUNT3_B RESTORE_B OUT_HIGH_B OUT_LOW_B]
+ [clk_b_d en_b_d count0_b_d count1_b_d count2_b_d count3_b_d restore_b_d out_high_b_d out_low_b_d] sequencer_input

alogic [out_low_b_d out_high_b_d restore_b_d count3_b_d count2_b_d count1_b_d count0_b_d en_b_d clk_b_d
+ out_low_a_d out_high_a_d restore_a_d count3_a_d count2_a_d count1_a_d count0_a_d en_a_d clk_a_d]
+ [ready_b_d settle_b_d park_b_d pd_b_d ready_a_d settle_a_d park_a_d pd_a_d] null zapcap_sequencer_pair_cosim

aoutputs_a [pd_a_d park_a_d settle_a_d ready_a_d] [PD_B_A PARK_B_A SETTLE_B_A READY_A] sequencer_output
aoutputs_b [pd_b_d park_b_d settle_b_d ready_b_d] [PD_B_B PARK_B_B SETTLE_B_B READY_B] sequencer_output

.ends zapcap_sequencer_pair

* Bridges
* Inputs switch at the hd cells' threshold window, and outputs have the edges of a
* dfrtp_1 driving one inverter.
.model sequencer_input adc_bridge in_low={0.35*vdd} in_high={0.65*vdd} rise_delay=0.2n fall_delay=0.2n
.model sequencer_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.3n t_fall=0.3n
