`timescale 1ps/1fs
// Bench of the phase model at one code, injection on (bench scripts benches/model_params.tcl
// and benches/detunefig.tcl). Data from tdata on: 1010 (a transition every UI, as the
// transistor lock decks of model_params drive the EX-OR), or, with +edges=FILE, a transition
// at tdata + K UI for each integer K listed in FILE, one a line, increasing (the whole-chain
// benches' PRBS7, tests/cases/prbs7.spice). It prints the time of every rising and falling
// ck edge from twin to tstop.
//
//   vvp model_tb.vvp +params=FILE +code=N +ui_ps=UI +tdata_ps=T0 +twin_ps=TW +tstop_ps=TS
//                    [+edges=FILE]
//
// Prints "RISE <ps>" and "FALL <ps>" lines, then "DONE <rising count>". A missing plusarg, an
// unreadable edge file or an unread or non-increasing line in it is fatal.
module model_params_tb;
    logic [6:0] code;
    logic       injen, din;
    wire        ck, ckdiv;
    real        ui_ps, tdata_ps, twin_ps, tstop_ps;
    int         code_i, nrise;
    string      epath;
    longint     ks[$];

    tanlock_model dut (.code(code), .injen(injen), .din(din), .ck(ck), .ckdiv(ckdiv));

    initial begin
        longint k, kl;
        int fd, n, lineno;
        string line;
        if (!$value$plusargs("code=%d", code_i)) $fatal(1, "model_tb: no +code");
        if (!$value$plusargs("ui_ps=%f", ui_ps)) $fatal(1, "model_tb: no +ui_ps");
        if (!$value$plusargs("tdata_ps=%f", tdata_ps)) $fatal(1, "model_tb: no +tdata_ps");
        if (!$value$plusargs("twin_ps=%f", twin_ps)) $fatal(1, "model_tb: no +twin_ps");
        if (!$value$plusargs("tstop_ps=%f", tstop_ps)) $fatal(1, "model_tb: no +tstop_ps");
        if ($value$plusargs("edges=%s", epath)) begin
            fd = $fopen(epath, "r");
            if (fd == 0) $fatal(1, "model_tb: cannot open %s", epath);
            lineno = 0;
            kl = -1;
            while ($fgets(line, fd) > 0) begin
                lineno++;
                n = $sscanf(line, "%d", k);
                if (n != 1 || k <= kl) $fatal(1, "model_tb: %s line %0d: unread: %s", epath, lineno, line);
                ks.push_back(k);
                kl = k;
            end
            $fclose(fd);
            if (ks.size() == 0) $fatal(1, "model_tb: no transitions in %s", epath);
        end
        code = code_i[6:0];
        injen = 1'b1;
        din = 1'b0;
        nrise = 0;
        if (ks.size() > 0) begin
            // listed transitions, each timed from its index, so no rounding accumulates
            foreach (ks[i]) begin
                if (tdata_ps + ks[i] * ui_ps >= tstop_ps) break;
                #(tdata_ps + ks[i] * ui_ps - $realtime);
                din = ~din;
            end
        end else begin
            // 1010 data: transition k at tdata + k UI
            k = 0;
            while (tdata_ps + k * ui_ps < tstop_ps) begin
                #(tdata_ps + k * ui_ps - $realtime);
                din = ~din;
                k++;
            end
        end
        #(tstop_ps - $realtime);
        $display("DONE %0d", nrise);
        $finish;
    end

    always @(posedge ck) if ($realtime >= twin_ps && $realtime <= tstop_ps) begin
        $display("RISE %.4f", $realtime);
        nrise++;
    end
    always @(negedge ck) if ($realtime >= twin_ps && $realtime <= tstop_ps)
        $display("FALL %.4f", $realtime);
endmodule
