// Trim search for the devtick ring code against a reference clock.
// The ring clock osc runs a Gray counter in its own domain, and the reference domain counts ring
// cycles over windows of WINDOW reference cycles through a two-flop synchroniser.
// A start edge, held until en is high, runs a five-step bisection that waits SETTLE cycles after
// each code step and keeps the lowest code whose count reaches target.
// When every probe fails, a sixth window checks code 31 and miss is raised if that fails too.

`timescale 1ns / 1ns

module devtick_trim #(
    parameter int WINDOW = 32,
    parameter int SETTLE = 4
) (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       en,
    input  logic       start,
    input  logic [9:0] target,
    input  logic [4:0] code_in,
    input  logic       osc,
    output logic [4:0] sel,
    output logic       done,
    output logic       miss,
    output logic [4:0] trim_code
);

    localparam int TIMER_BITS = $clog2((WINDOW > SETTLE ? WINDOW : SETTLE) + 1);
    localparam logic [4:0] TOP_CODE = 5'd31;
    localparam logic [4:0] FIRST_PROBE = 5'd15;

    // Ring domain counter
    logic [15:0] ring_binary, ring_next, ring_gray;

    assign ring_next = ring_binary + 16'd1;

    always_ff @(posedge osc or negedge rst_n)
        if (!rst_n) begin
            ring_binary <= '0;
            ring_gray <= '0;
        end else begin
            ring_binary <= ring_next;
            ring_gray <= ring_next ^ (ring_next >> 1);
        end

    // Synchronisers
    logic [15:0] gray_meta, gray_sync;
    logic en_meta, en_sync, start_meta, start_sync, start_last;

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
            en_meta <= 1'b0;
            start_meta <= 1'b0;
            en_sync <= 1'b0;
            start_sync <= 1'b0;
            start_last <= 1'b0;
        end else begin
            gray_meta <= ring_gray;
            gray_sync <= gray_meta;
            en_meta <= en;
            start_meta <= start;
            en_sync <= en_meta;
            start_sync <= start_meta;
            start_last <= start_sync;
        end

    // Window count
    logic [15:0] ring_count, window_base, window_count;
    logic pass;

    function automatic logic [15:0] gray_to_binary(input logic [15:0] gray);
        gray_to_binary[15] = gray[15];
        for (int i = 14; i >= 0; i--)
            gray_to_binary[i] = gray_to_binary[i + 1] ^ gray[i];
    endfunction

    assign ring_count = gray_to_binary(gray_sync);

    assign window_count = ring_count - window_base;
    assign pass = window_count >= {6'd0, target};

    // Search control
    typedef enum logic [1:0] {IDLE, SETTLING, COUNTING} state_t;

    state_t state;
    logic [TIMER_BITS-1:0] timer;
    logic [4:0] low, high, probe;
    logic pending, last_window, searched, busy, start_rise;
    logic [4:0] next_low, next_high, next_probe;

    assign start_rise = start_sync && !start_last;
    assign busy = pending || state != IDLE;

    assign next_low = pass ? low : probe + 5'd1;
    assign next_high = pass ? probe : high;
    assign next_probe = 5'(({1'b0, next_low} + {1'b0, next_high}) >> 1);

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            state <= IDLE;
            timer <= '0;
            low <= '0;
            high <= TOP_CODE;
            probe <= FIRST_PROBE;
            window_base <= '0;
            pending <= 1'b0;
            last_window <= 1'b0;
            searched <= 1'b0;
            done <= 1'b0;
            miss <= 1'b0;
            trim_code <= '0;
        end else begin
            if (start_rise && !busy) begin
                pending <= 1'b1;
                done <= 1'b0;
                miss <= 1'b0;
                low <= '0;
                high <= TOP_CODE;
                probe <= FIRST_PROBE;
                last_window <= 1'b0;
            end

            case (state)
                IDLE:
                    if (pending && en_sync) begin
                        pending <= 1'b0;
                        timer <= '0;
                        state <= SETTLING;
                    end

                // Settling only advances with en high, so a dropped en restarts the step
                SETTLING:
                    if (!en_sync)
                        timer <= '0;
                    else if (timer == TIMER_BITS'(SETTLE - 1)) begin
                        // ring_count lags the ring by two cycles, so the ring is counted SETTLE - 2 cycles after the step
                        window_base <= ring_count;
                        timer <= '0;
                        state <= COUNTING;
                    end else
                        timer <= timer + 1'b1;

                COUNTING:
                    if (!en_sync) begin
                        timer <= '0;
                        state <= SETTLING;
                    end else if (timer != TIMER_BITS'(WINDOW - 1))
                        timer <= timer + 1'b1;
                    else begin
                        timer <= '0;
                        if (last_window) begin
                            miss <= !pass;
                            trim_code <= TOP_CODE;
                            done <= 1'b1;
                            searched <= 1'b1;
                            state <= IDLE;
                        end else begin
                            low <= next_low;
                            high <= next_high;
                            // low reaches 31 only when every probe failed, and 31 itself is untested
                            if (next_low != next_high) begin
                                probe <= next_probe;
                                state <= SETTLING;
                            end else if (next_low == TOP_CODE) begin
                                probe <= TOP_CODE;
                                last_window <= 1'b1;
                                state <= SETTLING;
                            end else begin
                                trim_code <= next_low;
                                done <= 1'b1;
                                searched <= 1'b1;
                                state <= IDLE;
                            end
                        end
                    end

                default:
                    state <= IDLE;
            endcase
        end

    // Code mux
    assign sel = busy ? probe : searched ? trim_code : code_in;

endmodule
