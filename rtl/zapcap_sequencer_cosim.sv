// Sequencer as seen by ngspice's d_cosim: one input and one output vector.

module zapcap_sequencer_cosim (
    input  logic [8:0] inputs,
    output logic [3:0] outputs
);

    // inputs:  0 CLK, 1 EN, 5:2 SETTLE_COUNT, 6 RESTORE, 7 OUT_HIGH, 8 OUT_LOW
    // outputs: 0 PD_B, 1 PARK_B, 2 SETTLE_B, 3 READY
    zapcap_sequencer sequencer (
        .clk         (inputs[0]),
        .en          (inputs[1]),
        .settle_count(inputs[5:2]),
        .restore     (inputs[6]),
        .out_high    (inputs[7]),
        .out_low     (inputs[8]),
        .pd_b        (outputs[0]),
        .park_b      (outputs[1]),
        .settle_b    (outputs[2]),
        .ready       (outputs[3])
    );

endmodule
