// Start-up calibration of the T-F/F's free-running frequency.
module cal (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       en,
    input  logic       ckdiv,
    output logic [6:0] code,
    output logic       injen,
    output logic       busy,
    output logic       done
);
    localparam int NWIN   = 768;        // gate window in REFCLK cycles: 5.0 us, 1536 counts
    localparam int NSET   = 16;         // DAC and oscillator settle after a code step
    localparam int NWAIT  = 64;         // count handshake timeout: CKDIV below ~10 MHz reads 0
    // REFCLK = bit rate / 64 and CKDIV = clock / 32 are both 153.109375 MHz on target, so both
    // CKDIV edges over N = NWIN REFCLK cycles count 2N on target (one count = 3.19 MHz).
    localparam int TARGET = 2 * NWIN;
    localparam logic [6:0] CODE_RST = 7'd64;

    // ---- CKDIV domain: both edges counted, each with its own copy of the gate --------------
    logic gate;                         // REFCLK domain
    logic ack;                          // REFCLK domain
    logic gp_m, gp_s, gp_d;             // gate seen by rising CKDIV
    logic gn_m, gn_s;                   // gate seen by falling CKDIV
    logic ga_m, ga_s;                   // ack seen by rising CKDIV
    logic gn_d;                         // gn_s kept on the falling edge, for its start
    logic pend, req;
    logic [11:0] rise_cnt, fall_cnt;    // 1245 at 7.9 GHz (code 127, ff): no wrap

    always_ff @(posedge ckdiv or negedge rst_n)
        if (!rst_n) begin
            {gp_m, gp_s, gp_d} <= '0;
            {ga_m, ga_s} <= '0;
            pend <= 1'b0;
            req <= 1'b0;
            rise_cnt <= '0;
        end else begin
            {gp_m, gp_s, gp_d} <= {gate, gp_m, gp_s};
            {ga_m, ga_s} <= {ack, ga_m};
            if (gp_s) rise_cnt <= gp_d ? rise_cnt + 12'd1 : 12'd1;
            // The window has closed on this side; the falling side closes within half a cycle,
            // and req waits for it, so both counts are frozen while REFCLK reads them.
            if (gp_d && !gp_s) pend <= 1'b1;
            else if (pend && !gn_s && !req && !ga_s) begin
                pend <= 1'b0;
                req <= 1'b1;
            end
            if (req && ga_s) req <= 1'b0;
        end

    always_ff @(negedge ckdiv or negedge rst_n)
        if (!rst_n) begin
            {gn_m, gn_s, gn_d} <= '0;
            fall_cnt <= '0;
        end else begin
            {gn_m, gn_s, gn_d} <= {gate, gn_m, gn_s};
            if (gn_s) fall_cnt <= gn_d ? fall_cnt + 12'd1 : 12'd1;
        end

    // ---- REFCLK domain -----------------------------------------------------------------------
    logic en_m, en_s, en_d;
    logic rq_m, rq_s;
    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) {en_m, en_s, en_d, rq_m, rq_s} <= '0;
        else {en_m, en_s, en_d, rq_m, rq_s} <= {en, en_m, en_s, req, rq_m};

    typedef enum logic [2:0] {IDLE, SETTLE, GATE, FETCH, RELEASE, DECIDE} state_t;
    state_t state;
    logic [9:0]  timer;
    logic [2:0]  bitn;                  // bit under trial
    logic        fine;                  // measuring the neighbour of the last code
    logic [12:0] cnt;                   // count of the code just measured
    logic [12:0] cnt_t;                 // count of the last code of the search, T
    logic [6:0]  code_t;

    // Distance of a count from 2N, and the decision of the current trial. The frequency rises
    // with the code: a count at or below 2N is a slow oscillator and keeps the bit under trial
    // (a tie keeps it); above 2N clears it.
    logic        below;
    logic [12:0] err, err_t;
    logic [6:0]  kept;
    assign below   = cnt <= 13'(TARGET);
    assign err   = below ? 13'(TARGET) - cnt : cnt - 13'(TARGET);
    assign err_t = (cnt_t <= 13'(TARGET)) ? 13'(TARGET) - cnt_t : cnt_t - 13'(TARGET);
    assign kept   = below ? code : code & ~(7'd1 << bitn);

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            state <= IDLE;
            timer <= '0;
            bitn <= '0;
            fine <= 1'b0;
            cnt <= '0;
            cnt_t <= '0;
            code_t <= '0;
            gate <= 1'b0;
            ack <= 1'b0;
            code <= CODE_RST;
            injen <= 1'b0;
            busy <= 1'b0;
            done <= 1'b0;
        end else if (en_s && !en_d) begin
            // a rising edge of en after its synchroniser, whose history resets to 0: en held
            // high through a reset release also starts a calibration; binary search from the MSB
            state <= SETTLE;
            timer <= '0;
            bitn <= 3'd6;
            fine <= 1'b0;
            gate <= 1'b0;
            code <= 7'b100_0000;
            injen <= 1'b0;
            busy <= 1'b1;
            done <= 1'b0;
        end else if (busy && !en_s) begin
            // en falling while busy: abort; the code on the DAC is held, done stays 0
            state <= IDLE;
            gate <= 1'b0;
            injen <= 1'b1;
            busy <= 1'b0;
        end else begin
            case (state)
                IDLE: ack <= rq_s;      // clears a handshake left by an abort
                SETTLE: begin
                    ack <= rq_s;
                    if (timer < 10'(NSET - 1)) timer <= timer + 10'd1;
                    if (timer >= 10'(NSET - 1) && !rq_s && !ack) begin
                        timer <= '0;
                        gate <= 1'b1;
                        state <= GATE;
                    end
                end
                GATE: begin
                    timer <= timer + 10'd1;
                    if (timer == 10'(NWIN - 1)) begin
                        timer <= '0;
                        gate <= 1'b0;
                        state <= FETCH;
                    end
                end
                FETCH: begin
                    timer <= timer + 10'd1;
                    if (rq_s) begin
                        cnt <= 13'(rise_cnt) + 13'(fall_cnt);
                        ack <= 1'b1;
                        state <= RELEASE;
                    end else if (timer == 10'(NWAIT - 1)) begin
                        // CKDIV not toggling: the count reads 0, so every bit is kept and the
                        // search ends at code 127 with done (no extra flag)
                        cnt <= '0;
                        state <= DECIDE;
                    end
                end
                RELEASE:
                    if (!rq_s) begin
                        ack <= 1'b0;
                        state <= DECIDE;
                    end
                DECIDE: begin
                    timer <= '0;
                    if (!fine) begin
                        if (bitn != 3'd0) begin
                            code <= kept | (7'd1 << (bitn - 3'd1));
                            bitn <= bitn - 3'd1;
                            state <= SETTLE;
                        end else begin
                            // after the LSB: the neighbour of the last code T, T+1 if T was
                            // slow, T-1 if it was fast
                            code_t <= code;
                            cnt_t <= cnt;
                            if (below && code == 7'd127) begin
                                state <= IDLE;      // no neighbour above 127
                                injen <= 1'b1;
                                busy <= 1'b0;
                                done <= 1'b1;
                            end else begin
                                code <= below ? code + 7'd1 : code - 7'd1;
                                fine <= 1'b1;
                                state <= SETTLE;
                            end
                        end
                    end else begin
                        // the code whose count is nearer 2N; on a tie the lower code
                        if (err > err_t || (err == err_t && code > code_t)) code <= code_t;
                        state <= IDLE;
                        injen <= 1'b1;
                        busy <= 1'b0;
                        done <= 1'b1;
                    end
                end
                default: state <= IDLE;
            endcase
        end
endmodule
