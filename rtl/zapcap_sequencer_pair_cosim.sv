// Two sequencers behind one d_cosim instance, for benches that hold two channels.
// ngspice 45 crashes when a deck has a second d_cosim instance, so both copies share one.

module zapcap_sequencer_pair_cosim (
    input  logic [17:0] inputs,
    output logic [7:0]  outputs
);

    zapcap_sequencer_cosim first  (.inputs(inputs[8:0]),  .outputs(outputs[3:0]));
    zapcap_sequencer_cosim second (.inputs(inputs[17:9]), .outputs(outputs[7:4]));

endmodule
