// kiln_control: the control logic of the kiln-gate column, as its two power domains.
// kiln_always_on stays on vdd and holds the code, cal_err, the header control and the isolation;
// kiln_switched runs on vdd_sw behind the header. In RTL both parts share one supply, and the
// switched part's loss of state in power-down is modelled by its reset.

`timescale 1ns/1ps

module kiln_control (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal,
    input  logic       read,
    input  logic       frame,
    input  logic       pd,
    input  logic       \ref ,
    input  logic       samp,
    input  logic       hit,
    input  logic       win,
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

    logic       sleep;
    logic       sw_rst_n;
    logic       sw_search, sw_code_load, sw_err_load;
    logic [5:0] sw_trial_code;
    logic       sw_en, sw_frame_reset, sw_precharge, sw_sae, sw_dout, sw_dvalid, sw_ready;
    logic [7:0] sw_rsel;

    kiln_always_on always_on (
        .clk            (clk),
        .rst_n          (rst_n),
        .pd             (pd),
        .sw_search      (sw_search),
        .sw_trial_code  (sw_trial_code),
        .sw_code_load   (sw_code_load),
        .sw_err_load    (sw_err_load),
        .sw_en          (sw_en),
        .sw_frame_reset (sw_frame_reset),
        .sw_precharge   (sw_precharge),
        .sw_rsel        (sw_rsel),
        .sw_sae         (sw_sae),
        .sw_dout        (sw_dout),
        .sw_dvalid      (sw_dvalid),
        .sw_ready       (sw_ready),
        .sleep          (sleep),
        .sw_rst_n       (sw_rst_n),
        .code           (code),
        .en             (en),
        .rst_b          (rst_b),
        .pre_b          (pre_b),
        .rsel           (rsel),
        .sae            (sae),
        .dout           (dout),
        .dvalid         (dvalid),
        .busy           (busy),
        .cal_err        (cal_err)
    );

    kiln_switched switched (
        .clk         (clk),
        .rst_n       (sw_rst_n),
        .cal         (cal),
        .read        (read),
        .frame       (frame),
        .\ref        (\ref ),
        .samp        (samp),
        .hit         (hit),
        .win         (win),
        .search      (sw_search),
        .trial_code  (sw_trial_code),
        .code_load   (sw_code_load),
        .err_load    (sw_err_load),
        .en          (sw_en),
        .frame_reset (sw_frame_reset),
        .precharge   (sw_precharge),
        .rsel        (sw_rsel),
        .sae         (sw_sae),
        .dout        (sw_dout),
        .dvalid      (sw_dvalid),
        .ready       (sw_ready)
    );

endmodule
