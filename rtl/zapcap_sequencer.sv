// ZAPCAP power-up sequencer.
// EN is synchronised to CLK and, once high, walks the channel through BIAS, SETTLE and
// WAIT before raising READY. The bias comes on first, the park switch is released once
// the bias has settled, and fast-settle is held for 24 + SETTLE_COUNT cycles before a
// fixed 8-cycle wait. EN low resets every flop asynchronously to zero, which is OFF with
// every output low. Any state code or count that the sequence never holds sends the
// sequencer back to OFF on the next edge, and it starts again from BIAS if EN is still high.

module zapcap_sequencer (
    input  logic       clk,
    input  logic       en,
    input  logic [3:0] settle_count,
    output logic       pd_b,
    output logic       park_b,
    output logic       settle_b,
    output logic       ready
);

    localparam int BIAS_CYCLES    = 4;
    localparam int SETTLE_CYCLES  = 24;
    localparam int WAIT_CYCLES    = 8;
    localparam int LONGEST_SETTLE = SETTLE_CYCLES + (1 << $bits(settle_count)) - 1;

    typedef enum logic [2:0] {
        OFF         = 3'd0,
        BIAS        = 3'd1,
        SETTLING    = 3'd2,
        WAITING     = 3'd3,
        READY_STATE = 3'd4
    } state_t;

    // Keep the binary codes through synthesis. By default Yosys recodes the state one-hot,
    // and the check on unused codes below would then not cover the flops that are built.
    (* fsm_encoding = "none" *) state_t state;
    state_t next_state;
    logic [5:0] count, next_count;
    logic [1:0] enable_sync;
    logic enabled;

    // Enable synchroniser
    always_ff @(posedge clk or negedge en) begin
        if (!en) enable_sync <= 2'b00;
        else     enable_sync <= {enable_sync[0], 1'b1};
    end

    assign enabled = enable_sync[1];

    // Next state
    // Only the pairs of state and count that the sequence holds are decoded. Every other
    // pair, the unused codes included, falls through to OFF with a zero count, so an upset
    // or a flop left random by VDDD rising under EN high can never stretch the wake-up.
    always_comb begin
        next_state = OFF;
        next_count = '0;
        case (state)
            OFF: begin
                if (count == 0 && enabled) begin
                    next_state = BIAS;
                    next_count = 6'(BIAS_CYCLES - 1);
                end
            end
            BIAS: begin
                if (count == 0) begin
                    next_state = SETTLING;
                    next_count = 6'(SETTLE_CYCLES - 1) + {2'b00, settle_count};
                end else if (count < 6'(BIAS_CYCLES)) begin
                    next_state = BIAS;
                    next_count = count - 1'b1;
                end
            end
            SETTLING: begin
                if (count == 0) begin
                    next_state = WAITING;
                    next_count = 6'(WAIT_CYCLES - 1);
                end else if (count < 6'(LONGEST_SETTLE)) begin
                    next_state = SETTLING;
                    next_count = count - 1'b1;
                end
            end
            WAITING: begin
                if (count == 0) begin
                    next_state = READY_STATE;
                end else if (count < 6'(WAIT_CYCLES)) begin
                    next_state = WAITING;
                    next_count = count - 1'b1;
                end
            end
            READY_STATE: begin
                if (count == 0) next_state = READY_STATE;
            end
            default: ;
        endcase
    end

    // State and output flops
    // The outputs are registered from the next state, so each control edge leaves a flop
    // with no decode in front of the switch drivers.
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            state    <= OFF;
            count    <= '0;
            pd_b     <= 1'b0;
            park_b   <= 1'b0;
            settle_b <= 1'b0;
            ready    <= 1'b0;
        end else begin
            state    <= next_state;
            count    <= next_count;
            pd_b     <= (next_state != OFF);
            park_b   <= (next_state == SETTLING) || (next_state == WAITING) || (next_state == READY_STATE);
            settle_b <= (next_state == WAITING) || (next_state == READY_STATE);
            ready    <= (next_state == READY_STATE);
        end
    end

endmodule
