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
    real beta    = 2.0 / 26.0;  // feedback factor, Cf over all of x (the same at every gain)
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

    // the ideal channel: Cin = 4 Cu + 4 Cu bank0 + 8 Cu bank1 + 8 Cu bank2 over Cf = 2 Cu
    initial begin
        for (int b = 0; b < 5; b++) w[b] = 1.6e-3 * (2.0 ** b);
        for (int k = 0; k < 8; k++) cin_cf[k] = 2.0 + 2.0 * k[0] + 4.0 * k[1] + 4.0 * k[2];
        cmp = 1'b0;
    end

    // the settings that the ctrl never drives, from the banks of the four fitted ones:
    // A = 000, B = 001 - 000, C = 011 - 001, D = 111 - 011
    task automatic fill_banks();
        cin_cf[2] = cin_cf[3] - cin_cf[1] + cin_cf[0];
        cin_cf[4] = cin_cf[7] - cin_cf[3] + cin_cf[0];
        cin_cf[5] = cin_cf[7] - cin_cf[3] + cin_cf[1];
        cin_cf[6] = cin_cf[7] - cin_cf[1] + cin_cf[0];
    endtask

    function automatic real now_s();
        return $realtime * 1.0e-9;
    endfunction

    // gain: G = (Cin/Cf) / (1 + 1/(A0 beta)) (1 + gain_err); a disabled bank keeps its plates
    // on vcm, so all of x, and beta, is the same at every gain
    function automatic real gain(input int k);
        return cin_cf[k] / (1.0 + 1.0 / (a0 * beta)) * (1.0 + gerr_col);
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

    // settling: dv/dt = slew tanh((vt - v) / (slew tau)), the input pair's tanh; exact from t0:
    // e(t) = a asinh(sinh(e0 / a) exp(-dt / tau)), a = slew tau, in logs against overflow
    function automatic real lnsinh(input real x);           // x > 0
        return x + $ln(1.0 - $exp(-2.0 * x)) - $ln(2.0);
    endfunction
    function automatic real asinh_exp(input real l);
        if (l > 0.0) return l + $ln(1.0 + $sqrt(1.0 + $exp(-2.0 * l)));
        return $ln($exp(l) + $sqrt($exp(2.0 * l) + 1.0));
    endfunction
    function automatic real v_at(input real t);
        real e, dt, a, sgn;
        e   = vt - v0;
        dt  = t - t0;
        if (e == 0.0) return vt;
        sgn = (e < 0.0) ? -1.0 : 1.0;
        a   = slew * tau_s;
        return vt - sgn * a * asinh_exp(lnsinh(sgn * e / a) - dt / tau_s);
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

    // ---- run-time parameters: load() sets the names that a file holds, load_fit() needs them all
    localparam int NPAR = 22;
    logic [NPAR-1:0] seen = '0;

    function automatic string par_name(input int i);
        case (i)
            0: return "a0";
            1: return "beta";
            2: return "cin_cf_000";
            3: return "cin_cf_001";
            4: return "cin_cf_011";
            5: return "cin_cf_111";
            6: return "tau";
            7: return "tau_az";
            8: return "slew";
            9: return "v_az";
            10: return "vos_u";
            11: return "w0";
            12: return "w1";
            13: return "w2";
            14: return "w3";
            15: return "w4";
            16: return "w_half";
            17: return "vos_c";
            18: return "sig_c";
            19: return "sig_az";
            20: return "sig_amp";
            21: return "t_dec";
            default: return "";
        endcase
    endfunction

    task automatic load(input string file);
        integer fd, n;
        string  name;
        real    val;
        seen = '0;
        fd = $fopen(file, "r");
        if (fd == 0) $fatal(1, "coltrim_chan: cannot open %s", file);
        while (!$feof(fd)) begin
            n = $fscanf(fd, "%s %f\n", name, val);
            if (n == 2) begin
                if      (name == "a0")         begin a0 = val; seen[0] = 1'b1; end
                else if (name == "beta")       begin beta = val; seen[1] = 1'b1; end
                else if (name == "cin_cf_000") begin cin_cf[0] = val; seen[2] = 1'b1; end
                else if (name == "cin_cf_001") begin cin_cf[1] = val; seen[3] = 1'b1; end
                else if (name == "cin_cf_011") begin cin_cf[3] = val; seen[4] = 1'b1; end
                else if (name == "cin_cf_111") begin cin_cf[7] = val; seen[5] = 1'b1; end
                else if (name == "tau")        begin tau = val; seen[6] = 1'b1; end
                else if (name == "tau_az")     begin tau_az = val; seen[7] = 1'b1; end
                else if (name == "slew")       begin slew = val; seen[8] = 1'b1; end
                else if (name == "v_az")       begin v_az = val; seen[9] = 1'b1; end
                else if (name == "vos_u")      begin vos_u = val; seen[10] = 1'b1; end
                else if (name == "w0")         begin w[0] = val; seen[11] = 1'b1; end
                else if (name == "w1")         begin w[1] = val; seen[12] = 1'b1; end
                else if (name == "w2")         begin w[2] = val; seen[13] = 1'b1; end
                else if (name == "w3")         begin w[3] = val; seen[14] = 1'b1; end
                else if (name == "w4")         begin w[4] = val; seen[15] = 1'b1; end
                else if (name == "w_half")     begin w_half = val; seen[16] = 1'b1; end
                else if (name == "vos_c")      begin vos_c = val; seen[17] = 1'b1; end
                else if (name == "sig_c")      begin sig_c = val; seen[18] = 1'b1; end
                else if (name == "sig_az")     begin sig_az = val; seen[19] = 1'b1; end
                else if (name == "sig_amp")    begin sig_amp = val; seen[20] = 1'b1; end
                else if (name == "t_dec")      begin t_dec = val; seen[21] = 1'b1; end
                // other names: figures the model does not use
            end else if (n != -1) begin
                void'($fgets(name, fd));            // a comment or a bad line
            end
        end
        $fclose(fd);
        if (&seen[5:2]) fill_banks();               // all four fitted bank settings
        retarget();
    endtask

    // a fit's file: every parameter of the model, none left at the ideal channel's value
    task automatic load_fit(input string file);
        load(file);
        for (int i = 0; i < NPAR; i++)
            if (!seen[i]) $fatal(1, "coltrim_chan: %s has no %s", file, par_name(i));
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
