`timescale 1ps/1fs

// One model run from plusargs, recorded every 1 ns
module kilnull_slice_run;

    localparam real PICOSECONDS = 1e12;
    localparam real PI = 3.14159265358979323846;
    localparam real TONE_HZ = 5e6;
    localparam real RECORD_STEP = 1e-9;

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

    string parameter_path, record_path;
    real   leak_ua, leak_phase_deg, ref_vppd, release_us, fast_us, stop_us, dt_ps;

    task automatic required_text(input string name, output string text);
        if (!$value$plusargs({name, "=%s"}, text))
            $fatal(1, "kilnull_slice_run: +%s= is missing", name);
        if (text.len() == 0)
            $fatal(1, "kilnull_slice_run: +%s= is empty", name);
    endtask

    task automatic required_number(input string name, output real value);
        string text;
        required_text(name, text);
        if (!model.is_number(text))
            $fatal(1, "kilnull_slice_run: +%s=%s is not a number", name, text);
        value = text.atoreal();
        if (!model.finite(value))
            $fatal(1, "kilnull_slice_run: +%s=%s is not finite", name, text);
    endtask

    // Stimulus and controls at time t
    real amplitude, omega, leak_phase, release_time, fast_end;

    task automatic drive(input real t);
        reference_i = amplitude * $sin(omega * t);
        reference_q = amplitude * $sin(omega * t - PI / 2.0);
        leak_current = leak_ua * 1e-6 * $sin(omega * t + leak_phase);
        clear = t < release_time;
        fast = t < fast_end;
    endtask

    integer record;
    longint row;

    task automatic write_row(input real t, input real outd, input real wi, input real wq);
        $fdisplay(record, "%.9e %.9e %.9e %.9e", t, outd, wi, wq);
    endtask

    initial begin
        real    step, stop_time, previous_time, now;
        real    previous_residual, previous_wi, previous_wq, share, row_time;
        longint steps, n;

        required_text("params", parameter_path);
        required_text("record", record_path);
        required_number("leak_ua", leak_ua);
        required_number("leak_phase_deg", leak_phase_deg);
        required_number("ref_vppd", ref_vppd);
        required_number("release_us", release_us);
        required_number("fast_us", fast_us);
        required_number("stop_us", stop_us);
        required_number("dt_ps", dt_ps);
        if (!(dt_ps > 0.0))
            $fatal(1, "kilnull_slice_run: +dt_ps must be positive");
        if (release_us < 0.0 || fast_us < 0.0)
            $fatal(1, "kilnull_slice_run: +release_us and +fast_us must not be negative");
        if (!(stop_us > release_us))
            $fatal(1, "kilnull_slice_run: +stop_us must come after +release_us");

        step = dt_ps * 1e-12;
        release_time = release_us * 1e-6;
        fast_end = release_time + fast_us * 1e-6;
        stop_time = stop_us * 1e-6;
        amplitude = ref_vppd / 2.0;
        omega = 2.0 * PI * TONE_HZ;
        leak_phase = leak_phase_deg * PI / 180.0;
        steps = longint'($ceil(stop_time / step - 1e-9));

        model.load_parameters(parameter_path);
        record = $fopen(record_path, "w");
        if (record == 0)
            $fatal(1, "kilnull_slice_run: cannot write %s", record_path);
        $fdisplay(record, "time outd wi wq");

        // model starts from zero at t = 0
        drive(0.0);
        model.start(step);
        write_row(0.0, 0.0, 0.0, 0.0);
        row = 1;
        previous_time = 0.0;
        previous_residual = 0.0;
        previous_wi = 0.0;
        previous_wq = 0.0;

        // Inputs for step n are written half a step before it, when step n - 1 has been taken.
        // Rows are interpolated between steps when the step does not divide 1 ns.
        for (n = 1; n <= steps + 1; n++) begin
            #(model.origin + (n - 0.5) * step * PICOSECONDS - $realtime);
            now = (n - 1) * step;
            row_time = row * RECORD_STEP;
            while (row_time <= now * (1.0 + 1e-12) && row_time <= stop_time * (1.0 + 1e-12)) begin
                share = (row_time - previous_time) / (now - previous_time);
                write_row(row_time,
                          previous_residual + share * (residual - previous_residual),
                          previous_wi + share * (weight_i - previous_wi),
                          previous_wq + share * (weight_q - previous_wq));
                row++;
                row_time = row * RECORD_STEP;
            end
            previous_time = now;
            previous_residual = residual;
            previous_wi = weight_i;
            previous_wq = weight_q;
            if (n <= steps)
                drive(n * step);
        end

        model.stop();
        $fclose(record);
        $finish;
    end

endmodule
