// kiln_control: exposure, column read, trim search and power-down hold-off for the kiln-gate column.
// A small job machine on the free-running clock takes the requests (frame, read, cal) and the
// wake-up after power-down or reset, and opens a kit clock gate while a job runs. The jobs share
// one timer on the gated clock. The trim search is a six-trial binary search whose decisions come
// from the ref domain through a toggle handshake, so a trial never reads a decision made before it.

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

    // jobs; the top bit of the idle and search codes keeps expose
    localparam logic [2:0] IDLE      = 3'b000;
    localparam logic [2:0] EXPOSE    = 3'b100;
    localparam logic [2:0] SEARCH    = 3'b001;
    localparam logic [2:0] SEARCH_X  = 3'b101;
    localparam logic [2:0] WAKE      = 3'b010;
    localparam logic [2:0] FRAME     = 3'b011;
    localparam logic [2:0] READ      = 3'b110;
    localparam logic [2:0] WAKE_X    = 3'b111;

    localparam logic [5:0] WAKE_LAST   = 6'd47;
    localparam logic [5:0] SETTLE_LAST = 6'd15;
    localparam logic [5:0] WAIT_LAST   = 6'd35;

    logic [2:0] job;
    logic       cal_sync, read_sync, frame_sync;
    logic       cal_pending, read_pending, frame_pending;
    logic [1:0] win_sync;
    logic       pd_sync;

    logic [5:0] timer;
    logic [5:0] trial;
    logic [5:0] code_held;
    logic       request;
    logic [1:0] ack_sync;
    logic       sae_late;

    logic       request_ref;
    logic       decision;
    logic       ack;

    logic       gclk;
    logic       clear;

    logic idle, start_search, start_frame, start_read;
    logic [4:0] read_step;
    logic       selecting;

    // job decode
    logic exposing, searching, waking, framing, reading;
    assign exposing  = (job == EXPOSE) || (job == SEARCH_X);
    assign searching = (job == SEARCH) || (job == SEARCH_X);
    assign waking    = (job == WAKE) || (job == WAKE_X);
    assign framing   = (job == FRAME);
    assign reading   = (job == READ);

    // clock gate
    logic gate_open;
    assign gate_open = (job != IDLE) && (job != EXPOSE) && !pd_sync;

    sg13g2_slgcp_1 clock_gate (
        .GCLK(gclk),
        .GATE(gate_open),
        .CLK (clk),
        .SCE (1'b0)
    );

    // search trial
    logic [5:0] trial_bit;
    logic       settling, waiting, decided, timed_out, last_trial;
    assign trial_bit  = trial & ~(trial - 6'd1);
    assign settling   = searching && trial != 6'd0 && timer <= SETTLE_LAST;
    assign waiting    = searching && timer > SETTLE_LAST;
    assign decided    = waiting && (request == ack_sync[1]);
    assign timed_out  = waiting && !decided && timer == WAIT_LAST;
    assign last_trial = trial_bit[0];

    logic [5:0] trial_kept;
    assign trial_kept = decision ? trial : (trial & ~trial_bit);

    // job ends
    logic win_low, wake_done, frame_done, read_done, search_done;
    assign win_low     = !win_sync[1];
    assign wake_done   = waking && timer == WAKE_LAST;
    assign frame_done  = framing && timer == 6'd5;
    assign read_done   = reading && timer == 6'd18;
    assign search_done = (decided && last_trial) || timed_out;

    // requests
    // A request is taken once it has fallen again, so a long pulse runs one job. A request that
    // comes while another job runs is held and runs afterwards, cal first, then frame, then read.
    // pd cancels the running job but keeps the held requests for after the wake-up.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cal_sync      <= 1'b0;
            read_sync     <= 1'b0;
            frame_sync    <= 1'b0;
            cal_pending   <= 1'b0;
            read_pending  <= 1'b0;
            frame_pending <= 1'b0;
            win_sync      <= 2'b00;
        end else begin
            cal_sync   <= cal;
            read_sync  <= read;
            frame_sync <= frame;
            win_sync   <= {win_sync[0], win};
            if (cal_sync)
                cal_pending <= 1'b1;
            else if (start_search)
                cal_pending <= 1'b0;
            if (read_sync)
                read_pending <= 1'b1;
            else if (start_read)
                read_pending <= 1'b0;
            if (frame_sync)
                frame_pending <= 1'b1;
            else if (start_frame)
                frame_pending <= 1'b0;
        end
    end

    // pd and reset are taken at once and released on the next clock
    logic hold;
    assign hold = pd || !rst_n;

    always_ff @(posedge clk or posedge hold) begin
        if (hold)
            pd_sync <= 1'b1;
        else
            pd_sync <= 1'b0;
    end

    // job machine
    assign idle         = (job == IDLE) || (job == EXPOSE);
    assign start_search = idle && !pd_sync && cal_pending && !cal_sync;
    assign start_frame  = idle && !pd_sync && !start_search && frame_pending && !frame_sync;
    assign start_read   = idle && !pd_sync && !start_search && !start_frame
                          && read_pending && !read_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            job <= WAKE;
        end else if (pd_sync) begin
            job <= (exposing || job == WAKE_X) ? WAKE_X : WAKE;
        end else begin
            case (job)
                IDLE, EXPOSE:
                    if (start_search)
                        job <= exposing ? SEARCH_X : SEARCH;
                    else if (start_frame)
                        job <= FRAME;
                    else if (start_read)
                        job <= READ;
                SEARCH, SEARCH_X:
                    if (search_done)
                        job <= exposing ? EXPOSE : IDLE;
                WAKE, WAKE_X:
                    if (wake_done)
                        job <= (job == WAKE_X) ? EXPOSE : IDLE;
                FRAME:
                    if (frame_done)
                        job <= EXPOSE;
                READ:
                    if (read_done)
                        job <= IDLE;
                default:
                    job <= WAKE;
            endcase
        end
    end

    // timer and search registers on the gated clock
    // The gate is already shut when pd_sync rises, so no gated edge would see it: pd_sync clears
    // the timer and the trial asynchronously instead, and the held code comes back through the mux.
    assign clear = pd_sync;

    always_ff @(posedge gclk or posedge clear) begin
        if (clear) begin
            timer <= 6'd0;
            trial <= 6'd0;
        end else if (wake_done || frame_done || read_done) begin
            timer <= 6'd0;
        end else if (searching) begin
            if (trial == 6'd0) begin
                trial <= 6'b100000;
                timer <= 6'd0;
            end else if (timed_out) begin
                trial <= 6'd0;
                timer <= 6'd0;
            end else if (decided) begin
                trial <= last_trial ? 6'd0 : (trial_kept | (trial_bit >> 1));
                timer <= 6'd0;
            end else begin
                timer <= timer + 6'd1;
            end
        end else if ((framing || reading) && timer == 6'd2 && !win_low) begin
            timer <= timer;
        end else begin
            timer <= timer + 6'd1;
        end
    end

    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            code_held <= 6'd32;
            request   <= 1'b0;
            ack_sync  <= 2'b00;
            dout      <= 1'b0;
            cal_err   <= 1'b0;
        end else begin
            ack_sync <= {ack_sync[0], ack};
            if (searching && trial == 6'd0)
                cal_err <= 1'b0;
            if (timed_out)
                cal_err <= 1'b1;
            if (decided && last_trial)
                code_held <= trial_kept;
            if (settling && timer == SETTLE_LAST)
                request <= ~ack_sync[1];
            if (selecting)
                dout <= hit;
        end
    end

    // read sequence: two clocks of preamble, then precharge and select-and-sense for each row
    assign read_step = timer[4:0] - 5'd2;
    assign selecting = reading && timer >= 6'd2 && timer <= 6'd17 && read_step[0];

    always_ff @(negedge gclk or negedge rst_n) begin
        if (!rst_n)
            sae_late <= 1'b0;
        else
            sae_late <= selecting;
    end

    // ref domain
    // The arm is taken in on one falling edge of ref and the decision on the next, so the
    // decision and its acknowledge always come from the same edge.
    always_ff @(negedge \ref  or negedge rst_n) begin
        if (!rst_n) begin
            request_ref <= 1'b0;
            decision    <= 1'b0;
            ack         <= 1'b0;
        end else begin
            request_ref <= request;
            if (request_ref != ack) begin
                decision <= samp;
                ack      <= request_ref;
            end
        end
    end

    // outputs
    assign code    = (searching && trial != 6'd0) ? trial : code_held;
    // A search admits triggers only while a trial waits for its decision, so the delay line
    // idles while the DAC settles.
    assign en      = !pd && !pd_sync && (exposing || (waiting && !decided));
    assign rst_b   = !(framing && timer >= 6'd3 && timer <= 6'd5);
    assign pre_b   = !(reading && (timer < 6'd2 || (!read_step[0] && timer <= 6'd16)));
    assign rsel    = selecting ? (8'b1 << read_step[3:1]) : 8'b0;
    assign sae     = selecting && sae_late;
    assign dvalid  = reading && timer >= 6'd4 && !read_step[0];
    assign busy    = searching || framing || reading
                     || cal_pending || read_pending || frame_pending;

endmodule
