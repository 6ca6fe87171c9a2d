// Channel model

`timescale 1ns / 1ps

module coltrim_chan #(
    parameter int REF_CODE = 16
) (
    input  logic       az_i,
    input  logic [4:0] d,
    input  logic       dh,
    input  logic [2:0] bank,
    input  logic       swap,
    input  logic       strobe,
    input  logic       cal,
    input  real        vin,
    input  real        vcm,
    input  real        vdark,
    output real        out,
    output logic       cmp
);

    // ---- parameters (SI units), an ideal channel until load()
    real a0      = 1.0e9;       // OTA dc gain, V/V
    real beta    = 2.0 / 26.0;  // feedback factor at x12 (Cf / all of x)
    real cu_cf   = 0.5;         // one Cin unit over Cf (Cu / 2 Cu)
    real cin_cf [0:7];          // Cin/Cf per bank setting
    real tau     = 100.0e-9;    // amplify time constant, s
    real tau_az  = 100.0e-9;    // AZ time constant, s
    real slew    = 10.0e6;      // V/s
    real v_az    = 0.0;         // out - vcm in AZ, V
    real vos_u   = 0.0;         // untrimmed output offset at REF_CODE, V
    real w [0:4];               // output step of each trim bit, V
    real w_half  = 0.8e-3;      // half-step plate, V
    real vos_c   = 0.0;         // comparator offset, V
    real sig_c   = 0.0;         // comparator noise, V rms
    real sig_az  = 0.0;         // frozen AZ sample at out, V rms
    real sig_amp = 0.0;         // amplify noise at a strobe, V rms
    real t_dec   = 30.0e-9;     // decision delay, s
    real t_upd   = 1.0e-9;      // refresh of the out port (up to one t_upd old), s; 0: on changes only

    // ---- the column's own mismatch and noise
    real    vos_u_col = 0.0;
    real    vos_c_col = 0.0;
    real    gerr_col  = 0.0;
    bit     noise_on  = 1'b0;
    integer seed_v    = 1;

    // ---- state
    real    n_az  = 0.0;        // frozen AZ sample of this amplify phase
    real    t0    = 0.0;        // start of the present segment, s
    real    v0    = 0.0;        // out at t0
    real    vt    = 0.0;        // target of the segment
    real    tau_s = 100.0e-9;   // time constant of the segment
    logic [4:0] d_az  = 5'(REF_CODE);  // code when the AZ switch opened
    logic       dh_az = 1'b0;
    logic       dec   = 1'b0;

    initial begin
        for (int b = 0; b < 5; b++) w[b] = 1.6e-3 * (2.0 ** b);
        set_banks();
        cmp = 1'b0;
    end

    // Cin = 4 Cu + 4 Cu bank0 + 8 Cu bank1 + 8 Cu bank2
    function automatic real cin_units(input int k);
        return 4.0 + 4.0 * k[0] + 8.0 * k[1] + 8.0 * k[2];
    endfunction

    task automatic set_banks();
        for (int k = 0; k < 8; k++) cin_cf[k] = cu_cf * cin_units(k);
    endtask

    function automatic real now_s();
        return $realtime * 1.0e-9;
    endfunction

    // beta at a bank: the parasitic share of x (trim units, Cgg, wiring) is the x12 fit's
    function automatic real beta_at(input int k);
        real cp_cf;
        cp_cf = 1.0 / beta - 1.0 - cin_cf[7];
        return 1.0 / (1.0 + cin_cf[k] + cp_cf);
    endfunction

    // gain: G = (Cin/Cf) / (1 + 1/(A0 beta)) (1 + gain_err)
    function automatic real gain(input int k);
        return cin_cf[k] / (1.0 + 1.0 / (a0 * beta_at(k))) * (1.0 + gerr_col);
    endfunction

    // trim: sum_b (d_b - d_az_b) w_b
    function automatic real trim(input logic [4:0] code);
        real s;
        s = 0.0;
        for (int b = 0; b < 5; b++) s += (real'(code[b]) - real'(d_az[b])) * w[b];
        return s;
    endfunction

    // amplify: out_static = vcm + vos_u - G vin - trim + dh w_half
    function automatic real out_static(input int code, input bit dh_, input real vin_);
        return vcm + vos_u + vos_u_col - gain(bank) * vin_ - trim(5'(code))
               + (real'(dh_) - real'(dh_az)) * w_half;
    endfunction

    // settling: dv/dt = clamp((vt - v)/tau, -slew, +slew), exact from t0
    function automatic real v_at(input real t);
        real e, dt, ts, sgn;
        e   = vt - v0;
        dt  = t - t0;
        sgn = (e < 0.0) ? -1.0 : 1.0;
        if (sgn * e > slew * tau_s) begin
            ts = (sgn * e - slew * tau_s) / slew;   // slewing line
            if (dt < ts) return v0 + sgn * slew * dt;
            return vt - sgn * slew * tau_s * $exp(-(dt - ts) / tau_s);
        end
        return vt - e * $exp(-dt / tau_s);          // exponential
    endfunction

    function automatic real randn();
        return $dist_normal(seed_v, 0, 1000000) / 1.0e6;
    endfunction

    // new target from the present inputs; the segment starts where out is now
    task automatic retarget();
        real t;
        t  = now_s();
        v0 = v_at(t);
        t0 = t;
        if (az_i) begin
            vt    = vcm + v_az;                     // AZ: OTA in unity gain
            tau_s = tau_az;
        end else begin
            vt    = out_static(d, dh, vin) + n_az;
            tau_s = tau;
        end
        out = v0;
    endtask

    // AZ switch opens: the frozen sample and the code are held
    logic az_q = 1'b0;
    always @(az_i or d or dh or bank or vin or vcm) begin
        if (az_q === 1'b1 && az_i === 1'b0) begin
            d_az  = d;
            dh_az = dh;
            n_az  = noise_on ? sig_az * randn() : 0.0;
        end
        az_q = az_i;
        retarget();
    end

    initial forever begin
        if (t_upd > 0.0) #(t_upd * 1.0e9);
        else @(az_i or d or dh or bank or vin or vcm);
        out = v_at(now_s());
    end

    // comparator: cmp = (in+ - in- + vos_c + sig_c n) > 0, t_dec after the strobe
    always @(posedge strobe) if (cal) begin : decide
        real v, n_amp, n_c, inp, inn;
        v     = v_at(now_s());
        n_amp = noise_on ? sig_amp * randn() : 0.0;
        n_c   = noise_on ? sig_c * randn() : 0.0;
        inp   = swap ? vdark : v + n_amp;
        inn   = swap ? v + n_amp : vdark;
        dec   = (inp - inn + vos_c + vos_c_col + n_c) > 0.0;
        cmp  <= #(t_dec * 1.0e9) dec;
    end

    // ---- run-time parameters
    task automatic load(input string file);
        integer fd, n;
        string  name;
        real    val;
        fd = $fopen(file, "r");
        if (fd == 0) $fatal(1, "coltrim_chan: cannot open %s", file);
        while (!$feof(fd)) begin
            n = $fscanf(fd, "%s %f\n", name, val);
            if (n == 2) begin
                if      (name == "a0")         a0        = val;
                else if (name == "beta")       beta      = val;
                else if (name == "cu_cf")      begin cu_cf = val; set_banks(); end
                else if (name == "cin_cf_000") cin_cf[0] = val;
                else if (name == "cin_cf_001") cin_cf[1] = val;
                else if (name == "cin_cf_011") cin_cf[3] = val;
                else if (name == "cin_cf_111") cin_cf[7] = val;
                else if (name == "tau")        tau       = val;
                else if (name == "tau_az")     tau_az    = val;
                else if (name == "slew")       slew      = val;
                else if (name == "v_az")       v_az      = val;
                else if (name == "vos_u")      vos_u     = val;
                else if (name == "w0")         w[0]      = val;
                else if (name == "w1")         w[1]      = val;
                else if (name == "w2")         w[2]      = val;
                else if (name == "w3")         w[3]      = val;
                else if (name == "w4")         w[4]      = val;
                else if (name == "w_half")     w_half    = val;
                else if (name == "vos_c")      vos_c     = val;
                else if (name == "sig_c")      sig_c     = val;
                else if (name == "sig_az")     sig_az    = val;
                else if (name == "sig_amp")    sig_amp   = val;
                else if (name == "t_dec")      t_dec     = val;
                // other names: figures the model does not use
            end else if (n != -1) begin
                void'($fgets(name, fd));            // a comment or a bad line
            end
        end
        $fclose(fd);
        retarget();
    endtask

    // a column's own mismatch, about the loaded values
    task automatic set_column(input real vos_u, input real vos_c, input real gain_err);
        vos_u_col = vos_u;
        vos_c_col = vos_c;
        gerr_col  = gain_err;
        retarget();
    endtask

    task automatic set_noise(input bit on, input int seed);
        noise_on = on;
        seed_v   = seed;
    endtask

endmodule
