// Column FPN run

`timescale 1ns / 1ps

module tb_fpn;
    parameter int N = 150;          // columns (make fpn: 150; fewer for a smoke run)
    localparam real VCM = 0.9;      // vcm = vdark, as the benches hold them

    logic clk = 1'b0, rst_n = 1'b0, en = 1'b0;
    logic [N-1:0] ready;
    string pfile, cfile;
    integer seed0, noise = 1;

    always #50 clk = ~clk;          // 10 MHz

    initial begin
        if (!$value$plusargs("params=%s", pfile))  $fatal(1, "tb_fpn: no +params=");
        if (!$value$plusargs("columns=%s", cfile)) $fatal(1, "tb_fpn: no +columns=");
        if (!$value$plusargs("seed=%d", seed0))    $fatal(1, "tb_fpn: no +seed=");
        void'($value$plusargs("noise=%d", noise));  // 0: the same run without temporal noise
    end

    for (genvar k = 0; k < N; k++) begin : col
        logic       az_i, dh, swap, strobe, cal, cmp, sat, codeh;
        logic [4:0] d, code;
        logic [2:0] bank;
        real        out;
        real        vos_mm, vosc_mm, gerr, v_before, v_after;

        coltrim_ctrl #(.REF_CODE(5'd16)) ctrl (
            .clk, .rst_n, .en, .az(1'b0), .gain(2'b11), .cmp, .az_i, .d, .bank, .swap, .strobe,
            .ready(ready[k]), .code, .codeh, .sat, .dh, .cal);
        coltrim_chan #(.REF_CODE(16)) chan (
            .az_i, .d, .dh, .bank, .swap, .strobe, .cal, .vin(0.0), .vcm(VCM), .vdark(VCM),
            .out, .cmp);

        initial begin : setup
            integer fd, n, j;
            real a, b, c;
            chan.t_upd = 0.0;       // the comparator reads out exactly; no refresh needed
            #1;
            chan.load_fit(pfile);
            fd = $fopen(cfile, "r");
            if (fd == 0) $fatal(1, "tb_fpn: cannot open %s", cfile);
            for (j = 0; j <= k; j++) begin
                n = $fscanf(fd, "%f %f %f\n", a, b, c);
                if (n != 3) $fatal(1, "tb_fpn: column %0d: no line in %s", k, cfile);
            end
            $fclose(fd);
            vos_mm = a; vosc_mm = b; gerr = c;
            chan.set_column(vos_mm, vosc_mm, gerr);
            chan.set_noise(noise != 0, seed0 + k);
            v_before = chan.out_static(16, 1'b0, 0.0) - VCM;
        end

        initial begin : report
            wait (&ready);
            #(1000 + k);
            v_after = chan.out_static(code, codeh, 0.0) - VCM;   // the held value, code - codeh/2
            $display("col %0d %.9e %.9e %.9e %.9e %.9e %0d %0d %0d %.9e", k, vos_mm, vosc_mm, gerr,
                     chan.gain(7), v_before, code, codeh, sat, v_after);
        end
    end

    initial begin
        #1000 rst_n = 1'b1;
        #1000 en = 1'b1;
        fork
            begin wait (&ready); #(2000); $display("done %0.3f us", $realtime / 1000.0); $finish; end
            begin #40000; $fatal(1, "tb_fpn: not all columns ready within 38 us of en"); end
        join
    end
endmodule
