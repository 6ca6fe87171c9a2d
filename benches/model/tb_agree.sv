// Model agreement run
// Drives one coltrim_chan at the bank of +bank= through the events of +events= ("az T B",
// "vin T V", "read T"; times in s), printing "out T V" at each read; with +settle=1, then the
// model's own settling of a 1 V step at x12.

`timescale 1ns / 1ps

module tb_agree;
    logic       az_i = 1'b1;
    logic [4:0] d = 5'd16;
    logic       dh = 1'b0, swap = 1'b0, strobe = 1'b0, cal = 1'b0;
    logic [2:0] bank = 3'b111;
    real        vin = 0.0, vcm = 0.9, vdark = 0.9, out;
    logic       cmp;

    coltrim_chan u (.az_i, .d, .dh, .bank, .swap, .strobe, .cal, .vin, .vcm, .vdark, .out, .cmp);

    string  pfile, efile, kind;
    integer fd, n, b, settle = 0, nread = 0;
    real    t, v, step, vf, t_last, tk;

    initial begin
        if (!$value$plusargs("params=%s", pfile)) $fatal(1, "tb_agree: no +params=");
        if (!$value$plusargs("events=%s", efile)) $fatal(1, "tb_agree: no +events=");
        if (!$value$plusargs("bank=%d", b)) $fatal(1, "tb_agree: no +bank=");
        void'($value$plusargs("settle=%d", settle));
        bank = 3'(b);
        u.load_fit(pfile);
        fd = $fopen(efile, "r");
        if (fd == 0) $fatal(1, "tb_agree: cannot open %s", efile);
        while (!$feof(fd)) begin
            n = $fscanf(fd, "%s %f", kind, t);
            if (n == 2) begin
                if (t * 1.0e9 > $realtime) #(t * 1.0e9 - $realtime);
                if (kind == "vin") begin
                    n = $fscanf(fd, "%f", v);
                    if (n != 1) $fatal(1, "tb_agree: vin at %g s without a value", t);
                    vin = v;
                end else if (kind == "az") begin
                    n = $fscanf(fd, "%d", b);
                    if (n != 1) $fatal(1, "tb_agree: az at %g s without a value", t);
                    az_i = b[0];
                end else if (kind == "read") begin
                    $display("out %.9e %.9e", $realtime * 1.0e-9, u.v_at($realtime * 1.0e-9));
                    nread++;
                end else $fatal(1, "tb_agree: unknown event %s", kind);
            end else if (n != -1 && !$feof(fd)) $fatal(1, "tb_agree: bad line in %s", efile);
        end
        $fclose(fd);
        $display("reads = %0d", nread);
        if (settle != 0) begin
            // settling of a 1 V output step at x12: AZ, then vin for +1 V at out
            bank = 3'b111;
            vin = 0.0;
            az_i = 1'b1;
            #2000 az_i = 1'b0;
            #1000 step = 1.0;
            vf = u.out_static(16, 1'b0, -step / u.gain(7));
            vin = -step / u.gain(7);
            t = $realtime * 1.0e-9;
            #1;                                   // the model takes the new target
            t_last = 0.0;
            for (int k = 0; k <= 50000; k++) begin
                tk = t + k * 1.0e-10;
                if ((u.v_at(tk) - vf) > 1.0e-3 * step || (vf - u.v_at(tk)) > 1.0e-3 * step)
                    t_last = (k + 1) * 1.0e-10;
            end
            if (t_last >= 5.0e-6) $fatal(1, "tb_agree: no settling within 5 us");
            $display("t_settle_us = %.6f", t_last * 1.0e6);
            $display("gain_x12 = %.6f", u.gain(7));
        end
        $finish;
    end
endmodule
