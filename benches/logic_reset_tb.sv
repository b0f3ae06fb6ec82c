// lasrc trim logic reset test

`timescale 1ns / 1ps

module logic_reset_tb;

    localparam int DIES = 3;  // oscillator running, stopped low, stopped high

    logic            tclk = 1'b0;
    logic            rst_n = 1'b1;
    logic            start = 1'b0;
    logic            running = 1'b0;
    logic [15:0]     target = 16'd2048;
    logic [DIES-1:0] osc_clk;
    logic [6:0]      trim  [DIES];
    logic            done  [DIES];
    logic            error [DIES];
    logic [15:0]     count [DIES];

    integer at_power_up, in_reset, released;

    // 1 MHz tester clock, 16 MHz oscillator
    always #500 tclk = ~tclk;
    always #31.25 running = ~running;
    assign osc_clk = {1'b1, 1'b0, running};

    for (genvar die = 0; die < DIES; die++) begin : dies
        lasrc_trim #(.WINDOW(128), .TCLK_HZ(1_000_000)) search (
            .tclk(tclk), .rst_n(rst_n), .start(start), .osc_clk(osc_clk[die]), .target(target),
            .trim(trim[die]), .done(done[die]), .error(error[die]), .count(count[die])
        );
    end

    // output bits that are X or Z, over all three
    function automatic integer unknown_bits();
        logic [24:0] bits;
        integer total = 0;
        for (int die = 0; die < DIES; die++) begin
            bits = {trim[die], done[die], error[die], count[die]};
            for (int bit_index = 0; bit_index < 25; bit_index++)
                if (bits[bit_index] !== 1'b0 && bits[bit_index] !== 1'b1)
                    total++;
        end
        return total;
    endfunction

    initial begin
        // before reset the registers hold X: the count must see them
        #3200 at_power_up = unknown_bits();
        $display("unknown before reset %0d", at_power_up);
        if (at_power_up == 0)
            $fatal(1, "logic_reset_tb: no unknown output before reset, so none could be seen after it");

        // reset between clock edges, held for four clocks
        #50 rst_n = 1'b0;
        #3700 in_reset = unknown_bits();
        $display("unknown during reset %0d", in_reset);
        rst_n = 1'b1;

        // four clocks after release, start still low
        #4000 released = unknown_bits();
        $display("unknown after release %0d", released);
        $display("unknown_outputs %0d", in_reset + released);
        $finish;
    end

endmodule
