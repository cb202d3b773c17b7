`timescale 1ps/1fs

// Self-checking testbench of kilnull_slice_model
// Usage: vvp -n BENCH +cases=tests/cases/model ?+fault=overflow|unknown_fast|unknown_clear|parameters?
//        ?+params=FILE?
module kilnull_model_check;

    localparam real PICOSECONDS = 1e12;
    localparam real PI = 3.14159265358979323846;
    localparam real TONE_HZ = 5e6;
    localparam real PERIOD = 1.0 / TONE_HZ;
    localparam real STEP = 0.25e-9;
    localparam int  SAMPLES_PER_CYCLE = 800;
    localparam real REFERENCE_AMPLITUDE = 0.2;
    localparam real LEAK_AMPLITUDE = 32e-6;
    localparam real LEAK_PHASE = 30.0 * PI / 180.0;
    localparam real RELEASE = 1e-6;
    localparam int  RELEASE_CYCLE = 5;

    real  reference_i, reference_q, leak_current;
    real  residual, weight_i, weight_q;
    logic fast, clear;

    kilnull_slice_model model (
        .reference_i(reference_i),
        .reference_q(reference_q),
        .leak_current(leak_current),
        .fast(fast),
        .clear(clear),
        .residual(residual),
        .weight_i(weight_i),
        .weight_q(weight_q)
    );

    string cases;
    string fault;
    bit    fast_unknown, clear_unknown;
    int    passed;
    int    failed;

    // what one case saw
    real cycle_amplitude [$];
    real largest_weight_i, largest_weight_q;
    real final_weight_i, final_weight_q;
    real sum_sine, sum_cosine, sum_weight_i, sum_weight_q;

    // controls of the running case
    real fast_end;
    bit  hold_clear;

    function automatic string case_file(input string name);
        return {cases, "/", name, ".params"};
    endfunction

    task automatic report(input string name, input bit good, input string detail);
        $display("check %s: %s, %s", name, good ? "pass" : "fail", detail);
        if (good)
            passed++;
        else
            failed++;
    endtask

    task automatic drive(input real t);
        reference_i = REFERENCE_AMPLITUDE * $sin(2.0 * PI * TONE_HZ * t);
        reference_q = REFERENCE_AMPLITUDE * $sin(2.0 * PI * TONE_HZ * t - PI / 2.0);
        leak_current = LEAK_AMPLITUDE * $sin(2.0 * PI * TONE_HZ * t + LEAK_PHASE);
        clear = hold_clear || t < RELEASE;
        fast = t < fast_end;
        if (fast_unknown && t >= RELEASE + 0.2e-6)
            fast = 1'bx;
        if (clear_unknown && t >= RELEASE - 0.2e-6)
            clear = 1'bz;
    endtask

    // One-cycle amplitudes of the residual by a rectangle DFT over whole cycles, and the
    // largest and last-cycle mean of each weight
    task automatic take_sample(input longint index);
        real phase;
        phase = 2.0 * PI * TONE_HZ * index * STEP;
        sum_sine = sum_sine + residual * $sin(phase);
        sum_cosine = sum_cosine + residual * $cos(phase);
        sum_weight_i = sum_weight_i + weight_i;
        sum_weight_q = sum_weight_q + weight_q;
        if ($abs(weight_i) > largest_weight_i)
            largest_weight_i = $abs(weight_i);
        if ($abs(weight_q) > largest_weight_q)
            largest_weight_q = $abs(weight_q);
        if ((index + 1) % SAMPLES_PER_CYCLE == 0) begin
            cycle_amplitude.push_back(2.0 / SAMPLES_PER_CYCLE * $sqrt(sum_sine * sum_sine + sum_cosine * sum_cosine));
            final_weight_i = sum_weight_i / SAMPLES_PER_CYCLE;
            final_weight_q = sum_weight_q / SAMPLES_PER_CYCLE;
            sum_sine = 0.0;
            sum_cosine = 0.0;
            sum_weight_i = 0.0;
            sum_weight_q = 0.0;
        end
    endtask

    // Run the loaded model from a clean start. Clear is released at RELEASE unless held,
    // and the fast range lasts until fast_until.
    task automatic run_case(input real fast_until, input bit held, input int cycles);
        longint steps, n;

        cycle_amplitude.delete();
        largest_weight_i = 0.0;
        largest_weight_q = 0.0;
        sum_sine = 0.0;
        sum_cosine = 0.0;
        sum_weight_i = 0.0;
        sum_weight_q = 0.0;
        fast_end = fast_until;
        hold_clear = held;
        steps = longint'(cycles) * SAMPLES_PER_CYCLE;

        drive(0.0);
        model.start(STEP);
        for (n = 1; n <= steps; n++) begin
            #(model.origin + (n - 0.5) * STEP * PICOSECONDS - $realtime);
            take_sample(n - 1);
            drive(n * STEP);
        end
        model.stop();
        #(STEP * PICOSECONDS);
    endtask

    function automatic real mean_before_release;
        return (cycle_amplitude[RELEASE_CYCLE - 3] + cycle_amplitude[RELEASE_CYCLE - 2]
                + cycle_amplitude[RELEASE_CYCLE - 1]) / 3.0;
    endfunction

    // Loop rate of the ideal loop with a linear VGA, -Z K a K_m a_f (2/pi)
    function automatic real expected_rate(input real rate);
        real slope;
        slope = model.table_g1[model.table_g1.size() - 1] / model.table_weight[model.table_weight.size() - 1];
        return -model.setting_of("tia_z_ohm") * slope * REFERENCE_AMPLITUDE * rate
               * model.setting_of("cor_follower_gain") * 2.0 / PI;
    endfunction

    // Decay rate between two one-cycle amplitudes, cycles counted from the release
    task automatic check_settling(input string name, input real rate, input int first, input int last);
        real measured, expected, error;
        string detail;
        measured = $ln(cycle_amplitude[RELEASE_CYCLE + first] / cycle_amplitude[RELEASE_CYCLE + last])
                   / ((last - first) * PERIOD);
        expected = expected_rate(rate);
        error = (measured - expected) / expected;
        $sformat(detail, "decay %.4g per s against %.4g per s (%.2f %%)", measured, expected, 100.0 * error);
        report(name, $abs(error) <= 0.10, detail);
    endtask

    task automatic normal_checks;
        real   expected, measured, error, uncancelled, limit, largest_step;
        string detail;

        // settling against the loop rate in both ranges
        model.load_parameters(case_file("linear"));
        run_case(1.0, 0, RELEASE_CYCLE + 10);
        check_settling("settle_fast", model.setting_of("int_rate_fast"), 2, 7);

        model.load_parameters(case_file("linear"));
        run_case(0.0, 0, RELEASE_CYCLE + 25);
        check_settling("settle_track", model.setting_of("int_rate_track"), 2, 22);

        // finite-gain floor
        model.load_parameters(case_file("linear"));
        model.set_parameter("int_gain_fast", 1e3);
        run_case(1.0, 0, RELEASE_CYCLE + 20);
        expected = $sqrt(final_weight_i * final_weight_i + final_weight_q * final_weight_q)
                   / (model.setting_of("int_gain_fast") * model.setting_of("cor_follower_gain") * 2.0 / PI);
        measured = cycle_amplitude[cycle_amplitude.size() - 1];
        error = (measured - expected) / expected;
        $sformat(detail, "residual %.4g mV against %.4g mV (%.2f %%)", 1e3 * measured, 1e3 * expected, 100.0 * error);
        report("gain_floor", $abs(error) <= 0.05, detail);

        // reversed loop sign
        model.load_parameters(case_file("linear"));
        model.set_parameter("int_rate_fast", -model.setting_of("int_rate_fast"));
        run_case(1.0, 0, RELEASE_CYCLE + 10);
        limit = model.setting_of("weight_limit_v");
        $sformat(detail, "largest weights %.4f V and %.4f V, limit %.4f V", largest_weight_i, largest_weight_q, limit);
        report("reversed_weights_clamped", largest_weight_i == limit && largest_weight_q == limit, detail);
        uncancelled = mean_before_release();
        measured = cycle_amplitude[cycle_amplitude.size() - 1];
        $sformat(detail, "residual %.2f mV against %.2f mV uncancelled", 1e3 * measured, 1e3 * uncancelled);
        report("reversed_residual_grows", measured > uncancelled, detail);

        // clear held high
        model.load_parameters(case_file("typical"));
        run_case(1.0, 1, RELEASE_CYCLE + 10);
        $sformat(detail, "largest weights %g V and %g V", largest_weight_i, largest_weight_q);
        report("clear_weights_zero", largest_weight_i == 0.0 && largest_weight_q == 0.0, detail);
        uncancelled = mean_before_release();
        largest_step = 0.0;
        for (int cycle = RELEASE_CYCLE; cycle < cycle_amplitude.size(); cycle++)
            if ($abs(cycle_amplitude[cycle] / uncancelled - 1.0) > largest_step)
                largest_step = $abs(cycle_amplitude[cycle] / uncancelled - 1.0);
        $sformat(detail, "residual within %.4f %% of %.2f mV after the release", 100.0 * largest_step, 1e3 * uncancelled);
        report("clear_residual_flat", largest_step <= 1e-3, detail);
    endtask

    // Each fault must stop the model, so reaching the end of one is a failure
    task automatic fault_run;
        string path;
        if (fault == "parameters") begin
            if (!$value$plusargs("params=%s", path))
                $fatal(1, "kilnull_model_check: +params= is missing");
            model.load_parameters(path);
            $display("kilnull_model_check: %s loaded without an error", path);
        end else if (fault == "overflow") begin
            model.load_parameters(case_file("overflow"));
            run_case(1.0, 0, RELEASE_CYCLE + 5);
            $display("kilnull_model_check: the overflow run ended without a stop");
        end else if (fault == "unknown_fast" || fault == "unknown_clear") begin
            model.load_parameters(case_file("typical"));
            run_case(1.0, 0, RELEASE_CYCLE + 5);
            $display("kilnull_model_check: the %s run ended without a stop", fault);
        end else begin
            $fatal(1, "kilnull_model_check: unknown fault '%s'", fault);
        end
        $finish;
    endtask

    initial begin
        passed = 0;
        failed = 0;
        fault = "";
        if (!$value$plusargs("cases=%s", cases))
            $fatal(1, "kilnull_model_check: +cases= is missing");
        if ($value$plusargs("fault=%s", fault)) begin
            fast_unknown = fault == "unknown_fast";
            clear_unknown = fault == "unknown_clear";
            fault_run();
        end

        normal_checks();
        if (failed > 0 || passed == 0)
            $fatal(1, "kilnull_model_check: %0d passed, %0d failed", passed, failed);
        $display("kilnull_model_check: %0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
