// Pitskim column, analog real-number model

`timescale 1ns / 1ps

module pitskim_column_analog #(
`include "column_parameters.svh"
) (
    input  real        vcm,
    input  real        vref,
    input  real        r_pixel,
    input  logic       ctia_rst,
    input  logic       sh_smp,
    input  logic       cmp_clk,
    input  logic       pix_on,
    input  logic       test_on,
    input  logic       fix_on,
    input  logic [7:0] code,
    output real        out,
    output real        held,
    output logic       cmp
);

    localparam real SECONDS_PER_UNIT = 1.0e-9;

    real vg;
    real current;
    real charge;
    real out_start;
    real last_time;
    logic resetting;

    function automatic real clamp(input real level);
        if (level < OUT_LOW) return OUT_LOW;
        if (level > OUT_HIGH) return OUT_HIGH;
        return level;
    endfunction

    function automatic real dac_sink(input logic [7:0] value);
        dac_sink = I_ZERO;
        if (value[0]) dac_sink += I_BIT0;
        if (value[1]) dac_sink += I_BIT1;
        if (value[2]) dac_sink += I_BIT2;
        if (value[3]) dac_sink += I_BIT3;
        if (value[4]) dac_sink += I_BIT4;
        if (value[5]) dac_sink += I_BIT5;
        if (value[6]) dac_sink += I_BIT6;
        if (value[7]) dac_sink += I_BIT7;
    endfunction

    // Net current leaving vg; it charges Cint and raises out
    // A pixel of zero ohms is a short, so only the switch limits it. An open pixel passes nothing.
    function automatic real net_current(input real ground);
        real pixel;
        pixel = 0.0;
        if (pix_on && r_pixel < 1.0e12) pixel = ground / (r_pixel + RON_PIXEL);
        if (test_on) pixel += ground / R_TEST;
        net_current = pixel + dac_sink(code) - (V_BLIND - ground) / R_BLIND;
        if (fix_on) net_current -= I_FIX;
    endfunction

    initial begin
        current   = 0.0;
        charge    = 0.0;
        out_start = 0.0;
        last_time = 0.0;
        resetting = 1'b1;
        held      = 0.0;
        cmp       = 1'b0;
    end

    // Integrate piecewise between input events
    // The charge taken at the old current is booked before anything else moves, so a code or
    // pixel change inside a window counts from its own instant.
    always @(ctia_rst, code, pix_on, test_on, fix_on, r_pixel, vcm) begin
        real now;
        now = $realtime * SECONDS_PER_UNIT;
        charge += current * (now - last_time);
        last_time = now;
        vg = vcm + VG_OFFSET;
        current = net_current(vg);

        if (ctia_rst !== 1'b0) begin
            resetting = 1'b1;
            charge    = 0.0;
            out_start = vg;
        end else if (resetting) begin
            resetting = 1'b0;
            charge    = 0.0;
            out_start = vg + RESET_STEP;
        end
        out = clamp(out_start + charge / CINT);
        if (sh_smp) held = out;
    end

    // Hold with the pedestal of the level held
    always @(negedge sh_smp) begin
        real level;
        level = clamp(out_start + (charge + current * ($realtime * SECONDS_PER_UNIT - last_time)) / CINT);
        out = level;
        held = level + PEDESTAL + PEDESTAL_SLOPE * (level - vref);
    end

    // Strobe the comparator
    always @(posedge cmp_clk) cmp <= (held > vref + CMP_OFFSET);

endmodule
