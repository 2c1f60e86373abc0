// kiln_always_on: the part of the control logic that stays on vdd through power-down.
// It holds the trim code and cal_err, switches the header of vdd_sw and isolates every output of
// the switched part. pd high or rst_n low isolates the outputs and opens the header at once,
// with no clock. After the release a Johnson counter closes the header on the first clock, holds
// the switched part in reset while vdd_sw settles, and then lifts isolation and reset together.

`timescale 1ns/1ps

module kiln_always_on (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       sw_search,
    input  logic [5:0] sw_trial_code,
    input  logic       sw_code_load,
    input  logic       sw_err_load,
    input  logic       sw_en,
    input  logic       sw_frame_reset,
    input  logic       sw_precharge,
    input  logic [7:0] sw_rsel,
    input  logic       sw_sae,
    input  logic       sw_dout,
    input  logic       sw_dvalid,
    input  logic       sw_ready,
    output logic       sleep,
    output logic       sw_rst_n,
    output logic [5:0] code,
    output logic       en,
    output logic       rst_b,
    output logic       pre_b,
    output logic [7:0] rsel,
    output logic       sae,
    output logic       dout,
    output logic       dvalid,
    output logic       busy,
    output logic       cal_err
);

    logic       hold;
    logic [3:0] step;
    logic       awake;
    logic       step_clk, code_clk, err_clk;
    logic [5:0] code_stored;
    logic [5:0] code_next;
    logic       search_on;

    assign hold = pd || !rst_n;

    // exit sequence
    // Johnson count 0000, 0001, 0011, 0111, 1111, 1110, 1100, 1000: the header closes on the first
    // clock after the release and the switched part leaves reset six clocks later. Each step
    // changes one bit, so the two decodes below never glitch.
    assign sleep = !step[0] && !step[3];
    assign awake = step[3] && !step[2];

    sg13g2_lgcp_1 step_gate (
        .GCLK(step_clk),
        .GATE(!awake),
        .CLK (clk)
    );

    always_ff @(posedge step_clk or posedge hold) begin
        if (hold)
            step <= 4'b0000;
        else
            step <= {step[2:0], !step[3]};
    end

    assign sw_rst_n = awake;

    // code and cal_err, written only by the search's load strobes
    // The kit has no flop with a set, so the top bit, which resets to 1, is stored inverted, and
    // the switched part sends it inverted too. The code bits from vdd_sw then meet only a mux input
    // that search_on deselects. Synthesis would otherwise invert the top bit from vdd_sw ahead of
    // the mux, so its inverter is placed by hand.
    assign search_on = sw_search && awake;
    assign code_next = search_on ? sw_trial_code : code_stored;
    assign code[4:0] = code_next[4:0];

    sg13g2_inv_1 code_top (
        .Y(code[5]),
        .A(code_next[5])
    );

    sg13g2_lgcp_1 code_gate (
        .GCLK(code_clk),
        .GATE(sw_code_load && awake),
        .CLK (clk)
    );

    sg13g2_lgcp_1 err_gate (
        .GCLK(err_clk),
        .GATE(sw_err_load && awake),
        .CLK (clk)
    );

    always_ff @(posedge code_clk or negedge rst_n) begin
        if (!rst_n)
            code_stored <= 6'd0;
        else
            code_stored <= code_next;
    end

    // The search loads cal_err twice: cleared in its first cycle, before a trial drives the code,
    // and set on a time-out, while one does. So search_on is the value to load.
    always_ff @(posedge err_clk or negedge rst_n) begin
        if (!rst_n)
            cal_err <= 1'b0;
        else
            cal_err <= search_on;
    end

    // isolation: power-down levels while the switched part is off or in reset
    // Every input from vdd_sw meets awake in the same first stage (an AND or a NAND), so no
    // inverter ever sees the sinking rail.
    assign en     = sw_en && awake;
    assign rst_b  = !(sw_frame_reset && awake);
    assign pre_b  = !(sw_precharge && awake);
    assign rsel   = sw_rsel & {8{awake}};
    assign sae    = sw_sae && awake;
    assign dout   = sw_dout && awake;
    assign dvalid = sw_dvalid && awake;
    assign busy   = !(sw_ready && awake);

endmodule
