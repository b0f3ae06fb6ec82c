// lasrc model sweep

`timescale 1ns / 1fs

module lasrc_model_sweep;

    logic       en;
    logic [6:0] trim;
    logic       clk_out;
    integer     first, last, code, cycle;
    real        rise, fall, began, high;

    lasrc_model model (.en(en), .trim(trim), .clk_out(clk_out));

    // step the codes named by +first=N and +last=N; each runs two settling cycles and eight
    // measured ones, and prints its mean period and duty
    initial begin
        if (!$value$plusargs("first=%d", first)) first = 0;
        if (!$value$plusargs("last=%d", last)) last = 127;
        if (first < 0 || last > 127 || first > last)
            $fatal(1, "lasrc_model_sweep: codes %0d to %0d", first, last);
        en = 1'b0;
        trim = 7'(first);
        #10 en = 1'b1;
        for (code = first; code <= last; code++) begin
            trim = 7'(code);
            repeat (3) @(posedge clk_out);
            began = $realtime;
            high = 0.0;
            for (cycle = 0; cycle < 8; cycle++) begin
                rise = $realtime;
                @(negedge clk_out);
                fall = $realtime;
                high = high + (fall - rise);
                @(posedge clk_out);
            end
            $display("code %0d period_s %.9e duty_pct %.6f", code, 1e-9 * ($realtime - began) / 8.0,
                     100.0 * high / ($realtime - began));
        end
        $finish;
    end

endmodule
