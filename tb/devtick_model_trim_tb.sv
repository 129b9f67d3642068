// Trim of the ring model by devtick_trim, from reset to done, then the trimmed clock measured

`timescale 1ns / 1ps

module devtick_model_trim_tb;

    parameter PARAMS = "devtick_model.params";
    parameter real REF_HZ = 32.0e3;
    parameter int TARGET = 32;

    localparam int WINDOW = 32;
    localparam int SETTLE = 4;
    localparam int SEARCH_LIMIT = 7 * (WINDOW + SETTLE) + 16;
    localparam int MEASURED_PERIODS = 64;
    // 64 periods of a 1 kHz clock take 2048 cycles of a 32 kHz reference
    localparam int MEASURE_LIMIT = 8192;

    logic clk_ref = 1'b0;
    logic rst_n = 1'b1;
    logic en = 1'b0;
    logic start = 1'b0;
    logic osc;
    logic [4:0] sel, trim_code;
    logic done, miss;

    devtick_trim #(.WINDOW(WINDOW), .SETTLE(SETTLE)) trim (
        .clk_ref(clk_ref), .rst_n(rst_n), .en(en), .start(start), .target(10'(TARGET)),
        .code_in(5'd0), .osc(osc), .sel(sel), .done(done), .miss(miss), .trim_code(trim_code)
    );

    devtick_model #(.PARAMS(PARAMS)) ring (.en(en), .sel(sel), .osc(osc));

    always #(0.5e9 / REF_HZ) clk_ref = ~clk_ref;

    initial begin : run
        real target_hz, first_ns, period_ns;
        int cycles;
        bit measured;

        @(negedge clk_ref);
        rst_n = 1'b0;
        repeat (2) @(negedge clk_ref);
        rst_n = 1'b1;
        en = 1'b1;
        repeat (4) @(negedge clk_ref);
        start = 1'b1;

        cycles = 0;
        while (done !== 1'b1 && cycles < SEARCH_LIMIT) begin
            @(negedge clk_ref);
            cycles++;
        end
        if (done !== 1'b1)
            $fatal(1, "no done within %0d reference cycles", SEARCH_LIMIT);

        // trimmed clock, from its own edges, within MEASURE_LIMIT reference cycles
        measured = 1'b0;
        fork
            begin
                @(posedge osc);
                first_ns = $realtime;
                repeat (MEASURED_PERIODS) @(posedge osc);
                period_ns = ($realtime - first_ns) / MEASURED_PERIODS;
                measured = 1'b1;
            end
            repeat (MEASURE_LIMIT) @(negedge clk_ref);
        join_any
        if (!measured)
            $fatal(1, "fewer than %0d clock periods within %0d reference cycles", MEASURED_PERIODS, MEASURE_LIMIT);

        target_hz = TARGET * REF_HZ / WINDOW;
        $display("search_cycles = %0d", cycles);
        $display("trim_code = %0d", trim_code);
        $display("miss = %0d", miss);
        $display("trimmed_hz = %.9g", 1.0e9 / period_ns);
        $display("ratio = %.6f", 1.0e9 / period_ns / target_hz);
        $finish;
    end

endmodule
