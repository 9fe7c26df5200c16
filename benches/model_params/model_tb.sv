`timescale 1ps/1fs
// Self-check bench of the injection parameters (bench script benches/model_params.tcl): the
// phase model at one code, injection on, driven by 1010 data (a transition every UI) from
// tdata on, as the transistor lock decks drive the EX-OR. It prints the time of every rising
// ck edge from twin to tstop, the edges that the script reads as the locked phase.
//
//   vvp model_tb.vvp +params=FILE +code=N +ui_ps=UI +tdata_ps=T0 +twin_ps=TW +tstop_ps=TS
//
// Prints "RISE <ps>" lines, then "DONE <count>". A missing plusarg is fatal.
module model_params_tb;
    logic [6:0] code;
    logic       injen, din;
    wire        ck, ckdiv;
    real        ui_ps, tdata_ps, twin_ps, tstop_ps;
    int         code_i, nrise;

    tanlock_model dut (.code(code), .injen(injen), .din(din), .ck(ck), .ckdiv(ckdiv));

    initial begin
        longint k;
        if (!$value$plusargs("code=%d", code_i)) $fatal(1, "model_tb: no +code");
        if (!$value$plusargs("ui_ps=%f", ui_ps)) $fatal(1, "model_tb: no +ui_ps");
        if (!$value$plusargs("tdata_ps=%f", tdata_ps)) $fatal(1, "model_tb: no +tdata_ps");
        if (!$value$plusargs("twin_ps=%f", twin_ps)) $fatal(1, "model_tb: no +twin_ps");
        if (!$value$plusargs("tstop_ps=%f", tstop_ps)) $fatal(1, "model_tb: no +tstop_ps");
        code = code_i[6:0];
        injen = 1'b1;
        din = 1'b0;
        nrise = 0;
        // 1010 data: transition k at tdata + k UI, each time from k, so no rounding accumulates.
        k = 0;
        while (tdata_ps + k * ui_ps < tstop_ps) begin
            #(tdata_ps + k * ui_ps - $realtime);
            din = ~din;
            k++;
        end
        #(tstop_ps - $realtime);
        $display("DONE %0d", nrise);
        $finish;
    end

    always @(posedge ck) if ($realtime >= twin_ps && $realtime <= tstop_ps) begin
        $display("RISE %.4f", $realtime);
        nrise++;
    end
endmodule
