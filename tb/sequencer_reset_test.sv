// Power-up of the sequencer in Icarus, from flops that all start unknown

`timescale 1us / 1ns

module sequencer_reset_test;

    localparam real HALF_PERIOD_US = 15.259;
    localparam int SETTLE_COUNT = 15;
    localparam int RESET_CYCLES = 4;
    localparam int WAKE_CYCLES = 2 + 1 + 4 + 24 + SETTLE_COUNT + 8;
    localparam int RESTORE_CYCLES = 24 + SETTLE_COUNT + 8;

    // EN falls 100 ns in rather than at zero, so that the fall cannot race the flops' always
    // blocks as they start to wait on it. The first sample is 1 us later, well before the
    // first CLK edge.
    localparam real DROP_US = 0.1;
    localparam real SETTLE_US = 1.0;

    logic clk = 1'b0;
    logic [3:0] settle_count = 4'(SETTLE_COUNT);

    // Two copies, EN falling from high and from unknown
    // The first copy has RESTORE and OUT_HIGH high from time zero, as a host holding its
    // request and OUT far off would leave them. The second copy's RESTORE, OUT_HIGH and
    // OUT_LOW stay unknown until EN falls.
    logic en_from_high = 1'b1;
    logic en_from_unknown;
    logic restore_from_high = 1'b1;
    logic out_high_from_high = 1'b1;
    logic out_low_from_high = 1'b0;
    logic restore_from_unknown, out_high_from_unknown, out_low_from_unknown;
    wire [3:0] outputs_from_high, outputs_from_unknown;

    logic checking = 1'b0;
    logic [1:0] ready_seen = 2'b00;
    logic [1:0] restore_seen = 2'b00;
    int unknown_outputs = 0;
    int samples = 0;

    zapcap_sequencer from_high (
        .clk         (clk),
        .en          (en_from_high),
        .settle_count(settle_count),
        .restore     (restore_from_high),
        .out_high    (out_high_from_high),
        .out_low     (out_low_from_high),
        .pd_b        (outputs_from_high[3]),
        .park_b      (outputs_from_high[2]),
        .settle_b    (outputs_from_high[1]),
        .ready       (outputs_from_high[0])
    );

    zapcap_sequencer from_unknown (
        .clk         (clk),
        .en          (en_from_unknown),
        .settle_count(settle_count),
        .restore     (restore_from_unknown),
        .out_high    (out_high_from_unknown),
        .out_low     (out_low_from_unknown),
        .pd_b        (outputs_from_unknown[3]),
        .park_b      (outputs_from_unknown[2]),
        .settle_b    (outputs_from_unknown[1]),
        .ready       (outputs_from_unknown[0])
    );

    always #(HALF_PERIOD_US) clk = ~clk;

    // Output sampling
    // Every output bit of either copy that reads x or z at a sample counts once. A restore
    // counts as seen when a copy closes its settle switches with the bias on after READY.
    task automatic sample();
        samples++;
        foreach (outputs_from_high[bit_index]) begin
            if ($isunknown(outputs_from_high[bit_index])) unknown_outputs++;
            if ($isunknown(outputs_from_unknown[bit_index])) unknown_outputs++;
        end
        if (outputs_from_high[0] === 1'b1) ready_seen[0] = 1'b1;
        if (outputs_from_unknown[0] === 1'b1) ready_seen[1] = 1'b1;
        if (ready_seen[0] && outputs_from_high[3] === 1'b1 && outputs_from_high[1] === 1'b0)
            restore_seen[0] = 1'b1;
        if (ready_seen[1] && outputs_from_unknown[3] === 1'b1 && outputs_from_unknown[1] === 1'b0)
            restore_seen[1] = 1'b1;
    endtask

    always @(negedge clk) begin
        if (checking) sample();
    end

    initial begin
        // Unknown flops before EN falls
        // A copy whose outputs are already known here was initialised by something other
        // than its reset, and the test would prove nothing.
        #(DROP_US / 2);
        if (outputs_from_high !== 4'bxxxx || outputs_from_unknown !== 4'bxxxx)
            $fatal(1, "outputs %b and %b are known before EN falls", outputs_from_high,
                   outputs_from_unknown);

        // EN low from near time zero
        #(DROP_US / 2);
        en_from_high = 1'b0;
        en_from_unknown = 1'b0;
        restore_from_unknown = 1'b0;
        out_high_from_unknown = 1'b0;
        out_low_from_unknown = 1'b0;
        #(SETTLE_US);
        checking = 1'b1;
        sample();
        repeat (RESET_CYCLES) @(posedge clk);

        // Whole wake-up, EN raised between edges
        @(negedge clk);
        #(HALF_PERIOD_US / 2);
        en_from_high = 1'b1;
        en_from_unknown = 1'b1;
        repeat (WAKE_CYCLES + 8) @(posedge clk);
        @(negedge clk);
        #1;

        if (ready_seen != 2'b11)
            $fatal(1, "READY rose in copies %b of 11 in %0d samples, so the wake-up was not covered",
                   ready_seen, samples);

        // Host restore, then an automatic one
        // The first copy restores by itself meanwhile, from OUT_HIGH held high.
        restore_from_unknown = 1'b1;
        repeat (2) @(negedge clk);
        restore_from_unknown = 1'b0;
        repeat (RESTORE_CYCLES + 8) @(negedge clk);
        out_low_from_unknown = 1'b1;
        repeat (40) @(negedge clk);
        out_low_from_unknown = 1'b0;
        repeat (RESTORE_CYCLES + 8) @(negedge clk);
        #1;

        if (restore_seen != 2'b11)
            $fatal(1, "a restore followed READY in copies %b of 11, so the restore was not covered",
                   restore_seen);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
