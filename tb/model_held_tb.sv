// Model held output at one code

`timescale 1ns / 1ps

module model_held_tb;

    logic       ctia_rst = 1'b1;
    logic       sh_smp = 1'b0;
    logic       cmp_clk = 1'b0;
    logic [7:0] code;
    real        vcm = 0.5;
    real        vref = 0.95;
    real        r_pixel;
    real        out;
    real        held;
    logic       cmp;
    int         value;

    pitskim_column_analog #(
`include "column_params.svh"
    ) analog (
        .vcm     (vcm),
        .vref    (vref),
        .r_pixel (r_pixel),
        .ctia_rst(ctia_rst),
        .sh_smp  (sh_smp),
        .cmp_clk (cmp_clk),
        .pix_on  (1'b1),
        .test_on (1'b0),
        .fix_on  (1'b1),
        .code    (code),
        .out     (out),
        .held    (held),
        .cmp     (cmp)
    );

    // One window on the column's timing: reset open for 20 us, hold, strobe 0.5 us later
    initial begin
        if (!$value$plusargs("code=%d", value) || !$value$plusargs("r_pixel=%f", r_pixel)) begin
            $display("model_held_tb: give +code=N and +r_pixel=OHMS");
            $fatal(1);
        end
        code = value[7:0];

        #5000;
        ctia_rst = 1'b0;
        sh_smp = 1'b1;
        #20000;
        sh_smp = 1'b0;
        #500;
        cmp_clk = 1'b1;
        #1;
        $display("held_v = %.9f", held);
        $display("cmp = %0d", cmp);
        $finish;
    end

endmodule
