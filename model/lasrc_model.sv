// lasrc real-number model

`timescale 1ns / 1fs

module lasrc_model (
    input  logic       en,
    input  logic [6:0] trim,
    output logic       clk_out
);

    // parameters of one corner, read from the file named by +lasrc_params=FILE
    real ich [0:127];  // charging current by code, A
    real ct;           // timing capacitor, F
    real c_a, c_b;     // capacitance a plate's ramp sees, CT and the plate's own, F
    real vhr;          // trip level, V
    real td_cmp_a;     // comparator delays from the plate's VHR crossing at mid_code, s
    real td_cmp_b;
    real td_cmp_a_low; // the same at code 0 and code 127, whose ramps are slower and faster
    real td_cmp_b_low;
    real td_cmp_a_high;
    real td_cmp_b_high;
    real mid_code;     // the code of the middle delays
    real td_drv_a;     // drivers, comparator output to the switches' changeover, s
    real td_drv_b;
    real ron;          // grounding switch on-resistance, Ohm
    real ileak_a;      // mean off-switch leakage into a released plate, A
    real ileak_b;
    real vinj_a;       // step that the changeover puts on a released plate at mid_code, V
    real vinj_b;
    real vinj_a_low;   // the same at code 0 and code 127
    real vinj_b_low;
    real vinj_a_high;
    real vinj_b_high;

    // read the parameter file: one 'name value' pair a line, ich_0 to ich_127 for the DAC,
    // lines starting with # skipped
    initial begin : read
        string file, name, digits, line;
        string given[$];
        real value;
        integer handle, code, index;
        if (!$value$plusargs("lasrc_params=%s", file))
            $fatal(1, "lasrc_model: no +lasrc_params=FILE");
        handle = $fopen(file, "r");
        if (handle == 0)
            $fatal(1, "lasrc_model: cannot open %0s", file);
        while ($fgets(line, handle)) begin
            if (line.len() > 0 && line[0] != "#" && line != "\n") begin
                if ($sscanf(line, "%s %f", name, value) != 2)
                    $fatal(1, "lasrc_model: %0s: not 'name value': %0s", file, line);

                // each name once
                for (index = 0; index < given.size(); index++)
                    if (given[index] == name)
                        $fatal(1, "lasrc_model: %0s gives %0s twice", file, name);
                given.push_back(name);

                if (name.substr(0, 3) == "ich_") begin
                    digits = name.substr(4, name.len() - 1);
                    code = digits.atoi();
                    if (code < 0 || code > 127 || name != $sformatf("ich_%0d", code))
                        $fatal(1, "lasrc_model: %0s names no code", name);
                    ich[code] = value;
                end
                else if (name == "ct")            ct            = value;
                else if (name == "c_a")           c_a           = value;
                else if (name == "c_b")           c_b           = value;
                else if (name == "vhr")           vhr           = value;
                else if (name == "td_cmp_a")      td_cmp_a      = value;
                else if (name == "td_cmp_b")      td_cmp_b      = value;
                else if (name == "td_cmp_a_low")  td_cmp_a_low  = value;
                else if (name == "td_cmp_b_low")  td_cmp_b_low  = value;
                else if (name == "td_cmp_a_high") td_cmp_a_high = value;
                else if (name == "td_cmp_b_high") td_cmp_b_high = value;
                else if (name == "mid_code")      mid_code      = value;
                else if (name == "td_drv_a")      td_drv_a      = value;
                else if (name == "td_drv_b")      td_drv_b      = value;
                else if (name == "ron")           ron           = value;
                else if (name == "ileak_a")       ileak_a       = value;
                else if (name == "ileak_b")       ileak_b       = value;
                else if (name == "vinj_a")        vinj_a        = value;
                else if (name == "vinj_b")        vinj_b        = value;
                else if (name == "vinj_a_low")    vinj_a_low    = value;
                else if (name == "vinj_b_low")    vinj_b_low    = value;
                else if (name == "vinj_a_high")   vinj_a_high   = value;
                else if (name == "vinj_b_high")   vinj_b_high   = value;
                else
                    $fatal(1, "lasrc_model: %0s: unknown parameter %0s", file, name);
            end
        end
        $fclose(handle);

        // every name given: 128 codes and 22 more, none twice
        if (given.size() != 128 + 22)
            $fatal(1, "lasrc_model: %0s holds %0d values, not %0d", file, given.size(), 128 + 22);
        for (code = 0; code < 128; code++)
            if (!(ich[code] > 0.0))
                $fatal(1, "lasrc_model: %0s: no positive ich_%0d", file, code);
        if (!(mid_code >= 1.0 && mid_code <= 126.0 && mid_code == $floor(mid_code)))
            $fatal(1, "lasrc_model: %0s: mid_code %f is no inner code", file, mid_code);
        if (!(ct > 0.0 && c_a >= ct && c_b >= ct && vhr > 0.0))
            $fatal(1, "lasrc_model: %0s: capacitances or VHR out of order", file);
    end

    // A comparator's delay grows with its ramp's slope, and the changeover's step with the
    // current it switches, so both are taken at three codes and follow the parabola in ICH
    // through them.
    function automatic real between(input real i, input real low, input real middle, input real high);
        real i_low, i_mid, i_high;
        i_low  = ich[0];
        i_mid  = ich[int'(mid_code)];
        i_high = ich[127];
        return low    * (i - i_mid) * (i - i_high) / ((i_low - i_mid) * (i_low - i_high))
             + middle * (i - i_low) * (i - i_high) / ((i_mid - i_low) * (i_mid - i_high))
             + high   * (i - i_low) * (i - i_mid)  / ((i_high - i_low) * (i_high - i_mid));
    endfunction

    function automatic real td_a(input real i);
        return between(i, td_cmp_a_low, td_cmp_a, td_cmp_a_high);
    endfunction

    function automatic real td_b(input real i);
        return between(i, td_cmp_b_low, td_cmp_b, td_cmp_b_high);
    endfunction

    function automatic real step_a(input real i);
        return between(i, vinj_a_low, vinj_a, vinj_a_high);
    endfunction

    function automatic real step_b(input real i);
        return between(i, vinj_b_low, vinj_b, vinj_b_high);
    endfunction

    // One half period, from one comparator's output edge to the other's: the charged plate
    // runs on to its peak during its comparator's and the drivers' delay, the changeover drops
    // the released plate to minus that peak, shared with its own capacitance, and the released
    // plate ramps up to VHR at (ICH + Ileak) / C and trips its comparator.
    function automatic real half_period(input real i, input real c_charged, input real td_cmp_charged,
                                        input real td_drv_charged, input real c_released,
                                        input real ileak_released, input real vinj_released,
                                        input real td_cmp_released);
        real peak, start;
        peak  = vhr + i * (td_cmp_charged + td_drv_charged) / c_charged;
        start = -(peak - 2.0 * i * ron) * ct / c_released + vinj_released;
        return td_drv_charged + c_released * (vhr - start) / (i + ileak_released) + td_cmp_released;
    endfunction

    // clock high while B charges, from A's comparator edge to B's
    initial begin : run
        clk_out = 1'b0;
        #0;
        forever begin
            while (en !== 1'b1 || $isunknown(trim)) begin
                clk_out = 1'b0;
                @(en or trim);
            end
            clk_out = 1'b1;
            #(1e9 * half_period(ich[trim], c_a, td_a(ich[trim]), td_drv_a, c_b, ileak_b, step_b(ich[trim]), td_b(ich[trim])));
            clk_out = 1'b0;
            if (en === 1'b1 && !$isunknown(trim))
                #(1e9 * half_period(ich[trim], c_b, td_b(ich[trim]), td_drv_b, c_a, ileak_a, step_a(ich[trim]), td_a(ich[trim])));
        end
    end

endmodule
