// Pitskim column, real-number model with its search logic

`timescale 1ns / 1ps

module pitskim_column #(
    parameter int  WATCHDOG_CYCLES = 64,
`include "column_parameters.svh"
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal,
    input  logic       integ,
    input  logic       test,
    input  logic [7:0] test_code,
    input  real        vcm,
    input  real        vref,
    input  real        r_pixel,
    output real        held,
    output logic [7:0] code,
    output logic       done,
    output logic       stalled
);

    logic ctia_rst;
    logic sh_smp;
    logic cmp_clk;
    logic pix_on;
    logic test_on;
    logic fix_on;
    logic cmp;
    real  out;

    sar_logic #(
        .WATCHDOG_CYCLES(WATCHDOG_CYCLES)
    ) logic_core (
        .clk      (clk),
        .rst_n    (rst_n),
        .cal      (cal),
        .integ    (integ),
        .test     (test),
        .cmp      (cmp),
        .test_code(test_code),
        .ctia_rst (ctia_rst),
        .sh_smp   (sh_smp),
        .cmp_clk  (cmp_clk),
        .pix_on   (pix_on),
        .test_on  (test_on),
        .fix_on   (fix_on),
        .done     (done),
        .stalled  (stalled),
        .code     (code)
    );

    pitskim_column_analog #(
        .VG_OFFSET     (VG_OFFSET),
        .RON_PIXEL     (RON_PIXEL),
        .R_TEST        (R_TEST),
        .V_BLIND       (V_BLIND),
        .R_BLIND       (R_BLIND),
        .I_FIX         (I_FIX),
        .I_ZERO        (I_ZERO),
        .I_BIT0        (I_BIT0),
        .I_BIT1        (I_BIT1),
        .I_BIT2        (I_BIT2),
        .I_BIT3        (I_BIT3),
        .I_BIT4        (I_BIT4),
        .I_BIT5        (I_BIT5),
        .I_BIT6        (I_BIT6),
        .I_BIT7        (I_BIT7),
        .CINT          (CINT),
        .RESET_STEP    (RESET_STEP),
        .PEDESTAL      (PEDESTAL),
        .PEDESTAL_SLOPE(PEDESTAL_SLOPE),
        .CMP_OFFSET    (CMP_OFFSET),
        .OUT_LOW       (OUT_LOW),
        .OUT_HIGH      (OUT_HIGH)
    ) analog (
        .vcm     (vcm),
        .vref    (vref),
        .r_pixel (r_pixel),
        .ctia_rst(ctia_rst),
        .sh_smp  (sh_smp),
        .cmp_clk (cmp_clk),
        .pix_on  (pix_on),
        .test_on (test_on),
        .fix_on  (fix_on),
        .code    (code),
        .out     (out),
        .held    (held),
        .cmp     (cmp)
    );

endmodule
