// Self-checking testbench of devtick_trim around a behavioural ring

`timescale 1ns / 1ps

module devtick_trim_tb;

    localparam int WINDOW = 32;
    localparam int SETTLE = 4;
    localparam int STEP = SETTLE + WINDOW;
    localparam int SEARCH_LIMIT = 190;

    // Ring frequency against code (Hz), 1.38 a step with a few odd steps
    real ring_hz [32] = '{
        4000.0, 5520.0, 7618.0, 10512.0, 12089.0, 16683.0, 23023.0, 31771.0,
        43844.0, 60505.0, 111934.0, 154469.0, 213167.0, 294171.0, 358888.0, 495266.0,
        683467.0, 943184.0, 1562500.0, 2082551.0, 2873921.0, 3966010.0, 5473094.0, 10672534.0,
        14728097.0, 20324773.0, 28048187.0, 38706499.0, 42577148.0, 58756465.0, 81083921.0, 111895811.0
    };

    logic clk_ref = 1'b0;
    logic rst_n = 1'b1;
    logic en = 1'b0;
    logic start = 1'b0;
    logic osc = 1'b0;
    logic [9:0] target = 10'd32;
    logic [4:0] code_in = 5'd9;
    logic [4:0] sel, trim_code;
    logic done, miss;

    devtick_trim #(.WINDOW(WINDOW), .SETTLE(SETTLE)) dut (
        .clk_ref(clk_ref), .rst_n(rst_n), .en(en), .start(start), .target(target),
        .code_in(code_in), .osc(osc), .sel(sel), .done(done), .miss(miss), .trim_code(trim_code)
    );

    // Reference clock
    real ref_hz = 1.0e6;

    always #(0.5e9 / ref_hz) clk_ref = ~clk_ref;

    // Behavioural ring
    real ring_phase = 0.0;

    function automatic real ring_frequency();
        if (en !== 1'b1 || unknown(sel))
            return 0.0;
        return ring_hz[sel];
    endfunction

    // The ring advances in slices of a twentieth of a reference cycle, so a code step
    // takes effect within one slice, as if the bias settled at once.
    always begin : ring
        real hz, left_ns, slice_ns;
        hz = ring_frequency();
        if (hz == 0.0)
            @(en or sel);
        else begin
            left_ns = (1.0 - ring_phase) * 0.5e9 / hz;
            slice_ns = 0.05e9 / ref_hz;
            if (left_ns < slice_ns)
                slice_ns = left_ns;
            #(slice_ns);
            ring_phase += slice_ns * 2.0 * hz / 1.0e9;
            if ((1.0 - ring_phase) * 0.5e9 / hz < 0.002) begin
                osc = ~osc;
                ring_phase = 0.0;
            end
        end
    end

    // Icarus 13 reports a concatenation as unknown even when every bit is known, so the
    // reduction XOR is used in place of $isunknown.
    function automatic bit unknown(input logic [15:0] value);
        return (^value) === 1'bx;
    endfunction

    // Bookkeeping
    int failures = 0;
    int reset_unknown = 0;
    int passed = 0;
    int failed = 0;
    string case_name = "";
    bit case_ok;
    bit watch_unknown = 1'b0;

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            case_ok = 1'b0;
            $display("  FAIL %s: %s (at %0d ns)", case_name, what, $time);
        end
    endtask

    task automatic report();
        $display("failures = %0d", failures);
        $display("reset_unknown = %0d", reset_unknown);
        $display("%0d passed, %0d failed", passed, failed);
    endtask

    // Unknown outputs, from the first reset on
    always @(posedge clk_ref or sel or done or miss or trim_code)
        if (watch_unknown && unknown({sel, done, miss, trim_code})) begin
            if (reset_unknown < 10)
                $display("  unknown output at %0d ns: sel %b done %b miss %b trim_code %b",
                         $time, sel, done, miss, trim_code);
            reset_unknown++;
        end

    // Probe log, one entry for each code that sel holds while busy
    int probe_code [0:15];
    int probe_cycles [0:15];
    int probe_count = 0;
    bit logging = 1'b0;

    always @(negedge clk_ref)
        if (logging && dut.busy === 1'b1) begin
            if (probe_count > 0 && probe_code[probe_count - 1] == sel)
                probe_cycles[probe_count - 1]++;
            else if (probe_count < 16) begin
                probe_code[probe_count] = sel;
                probe_cycles[probe_count] = 1;
                probe_count++;
            end
        end

    // Expected search, from the table
    function automatic real window_count(input int code);
        return ring_hz[code] * WINDOW / ref_hz;
    endfunction

    function automatic bit passes(input int code);
        return window_count(code) >= target;
    endfunction

    function automatic int expected_code();
        for (int code = 0; code < 32; code++)
            if (passes(code))
                return code;
        return 31;
    endfunction

    // A count that is not a whole number reads either side of it, so a code counting between
    // target - 1 and target may go either way. A whole count reads exactly.
    function automatic bit ambiguous();
        real count;
        for (int code = 0; code < 32; code++) begin
            count = window_count(code);
            if (count > target - 1.01 && count < target + 0.01 && count != target)
                return 1'b1;
        end
        return 1'b0;
    endfunction

    function automatic string expected_probes();
        int low = 0, high = 31, probe;
        string text = "";
        while (low < high) begin
            probe = (low + high) / 2;
            text = {text, $sformatf(" %0d", probe)};
            if (passes(probe))
                high = probe;
            else
                low = probe + 1;
        end
        if (low == 31)
            text = {text, " 31"};
        return text;
    endfunction

    function automatic string logged_probes();
        string text = "";
        for (int i = 0; i < probe_count; i++)
            text = {text, $sformatf(" %0d", probe_code[i])};
        return text;
    endfunction

    // Case steps
    task automatic apply_reset();
        @(negedge clk_ref);
        rst_n = 1'b0;
        #1;
        watch_unknown = 1'b1;
        check(!unknown({sel, done, miss, trim_code}), "unknown output in reset");
        check(done === 1'b0 && miss === 1'b0 && trim_code === 5'd0, "done, miss or trim_code not cleared by reset");
        check(sel === code_in, "sel does not follow code_in in reset");
        repeat (3) @(negedge clk_ref);
        rst_n = 1'b1;
        repeat (2) @(negedge clk_ref);
    endtask

    task automatic begin_case(input string name, input real hz, input int count);
        case_name = name;
        case_ok = 1'b1;
        logging = 1'b0;
        en = 1'b0;
        start = 1'b0;
        target = 10'(count);
        ref_hz = hz;
        apply_reset();
        probe_count = 0;
        logging = 1'b1;
    endtask

    task automatic end_case();
        logging = 1'b0;
        if (case_ok)
            passed++;
        else
            failed++;
        $display("%s %s", case_ok ? "PASS" : "FAIL", case_name);
    endtask

    task automatic wait_done(input int limit, output int cycles);
        cycles = 0;
        while (done !== 1'b1 && cycles < limit) begin
            @(negedge clk_ref);
            cycles++;
        end
    endtask

    task automatic wait_cycles(input int count);
        repeat (count) @(negedge clk_ref);
    endtask

    task automatic pulse_start(input int cycles);
        start = 1'b1;
        fork
            begin
                wait_cycles(cycles);
                start = 1'b0;
            end
        join_none
    endtask

    task automatic check_search(input int cycles, input int limit);
        int code;
        real ratio;
        code = expected_code();
        $display("  trim_code %0d miss %b after %0d cycles, probes%s", trim_code, miss, cycles, logged_probes());
        check(!ambiguous(), "a code counts within one of target, so the case proves nothing");
        check(done === 1'b1, $sformatf("no done after %0d cycles", cycles));
        check(cycles <= limit, $sformatf("search took %0d cycles, limit %0d", cycles, limit));
        check(trim_code === 5'(code), $sformatf("trim_code %0d, expected %0d", trim_code, code));
        check(miss === !passes(31), $sformatf("miss %b, expected %b", miss, !passes(31)));
        check(sel === trim_code, $sformatf("sel %0d does not carry trim_code %0d", sel, trim_code));
        check(logged_probes() == expected_probes(),
              $sformatf("probes%s, expected%s", logged_probes(), expected_probes()));
        for (int i = 0; i < probe_count; i++)
            check(probe_cycles[i] >= STEP,
                  $sformatf("code %0d held %0d cycles, under one step", probe_code[i], probe_cycles[i]));
        if (!miss) begin
            ratio = ring_hz[trim_code] / (target * ref_hz / WINDOW);
            check(ratio >= 0.96 && ratio <= 2.1, $sformatf("trimmed frequency %.3f times the target", ratio));
        end
    endtask

    // Cases
    int cycles;
    bit done_with_en_low;

    initial begin
        begin_case("search at 1 MHz", 1.0e6, 32);
        check(sel === code_in, "sel does not carry code_in before a search");
        code_in = 5'd22;
        #1;
        check(sel === 5'd22, "sel does not follow code_in before a search");
        code_in = 5'd9;
        en = 1'b1;
        wait_cycles(4);
        pulse_start(3);
        wait_done(SEARCH_LIMIT + STEP, cycles);
        check_search(cycles, SEARCH_LIMIT);
        wait_cycles(40);
        check(done === 1'b1 && sel === trim_code, "done or sel did not hold after the search");
        end_case();

        begin_case("pulsed start", 1.0e6, 32);
        en = 1'b1;
        wait_cycles(4);
        pulse_start(1);
        wait_done(SEARCH_LIMIT + STEP, cycles);
        check_search(cycles, SEARCH_LIMIT);
        wait_cycles(100);
        check(done === 1'b1 && sel === trim_code, "done or sel did not hold after the search");
        end_case();

        begin_case("held start", 1.0e6, 32);
        en = 1'b1;
        wait_cycles(4);
        start = 1'b1;
        wait_done(SEARCH_LIMIT + STEP, cycles);
        check_search(cycles, SEARCH_LIMIT);
        wait_cycles(30);
        check(done === 1'b1 && sel === trim_code, "held start disturbed the result");
        start = 1'b0;
        wait_cycles(100);
        check(done === 1'b1 && dut.busy === 1'b0 && sel === trim_code, "falling start disturbed the result");
        end_case();

        begin_case("start again during a search", 1.0e6, 32);
        en = 1'b1;
        wait_cycles(4);
        pulse_start(2);
        fork
            begin
                wait_cycles(60);
                pulse_start(2);
                wait_cycles(60);
                start = 1'b1;
            end
        join_none
        wait_done(SEARCH_LIMIT + STEP, cycles);
        check_search(cycles, SEARCH_LIMIT);
        wait_cycles(20);
        start = 1'b0;
        logging = 1'b0;
        wait_cycles(250);
        check(done === 1'b1 && dut.busy === 1'b0 && sel === trim_code, "a start during the search was kept");
        end_case();

        begin_case("start raised with en", 1.0e6, 32);
        wait_cycles(10);
        en = 1'b1;
        pulse_start(1);
        wait_done(SEARCH_LIMIT + STEP, cycles);
        check_search(cycles, SEARCH_LIMIT);
        end_case();

        begin_case("start one cycle after en", 1.0e6, 32);
        wait_cycles(10);
        en = 1'b1;
        wait_cycles(1);
        pulse_start(1);
        wait_done(SEARCH_LIMIT + STEP, cycles);
        check_search(cycles, SEARCH_LIMIT);
        end_case();

        // A first search leaves done high, and the second must not show it while en is low
        begin_case("en low at start", 1.0e6, 32);
        en = 1'b1;
        wait_cycles(4);
        pulse_start(1);
        wait_done(SEARCH_LIMIT + STEP, cycles);
        check_search(cycles, SEARCH_LIMIT);
        en = 1'b0;
        target = 10'd100;
        wait_cycles(10);
        probe_count = 0;
        pulse_start(1);
        wait_cycles(4);
        check(done === 1'b0, "done still high after a start with en low");
        done_with_en_low = 1'b0;
        repeat (300) begin
            @(negedge clk_ref);
            if (done !== 1'b0)
                done_with_en_low = 1'b1;
        end
        check(!done_with_en_low, "done rose while en was low");
        check(probe_count == 1 && probe_cycles[0] >= 300, "the search did not wait for en");
        probe_count = 0;
        en = 1'b1;
        wait_done(SEARCH_LIMIT + STEP, cycles);
        check_search(cycles, SEARCH_LIMIT);
        end_case();

        // Drop en inside the window of the last probe, which passes only on a full window
        begin_case("en falling mid-window", 1.0e6, 32);
        en = 1'b1;
        wait_cycles(4);
        pulse_start(1);
        cycles = 0;
        while (!(dut.busy === 1'b1 && sel === 5'(expected_code()) && probe_count == 5) && cycles < 400) begin
            @(negedge clk_ref);
            cycles++;
        end
        check(cycles < 400, "the last probe never came");
        wait_cycles(SETTLE + 12);
        en = 1'b0;
        wait_cycles(20);
        en = 1'b1;
        wait_done(SEARCH_LIMIT + STEP, cycles);
        check(cycles >= STEP, $sformatf("done %0d cycles after en returned, under one step", cycles));
        check_search(cycles, SEARCH_LIMIT);
        end_case();

        // Code 18 runs at 1.5625 MHz, a whole 50 counts a window, which must pass
        begin_case("count equal to target", 1.0e6, 50);
        en = 1'b1;
        wait_cycles(4);
        pulse_start(1);
        wait_done(SEARCH_LIMIT + STEP, cycles);
        check_search(cycles, SEARCH_LIMIT);
        check(trim_code === 5'd18, "a count equal to target did not pass");
        end_case();

        // The ring tops out near 112 MHz, so a 20 MHz reference puts target 1000 out of reach
        begin_case("target above the top code", 20.0e6, 1000);
        en = 1'b1;
        wait_cycles(4);
        pulse_start(1);
        wait_done(SEARCH_LIMIT + 2 * STEP, cycles);
        check_search(cycles, SEARCH_LIMIT + STEP);
        check(miss === 1'b1 && trim_code === 5'd31, "no miss with trim_code 31");
        check(probe_count == 6 && probe_code[5] == 31 && probe_cycles[5] >= STEP, "code 31 was not measured");
        end_case();

        begin_case("top code on the sixth window", 20.0e6, 150);
        en = 1'b1;
        wait_cycles(4);
        pulse_start(1);
        wait_done(SEARCH_LIMIT + 2 * STEP, cycles);
        check_search(cycles, SEARCH_LIMIT + STEP);
        check(miss === 1'b0 && trim_code === 5'd31, "code 31 passed but the result is not 31 without miss");
        end_case();

        // A 10 kHz reference gives code 0 about 13 counts a window
        begin_case("target below the bottom code", 10.0e3, 8);
        en = 1'b1;
        wait_cycles(4);
        pulse_start(1);
        wait_done(SEARCH_LIMIT + STEP, cycles);
        check_search(cycles, SEARCH_LIMIT);
        check(trim_code === 5'd0 && miss === 1'b0, "result is not code 0");
        end_case();

        begin_case("reset during and after a search", 1.0e6, 32);
        en = 1'b1;
        wait_cycles(4);
        pulse_start(1);
        wait_cycles(100);
        logging = 1'b0;
        apply_reset();
        wait_cycles(250);
        check(done === 1'b0 && dut.busy === 1'b0 && sel === code_in, "the search went on after reset");
        probe_count = 0;
        logging = 1'b1;
        pulse_start(1);
        wait_done(SEARCH_LIMIT + STEP, cycles);
        check_search(cycles, SEARCH_LIMIT);
        logging = 1'b0;
        apply_reset();
        check(sel === code_in, "sel does not return to code_in after reset");
        end_case();

        report();
        $finish(0);
    end

    // Watchdog on simulated time
    initial begin
        #200ms;
        case_name = "watchdog";
        check(1'b0, "bench did not finish");
        failed++;
        report();
        $finish(0);
    end

endmodule
