`timescale 1ps/1fs
// Known-answer tests of the phase model (model/tanlock_model.sv), run by tests/model_test.tcl
// with a parameter file that puts f_fr at 4919.5 MHz at every code (20 MHz above half the
// bit rate), shift_mhz 0, omega_l 2 Grad/s, psi 0, latency 0, pulse 50 ps.
//   1. injection off: ck at 4919.5 MHz, ckdiv at ck / 32;
//   2. injection on, no data transitions (s = 0): ck runs as with injection off (the drift
//      through identical digits is then 31 x 20 / 4899.5 = 0.127 UI, doc/model.md);
//   3. injection on, 1010 data at 9.799 Gb/s (a pulse every bit): ck locks at 4899.5 MHz;
//   4. then the data stop (s = 0): over 31 bits the phase drifts by -31 x 20 / 4899.5 UI.
// Prints "model_test NAME = VALUE" lines; tests/model_test.tcl judges them.
module model_test;
    localparam real FB_GHZ = 9.799;
    localparam realtime TBIT = 1.0e3 / FB_GHZ;   // ps
    logic [6:0] code = 7'd64;
    logic injen = 1'b0, din = 1'b0, run = 1'b0;
    logic ck, ckdiv;
    tanlock_model m (.code, .injen, .din, .ck, .ckdiv);

    always #(TBIT) if (run) din = ~din;

    // rising ck edges: the last two, and an edge's place on the bit grid in UI
    realtime edge_t = 0.0, edge_p = 0.0;
    always @(posedge ck) begin edge_p = edge_t; edge_t = $realtime; end
    function automatic real grid(realtime t);
        real u;
        u = t / TBIT;
        return u - $floor(u);
    endfunction

    // Mean frequency of a signal from its rising edges over a window.
    task automatic freq(input int which, input realtime window, output real mhz);
        realtime t0, t1;
        int n;
        n = 0;
        if (which == 0) @(posedge ck); else @(posedge ckdiv);
        t0 = $realtime; t1 = t0;
        fork
            begin
                forever begin
                    if (which == 0) @(posedge ck); else @(posedge ckdiv);
                    n++; t1 = $realtime;
                end
            end
            begin #(window); end
        join_any
        disable fork;
        mhz = (n > 0) ? n / (t1 - t0) * 1.0e6 : 0.0;
    endtask

    initial begin
        real f, u0, u1, d;
        realtime tstop, tend, ta;
        #1000;
        freq(0, 20000.0, f);
        $display("model_test freerun_mhz = %.3f", f);
        freq(1, 200000.0, f);
        $display("model_test ckdiv_mhz = %.4f", f);

        injen = 1'b1;
        #1000;
        freq(0, 20000.0, f);
        $display("model_test nodata_mhz = %.3f", f);

        run = 1'b1;
        #20000;
        freq(0, 20000.0, f);
        $display("model_test locked_mhz = %.3f", f);

        // Data stop (s = 0): from the first rising edge after the last pulse, 31 bits later
        // the phase has drifted by -31 x 20 / 4899.5 = -0.1266 UI (the clock runs ahead of the
        // bit grid, so its edges come earlier on it).
        tstop = TBIT * $ceil($realtime / TBIT) + 0.5 * TBIT;
        #(tstop - $realtime) run = 1'b0;
        @(posedge ck);
        #1;
        ta = edge_t;
        u0 = grid(ta);
        tend = ta + 31 * TBIT;
        #(tend - $realtime);
        u1 = grid(edge_t) + (tend - edge_t) * (1.0 / TBIT - 2.0 / (edge_t - edge_p));
        d = u1 - u0;
        d = d - $floor(d + 0.5);
        $display("model_test cid_s0_ui = %.4f", d);
        $finish;
    end
endmodule
