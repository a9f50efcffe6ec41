// Power-up of the sequencer in Icarus, from flops that all start unknown

`timescale 1us / 1ns

module sequencer_reset_test;

    localparam real HALF_PERIOD_US = 15.259;
    localparam int SETTLE_COUNT = 15;
    localparam int RESET_CYCLES = 4;
    localparam int WAKE_CYCLES = 2 + 1 + 4 + 24 + SETTLE_COUNT + 8;

    logic clk = 1'b0;
    logic en = 1'b0;
    logic [3:0] settle_count = 4'(SETTLE_COUNT);
    wire pd_b, park_b, settle_b, ready;
    wire [3:0] outputs = {pd_b, park_b, settle_b, ready};

    logic checking = 1'b0;
    logic ready_seen = 1'b0;
    int unknown_outputs = 0;
    int samples = 0;

    zapcap_sequencer sequencer (
        .clk         (clk),
        .en          (en),
        .settle_count(settle_count),
        .pd_b        (pd_b),
        .park_b      (park_b),
        .settle_b    (settle_b),
        .ready       (ready)
    );

    always #(HALF_PERIOD_US) clk = ~clk;

    // Output sampling
    // Every output bit that reads x or z on a falling CLK edge counts once.
    always @(negedge clk) begin
        if (checking) begin
            samples++;
            foreach (outputs[bit_index])
                if ($isunknown(outputs[bit_index])) unknown_outputs++;
            if (ready === 1'b1) ready_seen = 1'b1;
        end
    end

    initial begin
        // EN low at power-up
        // The flops are not cleared before the first CLK edge, because EN never falls, so
        // the check starts one edge later.
        @(posedge clk);
        checking = 1'b1;
        repeat (RESET_CYCLES) @(posedge clk);

        // Whole wake-up, EN raised between edges
        @(negedge clk);
        #(HALF_PERIOD_US / 2) en = 1'b1;
        repeat (WAKE_CYCLES + 8) @(posedge clk);
        @(negedge clk);
        #1;

        if (!ready_seen)
            $fatal(1, "READY never rose in %0d samples, so the wake-up was not covered", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
