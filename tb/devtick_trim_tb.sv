// Self-checking testbench of devtick_trim around the real-number model of the ring

`timescale 1ns / 1ps

module devtick_trim_tb #(
    parameter string PARAMS = "model/devtick_typ.params"
);

    localparam int WINDOW = 32;
    localparam int SETTLE = 4;
    localparam int STEP = SETTLE + WINDOW;
    localparam int SEARCH_LIMIT = 190;
    localparam int CASE_LIMIT = 2000;
    localparam int EQUAL_CODE = 18;

    logic clk_ref = 1'b0;
    logic rst_n = 1'b1;
    logic en = 1'b0;
    logic start = 1'b0;
    logic osc;
    logic [9:0] target = 10'd32;
    logic [4:0] code_in = 5'd9;
    logic [4:0] sel, trim_code;
    logic done, miss;

    devtick_trim #(.WINDOW(WINDOW), .SETTLE(SETTLE)) dut (
        .clk_ref(clk_ref), .rst_n(rst_n), .en(en), .start(start), .target(target),
        .code_in(code_in), .osc(osc), .sel(sel), .done(done), .miss(miss), .trim_code(trim_code)
    );

    devtick_model #(.PARAMS(PARAMS)) ring (.en(en), .sel(sel), .osc(osc));

    // Reference clock
    // Both clocks run on whole picoseconds: the model rounds each half period of the ring, and
    // the reference half period is held in ps, so a whole count a window is exact.
    longint ref_half_ps = 500000;

    always #(ref_half_ps / 1000.0) clk_ref = ~clk_ref;

    function automatic real reference_hz();
        return 0.5e12 / ref_half_ps;
    endfunction

    task automatic set_reference(input real hz);
        ref_half_ps = longint'(0.5e12 / hz);
    endtask

    // Icarus 13 reports a concatenation as unknown even when every bit is known, so the
    // reduction XOR is used in place of $isunknown.
    function automatic bit unknown(input logic [15:0] value);
        return (^value) === 1'bx;
    endfunction

    // Bookkeeping
    int failures = 0;
    int reset_unknown = 0;
    int windows_checked = 0;
    int passed = 0;
    int failed = 0;
    string case_name = "";
    bit case_ok;
    bit watch_unknown = 1'b0;

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            case_ok = 1'b0;
            $display("  FAIL %s: %s (at %.1f us)", case_name, what, $realtime / 1.0e3);
        end
    endtask

    task automatic report();
        $display("windows_checked = %0d", windows_checked);
        $display("failures = %0d", failures);
        $display("reset_unknown = %0d", reset_unknown);
        $display("%0d passed, %0d failed", passed, failed);
    endtask

    // Unknown outputs, from the first reset on
    always @(posedge clk_ref or sel or done or miss or trim_code)
        if (watch_unknown && unknown({sel, done, miss, trim_code})) begin
            if (reset_unknown < 10)
                $display("  unknown output at %.1f us: sel %b done %b miss %b trim_code %b",
                         $realtime / 1.0e3, sel, done, miss, trim_code);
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

    // Count of every closed window against the model
    // The count is taken before the closing edge, and the state read a nanosecond after it tells a
    // closed window from one still counting; a window cut by en falling is restarted, not closed.
    int windows = 0;

    always @(posedge clk_ref)
        if (rst_n === 1'b1 && dut.state == dut.COUNTING && dut.en_sync === 1'b1) begin : window_end
            int taken, code;
            real expected;
            taken = int'(dut.window_count);
            code = sel;
            #1;
            if (dut.state != dut.COUNTING) begin
                windows++;
                windows_checked++;
                expected = window_count(code);
                check(taken >= expected - 1.0 && taken <= expected + 1.0,
                      $sformatf("window at code %0d counted %0d, the model counts %.2f", code, taken, expected));
            end
        end

    task automatic clear_log();
        probe_count = 0;
        windows = 0;
    endtask

    // Expected search, from the model
    function automatic longint ring_half_ps(input int code);
        return longint'(0.5e9 / ring.frequency(code) * 1000.0);
    endfunction

    function automatic real window_count(input int code);
        return real'(WINDOW) * ref_half_ps / ring_half_ps(code);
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

    // Code of the given probe of the bisection, or -1 past the last
    function automatic int expected_probe(input int index);
        int low = 0, high = 31, probe, step = 0;
        while (low < high) begin
            probe = (low + high) / 2;
            if (step == index)
                return probe;
            step++;
            if (passes(probe))
                high = probe;
            else
                low = probe + 1;
        end
        return (low == 31 && step == index) ? 31 : -1;
    endfunction

    function automatic string expected_probes();
        string text = "";
        for (int i = 0; expected_probe(i) >= 0; i++)
            text = {text, $sformatf(" %0d", expected_probe(i))};
        return text;
    endfunction

    // Lowest code from 1 up that reaches hz, so that it always has a code below
    function automatic int code_above(input real hz);
        for (int code = 1; code < 31; code++)
            if (ring.frequency(code) >= hz)
                return code;
        return 31;
    endfunction

    // Count midway between a code and the one below on a log scale, at the present reference
    function automatic int midway_count(input int code);
        return int'($sqrt(window_count(code) * window_count(code - 1)));
    endfunction

    function automatic string logged_probes();
        string text = "";
        for (int i = 0; i < probe_count; i++)
            text = {text, $sformatf(" %0d", probe_code[i])};
        return text;
    endfunction

    // Watchdog, in reference cycles of the case under way
    int case_cycles = 0;

    always @(negedge clk_ref) begin
        case_cycles++;
        if (case_cycles > CASE_LIMIT) begin
            $display("  FAIL %s: watchdog, case still running after %0d reference cycles", case_name, CASE_LIMIT);
            failures++;
            failed++;
            report();
            $finish_and_return(1);
        end
    end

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
        case_cycles = 0;
        logging = 1'b0;
        en = 1'b0;
        start = 1'b0;
        target = 10'(count);
        set_reference(hz);
        apply_reset();
        $display("  reference %.4g kHz, target %0d", reference_hz() / 1.0e3, target);
        clear_log();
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
        check(windows == probe_count, $sformatf("%0d windows closed for %0d probes", windows, probe_count));
        for (int i = 0; i < probe_count; i++)
            check(probe_cycles[i] >= STEP,
                  $sformatf("code %0d held %0d cycles, under one step", probe_code[i], probe_cycles[i]));
        if (!miss) begin
            ratio = window_count(trim_code) / target;
            check(ratio >= 0.96 && ratio <= 2.1, $sformatf("trimmed frequency %.3f times the target", ratio));
        end
    endtask

    // Cases
    int cycles, last_pass, control_code;
    bit done_with_en_low;
    real top_hz, next_hz, bottom_hz, control_hz;

    initial begin
        wait (ring.loaded === 1'b1);
        top_hz = ring.frequency(31);
        next_hz = ring.frequency(30);
        bottom_hz = ring.frequency(0);

        // The control cases run near 1 MHz, at the reference that puts target 32 midway between
        // the codes either side of 1 MHz, so that both codes sit well away from target
        control_code = code_above(1.0e6);
        control_hz = $sqrt(ring.frequency(control_code) * ring.frequency(control_code - 1)) * WINDOW / 32.0;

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

        begin_case("pulsed start", control_hz, 32);
        en = 1'b1;
        wait_cycles(4);
        pulse_start(1);
        wait_done(SEARCH_LIMIT + STEP, cycles);
        check_search(cycles, SEARCH_LIMIT);
        wait_cycles(100);
        check(done === 1'b1 && sel === trim_code, "done or sel did not hold after the search");
        end_case();

        begin_case("held start", control_hz, 32);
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

        begin_case("start again during a search", control_hz, 32);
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

        begin_case("start raised with en", control_hz, 32);
        wait_cycles(10);
        en = 1'b1;
        pulse_start(1);
        wait_done(SEARCH_LIMIT + STEP, cycles);
        check_search(cycles, SEARCH_LIMIT);
        end_case();

        begin_case("start one cycle after en", control_hz, 32);
        wait_cycles(10);
        en = 1'b1;
        wait_cycles(1);
        pulse_start(1);
        wait_done(SEARCH_LIMIT + STEP, cycles);
        check_search(cycles, SEARCH_LIMIT);
        end_case();

        // A first search leaves done high, and the second must not show it while en is low
        begin_case("en low at start", control_hz, 32);
        en = 1'b1;
        wait_cycles(4);
        pulse_start(1);
        wait_done(SEARCH_LIMIT + STEP, cycles);
        check_search(cycles, SEARCH_LIMIT);
        en = 1'b0;
        target = 10'(midway_count(control_code < 28 ? control_code + 3 : 31));
        $display("  second search, target %0d", target);
        wait_cycles(10);
        clear_log();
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
        clear_log();
        en = 1'b1;
        wait_done(SEARCH_LIMIT + STEP, cycles);
        check_search(cycles, SEARCH_LIMIT);
        end_case();

        // Drop en inside the window of the last passing probe, which fails on the part of the
        // window before en fell, so only a restarted window passes it
        begin_case("en falling mid-window", control_hz, 32);
        last_pass = -1;
        for (int i = 0; expected_probe(i) >= 0; i++)
            if (passes(expected_probe(i)))
                last_pass = i;
        check(last_pass >= 0, "no probe passes, so no window can be cut");
        check(last_pass < 0 || window_count(expected_probe(last_pass)) * (SETTLE + 12) / WINDOW < target,
              "the cut window would pass too");
        en = 1'b1;
        wait_cycles(4);
        pulse_start(1);
        cycles = 0;
        while (!(dut.busy === 1'b1 && probe_count == last_pass + 1 && sel === 5'(expected_probe(last_pass)))
               && cycles < 400) begin
            @(negedge clk_ref);
            cycles++;
        end
        check(cycles < 400, "the last passing probe never came");
        wait_cycles(SETTLE + 12);
        en = 1'b0;
        wait_cycles(20);
        en = 1'b1;
        wait_done(SEARCH_LIMIT + STEP, cycles);
        check(cycles >= STEP, $sformatf("done %0d cycles after en returned, under one step", cycles));
        check_search(cycles, SEARCH_LIMIT);
        end_case();

        // A reference half period of twice the ring's gives EQUAL_CODE exactly 64 counts a window
        begin_case("count equal to target", 0.25e12 / ring_half_ps(EQUAL_CODE), 64);
        check(window_count(EQUAL_CODE) == 64.0, $sformatf("code %0d counts %f, not 64", EQUAL_CODE,
                                                          window_count(EQUAL_CODE)));
        en = 1'b1;
        wait_cycles(4);
        pulse_start(1);
        wait_done(SEARCH_LIMIT + STEP, cycles);
        check_search(cycles, SEARCH_LIMIT);
        check(trim_code === 5'(EQUAL_CODE), "a count equal to target did not pass");
        end_case();

        // The reference gives the control code a count of 600, and the targets lie 1.5% under and
        // over it, so a window one reference cycle short or long moves the result by a code
        begin_case("target 1.5% under a count", ring.frequency(control_code) * WINDOW / 600.0, 591);
        check(expected_code() == control_code, $sformatf("code %0d counts %.1f, not the lowest to reach target",
                                                         control_code, window_count(control_code)));
        check(window_count(control_code) / target > 1.0125, "target is not 1.5% under the count");
        en = 1'b1;
        wait_cycles(4);
        pulse_start(1);
        wait_done(SEARCH_LIMIT + STEP, cycles);
        check_search(cycles, SEARCH_LIMIT);
        end_case();

        begin_case("target 1.5% over a count", ring.frequency(control_code) * WINDOW / 600.0, 609);
        check(expected_code() == control_code + 1, $sformatf("code %0d counts %.1f and reaches target",
                                                             control_code, window_count(control_code)));
        check(window_count(control_code) / target < 0.9875, "target is not 1.5% over the count");
        en = 1'b1;
        wait_cycles(4);
        pulse_start(1);
        wait_done(SEARCH_LIMIT + STEP, cycles);
        check_search(cycles, SEARCH_LIMIT);
        end_case();

        // The reference puts the top code at two thirds of target 1000
        begin_case("target above the top code", 1.5 * top_hz * WINDOW / 1000.0, 1000);
        check(!passes(31), "the top code reaches target");
        en = 1'b1;
        wait_cycles(4);
        pulse_start(1);
        wait_done(SEARCH_LIMIT + 2 * STEP, cycles);
        check_search(cycles, SEARCH_LIMIT + STEP);
        check(miss === 1'b1 && trim_code === 5'd31, "no miss with trim_code 31");
        check(probe_count == 6 && probe_code[5] == 31 && probe_cycles[5] >= STEP, "code 31 was not measured");
        end_case();

        // Target 500 sits midway between codes 30 and 31 on a log scale
        begin_case("top code on the sixth window", top_hz * WINDOW / (500.0 * $sqrt(top_hz / next_hz)), 500);
        check(passes(31) && !passes(30), "target does not lie between codes 30 and 31");
        en = 1'b1;
        wait_cycles(4);
        pulse_start(1);
        wait_done(SEARCH_LIMIT + 2 * STEP, cycles);
        check_search(cycles, SEARCH_LIMIT + STEP);
        check(miss === 1'b0 && trim_code === 5'd31, "code 31 passed but the result is not 31 without miss");
        check(probe_count == 6 && probe_code[5] == 31, "code 31 was not measured in a sixth window");
        end_case();

        // A miss leaves the sixth window's state behind, and the next start must search afresh
        begin_case("search after a miss", 1.5 * top_hz * WINDOW / 1000.0, 1000);
        en = 1'b1;
        wait_cycles(4);
        pulse_start(1);
        wait_done(SEARCH_LIMIT + 2 * STEP, cycles);
        check_search(cycles, SEARCH_LIMIT + STEP);
        check(miss === 1'b1 && trim_code === 5'd31, "no miss with trim_code 31");
        set_reference(control_hz);
        target = 10'd32;
        $display("  second search, reference %.4g kHz, target %0d", reference_hz() / 1.0e3, target);
        wait_cycles(10);
        clear_log();
        pulse_start(1);
        wait_cycles(4);
        check(done === 1'b0 && miss === 1'b0, "done or miss of the miss still high after start");
        wait_done(SEARCH_LIMIT + STEP, cycles);
        check_search(cycles, SEARCH_LIMIT);
        check(expected_code() != 31, "the second search expects code 31, so it proves nothing");
        end_case();

        // The reference gives code 0 1.6 times target 8
        begin_case("target below the bottom code", bottom_hz * WINDOW / (1.6 * 8), 8);
        check(passes(0), "the bottom code does not reach target");
        en = 1'b1;
        wait_cycles(4);
        pulse_start(1);
        wait_done(SEARCH_LIMIT + STEP, cycles);
        check_search(cycles, SEARCH_LIMIT);
        check(trim_code === 5'd0 && miss === 1'b0, "result is not code 0");
        end_case();

        begin_case("reset during and after a search", control_hz, 32);
        en = 1'b1;
        wait_cycles(4);
        pulse_start(1);
        wait_cycles(100);
        logging = 1'b0;
        apply_reset();
        wait_cycles(250);
        check(done === 1'b0 && dut.busy === 1'b0 && sel === code_in, "the search went on after reset");
        clear_log();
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

endmodule
