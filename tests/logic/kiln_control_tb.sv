// Self-checking testbench for kiln_control around a behavioural model of the column, with a
// reference model of the logic's sequences.

`timescale 1ns/1ps

// kiln_control_model: reference model of the control logic's sequences, written from what they
// must do rather than from the RTL's registers. It watches the ports alone and predicts each
// search's trials and result, each read's rows and bits, each frame reset and exposure, and the
// power-down and wake-up. Every difference from the RTL, compared 1 ns after each rising clock edge
// and at the edges of pd, rst_n, ref and sae, counts as a mismatch.
module kiln_control_model (
    input logic       clk,
    input logic       rst_n,
    input logic       pd,
    input logic       cal,
    input logic       read,
    input logic       frame,
    input logic       ref_edge,
    input logic       samp,
    input logic       hit,
    input logic [5:0] code,
    input logic       en,
    input logic       rst_b,
    input logic       pre_b,
    input logic [7:0] rsel,
    input logic       sae,
    input logic       dout,
    input logic       dvalid,
    input logic       busy,
    input logic       cal_err
);

    // the switched part leaves reset on the 7th clock after the release, and busy falls on the 48th
    localparam integer RESET_COUNT = 7;
    localparam integer HOLD_OFF_END = 48;
    localparam integer FRAME_RESET_CLOCKS = 3;
    localparam integer ROWS = 8;
    localparam integer TRIALS = 6;

    // busy follows a request two clocks late and a job's end one clock late
    localparam integer BUSY_LAG = 2;

    integer mismatches = 0;

    task automatic differ(input string what);
        mismatches++;
        $display("MODEL %t: %s", $time, what);
    endtask

    // power state
    logic   holding;
    bit     powered = 1'b0;
    bit     awake = 1'b0;
    integer since_release = 0;
    assign holding = pd || !rst_n;

    // jobs
    bit     cal_pending, read_pending, frame_pending;
    integer pending_clocks;
    bit     searching, reading, framing, exposing;
    integer quiet_clocks;

    // search record: distinct codes at ref's falling edges, with the decision seen there
    logic [5:0] edge_code[0:15];
    logic       edge_decision[0:15];
    integer     edges;
    logic [5:0] shown_code[0:15];
    integer     shown;
    logic [5:0] code_before;
    logic       err_before;

    bit         search_seen_busy;

    // read record
    integer     row;
    integer     selected_row;
    integer     row_clock;
    integer     bits_out;
    logic [7:0] sensed;
    integer     clock_count = 0;

    // frame record
    integer reset_clocks;

    task automatic check_isolated(input string when);
        if (!(en === 1'b0 && rst_b === 1'b1 && pre_b === 1'b1 && rsel === 8'd0 && sae === 1'b0
              && dvalid === 1'b0 && dout === 1'b0 && busy === 1'b1))
            differ({"outputs not at their power-down levels ", when});
    endtask

    task automatic drop_jobs();
        cal_pending = 1'b0;
        read_pending = 1'b0;
        frame_pending = 1'b0;
        reading = 1'b0;
        framing = 1'b0;
        exposing = 1'b0;
    endtask

    // entry: isolation at once, no clock needed; a running search is dropped with its trials
    always @(posedge holding) begin
        powered = 1'b1;
        awake = 1'b0;
        since_release = 0;
        drop_jobs();
        #0.01;
        check_isolated("at entry");
        if (searching) begin
            searching = 1'b0;
            if (code !== code_before || cal_err !== err_before)
                differ($sformatf("search cut by power-down: code %0d cal_err %b, expected %0d and %b",
                                 code, cal_err, code_before, err_before));
        end
    end

    // requests: one job for each pulse, none for a pulse that rises in power-down or the hold-off
    bit cal_seen, read_seen, frame_seen;
    bit cal_blocked, read_blocked, frame_blocked;

    task automatic take_request(input logic line, inout bit seen, inout bit blocked,
                                output bit accepted);
        accepted = 1'b0;
        if (line && !seen) begin
            if (awake && !blocked)
                accepted = 1'b1;
            else
                blocked = 1'b1;
        end
        if (!line)
            blocked = 1'b0;
        seen = line;
    endtask

    // search model: six trials from the top bit, each keeping its bit when the replica was late at
    // a ref taken with that trial's code; a trial with no ref keeps the code from before and sets
    // cal_err
    task automatic end_search(input string why);
        logic [5:0] kept, trial, bit_mask;
        integer first, k;
        bit found;
        searching = 1'b0;
        kept = 6'd0;
        first = (edges > 0 && edge_code[0] == code_before && code_before != 6'd32) ? 1 : 0;
        for (k = 0; k < TRIALS; k++) begin
            bit_mask = 6'b100000 >> k;
            trial = kept | bit_mask;
            if (first + k >= edges) begin
                found = 1'b0;
                for (int i = 0; i < shown; i++)
                    if (shown_code[i] == trial) found = 1'b1;
                if (!found)
                    differ($sformatf("search ended (%s) before trial %0d (code %0d) was shown",
                                     why, k + 1, trial));
                if (code !== code_before || cal_err !== 1'b1)
                    differ($sformatf("search timed out on trial %0d: code %0d cal_err %b, expected %0d and 1",
                                     k + 1, code, cal_err, code_before));
                return;
            end
            if (edge_code[first + k] != trial)
                differ($sformatf("trial %0d ran code %0d, the model %0d",
                                 k + 1, edge_code[first + k], trial));
            kept = edge_decision[first + k] ? trial : (trial & ~bit_mask);
        end
        if (edges > first + TRIALS + 1
            || (edges == first + TRIALS + 1 && edge_code[first + TRIALS] != kept))
            differ("search went on after six trials");
        if (code !== kept || cal_err !== 1'b0)
            differ($sformatf("search ended with code %0d cal_err %b, the model %0d and 0",
                             code, cal_err, kept));
    endtask

    always @(negedge ref_edge) if (searching) begin
        if (edges == 0 || edge_code[edges - 1] != code) begin
            if (edges < 16) begin
                edge_code[edges] = code;
                edge_decision[edges] = samp;
                edges++;
            end
        end else if (edge_decision[edges - 1] != samp) begin
            differ($sformatf("replica gave two decisions at code %0d", code));
        end
    end

    // read model: a preamble, then precharge and select for each row, two clocks a row, with one
    // sae in each select and the row's bit out with dvalid
    // A pd at the falling edge that raises sae cuts it in the same time step. We let that zero-width
    // pulse pass, as the read it belonged to is dropped.
    always @(posedge sae) begin
        #0.01;
        if (sae && !reading)
            differ("sae outside a read");
        else if (sae && rsel !== (8'b1 << selected_row))
            differ($sformatf("sae with rsel %b, the model row %0d", rsel, selected_row));
    end

    always @(negedge sae) if (reading && selected_row >= 0) sensed[selected_row] = hit;

    always @(posedge clk) begin
        bit accepted;
        clock_count++;
        if (!holding && powered && !awake)
            since_release++;
        take_request(cal, cal_seen, cal_blocked, accepted);
        if (accepted) begin
            cal_pending = 1'b1;
            pending_clocks = 0;
        end
        take_request(read, read_seen, read_blocked, accepted);
        if (accepted) begin
            read_pending = 1'b1;
            pending_clocks = 0;
        end
        take_request(frame, frame_seen, frame_blocked, accepted);
        if (accepted) begin
            frame_pending = 1'b1;
            pending_clocks = 0;
        end

        #1;
        if (!powered) begin
        end else if (holding || since_release < RESET_COUNT) begin
            check_isolated($sformatf("%0d clocks after the release", since_release));
        end else if (!awake) begin
            if (since_release < HOLD_OFF_END && busy !== 1'b1)
                differ($sformatf("busy low %0d clocks after the release", since_release));
            if (since_release == HOLD_OFF_END) begin
                awake = 1'b1;
                quiet_clocks = 0;
                if (busy !== 1'b0)
                    differ("busy still high at the end of the hold-off");
            end
            if (en !== 1'b0 || rst_b !== 1'b1 || pre_b !== 1'b1 || dvalid !== 1'b0)
                differ("a job ran in the hold-off");
        end else begin
            pending_clocks++;
            compare_jobs();
        end
    end

    task automatic compare_jobs();
        // search starts once no other job runs
        if (cal_pending && !reading && !framing && !searching) begin
            cal_pending = 1'b0;
            searching = 1'b1;
            edges = 0;
            shown = 0;
            code_before = code;
            err_before = cal_err;
            search_seen_busy = 1'b0;
        end
        if (searching && (shown == 0 || shown_code[shown - 1] != code) && shown < 16) begin
            shown_code[shown] = code;
            shown++;
        end

        // frame: three clocks of memory reset with en low, then exposure
        if (!rst_b && !framing) begin
            if (searching) end_search("by a frame");
            if (!frame_pending) differ("frame reset with no frame request");
            frame_pending = 1'b0;
            framing = 1'b1;
            exposing = 1'b0;
            reset_clocks = 0;
        end
        if (framing) begin
            if (!rst_b) begin
                reset_clocks++;
                if (en) differ("en high during the frame reset");
            end else begin
                framing = 1'b0;
                exposing = 1'b1;
                if (reset_clocks != FRAME_RESET_CLOCKS)
                    differ($sformatf("frame reset for %0d clocks", reset_clocks));
                if (!en) differ("no exposure after the frame reset");
            end
        end

        // read
        if ((!pre_b || rsel != 8'd0) && !reading) begin
            if (searching) end_search("by a read");
            if (!read_pending) differ("read with no read request");
            read_pending = 1'b0;
            reading = 1'b1;
            exposing = 1'b0;
            row = 0;
            selected_row = -1;
            row_clock = -1;
            bits_out = 0;
            sensed = 8'hxx;
        end
        if (reading) begin
            if (en) differ("en high during a read");
            if (rsel != 8'd0) begin
                if (rsel !== (8'b1 << row))
                    differ($sformatf("rsel %b, the model row %0d", rsel, row));
                if (!pre_b) differ("precharge during select");
                if (row_clock >= 0 && clock_count - row_clock != 2)
                    differ($sformatf("row %0d selected %0d clocks after the last", row,
                                     clock_count - row_clock));
                row_clock = clock_count;
                selected_row = row;
                row++;
            end
            if (dvalid) begin
                if (bits_out >= row || dout !== sensed[bits_out])
                    differ($sformatf("bit %0d out as %b, sensed %b", bits_out, dout, sensed[bits_out]));
                bits_out++;
                if (bits_out == ROWS) reading = 1'b0;
            end
        end else if (dvalid) begin
            differ("dvalid outside a read");
        end

        // en only while exposing or while a search admits triggers
        if (en && !exposing && !searching)
            differ("en high with no exposure and no search");

        // busy while a job runs or waits
        if (searching && busy)
            search_seen_busy = 1'b1;
        if (searching && search_seen_busy && !busy)
            end_search("at the fall of busy");
        if ((cal_pending || read_pending || frame_pending) && pending_clocks >= BUSY_LAG && !busy)
            differ("busy low with a request waiting");
        if (reading || framing || cal_pending || read_pending || frame_pending || searching)
            quiet_clocks = 0;
        else
            quiet_clocks++;
        if (quiet_clocks > BUSY_LAG && busy)
            differ("busy high with no job");
    endtask

endmodule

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

    kiln_control_model model (
        .clk(clk), .rst_n(rst_n), .pd(pd), .cal(cal), .read(read), .frame(frame),
        .ref_edge(ref_edge), .samp(samp), .hit(hit),
        .code(code), .en(en), .rst_b(rst_b), .pre_b(pre_b), .rsel(rsel), .sae(sae),
        .dout(dout), .dvalid(dvalid), .busy(busy), .cal_err(cal_err)
    );

    // clk can be stopped low, as a host may do in the cycle it raises pd
    bit clk_run = 1'b1;
    always #5 if (clk_run || clk) clk = ~clk;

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
    integer rst_low_count = 0;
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
        if (!rst_b) rst_low_count++;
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

    logic [5:0] code_before;
    logic       err_before;
    integer rst_low;
    integer wake_clocks;
    integer admitted_before;
    request_t requests[3] = '{CAL, FRAME, READ};

    // isolation levels while the switched part is off or in reset
    task automatic check_isolated(input string label);
        check(!en && rst_b && pre_b && rsel == 8'd0 && !sae && !dvalid && !dout && busy,
              {label, ": outputs not at their power-down levels"});
    endtask

    // clocks counted from the last release of pd or rst_n
    integer clocks_since_release = 0;
    always @(posedge clk or posedge pd or negedge rst_n)
        if (pd || !rst_n)
            clocks_since_release = 0;
        else
            clocks_since_release++;

    // the header closes on the first clock, the switched part leaves reset six clocks later
    task automatic exit_sequence(input string label);
        integer header_clock, release_clock;
        header_clock = -1;
        release_clock = -1;
        while (release_clock < 0 && clocks_since_release < 40) begin
            @(posedge clk);
            #1;
            if (header_clock < 0 && !dut.always_on.sleep) header_clock = clocks_since_release;
            if (dut.always_on.sw_rst_n) release_clock = clocks_since_release;
            if (release_clock < 0) check_isolated({label, ": exit"});
        end
        check(header_clock == 1, $sformatf("%s: header closed on clock %0d", label, header_clock));
        check(release_clock == 7, $sformatf("%s: switched reset released on clock %0d", label, release_clock));
    endtask

    // busy from the release of pd to the end of the hold-off
    task automatic wake_up(output integer clocks, input string label);
        exit_sequence(label);
        hold_off(clocks, label);
    endtask

    task automatic hold_off(output integer clocks, input string label);
        while (busy && clocks_since_release < 60) begin
            @(posedge clk);
            #1;
        end
        clocks = clocks_since_release;
        check(clocks <= 50, $sformatf("%s: busy high for %0d clocks after pd", label, clocks));
        check(!en, {label, ": en high after the wake-up"});
    endtask

    // a request raised in power-down (or in the hold-off when late) is dropped: busy stays high
    // through it, and neither the code, cal_err nor the column sees a job afterwards
    task automatic request_in_pd(input request_t which, input bit late);
        string label;
        integer reads_before, rst_before;
        if (late)
            label = $sformatf("%s raised in the hold-off", which.name());
        else
            label = $sformatf("%s raised in pd", which.name());
        code_before = code;
        err_before = cal_err;
        target_code = (code > 6'd31) ? 10.5 : 50.5;
        pattern = 8'hff;
        reads_before = dvalid_count;
        rst_before = rst_low_count;
        @(negedge clk) pd = 1'b1;
        repeat (5) @(posedge clk);
        if (!late) begin
            check(busy, {label, ": busy low in pd"});
            pulse(which, 1);
            repeat (5) @(posedge clk);
            @(negedge clk) pd = 1'b0;
        end else begin
            @(negedge clk) pd = 1'b0;
            exit_sequence(label);
            repeat (15) @(posedge clk);
            check(busy, {label, ": busy low in the hold-off"});
            pulse(which, 1);
        end
        if (late)
            hold_off(wake_clocks, label);
        else
            wake_up(wake_clocks, label);
        repeat (40) @(posedge clk);
        check(!busy, {label, ": busy after the wake-up"});
        check(code == code_before, $sformatf("%s: code %0d, expected %0d", label, code, code_before));
        check(cal_err == err_before, {label, ": cal_err changed"});
        check(!en, {label, ": exposure started"});
        check(rst_low_count == rst_before, {label, ": memories reset"});
        check(dvalid_count == reads_before, {label, ": read ran"});
    endtask

    real phases[5]  = '{0.0, 1.3, 2.7, 4.1, 7.9};
    real targets[5] = '{20.5, 45.3, 3.7, 62.2, 31.5};


    initial begin
        $timeformat(-9, 1, " ns", 10);

        // reset and power-up hold-off
        #1 rst_n = 1'b0;
        #0.01 check_isolated("in reset, before any clock");
        repeat (3) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;
        check(!en, "en high after reset");
        check(code == 6'd32, "code not 32 after reset");
        exit_sequence("reset");
        wait (!busy);
        wake_clocks = clocks_since_release;
        check(wake_clocks <= 50, $sformatf("reset: busy high for %0d clocks after the release", wake_clocks));
        $display("wake_clocks_reset = %0d", wake_clocks);
        repeat (2) @(posedge clk);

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

        // pd during a search under exposure: the code from before the search stays, the exposure
        // is lost, and busy stays high until the hold-off ends
        pulse(FRAME, 1);
        wait_idle(100);
        code_before = code;
        err_before = cal_err;
        target_code = 9.5;
        pulse(CAL, 1);
        repeat (60) @(posedge clk);
        check(code != code_before, "pd test: search had not moved the code");
        @(negedge clk) pd = 1'b1;
        #0.01 check_isolated("pd during search");
        repeat (2) @(posedge clk);
        check(code == code_before, $sformatf("pd during search: code %0d, expected %0d", code, code_before));
        repeat (20) @(posedge clk);
        check(code == code_before, "code not held through pd");
        check_isolated("pd during search, 20 clocks on");
        @(negedge clk) pd = 1'b0;
        wake_up(wake_clocks, "pd during search");
        $display("wake_clocks_pd = %0d", wake_clocks);
        check(code == code_before, "pd during search: code changed by the wake-up");
        check(cal_err == err_before, "pd during search: cal_err changed");
        repeat (30) @(posedge clk);
        check(!en && !busy, "pd during search: exposure or a job came back without a frame");
        check(code == code_before, "pd during search: the search came back");
        pulse(FRAME, 1);
        wait_idle(100);
        check(en, "frame after wake-up: expose not raised");

        // requests raised during pd and during the hold-off are dropped
        foreach (requests[i]) begin
            request_in_pd(requests[i], 1'b0);
            request_in_pd(requests[i], 1'b1);
        end

        // a cal raised in the hold-off and still high at its end is dropped as well
        code_before = code;
        err_before = cal_err;
        target_code = (code > 6'd31) ? 10.5 : 50.5;
        @(negedge clk) pd = 1'b1;
        repeat (5) @(posedge clk);
        @(negedge clk) pd = 1'b0;
        exit_sequence("cal held past the hold-off");
        repeat (15) @(posedge clk);
        @(negedge clk) cal = 1'b1;
        hold_off(wake_clocks, "cal held past the hold-off");
        repeat (10) @(posedge clk);
        @(negedge clk) cal = 1'b0;
        repeat (40) @(posedge clk);
        check(!busy, "cal held past the hold-off: busy after the wake-up");
        check(code == code_before && cal_err == err_before, "cal held past the hold-off: a search ran");

        // pd during a read: the read stops, dvalid stays low, and a new read needs a new frame
        pattern = 8'b0110_1001;
        dvalid_count = 0;
        pulse(READ, 1);
        wait (dvalid_count == 3);
        @(negedge clk) pd = 1'b1;
        #0.01 check_isolated("pd during read");
        repeat (10) @(posedge clk);
        @(negedge clk) pd = 1'b0;
        wake_up(wake_clocks, "pd during read");
        repeat (30) @(posedge clk);
        check(dvalid_count == 3, $sformatf("pd during read: %0d dvalid pulses", dvalid_count));
        check(!busy && !en, "pd during read: the read came back");
        pulse(FRAME, 1);
        wait_idle(100);
        run_read(8'b1001_0110, "read after pd during read");

        // pd during a window: en falls at once, the window in flight completes, and nothing is
        // admitted until the next frame
        pulse(FRAME, 1);
        wait_idle(100);
        wait (win);
        #2 pd = 1'b1;
        #0.01 check(!en, "pd during window: en still high");
        check_isolated("pd during window");
        admitted_before = admitted;
        repeat (20) @(posedge clk);
        @(negedge clk) pd = 1'b0;
        wake_up(wake_clocks, "pd during window");
        repeat (30) @(posedge clk);
        check(admitted == admitted_before, "pd during window: a trigger was admitted after pd");
        pulse(FRAME, 1);
        wait_idle(100);
        check(en, "pd during window: no exposure after the next frame");

        // entry with clk stopped in the same cycle as pd, and exit once it runs again
        code_before = code;
        @(negedge clk) begin
            pd = 1'b1;
            clk_run = 1'b0;
        end
        #0.01 check_isolated("pd with clk stopped");
        check(dut.always_on.sleep === 1'b1, "pd with clk stopped: header not opened");
        check(dut.always_on.sw_rst_n === 1'b0, "pd with clk stopped: switched part not in reset");
        #200 pd = 1'b0;
        #100 check(dut.always_on.sleep === 1'b1, "clk stopped: header closed with no clock");
        check_isolated("pd released, clk still stopped");
        clk_run = 1'b1;
        exit_sequence("clk restarted after pd");
        wait_idle(100);
        check(code == code_before, "pd with clk stopped: code changed");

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
        $display("model_mismatches = %0d", model.mismatches);
        failures += model.mismatches;
        $display("failures = %0d", failures);
        $finish(0);
    end

    initial begin
        #400000;
        $display("FAIL: time limit");
        failures += 1 + model.mismatches;
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
