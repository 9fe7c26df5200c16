`timescale 1ps/1fs
// Self-checking bench of the calibration around the phase model, one frequency table a run
// (+params=FILE). Cases in turn: a full calibration; en falling mid-search; rst_n mid-search
// then a restart; CKDIV stuck low. Prints a PASS/FAIL line a check and ends with
// "SUMMARY failures=N unknown_after_reset=N". With +only_cal it runs one calibration from reset
// and ends with "SUMMARY cal_err_lsb=N cal_time_us=T" (or "SUMMARY nodone").
module cal_tb;
    localparam realtime TREF = 6531.25;      // REFCLK, 153.109375 MHz
    localparam realtime TMAX = 50.0e6;       // calibration time limit, 50 us
    localparam real FTARGET = 4899.5;

    logic clk_ref = 1'b0, rst_n, en = 1'b0, din = 1'b0, stuck = 1'b0;
    logic ck, ckdiv_m;
    logic [6:0] code;
    logic injen, busy, done;
    wire ckdiv = stuck ? 1'b0 : ckdiv_m;

    tanlock_model m (.code, .injen, .din, .ck, .ckdiv(ckdiv_m));
    cal dut (.clk_ref, .rst_n, .en, .ckdiv, .code, .injen, .busy, .done);

    always #(TREF / 2) clk_ref = ~clk_ref;

    int failures = 0;
    // Output bits that are X or Z at a clock edge (REFCLK or CKDIV, either edge) once the
    // first reset has been released; registers start unknown (power-up).
    bit released = 1'b0;
    int unknown_after_reset = 0;
    always @(clk_ref or ckdiv)
        if (released) unknown_after_reset += $countbits({code, injen, busy, done}, 'x, 'z);
    int injen_busy = 0;
    int best;
    always @(posedge clk_ref) if (busy === 1'b1 && injen !== 1'b0) injen_busy++;

    task automatic check(input string name, input bit ok, input string detail);
        if (ok) $display("PASS %s (%s)", name, detail);
        else begin $display("FAIL %s (%s)", name, detail); failures++; end
    endtask

    // en rises; wait for done (or the limit + 10 us); returns the time taken in us, -1 if none.
    task automatic calibrate(output real t_us);
        realtime t0;
        @(negedge clk_ref) en = 1'b1;
        t0 = $realtime;
        fork
            begin wait (busy === 1'b1); wait (done === 1'b1); end
            begin #(TMAX + 10.0e6); end
        join_any
        disable fork;
        t_us = (done === 1'b1) ? ($realtime - t0) * 1.0e-6 : -1.0;
    endtask

    // ---- consecutive identical digits (model bench, +cid) ----------------------------------
    // After calibration (injection on), PRBS7 (x^7 + x^6 + 1) at 9.799 Gb/s for NLOCK bits, then
    // 31 bits equal to the complement of the last one (a transition, then 31 identical digits),
    // then PRBS7 again. The clock phase of a rising ck edge is its place on the bit grid,
    // frac((t - tdata) / UI) in UI (the two lock states lie 1 UI apart, so modulo 1 UI). Locked
    // phase: the circular mean over the edges of the last NREF bits before the run, each within
    // LOCKTOL of it, or the run is not locked. At the run's end (31 UI after its transition):
    // the last rising edge before it (plus the EX-OR's latency: no new pulse has acted),
    // advanced to the end at the clock's own rate, read from that edge and the one before.
    // Prints
    // "SUMMARY cid_drift_ui=D" (|end - locked|, wrapped to half a UI) or "SUMMARY nolock".
    localparam realtime TBIT = 1.0e6 / 9799.0;   // ps
    localparam int NLOCK = 400, NREF = 64;
    localparam real LOCKTOL = 0.02;              // UI
    realtime t_rise[$];

    always @(posedge ck) t_rise.push_back($realtime);

    function automatic real grid_ui(realtime t, realtime t0);
        real u;
        u = (t - t0) / TBIT;
        return u - $floor(u);
    endfunction

    function automatic real wrap_ui(real d);
        return d - $floor(d + 0.5);
    endfunction

    task automatic cid_run();
        realtime t0, t_run, t_end, t_a, t_b;
        logic [6:0] lfsr = 7'h7f;
        logic last;
        real sx, sy, u, u_lock, u_end, d, worst;
        int n;
        bit found;
        @(negedge clk_ref);
        t0 = $realtime + 1000.0;
        // PRBS7
        for (int k = 0; k < NLOCK; k++) begin
            #(t0 + k * TBIT - $realtime);
            last = lfsr[6] ^ lfsr[5];
            lfsr = {lfsr[5:0], last};
            din = last;
        end
        // the run: one transition, then 31 identical digits
        t_run = t0 + NLOCK * TBIT;
        #(t_run - $realtime);
        din = ~last;
        t_end = t_run + 31 * TBIT;
        #(t_end + m.latency_ps + 10.0 - $realtime);
        // locked phase over the last NREF bits before the run
        sx = 0.0; sy = 0.0; n = 0;
        foreach (t_rise[i]) if (t_rise[i] >= t_run - NREF * TBIT && t_rise[i] < t_run) begin
            u = grid_ui(t_rise[i], t0);
            sx += $cos(2.0 * 3.14159265358979 * u); sy += $sin(2.0 * 3.14159265358979 * u); n++;
        end
        if (n < NREF / 4) begin
            $display("SUMMARY nolock (%0d edges)", n);
            return;
        end
        u_lock = $atan2(sy, sx) / (2.0 * 3.14159265358979);
        worst = 0.0;
        foreach (t_rise[i]) if (t_rise[i] >= t_run - NREF * TBIT && t_rise[i] < t_run) begin
            d = wrap_ui(grid_ui(t_rise[i], t0) - u_lock);
            if (d < 0) d = -d;
            if (d > worst) worst = d;
        end
        if (worst > LOCKTOL) begin
            $display("SUMMARY nolock (spread %.4f UI)", worst);
            return;
        end
        // The last two rising edges in the run (free-running there: s = 0); the phase at the
        // run's end is the last edge's, advanced by the clock's own rate less the grid's.
        found = 0; t_a = 0.0; t_b = 0.0;
        foreach (t_rise[i]) if (t_rise[i] > t_run + m.latency_ps + m.pulse_ps
                                && t_rise[i] <= t_end + m.latency_ps) begin
            t_a = t_b; t_b = t_rise[i]; found = (t_a > 0.0);
        end
        if (!found) begin
            $display("SUMMARY nolock (fewer than two edges in the run)");
            return;
        end
        u_end = grid_ui(t_b, t0) + (t_end - t_b) * (1.0 / TBIT - 2.0 / (t_b - t_a));
        d = wrap_ui(u_end - u_lock);
        $display("RESULT cid locked %.4f UI, end %.4f UI, drift %.4f UI, f %.2f MHz at code %0d",
                 u_lock, u_end, d, m.fr_mhz[code], code);
        $display("SUMMARY cid_drift_ui=%.4f", d < 0 ? -d : d);
    endtask

    function automatic int nearest();
        real e, eb;
        int b = 0;
        eb = 1.0e9;
        for (int k = 0; k < 128; k++) begin
            e = m.fr_mhz[k] - FTARGET;
            if (e < 0) e = -e;
            if (e < eb) begin eb = e; b = k; end
        end
        return b;
    endfunction

    initial begin
        real t_us;
        int c, d;
        logic [6:0] held;
        rst_n = 1'b1;
        #100 rst_n = 1'b0;
        #(10 * TREF) rst_n = 1'b1;
        released = 1'b1;
        #(10 * TREF);
        best = nearest();
        $display("table best code %0d (%.1f MHz)", best, m.fr_mhz[best]);

        // +only_cal: one calibration from reset, for the model bench at a corner; with +cid,
        // then PRBS7 at the code reached and a run of 31 identical digits.
        if ($test$plusargs("only_cal")) begin
            calibrate(t_us);
            c = code;
            $display("RESULT code %0d best %0d time_us %.2f f %.1f MHz", c, best, t_us, m.fr_mhz[c]);
            if (t_us < 0.0) begin
                $display("SUMMARY nodone");
                $finish;
            end
            $display("SUMMARY cal_err_lsb=%0d cal_time_us=%.3f", (c > best) ? c - best : best - c, t_us);
            if ($test$plusargs("cid")) cid_run();
            $finish;
        end

        // ---- a full calibration ----
        check("idle", code === 7'd64 && injen === 1'b0 && busy === 1'b0 && done === 1'b0,
              $sformatf("code %0d injen %b busy %b done %b", code, injen, busy, done));
        calibrate(t_us);
        c = code; d = c - best;
        $display("RESULT code %0d best %0d time_us %.2f f %.1f MHz", c, best, t_us, m.fr_mhz[c]);
        check("done_in_time", t_us > 0.0 && t_us <= 50.0, $sformatf("%.2f us", t_us));
        check("code_within_1lsb", d >= -1 && d <= 1, $sformatf("code %0d best %0d", c, best));
        check("injen_0_while_busy", injen_busy == 0, $sformatf("%0d cycles", injen_busy));
        check("after_done", injen === 1'b1 && busy === 1'b0, $sformatf("injen %b busy %b", injen, busy));
        @(negedge clk_ref) en = 1'b0;
        #(20 * TREF);
        check("en_low_after_done_holds", code === c && injen === 1'b1 && done === 1'b1,
              $sformatf("code %0d injen %b done %b", code, injen, done));

        // ---- en falls mid-search: abort, code held, injection on ----
        @(negedge clk_ref) en = 1'b1;
        #(10 * TREF);
        check("busy_after_en", busy === 1'b1 && done === 1'b0 && injen === 1'b0,
              $sformatf("busy %b done %b injen %b", busy, done, injen));
        #(10.0e6);
        held = code;
        @(negedge clk_ref) en = 1'b0;
        #(10 * TREF);
        check("abort", busy === 1'b0 && done === 1'b0 && injen === 1'b1 && code === held,
              $sformatf("busy %b done %b injen %b code %0d held %0d", busy, done, injen, code, held));
        #(5.0e6);
        check("abort_holds", busy === 1'b0 && done === 1'b0 && code === held,
              $sformatf("busy %b done %b code %0d", busy, done, code));

        // ---- rst_n mid-search, then a restart ----
        injen_busy = 0;
        @(negedge clk_ref) en = 1'b1;
        #(15.0e6);
        rst_n = 1'b0;
        #(1000);
        check("reset_mid_search", code === 7'd64 && injen === 1'b0 && busy === 1'b0 && done === 1'b0,
              $sformatf("code %0d injen %b busy %b done %b", code, injen, busy, done));
        en = 1'b0;
        #(10 * TREF) rst_n = 1'b1;
        #(10 * TREF);
        calibrate(t_us);
        c = code; d = c - best;
        $display("RESULT restart code %0d time_us %.2f", c, t_us);
        check("restart", t_us > 0.0 && t_us <= 50.0 && d >= -1 && d <= 1 && injen_busy == 0,
              $sformatf("code %0d best %0d %.2f us", c, best, t_us));
        @(negedge clk_ref) en = 1'b0;
        #(20 * TREF);

        // ---- CKDIV stuck low: every count reads 0, the search ends at 127 with done ----
        stuck = 1'b1;
        #(10 * TREF);
        calibrate(t_us);
        $display("RESULT stuck code %0d time_us %.2f", code, t_us);
        check("ckdiv_stuck", t_us > 0.0 && t_us <= 50.0 && code === 7'd127 && injen === 1'b1 && busy === 1'b0,
              $sformatf("code %0d %.2f us injen %b busy %b", code, t_us, injen, busy));
        @(negedge clk_ref) en = 1'b0;
        stuck = 1'b0;

        $display("SUMMARY failures=%0d unknown_after_reset=%0d", failures, unknown_after_reset);
        $finish;
    end
endmodule
