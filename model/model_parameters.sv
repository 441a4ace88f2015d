`timescale 1ps / 1fs

package model_parameters;

    real ref_hz;
    real band_low_hz [32];
    real band_high_hz [32];
    real fine_codes [$];
    real fine_shape [$];
    real inj_off_shift;
    real beta_rise;
    real beta_fall;
    real lock_range_hz;
    real temp_coeff;
    real ring_jitter_ps;
    real offset_a_ps;
    real offset_b_ps;
    real offset_c_ps;
    real trim_step_ps;
    real aperture_ps;
    real sampler_noise_ps;
    real sampler_skew_ps;
    real sampler_delay_ps;
    real cross_lead_ui;
    real prescaler_delay_ps;
    real dcc_step_ps;
    real tune_tau_ns;
    real clk_logic_delay_ps;

    string scalar_names [] = '{"ref_hz", "inj_off_shift", "beta_rise", "beta_fall", "lock_range_hz",
                               "temp_coeff", "ring_jitter_ps", "offset_a_ps", "offset_b_ps",
                               "offset_c_ps", "trim_step_ps", "aperture_ps", "sampler_noise_ps",
                               "sampler_skew_ps", "sampler_delay_ps", "cross_lead_ui",
                               "prescaler_delay_ps", "dcc_step_ps", "tune_tau_ns",
                               "clk_logic_delay_ps"};
    string table_names [] = '{"band_low_hz", "band_high_hz", "fine_codes", "fine_shape"};

    function automatic bit is_space(byte character);
        return character == " " || character == "\t" || character == "\n" || character == "\r";
    endfunction

    function automatic string trim(string text);
        int first = 0;
        int last = text.len() - 1;
        while (first <= last && is_space(text[first])) first++;
        while (last >= first && is_space(text[last])) last--;
        return first > last ? "" : text.substr(first, last);
    endfunction

    function automatic bit is_number(string text);
        bit digit = 0;
        if (text.len() == 0) return 0;
        for (int i = 0; i < text.len(); i++) begin
            if (text[i] >= "0" && text[i] <= "9") digit = 1;
            else if (!(text[i] == "." || text[i] == "-" || text[i] == "+"
                       || text[i] == "e" || text[i] == "E")) return 0;
        end
        return digit;
    endfunction

    function automatic bit known(string name, string names []);
        foreach (names[i]) if (names[i] == name) return 1;
        return 0;
    endfunction

    function automatic void fail(string path, int line_number, string message);
        $display("MODEL ERROR %s line %0d: %s", path, line_number, message);
        $fatal(1, "parameter file %s is not usable", path);
    endfunction

    function automatic void store_scalar(string name, real value);
        case (name)
            "ref_hz":             ref_hz = value;
            "inj_off_shift":      inj_off_shift = value;
            "beta_rise":          beta_rise = value;
            "beta_fall":          beta_fall = value;
            "lock_range_hz":      lock_range_hz = value;
            "temp_coeff":         temp_coeff = value;
            "ring_jitter_ps":     ring_jitter_ps = value;
            "offset_a_ps":        offset_a_ps = value;
            "offset_b_ps":        offset_b_ps = value;
            "offset_c_ps":        offset_c_ps = value;
            "trim_step_ps":       trim_step_ps = value;
            "aperture_ps":        aperture_ps = value;
            "sampler_noise_ps":   sampler_noise_ps = value;
            "sampler_skew_ps":    sampler_skew_ps = value;
            "sampler_delay_ps":   sampler_delay_ps = value;
            "cross_lead_ui":      cross_lead_ui = value;
            "prescaler_delay_ps": prescaler_delay_ps = value;
            "dcc_step_ps":        dcc_step_ps = value;
            "tune_tau_ns":        tune_tau_ns = value;
            "clk_logic_delay_ps": clk_logic_delay_ps = value;
            default: ;
        endcase
    endfunction

    // name = value lines and name = [v, v, ...] tables, which may run over
    // several lines. # starts a comment. every name must be given exactly once
    function automatic void load(string path);
        int          file;
        int          line_number = 0;
        int          count;
        string       line;
        string       name;
        string       value;
        string       list;
        int          list_line;
        real         values [$];
        bit          seen [string];
        int          equals;

        file = $fopen(path, "r");
        if (file == 0) fail(path, 0, "cannot open the file");

        while (!$feof(file)) begin
            line = "";
            if ($fgets(line, file) == 0) break;
            line_number++;
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "#") begin
                    line = line.substr(0, i - 1);
                    break;
                end
            line = trim(line);
            if (line.len() == 0) continue;

            equals = -1;
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "=") begin
                    equals = i;
                    break;
                end
            if (equals < 1) fail(path, line_number, {"expected name = value, read '", line, "'"});
            name = trim(line.substr(0, equals - 1));
            value = trim(line.substr(equals + 1, line.len() - 1));
            if (seen.exists(name)) fail(path, line_number, {"'", name, "' is given twice"});
            seen[name] = 1;

            if (known(name, scalar_names)) begin
                if (!is_number(value)) fail(path, line_number, {"'", name, "' needs a number, read '", value, "'"});
                store_scalar(name, value.atoreal());
            end else if (known(name, table_names)) begin
                if (value.len() == 0 || value[0] != "[")
                    fail(path, line_number, {"'", name, "' needs a list in brackets"});
                list = value.substr(1, value.len() - 1);
                list_line = line_number;
                while (list.len() == 0 || list[list.len() - 1] != "]") begin
                    if ($feof(file) || $fgets(line, file) == 0)
                        fail(path, list_line, {"the list of '", name, "' has no closing bracket"});
                    line_number++;
                    list = {list, " ", trim(line)};
                    list = trim(list);
                end
                list = list.substr(0, list.len() - 2);
                values.delete();
                value = "";
                for (int i = 0; i <= list.len(); i++) begin
                    if (i == list.len() || list[i] == ",") begin
                        value = trim(value);
                        if (!is_number(value))
                            fail(path, list_line, {"'", name, "' holds '", value, "', which is not a number"});
                        values.push_back(value.atoreal());
                        value = "";
                    end else begin
                        value = {value, string'(list[i])};
                    end
                end
                case (name)
                    "band_low_hz", "band_high_hz": begin
                        if (values.size() != 32)
                            fail(path, list_line, $sformatf("'%s' needs 32 bands, read %0d", name, values.size()));
                        foreach (values[i])
                            if (name == "band_low_hz") band_low_hz[i] = values[i];
                            else band_high_hz[i] = values[i];
                    end
                    "fine_codes": fine_codes = values;
                    default: fine_shape = values;
                endcase
            end else begin
                fail(path, line_number, {"unknown name '", name, "'"});
            end
        end
        $fclose(file);

        count = 0;
        foreach (scalar_names[i])
            if (!seen.exists(scalar_names[i])) begin
                $display("MODEL ERROR %s: '%s' is missing", path, scalar_names[i]);
                count++;
            end
        foreach (table_names[i])
            if (!seen.exists(table_names[i])) begin
                $display("MODEL ERROR %s: '%s' is missing", path, table_names[i]);
                count++;
            end
        if (count > 0) $fatal(1, "parameter file %s is not usable", path);

        if (fine_codes.size() != fine_shape.size() || fine_codes.size() < 2)
            fail(path, 0, "fine_codes and fine_shape need the same length, at least 2");
        if (fine_codes[0] != 0.0 || fine_codes[fine_codes.size() - 1] != 1023.0)
            fail(path, 0, "fine_codes must run from 0 to 1023");
        for (int i = 1; i < fine_codes.size(); i++)
            if (fine_codes[i] <= fine_codes[i - 1]) fail(path, 0, "fine_codes must rise");
        for (int i = 0; i < 32; i++)
            if (band_low_hz[i] <= 0.0 || band_high_hz[i] <= band_low_hz[i])
                fail(path, 0, $sformatf("band %0d: band_high_hz must exceed band_low_hz > 0", i));
        if (ref_hz <= 0.0 || beta_rise <= 0.0 || beta_rise >= 1.0 || beta_fall <= 0.0 || beta_fall >= 1.0)
            fail(path, 0, "ref_hz must be positive and each beta between 0 and 1");
        if (lock_range_hz <= 0.0 || lock_range_hz / (2.0 * ref_hz) >= 0.25 * (beta_rise < beta_fall ? beta_rise : beta_fall))
            fail(path, 0, "lock_range_hz must be positive and below beta ref_hz / 2");
        if (trim_step_ps <= 0.0 || tune_tau_ns < 0.0 || ring_jitter_ps < 0.0 || sampler_noise_ps < 0.0
            || aperture_ps < 0.0)
            fail(path, 0, "trim_step_ps must be positive, and tau, jitter, noise and aperture not negative");
    endfunction

    // ring frequency at a code, injection enabled, before drift
    function automatic real frequency(int band, int fine, real scale);
        int  index = 1;
        real position;
        while (index < fine_codes.size() - 1 && real'(fine) > fine_codes[index]) index++;
        position = fine_shape[index - 1] + (fine_shape[index] - fine_shape[index - 1])
                 * (real'(fine) - fine_codes[index - 1]) / (fine_codes[index] - fine_codes[index - 1]);
        return scale * (band_low_hz[band] + (band_high_hz[band] - band_low_hz[band]) * position);
    endfunction

endpackage
