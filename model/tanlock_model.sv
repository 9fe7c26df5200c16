// Timed phase model of the macro: the clock phase under injection from the EX-OR's pulses.
`timescale 1ps/1fs
module tanlock_model #(
    parameter real dt_ps = 1.0
) (
    input  logic [6:0] code,
    input  logic       injen,
    input  logic       din,
    output logic       ck,
    output logic       ckdiv
);
    localparam real PI = 3.14159265358979323846;

    real fr_mhz[0:127];
    real omega_l, psi_rad, latency_ps, pulse_ps, shift_mhz;
    bit  have_fr[0:127];
    bit  have_inj;

    // d phi / dt = 2 pi (f_fr(code) + shift * s(t)) - omega_L * s(t) * sin(2 phi - psi), phi in
    // radians, 2 pi per clock period = 2 UI; ck = 1 in the first half of each 2 pi period.
    real    phi;             // clock phase, rad (not wrapped)
    longint half;            // half periods completed: ck = 1 when even
    logic   s_on;            // EX-OR pulse, before the injen gate
    wire    s = s_on & injen;
    int     ndiv;

    // ---- parameters ---------------------------------------------------------------------------
    // +params=FILE, lines "KEY VALUE...", '#' comments: fr CODE MHZ (injection off; codes 0 and
    // 127 at least, linear between the codes listed), omega_l (injection strength, 1e9 rad/s),
    // psi_rad (phase of the injection), latency_ps (EX-OR to tail delay), pulse_ps (EX-OR pulse
    // width), shift_mhz. A missing file, fr missing at code 0 or 127, or an unparsed line is fatal.
    function automatic void read_params();
        string path, line, key, extra;
        int fd, n, c, lineno, hash, last;
        real v;
        bit have_om, have_psi, have_lat, have_pw, have_sh;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "tanlock_model: no +params=FILE");
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "tanlock_model: cannot open %s", path);
        omega_l = 0.0; psi_rad = 0.0; latency_ps = 0.0; pulse_ps = 0.0; shift_mhz = 0.0;
        {have_om, have_psi, have_lat, have_pw, have_sh} = '0;
        foreach (have_fr[i]) have_fr[i] = 1'b0;
        lineno = 0;
        while ($fgets(line, fd) > 0) begin
            lineno++;
            hash = -1;
            for (int i = 0; i < line.len(); i++) if (line[i] == "#") begin hash = i; break; end
            if (hash == 0) line = "";
            else if (hash > 0) line = line.substr(0, hash - 1);
            key = "";
            n = $sscanf(line, "%s", key);
            if (n <= 0 || key == "") continue;
            extra = "";
            if (key == "fr") begin
                n = $sscanf(line, "%s %d %f %s", key, c, v, extra);
                if (n != 3 || c < 0 || c > 127 || v <= 0.0)
                    $fatal(1, "tanlock_model: %s line %0d: unparsed: %s", path, lineno, line);
                fr_mhz[c] = v;
                have_fr[c] = 1'b1;
            end else begin
                n = $sscanf(line, "%s %f %s", key, v, extra);
                if (n != 2) $fatal(1, "tanlock_model: %s line %0d: unparsed: %s", path, lineno, line);
                // An if chain: Icarus compares a string case item by width and misses it.
                if (key == "omega_l")         begin omega_l = v;    have_om = 1'b1; end
                else if (key == "psi_rad")    begin psi_rad = v;    have_psi = 1'b1; end
                else if (key == "latency_ps") begin latency_ps = v; have_lat = 1'b1; end
                else if (key == "pulse_ps")   begin pulse_ps = v;   have_pw = 1'b1; end
                else if (key == "shift_mhz")  begin shift_mhz = v;  have_sh = 1'b1; end
                else $fatal(1, "tanlock_model: %s line %0d: unknown key %s", path, lineno, key);
            end
        end
        $fclose(fd);
        if (!have_fr[0] || !have_fr[127]) $fatal(1, "tanlock_model: %s: fr needs codes 0 and 127", path);
        have_inj = have_om && have_psi && have_lat && have_pw && have_sh;
        // Linear interpolation between the listed codes.
        last = 0;
        for (int k = 1; k < 128; k++) if (have_fr[k]) begin
            for (int j = last + 1; j < k; j++)
                fr_mhz[j] = fr_mhz[last] + (fr_mhz[k] - fr_mhz[last]) * (j - last) / (k - last);
            last = k;
        end
    endfunction

    // Frequency in cycles per ps. shift_mhz while s = 1: a pulse moves the injection tail from
    // the slave's read tail to the master's, so the locking range's centre sits off f_fr by
    // shift x the pulse density (design review R18), and a run of identical digits (s = 0) runs
    // at f_fr, the state calibration saw.
    function automatic real f_per_ps();
        return (fr_mhz[code] + (s === 1'b1 ? shift_mhz : 0.0)) * 1.0e-6;
    endfunction

    // ck and the divider follow the count of half periods.
    function automatic void update_ck();
        longint k;
        k = longint'($floor(phi / PI));
        while (half < k) begin
            half++;
            if (half % 2 == 0) begin         // a rising ck edge
                ndiv = (ndiv + 1) % 16;
                if (ndiv == 0) ckdiv = ~ckdiv;
            end
        end
        ck = (half % 2 == 0);
    endfunction

    // EX-OR pulses: transport delays, so a pulse per data transition; s = 1 for pulse_ps after
    // each din transition delayed by latency_ps, only while injen = 1. A transition with injen = 1
    // and an injection key missing is fatal.
    always @(din) begin
        if (injen === 1'b1 && !have_inj)
            $fatal(1, "tanlock_model: injection on but omega_l, psi_rad, latency_ps, pulse_ps or shift_mhz missing");
        s_on <= #(latency_ps) 1'b1;
        s_on <= #(latency_ps + pulse_ps) 1'b0;
    end

    initial begin
        real t_next, t0, f, el;
        read_params();
        phi = 0.0; half = 0; ndiv = 0;
        ck = 1'b1; ckdiv = 1'b0; s_on = 1'b0;
        #0;
        forever begin
            if ($isunknown(code) || $isunknown(injen)) begin
                // No frequency to run at (before a reset, say): the phase holds.
                @(code or injen);
            end else if (s === 1'b1) begin
                // An EX-OR pulse is on: phi stepped by dt_ps (forward Euler); omega_l is in
                // 1e9 rad/s and time in ps, hence the 1e-3.
                #(dt_ps);
                phi = phi + (2.0 * PI * f_per_ps()
                             - omega_l * 1.0e-3 * $sin(2.0 * phi - psi_rad)) * dt_ps;
                update_ck();
            end else begin
                // s = 0: phi is linear in time. Wait for the next half-period boundary (or, with
                // injection on, for s, code or injen to change) and advance phi exactly.
                f = f_per_ps();
                t_next = ((half + 1) * PI - phi) / (2.0 * PI * f);
                if (t_next < 1.0e-3) t_next = 1.0e-3;
                t0 = $realtime;
                if (injen === 1'b1) begin
                    fork
                        begin #(t_next); end
                        begin @(s or code or injen); end
                    join_any
                    disable fork;
                end else begin
                    // Injection off: a code step takes effect at the next boundary, at most
                    // half a clock period late (the DAC settles over nanoseconds anyway).
                    #(t_next);
                end
                el = $realtime - t0;
                if (el >= t_next) phi = (half + 1) * PI;
                else phi = phi + 2.0 * PI * f * el;
                update_ck();
            end
        end
    end
endmodule
