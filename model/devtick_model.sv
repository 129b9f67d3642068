// Real-number model of the devtick ring: frequency and energy per cycle against the bias code.
// The selected ladder tap sets the feed current through an EKV curve with a leakage floor, and
// every stage ramps its load through the trip voltage at that current, so
// T = 2 * STAGES * (C * (V + Vx) / I + tfix). The parameters come from a fit to transistor runs
// at one corner (devtick/model_fit.py), read from the file named by PARAMS at time zero.

`timescale 1ns / 1ps

module devtick_model #(
    parameter PARAMS = "devtick_model.params"
) (
    input  logic       en,
    input  logic [4:0] sel,
    output logic       osc
);

    localparam real BOLTZMANN = 1.380649e-23;
    localparam real CHARGE = 1.602176634e-19;

    // Fitted parameters
    real vdd, temp_c;
    real ladder_v0, ladder_step, grade_from, grade_per_segment, top_segment;
    real feed_is, feed_vt, feed_n, feed_n_per_v, leak;
    real stages, ring_c, ring_vx, ring_tfix;
    real epc_dynamic, ring_static, chain_static, chain_gain;

    // Present operating point, for benches
    real frequency_hz, energy_per_cycle_j, supply_power_w;

    function automatic real ladder_segments(input int code);
        ladder_segments = 0.0;
        // the top segment, which only code 31 reads, has its own length
        for (int segment = 1; segment <= code; segment++)
            ladder_segments += (1.0 + grade_per_segment * ((segment > grade_from) ? segment - grade_from : 0.0))
                               * ((segment == 31) ? top_segment : 1.0);
    endfunction

    function automatic real tap_voltage(input int code);
        tap_voltage = ladder_v0 + ladder_step * ladder_segments(code);
    endfunction

    function automatic real feed_current(input real gate);
        real thermal, slope, inversion;
        thermal = BOLTZMANN * (temp_c + 273.15) / CHARGE;
        slope = feed_n + feed_n_per_v * (gate - feed_vt);
        inversion = $ln(1.0 + $exp((gate - feed_vt) / (2.0 * slope * thermal)));
        feed_current = feed_is * inversion * inversion + leak;
    endfunction

    function automatic real period_s(input int code);
        real gate;
        gate = tap_voltage(code);
        period_s = 2.0 * stages * (ring_c * (gate + ring_vx) / feed_current(gate) + ring_tfix);
    endfunction

    function automatic real frequency(input int code);
        frequency = 1.0 / period_s(code);
    endfunction

    // Ring energy per cycle: switched charge plus the static current over one period
    function automatic real energy_per_cycle(input int code);
        energy_per_cycle = epc_dynamic + ring_static / frequency(code);
    endfunction

    // Whole macro: the ring, the bias current and the replica, which carries a copy of the feed current
    function automatic real supply_power(input int code);
        supply_power = frequency(code) * energy_per_cycle(code) + chain_static
                       + chain_gain * vdd * feed_current(tap_voltage(code));
    endfunction

    // Parameter file
    // One "name = value" a line, with blank lines and lines that begin with # skipped
    task automatic read_parameters();
        int file, found;
        string line, name;
        real value;
        file = $fopen(PARAMS, "r");
        if (file == 0) $fatal(1, "devtick_model: cannot open %s", PARAMS);
        found = 0;
        while ($fgets(line, file) > 0) begin
            if (line.len() == 0 || line[0] == "#" || line == "\n")
                continue;
            if ($sscanf(line, "%s = %f", name, value) != 2)
                $fatal(1, "devtick_model: unreadable line in %s: %s", PARAMS, line);
            found++;
            if (name == "vdd_v") vdd = value;
            else if (name == "temp_c") temp_c = value;
            else if (name == "ladder_v0_v") ladder_v0 = value;
            else if (name == "ladder_step_v") ladder_step = value;
            else if (name == "grade_from") grade_from = value;
            else if (name == "grade_per_segment") grade_per_segment = value;
            else if (name == "top_segment") top_segment = value;
            else if (name == "feed_is_a") feed_is = value;
            else if (name == "feed_vt_v") feed_vt = value;
            else if (name == "feed_n") feed_n = value;
            else if (name == "feed_n_per_v") feed_n_per_v = value;
            else if (name == "leak_a") leak = value;
            else if (name == "stages") stages = value;
            else if (name == "ring_c_f") ring_c = value;
            else if (name == "ring_vx_v") ring_vx = value;
            else if (name == "ring_tfix_s") ring_tfix = value;
            else if (name == "epc_dynamic_j") epc_dynamic = value;
            else if (name == "ring_static_w") ring_static = value;
            else if (name == "chain_static_w") chain_static = value;
            else if (name == "chain_gain") chain_gain = value;
            else $fatal(1, "devtick_model: unknown parameter %s in %s", name, PARAMS);
        end
        $fclose(file);
        if (found != 20) $fatal(1, "devtick_model: %0d of 20 parameters in %s", found, PARAMS);
    endtask

    logic loaded = 1'b0;

    initial begin
        read_parameters();
        loaded = 1'b1;
    end

    // Operating point
    always @(en or sel or loaded)
        if (loaded && en === 1'b1 && !$isunknown(sel)) begin
            frequency_hz = frequency(sel);
            energy_per_cycle_j = energy_per_cycle(sel);
            supply_power_w = supply_power(sel);
        end else begin
            frequency_hz = 0.0;
            energy_per_cycle_j = 0.0;
            supply_power_w = 0.0;
        end

    // Oscillator
    // The phase carries over a code step, so a step takes effect within the half period under way,
    // and osc holds low while en is low, as the ring's reset holds clk.
    real phase = 0.0;

    initial osc = 1'b0;

    always begin : ring
        real hz, begun_ns;
        logic expired;
        if (frequency_hz <= 0.0) begin
            osc = 1'b0;
            phase = 0.0;
            @(frequency_hz);
        end else begin
            hz = frequency_hz;
            begun_ns = $realtime;
            expired = 1'b0;
            fork : half_period
                begin
                    #((1.0 - phase) * 0.5e9 / hz);
                    expired = 1'b1;
                end
                @(frequency_hz);
            join_any
            disable half_period;
            if (expired) begin
                osc = ~osc;
                phase = 0.0;
            end else
                phase += ($realtime - begun_ns) * hz / 0.5e9;
        end
    end

endmodule
