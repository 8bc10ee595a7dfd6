`timescale 1ps/1ps

module rs_sequencer (
    input  logic tick,
    input  logic en_sync,
    input  logic rst_n,
    input  logic fast,
    output logic pd_int,
    output logic charge,
    output logic reset_cm,
    output logic reset_dm_req,
    output logic neutral_req,
    output logic ready,
    output logic fast_q
);

    // state lengths in ticks
    localparam logic [6:0] CHARGE_FAST = 7'd40;
    localparam logic [6:0] CHARGE_SLOW = 7'd10;
    localparam logic [6:0] SETTLE_FAST = 7'd32;
    localparam logic [6:0] SETTLE_SLOW = 7'd8;

    localparam logic [1:0] OFF    = 2'd0;
    localparam logic [1:0] CHARGE = 2'd1;
    localparam logic [1:0] SETTLE = 2'd2;
    localparam logic [1:0] RUN    = 2'd3;

    // either source clears the whole block at once; only the release waits for tick
    logic clear_n;
    assign clear_n = en_sync & rst_n;

    logic [1:0] state;
    logic [1:0] state_next;
    logic [6:0] count;
    logic [6:0] count_next;
    logic       armed;

    // length of the running state, minus one
    logic [6:0] last;
    always_comb begin
        if (state == CHARGE)
            last = (fast_q ? CHARGE_FAST : CHARGE_SLOW) - 7'd1;
        else
            last = (fast_q ? SETTLE_FAST : SETTLE_SLOW) - 7'd1;
    end

    always_comb begin
        state_next = state;
        count_next = count;
        case (state)
            OFF: begin
                count_next = 7'd0;
                if (armed)
                    state_next = CHARGE;
            end
            CHARGE, SETTLE: begin
                if (count == last) begin
                    count_next = 7'd0;
                    state_next = (state == CHARGE) ? SETTLE : RUN;
                end else begin
                    count_next = count + 7'd1;
                end
            end
            default: count_next = 7'd0;
        endcase
    end

    // armed is the only flop whose reset release can land near a tick edge;
    // the state waits one more tick for it, so it never sees that release
    always_ff @(posedge tick or negedge clear_n) begin
        if (!clear_n) begin
            armed  <= 1'b0;
            fast_q <= 1'b0;
        end else if (!armed) begin
            armed  <= 1'b1;
            fast_q <= fast;
        end
    end

    always_ff @(posedge tick or negedge clear_n) begin
        if (!clear_n) begin
            state <= OFF;
            count <= 7'd0;
        end else begin
            state <= state_next;
            count <= count_next;
        end
    end

    // registered outputs, decoded from the next state
    always_ff @(posedge tick or negedge clear_n) begin
        if (!clear_n) begin
            pd_int       <= 1'b1;
            charge       <= 1'b0;
            reset_cm     <= 1'b1;
            reset_dm_req <= 1'b1;
            neutral_req  <= 1'b1;
            ready        <= 1'b0;
        end else begin
            pd_int       <= (state_next == OFF);
            charge       <= (state_next == CHARGE);
            reset_cm     <= (state_next == OFF) || (state_next == CHARGE);
            reset_dm_req <= (state_next != RUN);
            neutral_req  <= (state_next != RUN);
            ready        <= (state_next == RUN);
        end
    end

endmodule
