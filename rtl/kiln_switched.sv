// kiln_switched: exposure, column read and trim search, on the switched rail vdd_sw.
// Request flags on the free-running clock take the requests (frame, read, cal), and a kit clock
// gate opens while a job runs or a request waits; the job machine and the jobs' shared timer run
// on the gated clock. The search is a
// six-trial binary search whose decisions come from the ref domain through a toggle handshake.
// Power-down resets this whole part, so it always wakes in the hold-off with nothing pending, and
// the search hands its result to the always-on part through load strobes.

`timescale 1ns/1ps

module kiln_switched (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal,
    input  logic       read,
    input  logic       frame,
    input  logic       \ref ,
    input  logic       samp,
    input  logic       hit,
    input  logic       win,
    output logic       search,
    output logic [5:0] trial_code,
    output logic       code_load,
    output logic       err_load,
    output logic       en,
    output logic       frame_reset,
    output logic       precharge,
    output logic [7:0] rsel,
    output logic       sae,
    output logic       dout,
    output logic       dvalid,
    output logic       ready
);

    // jobs; the top bit of the idle and search codes keeps expose
    // Every flop of this part resets to 0, so the wake-up job is 000. The power bench relies on
    // it: it starts the netlist in the state the wake-up leaves by setting named flops.
    localparam logic [2:0] WAKE      = 3'b000;
    localparam logic [2:0] IDLE      = 3'b010;
    localparam logic [2:0] EXPOSE    = 3'b110;
    localparam logic [2:0] SEARCH    = 3'b001;
    localparam logic [2:0] SEARCH_X  = 3'b101;
    localparam logic [2:0] FRAME     = 3'b011;
    localparam logic [2:0] READ      = 3'b100;

    // The hold-off starts when the always-on part releases this part's reset, 7 to 8 clocks
    // after pd falls, so with 40 it ends 48 to 49 clocks after pd falls, as the bias needs.
    localparam logic [5:0] WAKE_LAST   = 6'd40;
    localparam logic [5:0] SETTLE_LAST = 6'd15;
    localparam logic [5:0] WAIT_LAST   = 6'd35;

    logic [2:0] job;
    logic       cal_sync, read_sync, frame_sync;
    logic       cal_pending, read_pending, frame_pending;
    logic       accepting;
    logic [1:0] win_sync;

    logic [5:0] timer;
    logic [5:0] trial;
    logic       request;
    logic [1:0] ack_sync;
    logic       sae_late;

    logic       request_ref;
    logic       decision;
    logic       ack;

    logic       gclk;

    logic idle, start_search, start_frame, start_read;
    logic [4:0] read_step;
    logic       selecting;

    // job decode
    logic exposing, searching, waking, framing, reading;
    assign exposing  = (job == EXPOSE) || (job == SEARCH_X);
    assign searching = (job == SEARCH) || (job == SEARCH_X);
    assign waking    = (job == WAKE);
    assign framing   = (job == FRAME);
    assign reading   = (job == READ);

    // clock gate
    // Every flop on the free-running clock costs about 3 uW at 100 MHz, so only the request
    // flags run on it. A waiting request opens the gate a clock before the job machine can take it.
    logic gate_open;
    assign gate_open = ((job != IDLE) && (job != EXPOSE))
                       || cal_pending || read_pending || frame_pending;

    sg13g2_lgcp_1 clock_gate (
        .GCLK(gclk),
        .GATE(gate_open),
        .CLK (clk)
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
    // One raised during the wake-up hold-off is dropped: requests are accepted again only once
    // every request line seen in the hold-off has fallen.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cal_sync      <= 1'b0;
            read_sync     <= 1'b0;
            frame_sync    <= 1'b0;
            cal_pending   <= 1'b0;
            read_pending  <= 1'b0;
            frame_pending <= 1'b0;
            accepting     <= 1'b0;
        end else begin
            cal_sync   <= cal;
            read_sync  <= read;
            frame_sync <= frame;
            accepting  <= !waking && (accepting || !(cal_sync || read_sync || frame_sync));
            if (cal_sync && accepting)
                cal_pending <= 1'b1;
            else if (start_search)
                cal_pending <= 1'b0;
            if (read_sync && accepting)
                read_pending <= 1'b1;
            else if (start_read)
                read_pending <= 1'b0;
            if (frame_sync && accepting)
                frame_pending <= 1'b1;
            else if (start_frame)
                frame_pending <= 1'b0;
        end
    end

    // job machine
    assign idle         = (job == IDLE) || (job == EXPOSE);
    assign start_search = idle && cal_pending && !cal_sync;
    assign start_frame  = idle && !start_search && frame_pending && !frame_sync;
    assign start_read   = idle && !start_search && !start_frame && read_pending && !read_sync;

    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            job <= WAKE;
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
                WAKE:
                    if (wake_done)
                        job <= IDLE;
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

    // timer on the gated clock
    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n)
            timer <= 6'd0;
        else if (wake_done || frame_done || read_done || idle)
            timer <= 6'd0;
        else if (searching && (trial == 6'd0 || timed_out || decided))
            timer <= 6'd0;
        else if ((framing || reading) && timer == 6'd2 && !win_low)
            timer <= timer;
        else
            timer <= timer + 6'd1;
    end

    // search registers on a clock gated once more, so that reads and frames leave them unclocked
    logic sclk;

    sg13g2_lgcp_1 search_gate (
        .GCLK(sclk),
        .GATE(searching),
        .CLK (gclk)
    );

    always_ff @(posedge sclk or negedge rst_n) begin
        if (!rst_n) begin
            trial    <= 6'd0;
            request  <= 1'b0;
            ack_sync <= 2'b00;
        end else begin
            ack_sync <= {ack_sync[0], ack};
            if (trial == 6'd0)
                trial <= 6'b100000;
            else if (timed_out)
                trial <= 6'd0;
            else if (decided)
                trial <= last_trial ? 6'd0 : (trial_kept | (trial_bit >> 1));
            if (settling && timer == SETTLE_LAST)
                request <= ~ack_sync[1];
        end
    end

    // win is only looked at in a frame or a read, two clocks after the gate opens
    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            win_sync <= 2'b00;
            dout     <= 1'b0;
        end else begin
            win_sync <= {win_sync[0], win};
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

    // to the always-on part
    // On the last decision the trial bus already carries the kept code, which the always-on part
    // loads on the same clock edge as the search ends.
    // The top bit leaves inverted, as the always-on part stores it.
    assign search     = searching && trial != 6'd0;
    assign trial_code = ((decided && last_trial) ? trial_kept : trial) ^ 6'b100000;
    assign code_load  = decided && last_trial;
    assign err_load   = (searching && trial == 6'd0) || timed_out;

    // outputs
    // A search admits triggers only while a trial waits for its decision, so the delay line
    // idles while the DAC settles. The lines that rest high at the column (rst_b, pre_b, busy)
    // leave this part active high, so that the always-on part can isolate every line with a
    // gate whose other input blocks it: an inverter fed from vdd_sw would conduct while the rail
    // sinks through mid-level.
    assign en          = exposing || (waiting && !decided);
    assign frame_reset = framing && timer >= 6'd3 && timer <= 6'd5;
    assign precharge   = reading && (timer < 6'd2 || (!read_step[0] && timer <= 6'd16));
    assign rsel        = selecting ? (8'b1 << read_step[3:1]) : 8'b0;
    assign sae         = selecting && sae_late;
    assign dvalid      = reading && timer >= 6'd4 && !read_step[0];
    assign ready       = !(waking || searching || framing || reading
                           || cal_pending || read_pending || frame_pending);

endmodule
