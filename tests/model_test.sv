`timescale 1ps/1fs
// Known-answer tests of the phase model (model/tanlock_model.sv), run by tests/model_test.tcl
// with a parameter file that puts f_fr at 4919.5 MHz at every code (20 MHz above half the
// bit rate), shift_mhz 0, omega_l 2 Grad/s, psi 0, latency 0, pulse 50 ps.
//   1. injection off: ck at 4919.5 MHz, ckdiv at ck / 32;
//   2. injection on, no data transitions (s = 0): ck runs as with injection off (the drift
//      through identical digits is then 31 x 20 / 4899.5 = 0.127 UI, doc/model.md);
//   3. injection on, 1010 data at 9.799 Gb/s (a pulse every bit): ck locks at 4899.5 MHz.
// Prints "model_test NAME = VALUE" lines; tests/model_test.tcl judges them.
module model_test;
    localparam real FB_GHZ = 9.799;
    localparam realtime TBIT = 1.0e3 / FB_GHZ;   // ps
    logic [6:0] code = 7'd64;
    logic injen = 1'b0, din = 1'b0, run = 1'b0;
    logic ck, ckdiv;
    tanlock_model m (.code, .injen, .din, .ck, .ckdiv);

    always #(TBIT) if (run) din = ~din;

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
        real f;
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
        $finish;
    end
endmodule
