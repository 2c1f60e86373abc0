// Self-checking testbench for kiln_control around a behavioural model of the column.

`timescale 1ns/1ps

module kiln_control_tb;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic cal = 1'b0, read = 1'b0, frame = 1'b0, pd = 1'b0;
    logic ref_edge = 1'b0;
    logic samp = 1'b0;
    logic hit = 1'b0;
    logic win = 1'b0;

    logic [5:0] code;
    logic       en, rst_b, pre_b, sae, dout, dvalid, busy, cal_err;
    logic [7:0] rsel;

    kiln_control dut (
        .clk(clk), .rst_n(rst_n), .cal(cal), .read(read), .frame(frame), .pd(pd),
        .\ref (ref_edge), .samp(samp), .hit(hit), .win(win),
        .code(code), .en(en), .rst_b(rst_b), .pre_b(pre_b), .rsel(rsel), .sae(sae),
        .dout(dout), .dvalid(dvalid), .busy(busy), .cal_err(cal_err)
    );

    always #5 clk = ~clk;

    integer failures = 0;

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL %t: %s", $time, what);
        end
    endtask

    // column model
    real    trig_period = 50.0;
    bit     ref_enabled = 1'b1;
    integer ref_skip_every = 0;
    real    target_code = 20.5;
    logic [7:0] pattern = 8'h00;
    integer trig_count = 0;
    integer admitted = 0;

    // replica delay falls with the code; 5.0 ns is reached exactly at target_code
    function automatic real replica_delay(input logic [5:0] c);
        real base;
        base = 5.0 / (1.27 - 0.49 * target_code / 63.0);
        return base * (1.27 - 0.49 * c / 63.0);
    endfunction

    real trig_shift = 0.0;

    initial begin : trigger
        forever begin
            #(trig_period + trig_shift);
            trig_shift = 0.0;
            trig_count++;
            if (en && !win) begin
                admitted++;
                fork
                    window_run(trig_count);
                join_none
            end
        end
    end

    task automatic window_run(input integer index);
        win = 1'b1;
        #5.0;
        if (ref_enabled && !(ref_skip_every > 0 && index % ref_skip_every == 0)) begin
            ref_edge = 1'b1;
            samp = replica_delay(code) > 5.0;
            #5.0 ref_edge = 1'b0;
            #5.5;
        end else begin
            #10.5;
        end
        win = 1'b0;
    endtask

    // sense amplifier model: decides 1 ns after sae rises on the selected row
    integer row_seen;
    always @(posedge sae) begin
        row_seen = -1;
        for (int r = 0; r < 8; r++)
            if (rsel[r]) row_seen = r;
        #1 hit = (row_seen >= 0) ? pattern[row_seen] : 1'bx;
    end

    // read sequence watch
    integer dvalid_count = 0;
    logic [7:0] read_bits;
    always @(posedge clk) if (rst_n) begin
        if (dvalid) begin
            if (dvalid_count < 8) read_bits[dvalid_count] = dout;
            dvalid_count++;
        end
        check($countones(rsel) <= 1, "more than one row selected");
        check(!(rsel != 0 && !pre_b), "precharge during select");
        check(!(rsel != 0 && win), "row selected with a window in flight");
        check(!(rst_b == 1'b0 && en), "frame reset with expose high");
    end

    // pd forces en low at once
    always @(posedge pd) begin
        #0.01;
        check(!en, "en still high just after pd");
    end

    // sae rises only at a falling clock edge
    always @(posedge sae) check(clk == 1'b0, "sae rose outside a falling clock edge");

    typedef enum {CAL, READ, FRAME} request_t;

    task automatic pulse(input request_t which, input integer clocks);
        @(negedge clk);
        case (which)
            CAL:   cal = 1'b1;
            READ:  read = 1'b1;
            FRAME: frame = 1'b1;
        endcase
        repeat (clocks) @(negedge clk);
        {cal, read, frame} = 3'b000;
    endtask

    task automatic wait_idle(input integer limit);
        integer n;
        n = 0;
        repeat (3) @(posedge clk);
        while (busy && n < limit) begin
            @(posedge clk);
            n++;
        end
        check(!busy, "logic still busy");
        repeat (2) @(posedge clk);
    endtask

    function automatic logic [5:0] expected_code();
        integer k;
        k = $ceil(target_code) - 1;
        if (k < 0) k = 0;
        if (k > 63) k = 63;
        return k[5:0];
    endfunction

    task automatic run_search(input real target, input string label);
        target_code = target;
        pulse(CAL, 1);
        wait_idle(2000);
        check(!cal_err, {label, ": cal_err"});
        check(code == expected_code(),
              $sformatf("%s: code %0d, expected %0d", label, code, expected_code()));
    endtask

    task automatic run_read(input logic [7:0] bits, input string label);
        pattern = bits;
        dvalid_count = 0;
        pulse(READ, 1);
        wait_idle(400);
        check(dvalid_count == 8, $sformatf("%s: %0d dvalid pulses", label, dvalid_count));
        check(read_bits == bits, $sformatf("%s: read %b, stored %b", label, read_bits, bits));
        check(!en, {label, ": expose still high after the read"});
    endtask

    real phases[5]  = '{0.0, 1.3, 2.7, 4.1, 7.9};
    real targets[5] = '{20.5, 45.3, 3.7, 62.2, 31.5};

    integer low_clocks;
    logic [5:0] code_before;
    integer rst_low;

    initial begin
        $timeformat(-9, 1, " ns", 10);

        // reset and power-up hold-off
        #1 rst_n = 1'b0;
        repeat (3) @(posedge clk);
        rst_n = 1'b1;
        check(!en, "en high after reset");
        check(code == 6'd32, "code not 32 after reset");
        repeat (50) @(posedge clk);

        // frame: three clocks of memory reset with en low, then expose
        rst_low = 0;
        fork
            begin
                pulse(FRAME, 1);
                wait_idle(100);
            end
            begin
                repeat (30) begin
                    @(posedge clk);
                    #1 if (!rst_b) rst_low++;
                end
            end
        join
        check(rst_low == 3, $sformatf("frame: rst_b low for %0d clocks", rst_low));
        check(en, "frame: expose not raised");

        // read of two patterns with triggers running; the read waits for the window
        wait_idle(100);
        repeat (37) @(posedge clk);
        run_read(8'b1010_0110, "read 1");
        pulse(FRAME, 1);
        wait_idle(100);
        run_read(8'b0101_1001, "read 2");

        // trim search at several trigger phases and targets
        foreach (phases[i]) begin
            trig_shift = phases[i];
            run_search(targets[i], $sformatf("search phase %0.1f", phases[i]));
        end

        // a late ref: two of every five refs missing
        ref_skip_every = 5;
        run_search(33.6, "search with late refs");
        ref_skip_every = 0;

        // trigger faster than 20 MHz
        trig_period = 30.0;
        run_search(12.2, "search at 33 MHz");
        trig_period = 50.0;

        // missing ref: cal_err and the code from before the search
        code_before = code;
        ref_enabled = 1'b0;
        pulse(CAL, 1);
        wait_idle(2000);
        check(cal_err, "missing ref: no cal_err");
        check(code == code_before, $sformatf("missing ref: code %0d, expected %0d", code, code_before));
        $display("missing_ref_cal_err = %0d", cal_err);
        $display("missing_ref_code = %0d", code);
        $display("code_before_search = %0d", code_before);
        ref_enabled = 1'b1;
        run_search(40.4, "search after a missing ref");
        check(!cal_err, "cal_err not cleared by a good search");

        // pd during a search under exposure restores the code, then the hold-off keeps en low
        pulse(FRAME, 1);
        wait_idle(100);
        code_before = code;
        target_code = 9.5;
        pulse(CAL, 1);
        repeat (60) @(posedge clk);
        check(code != code_before, "pd test: search had not moved the code");
        pd = 1'b1;
        repeat (2) @(posedge clk);
        check(code == code_before, $sformatf("pd during search: code %0d, expected %0d", code, code_before));
        repeat (20) @(posedge clk);
        check(code == code_before, "code not held through pd");
        @(negedge clk) pd = 1'b0;
        low_clocks = 0;
        while (!en && low_clocks < 200) begin
            @(posedge clk);
            #1 low_clocks++;
        end
        check(low_clocks >= 48 && low_clocks <= 52,
              $sformatf("wake-up: en low for %0d clocks after pd", low_clocks));

        // cal during a read is held and runs after it
        repeat (40) @(posedge clk);
        pattern = 8'b1100_0011;
        dvalid_count = 0;
        target_code = 27.3;
        pulse(READ, 1);
        repeat (6) @(posedge clk);
        pulse(CAL, 1);
        wait_idle(3000);
        check(dvalid_count == 8, "cal during read: read cut short");
        check(read_bits == 8'b1100_0011, "cal during read: wrong read");
        check(code == expected_code(), $sformatf("cal during read: code %0d", code));

        // frame during a search waits for the search
        target_code = 50.7;
        pulse(CAL, 1);
        repeat (10) @(posedge clk);
        pulse(FRAME, 1);
        wait_idle(3000);
        check(code == expected_code(), "frame during search: wrong code");
        check(en, "frame during search: expose not raised after");

        $display("admitted triggers = %0d", admitted);
        $display("failures = %0d", failures);
        $finish(0);
    end

    initial begin
        #200000;
        $display("FAIL: time limit");
        failures++;
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
