// Reset test: every output of kiln_control must be known while and after rst_n is asserted.

`timescale 1ns/1ps

module kiln_control_reset_tb;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic cal = 1'b0, read = 1'b0, frame = 1'b0, pd = 1'b0;
    logic ref_edge = 1'b0, samp = 1'b0, hit = 1'b0, win = 1'b0;

    logic [5:0] code;
    logic       en, rst_b, pre_b, sae, dout, dvalid, busy, cal_err;
    logic [7:0] rsel;

    kiln_control dut (
        .clk(clk), .rst_n(rst_n), .cal(cal), .read(read), .frame(frame), .pd(pd),
        .\ref (ref_edge), .samp(samp), .hit(hit), .win(win),
        .code(code), .en(en), .rst_b(rst_b), .pre_b(pre_b), .rsel(rsel), .sae(sae),
        .dout(dout), .dvalid(dvalid), .busy(busy), .cal_err(cal_err)
    );

    integer unknown = 0;
    bit clock_run = 1'b1;

    // one count per unknown output bit at each look
    task automatic look(input string when);
        logic [24:0] outputs;
        outputs = {code, en, rst_b, pre_b, rsel, sae, dout, dvalid, busy, cal_err};
        for (int i = 0; i < 25; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                unknown++;
                $display("unknown output bit %0d %s", i, when);
            end
    endtask

    initial begin
        // no clock yet: the asynchronous reset alone must settle every output
        #2 rst_n = 1'b0;
        #1 look("after reset, before any clock");

        fork
            forever #5 if (clock_run || clk) clk = ~clk;
        join_none
        repeat (3) @(posedge clk);
        #1 look("during reset with the clock running");
        @(negedge clk) rst_n = 1'b1;
        #1 look("just after release");
        repeat (5) @(posedge clk);
        #1 look("five clocks after release");
        check_defaults();
        repeat (5) @(posedge clk);
        #1 look("with the switched part out of reset");
        repeat (45) @(posedge clk);
        #1 look("after the wake-up hold-off");
        check_defaults();

        // power-down with the clock stopped low in the same cycle, then the release
        @(negedge clk) begin
            pd = 1'b1;
            clock_run = 1'b0;
        end
        #1 look("in power-down with no clock");
        #100 pd = 1'b0;
        #1 look("after pd falls with no clock");
        clock_run = 1'b1;
        repeat (60) @(posedge clk);
        #1 look("after the wake-up from power-down");
        check_defaults();

        $display("unknown_outputs = %0d", unknown);
        $finish(0);
    end

    task automatic check_defaults();
        if (code !== 6'd32 || en !== 1'b0 || rst_b !== 1'b1 || pre_b !== 1'b1 || rsel !== 8'd0
            || sae !== 1'b0 || dvalid !== 1'b0 || cal_err !== 1'b0) begin
            unknown++;
            $display("outputs after reset are not the defaults");
        end
    endtask

endmodule
