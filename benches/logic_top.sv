// lasrc trim logic on the model

`timescale 1ns / 1fs

module logic_top #(
    parameter int WINDOW  = 128,
    parameter int TCLK_HZ = 1_000_000,
    parameter int SETTLE  = 16
) (
    input  logic        tclk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        en,
    input  logic [15:0] target,
    output logic [6:0]  trim,
    output logic        done,
    output logic        error,
    output logic [15:0] count,
    output logic        osc_clk,
    // a second oscillator of the same die, for the bench to measure any code
    input  logic        probe_en,
    input  logic [6:0]  probe_trim,
    output logic        probe_clk
);

    lasrc_trim #(.WINDOW(WINDOW), .TCLK_HZ(TCLK_HZ), .SETTLE(SETTLE)) search (
        .tclk(tclk), .rst_n(rst_n), .start(start), .osc_clk(osc_clk), .target(target),
        .trim(trim), .done(done), .error(error), .count(count)
    );

    lasrc_model oscillator (.en(en), .trim(trim), .clk_out(osc_clk));

    lasrc_model probe (.en(probe_en), .trim(probe_trim), .clk_out(probe_clk));

endmodule
