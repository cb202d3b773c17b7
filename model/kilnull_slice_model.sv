`timescale 1ps/1fs

// Real-number model of one kilnull slice, advanced in fixed time steps once start is called.
// The two VGAs weight the I and Q references into the TIA node beside the leakage current, the TIA
// output is the residual, and each chopper correlator drives the integrator that holds its weight.
// The run stops with a fatal error on any non-finite value or on an unknown fast or clear input.
module kilnull_slice_model (
    input  real  reference_i,
    input  real  reference_q,
    input  real  leak_current,
    input  logic fast,
    input  logic clear,
    output real  residual,
    output real  weight_i,
    output real  weight_q
);

    localparam int SETTINGS = 16;
    localparam real PICOSECONDS = 1e12;
    localparam real PI = 3.14159265358979323846;

    // settings by name, as in the parameter file
    real setting [SETTINGS];
    bit  setting_known [SETTINGS];
    real table_weight [$];
    real table_g1 [$];
    real table_g3 [$];
    int  table_last;

    real vga_delay_s, vga3_delay_s;
    real tia_z_ohm, tia_pole_hz, tia_delay_s;
    real cor_follower_gain, cor_delay_s, cor_offset_v, cor_highpass_hz;
    real int_rate_fast, int_rate_track, int_gain_fast, int_gain_track;
    real int_offset_fast_v, int_offset_track_v, weight_limit_v;

    // stepping
    real    time_step;
    real    origin;
    longint count;
    bit     running;
    int     generation;
    int     scheduled;

    // past samples of both references and the TIA output, one ring each
    localparam int HISTORIES = 3;
    localparam int TAP_VGA = 0;
    localparam int TAP_VGA3 = 1;
    localparam int TAP_TIA = 2;
    localparam int TAP_COR = 3;
    localparam int TAPS = 4;
    real history [];
    int  history_length;
    int  newest;
    int  tap_whole [TAPS];
    real tap_share [TAPS];
    int  segment [2];

    // state
    real tia_fraction, highpass_fraction;
    real tia_output, follower_lowpass;
    real current_i, current_q, node_current;
    real coupled, correlator_i, correlator_q;
    real slope_i, slope_q;

    function automatic string setting_name(input int index);
        case (index)
            0:  return "vga_delay_s";
            1:  return "vga3_delay_s";
            2:  return "tia_z_ohm";
            3:  return "tia_pole_hz";
            4:  return "tia_delay_s";
            5:  return "cor_follower_gain";
            6:  return "cor_delay_s";
            7:  return "cor_offset_v";
            8:  return "cor_highpass_hz";
            9:  return "int_rate_fast";
            10: return "int_rate_track";
            11: return "int_gain_fast";
            12: return "int_gain_track";
            13: return "int_offset_fast_v";
            14: return "int_offset_track_v";
            15: return "weight_limit_v";
            default: return "";
        endcase
    endfunction

    function automatic int setting_index(input string name);
        for (int index = 0; index < SETTINGS; index++)
            if (setting_name(index) == name)
                return index;
        return -1;
    endfunction

    // Empty when the value is allowed, else the rule it breaks
    function automatic string setting_rule(input string name, input real value);
        if (name == "tia_pole_hz" || name == "int_gain_fast" || name == "int_gain_track"
                || name == "weight_limit_v") begin
            if (!(value > 0.0))
                return "must be positive";
        end else if (name == "vga_delay_s" || name == "vga3_delay_s" || name == "tia_delay_s"
                || name == "cor_delay_s" || name == "cor_highpass_hz") begin
            if (value < 0.0)
                return "must not be negative";
        end
        return "";
    endfunction

    function automatic bit finite(input real value);
        reg [63:0] bits;
        bits = $realtobits(value);
        return bits[62:52] != 11'h7ff;
    endfunction

    function automatic real abs_rate(input real rate);
        return rate < 0.0 ? -rate : rate;
    endfunction

    function automatic bit blank(input byte character);
        return character == " " || character == "\t" || character == 8'd13 || character == "\n";
    endfunction

    function automatic bit digit(input byte character);
        return character >= "0" && character <= "9";
    endfunction

    // A decimal number such as -1.5e-3, with nothing before or after it
    function automatic bit is_number(input string text);
        int  position;
        bit  mantissa;
        position = 0;
        mantissa = 0;
        if (position < text.len() && (text[position] == "+" || text[position] == "-"))
            position++;
        while (position < text.len() && digit(text[position])) begin
            position++;
            mantissa = 1;
        end
        if (position < text.len() && text[position] == ".") begin
            position++;
            while (position < text.len() && digit(text[position])) begin
                position++;
                mantissa = 1;
            end
        end
        if (!mantissa)
            return 0;
        if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
            position++;
            if (position < text.len() && (text[position] == "+" || text[position] == "-"))
                position++;
            if (!(position < text.len() && digit(text[position])))
                return 0;
            while (position < text.len() && digit(text[position]))
                position++;
        end
        return position == text.len();
    endfunction

    // Words of a line up to its comment
    string words [$];

    task automatic split_line(input string line);
        int    position;
        string word;
        words.delete();
        word = "";
        position = 0;
        while (position < line.len() && line[position] != "#") begin
            if (blank(line[position])) begin
                if (word.len() > 0)
                    words.push_back(word);
                word = "";
            end else begin
                word = {word, line.substr(position, position)};
            end
            position++;
        end
        if (word.len() > 0)
            words.push_back(word);
    endtask

    task automatic read_number(input string text, input string where, output real value);
        if (!is_number(text))
            $fatal(1, "%s: '%s' is not a number", where, text);
        value = text.atoreal();
        if (!finite(value))
            $fatal(1, "%s: '%s' is not a finite number", where, text);
    endtask

    // Read a parameter file. Every error names the file and, where there is one, the line.
    task automatic load_parameters(input string path);
        integer handle, status, line_number;
        int     first_line [SETTINGS];
        int     index;
        string  line, where, rule;
        real    value, weight, g1, g3;

        running = 0;
        table_weight.delete();
        table_g1.delete();
        table_g3.delete();
        for (index = 0; index < SETTINGS; index++) begin
            setting_known[index] = 0;
            first_line[index] = 0;
        end

        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "%m: cannot read parameter file %s", path);
        line_number = 0;
        while (!$feof(handle)) begin
            line = "";
            status = $fgets(line, handle);
            if (status == 0)
                break;
            line_number++;
            $sformat(where, "%s:%0d", path, line_number);
            split_line(line);
            if (words.size() == 0)
                continue;

            // VGA table
            if (words[0] == "vga_point") begin
                if (words.size() != 4)
                    $fatal(1, "%s: vga_point takes a weight, g1 and g3, found %0d values", where, words.size() - 1);
                read_number(words[1], where, weight);
                read_number(words[2], where, g1);
                read_number(words[3], where, g3);
                if (table_weight.size() > 0 && !(weight > table_weight[table_weight.size() - 1]))
                    $fatal(1, "%s: vga_point weights must increase strictly", where);
                table_weight.push_back(weight);
                table_g1.push_back(g1);
                table_g3.push_back(g3);
                continue;
            end

            // single values
            index = setting_index(words[0]);
            if (index < 0)
                $fatal(1, "%s: unknown name '%s'", where, words[0]);
            if (setting_known[index])
                $fatal(1, "%s: %s repeated (first on line %0d)", where, words[0], first_line[index]);
            if (words.size() != 2)
                $fatal(1, "%s: %s takes one value, found %0d", where, words[0], words.size() - 1);
            read_number(words[1], where, value);
            rule = setting_rule(words[0], value);
            if (rule.len() > 0)
                $fatal(1, "%s: %s %s", where, words[0], rule);
            setting[index] = value;
            setting_known[index] = 1;
            first_line[index] = line_number;
        end
        $fclose(handle);

        for (index = 0; index < SETTINGS; index++)
            if (!setting_known[index])
                $fatal(1, "%s: %s is missing", path, setting_name(index));
        if (table_weight.size() < 3)
            $fatal(1, "%s: %0d vga_point lines, at least 3 are needed", path, table_weight.size());
    endtask

    // Override one value after loading, as the testbenches do
    task automatic set_parameter(input string name, input real value);
        int    index;
        string rule;
        index = setting_index(name);
        if (index < 0)
            $fatal(1, "%m: unknown parameter '%s'", name);
        if (!setting_known[index])
            $fatal(1, "%m: load a parameter file before setting %s", name);
        if (!finite(value))
            $fatal(1, "%m: %s = %g is not finite", name, value);
        rule = setting_rule(name, value);
        if (rule.len() > 0)
            $fatal(1, "%m: %s %s", name, rule);
        setting[index] = value;
    endtask

    function automatic real setting_of(input string name);
        return setting[setting_index(name)];
    endfunction

    // g1 and g3 at a weight, held at the end values outside the table. The search starts
    // from the segment of the previous step, since a weight moves little in one step.
    task automatic vga_gains(input int channel, input real weight, output real g1, output real g3);
        int  point;
        real share;
        point = segment[channel];
        while (point < table_last && weight > table_weight[point])
            point++;
        while (point > 1 && weight < table_weight[point - 1])
            point--;
        segment[channel] = point;
        share = (weight - table_weight[point - 1]) / (table_weight[point] - table_weight[point - 1]);
        share = share < 0.0 ? 0.0 : (share > 1.0 ? 1.0 : share);
        g1 = table_g1[point - 1] + share * (table_g1[point] - table_g1[point - 1]);
        g3 = table_g3[point - 1] + share * (table_g3[point] - table_g3[point - 1]);
    endtask

    function automatic real sign(input real value);
        return value > 0.0 ? 1.0 : (value < 0.0 ? -1.0 : 0.0);
    endfunction

    function automatic real clamp(input real value, input real limit);
        return value > limit ? limit : (value < -limit ? -limit : value);
    endfunction

    // Share of the way a first-order lag moves towards its target in one step. The series
    // keeps its precision for small corners, where 1 - exp(-x) would cancel.
    function automatic real lag_fraction(input real corner_hz);
        real x;
        x = 2.0 * PI * corner_hz * time_step;
        if (x < 1e-4)
            return x - x * x / 2.0 + x * x * x / 6.0;
        return 1.0 - $exp(-x);
    endfunction

    // Delay taps, as whole steps and a share of the next older step
    task automatic set_tap(input int tap, input real delay);
        tap_whole[tap] = $rtoi($floor(delay / time_step));
        tap_share[tap] = delay / time_step - tap_whole[tap];
    endtask

    // Value of a channel at a tap, interpolated between steps. The history starts at zero.
    function automatic real past(input int channel, input int tap);
        int newer, older;
        newer = newest - tap_whole[tap];
        if (newer < 0)
            newer = newer + history_length;
        older = newer == 0 ? history_length - 1 : newer - 1;
        newer = newer + channel * history_length;
        older = older + channel * history_length;
        return history[newer] + tap_share[tap] * (history[older] - history[newer]);
    endfunction

    task automatic vga_current(input int channel, input real weight, output real current);
        real g1, g3, linear, cubic;
        vga_gains(channel, weight, g1, g3);
        linear = past(channel, TAP_VGA);
        cubic = past(channel, TAP_VGA3);
        current = g1 * linear + g3 * cubic * cubic * cubic;
    endtask

    task automatic check(input string name, input real value);
        if (!finite(value))
            $fatal(1, "%m: %s is not finite (%g) at step %0d, %g s", name, value, count, count * time_step);
    endtask

    // Unpack the settings, size the history and clear every state
    task automatic start(input real step);
        int    index;
        real   longest;
        string rule;

        if (!(step > 0.0) || !finite(step))
            $fatal(1, "%m: time step %g s must be positive", step);
        if (table_weight.size() < 3)
            $fatal(1, "%m: no parameter file loaded");
        for (index = 0; index < SETTINGS; index++) begin
            if (!setting_known[index])
                $fatal(1, "%m: %s is not set", setting_name(index));
            rule = setting_rule(setting_name(index), setting[index]);
            if (rule.len() > 0)
                $fatal(1, "%m: %s %s", setting_name(index), rule);
        end

        vga_delay_s = setting_of("vga_delay_s");
        vga3_delay_s = setting_of("vga3_delay_s");
        tia_z_ohm = setting_of("tia_z_ohm");
        tia_pole_hz = setting_of("tia_pole_hz");
        tia_delay_s = setting_of("tia_delay_s");
        cor_follower_gain = setting_of("cor_follower_gain");
        cor_delay_s = setting_of("cor_delay_s");
        cor_offset_v = setting_of("cor_offset_v");
        cor_highpass_hz = setting_of("cor_highpass_hz");
        int_rate_fast = setting_of("int_rate_fast");
        int_rate_track = setting_of("int_rate_track");
        int_gain_fast = setting_of("int_gain_fast");
        int_gain_track = setting_of("int_gain_track");
        int_offset_fast_v = setting_of("int_offset_fast_v");
        int_offset_track_v = setting_of("int_offset_track_v");
        weight_limit_v = setting_of("weight_limit_v");

        time_step = step;
        tia_fraction = lag_fraction(tia_pole_hz);
        highpass_fraction = lag_fraction(cor_highpass_hz);

        longest = vga_delay_s;
        if (vga3_delay_s > longest) longest = vga3_delay_s;
        if (tia_delay_s > longest) longest = tia_delay_s;
        if (cor_delay_s > longest) longest = cor_delay_s;
        history_length = $rtoi($ceil(longest / time_step)) + 2;
        history = new[HISTORIES * history_length];
        foreach (history[index])
            history[index] = 0.0;
        set_tap(TAP_VGA, vga_delay_s);
        set_tap(TAP_VGA3, vga3_delay_s);
        set_tap(TAP_TIA, tia_delay_s);
        set_tap(TAP_COR, cor_delay_s);
        table_last = table_weight.size() - 1;
        segment[0] = 1;
        segment[1] = 1;

        count = 0;
        newest = 0;
        tia_output = 0.0;
        follower_lowpass = 0.0;
        residual = 0.0;
        weight_i = 0.0;
        weight_q = 0.0;
        origin = $realtime;
        generation++;
        running = 1;
    endtask

    task automatic stop;
        running = 0;
    endtask

    // One time step
    task automatic advance;
        real rate, gain, offset, total;

        if (^{fast, clear} === 1'bx)
            $fatal(1, "%m: unknown control input at step %0d, %g s (fast %b, clear %b)",
                   count + 1, (count + 1) * time_step, fast, clear);

        count++;
        newest = newest + 1 == history_length ? 0 : newest + 1;
        history[newest] = reference_i;
        history[newest + history_length] = reference_q;

        // summing node
        vga_current(0, weight_i, current_i);
        vga_current(1, weight_q, current_q);
        node_current = leak_current + current_i + current_q;

        // TIA
        tia_output = tia_output + (tia_z_ohm * node_current - tia_output) * tia_fraction;
        history[newest + 2 * history_length] = tia_output;
        residual = past(2, TAP_TIA);

        // follower coupling and correlators
        follower_lowpass = follower_lowpass + (residual - follower_lowpass) * highpass_fraction;
        coupled = residual - follower_lowpass;
        correlator_i = cor_follower_gain * coupled * sign(past(0, TAP_COR)) + cor_offset_v;
        correlator_q = cor_follower_gain * coupled * sign(past(1, TAP_COR)) + cor_offset_v;

        // integrators
        if (fast) begin
            rate = int_rate_fast;
            gain = int_gain_fast;
            offset = int_offset_fast_v;
        end else begin
            rate = int_rate_track;
            gain = int_gain_track;
            offset = int_offset_track_v;
        end
        // The leak takes the rate's size only, so an inverting integrator keeps
        // a DC gain of -gain and stays stable.
        slope_i = rate * (correlator_i - offset) - abs_rate(rate) / gain * weight_i;
        slope_q = rate * (correlator_q - offset) - abs_rate(rate) / gain * weight_q;
        if (clear) begin
            weight_i = 0.0;
            weight_q = 0.0;
        end else begin
            weight_i = clamp(weight_i + slope_i * time_step, weight_limit_v);
            weight_q = clamp(weight_q + slope_q * time_step, weight_limit_v);
        end

        // Any NaN or infinity makes the sum non-finite, so one test covers every state and
        // the named checks run only to report the culprit.
        total = reference_i + reference_q + leak_current + current_i + current_q + tia_output
                + residual + follower_lowpass + correlator_i + correlator_q + slope_i + slope_q
                + weight_i + weight_q;
        if (!finite(total)) begin
            check("reference_i", reference_i);
            check("reference_q", reference_q);
            check("leak_current", leak_current);
            check("current_i", current_i);
            check("current_q", current_q);
            check("tia_output", tia_output);
            check("residual", residual);
            check("follower_lowpass", follower_lowpass);
            check("correlator_i", correlator_i);
            check("correlator_q", correlator_q);
            check("slope_i", slope_i);
            check("slope_q", slope_q);
            check("weight_i", weight_i);
            check("weight_q", weight_q);
            $fatal(1, "%m: the sum of the states overflows at step %0d, %g s", count, count * time_step);
        end
    endtask

    // Steps fall on origin + n time_step, so a driver that writes the inputs half a step
    // earlier never races the model. A step scheduled before a restart is dropped.
    initial forever begin
        wait (running);
        scheduled = generation;
        #(origin + (count + 1) * time_step * PICOSECONDS - $realtime);
        if (running && scheduled == generation)
            advance();
    end

endmodule
