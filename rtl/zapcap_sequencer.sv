// ZAPCAP power-up sequencer with restore.
// EN is synchronised to CLK and, once high, walks the channel through BIAS, SETTLE and WAIT
// before raising READY. A restore repeats the settle and the wait with the bias left on. It
// starts on a rising edge of RESTORE, or when the window detector has seen OUT outside for 2
// cycles in a row while the automatic trigger is armed. A disarmed trigger drops READY instead
// until OUT has been back inside for 32 cycles. EN low resets every flop asynchronously to
// OFF, and any state or count that the sequence never holds sends the sequencer back to OFF
// on the next edge.

module zapcap_sequencer (
    input  logic       clk,
    input  logic       en,
    input  logic [3:0] settle_count,
    input  logic       restore,
    input  logic       out_high,
    input  logic       out_low,
    output logic       pd_b,
    output logic       park_b,
    output logic       settle_b,
    output logic       ready
);

    localparam int BIAS_CYCLES    = 4;
    localparam int SETTLE_CYCLES  = 24;
    localparam int WAIT_CYCLES    = 8;
    localparam int LONGEST_SETTLE = SETTLE_CYCLES + (1 << $bits(settle_count)) - 1;
    localparam int OUTSIDE_CYCLES = 2;
    localparam int HOLD_CYCLES    = 32;
    localparam int REARM_CYCLES   = 512;

    // HOLDING takes code 8 rather than 7 so that every one of the four state flops is driven
    // and codes 7 and 9 to 15 stay unused. With codes 0 to 7 alone, synthesis removes the
    // fourth flop as constant and the check on unused codes has nothing left to catch.
    typedef enum logic [3:0] {
        OFF            = 4'd0,
        BIAS           = 4'd1,
        SETTLING       = 4'd2,
        WAITING        = 4'd3,
        READY_STATE    = 4'd4,
        RESTORE_SETTLE = 4'd5,
        RESTORE_WAIT   = 4'd6,
        HOLDING        = 4'd8
    } state_t;

    // Keep the binary codes through synthesis. By default Yosys recodes the state one-hot,
    // and the check on unused codes below would then not cover the flops that are built.
    (* fsm_encoding = "none" *) state_t state;
    state_t next_state;
    logic [5:0] count, next_count;

    // The top bit of each window count is never set, because the counts are compared at 1
    // and 511 before they step. Synthesis removes it, which leaves the built counts with no
    // value out of range.
    logic [1:0] outside_count, next_outside_count;
    logic [9:0] inside_count, next_inside_count;

    logic armed, next_armed;
    logic pending, next_pending;
    logic [1:0] enable_sync, high_sync, low_sync;
    logic [2:0] restore_sync;
    logic enabled, host_request, outside, on_sequence;
    logic window_clear, counts_clear;
    logic [5:0] settle_length;

    // Input synchronisers
    // The third stage of restore_sync keeps the previous synchronised level for the edge.
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            enable_sync  <= 2'b00;
            restore_sync <= 3'b000;
            high_sync    <= 2'b00;
            low_sync     <= 2'b00;
        end else begin
            enable_sync  <= {enable_sync[0], 1'b1};
            restore_sync <= {restore_sync[1:0], restore};
            high_sync    <= {high_sync[0], out_high};
            low_sync     <= {low_sync[0], out_low};
        end
    end

    assign enabled       = enable_sync[1];
    assign host_request  = restore_sync[1] && !restore_sync[2];
    assign outside       = high_sync[1] || low_sync[1];
    assign settle_length = 6'(SETTLE_CYCLES - 1) + {2'b00, settle_count};

    // Pairs the sequence holds
    // The armed flag rides through a restore to say whether its end re-arms the trigger, and
    // the inside count runs only while the trigger is disarmed. The two window counts are
    // never both non-zero, because every cycle is either inside or outside.
    assign window_clear = (outside_count == 0) && (inside_count == 0);
    assign counts_clear = window_clear && !armed && !pending;

    always_comb begin
        case (state)
            OFF:            on_sequence = counts_clear && (count == 0);
            BIAS:           on_sequence = counts_clear && (count < 6'(BIAS_CYCLES));
            SETTLING:       on_sequence = counts_clear && (count < 6'(LONGEST_SETTLE));
            WAITING:        on_sequence = window_clear && !armed && (count < 6'(WAIT_CYCLES));
            READY_STATE:    on_sequence = (count == 0) && !pending
                                          && (outside_count < 2'(OUTSIDE_CYCLES))
                                          && (armed ? inside_count == 0 : inside_count < 10'(REARM_CYCLES))
                                          && (outside_count == 0 || inside_count == 0);
            HOLDING:        on_sequence = (count == 0) && !pending && !armed && (outside_count == 0)
                                          && (inside_count < 10'(HOLD_CYCLES));
            RESTORE_SETTLE: on_sequence = window_clear && !pending && (count < 6'(LONGEST_SETTLE));
            RESTORE_WAIT:   on_sequence = window_clear && (count < 6'(WAIT_CYCLES));
            default:        on_sequence = 1'b0;
        endcase
    end

    // Next state
    // Every pair off the sequence, the unused codes included, falls through to OFF with zero
    // counts, so an upset or a flop left random by VDDD rising under EN high can never stretch
    // the wake-up.
    always_comb begin
        next_state         = OFF;
        next_count         = '0;
        next_outside_count = '0;
        next_inside_count  = '0;
        next_armed         = 1'b0;
        next_pending       = 1'b0;

        if (on_sequence) begin
            case (state)
                OFF: begin
                    if (enabled) begin
                        next_state = BIAS;
                        next_count = 6'(BIAS_CYCLES - 1);
                    end
                end

                BIAS: begin
                    if (count == 0) begin
                        next_state = SETTLING;
                        next_count = settle_length;
                    end else begin
                        next_state = BIAS;
                        next_count = count - 1'b1;
                    end
                end

                // A host edge during a settle is dropped, because the settle in progress
                // already covers it.
                SETTLING, RESTORE_SETTLE: begin
                    next_armed = armed;
                    if (count == 0) begin
                        if (state == SETTLING) next_state = WAITING;
                        else next_state = RESTORE_WAIT;
                        next_count = 6'(WAIT_CYCLES - 1);
                    end else begin
                        next_state = state;
                        next_count = count - 1'b1;
                    end
                end

                // A host edge here is kept for the end of the wait, because the switches
                // have already opened and the settle that would cover it is over.
                WAITING, RESTORE_WAIT: begin
                    next_pending = pending || host_request;
                    if (count != 0) begin
                        next_state = state;
                        next_count = count - 1'b1;
                        next_armed = armed;
                    end else if (next_pending) begin
                        next_state   = RESTORE_SETTLE;
                        next_count   = settle_length;
                        next_armed   = 1'b1;
                        next_pending = 1'b0;
                    end else begin
                        next_state = READY_STATE;
                        next_armed = armed || (state == WAITING);
                    end
                end

                READY_STATE: begin
                    next_state = READY_STATE;
                    next_armed = armed;
                    if (host_request) begin
                        next_state = RESTORE_SETTLE;
                        next_count = settle_length;
                        next_armed = 1'b1;
                    end else if (outside) begin
                        if (outside_count != 2'(OUTSIDE_CYCLES - 1)) begin
                            next_outside_count = outside_count + 1'b1;
                        end else if (armed) begin
                            next_state = RESTORE_SETTLE;
                            next_count = settle_length;
                            next_armed = 1'b0;
                        end else begin
                            next_state = HOLDING;
                        end
                    end else if (!armed) begin
                        if (inside_count == 10'(REARM_CYCLES - 1)) next_armed = 1'b1;
                        else next_inside_count = inside_count + 1'b1;
                    end
                end

                // The inside count carries on into READY, so the 512 cycles that re-arm the
                // trigger include those spent here.
                HOLDING: begin
                    if (host_request) begin
                        next_state = RESTORE_SETTLE;
                        next_count = settle_length;
                        next_armed = 1'b1;
                    end else if (outside) begin
                        next_state = HOLDING;
                    end else begin
                        if (inside_count == 10'(HOLD_CYCLES - 1)) next_state = READY_STATE;
                        else next_state = HOLDING;
                        next_inside_count = inside_count + 1'b1;
                    end
                end

                default: ;
            endcase
        end
    end

    // State and output flops
    // The outputs are registered from the next state, so each control edge leaves a flop
    // with no decode in front of the switch drivers.
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            state         <= OFF;
            count         <= '0;
            outside_count <= '0;
            inside_count  <= '0;
            armed         <= 1'b0;
            pending       <= 1'b0;
            pd_b          <= 1'b0;
            park_b        <= 1'b0;
            settle_b      <= 1'b0;
            ready         <= 1'b0;
        end else begin
            state         <= next_state;
            count         <= next_count;
            outside_count <= next_outside_count;
            inside_count  <= next_inside_count;
            armed         <= next_armed;
            pending       <= next_pending;
            pd_b          <= (next_state != OFF);
            park_b        <= (next_state != OFF) && (next_state != BIAS);
            settle_b      <= (next_state == WAITING) || (next_state == READY_STATE)
                             || (next_state == RESTORE_WAIT) || (next_state == HOLDING);
            ready         <= (next_state == READY_STATE);
        end
    end

endmodule
