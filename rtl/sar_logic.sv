// Pitskim search logic

`timescale 1ns / 1ps

module sar_logic #(
    parameter int WATCHDOG_CYCLES = 64
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal,
    input  logic       integ,
    input  logic       test,
    input  logic       cmp,
    input  logic [7:0] test_code,
    output logic       ctia_rst,
    output logic       sh_smp,
    output logic       cmp_clk,
    output logic       pix_on,
    output logic       test_on,
    output logic       fix_on,
    output logic       done,
    output logic       stalled,
    output logic [7:0] code
);

    localparam logic [7:0] MID_SCALE = 8'h80;

    logic       integ_q;
    logic       cal_meta, cal_sync;
    logic       strobe_q;
    logic       test_q;
    logic [7:0] test_code_q;
    logic       searching;
    logic       armed;
    logic       hold_off;
    logic       trim_valid;
    logic       keep_trial;
    logic       done_q;
    logic [7:0] trial;
    logic [7:0] trim;
    logic [2:0] bit_index;
    logic [6:0] idle_cycles;

    logic reset_closed;
    logic slot;
    logic watchdog_expired;
    logic start_search;
    logic [7:0] decided;

    // Integration window and reset
    // The reset opens as soon as integ rises and closes on the first clk rise after it falls.
    assign sh_smp       = integ;
    assign ctia_rst     = ~integ & ~integ_q;
    assign reset_closed = ~integ & ~integ_q;

    // Decision slot: the clk rise after the comparator strobe
    assign slot = strobe_q;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integ_q  <= 1'b0;
            strobe_q <= 1'b0;
            cal_meta <= 1'b0;
            cal_sync <= 1'b0;
        end else begin
            integ_q  <= integ;
            strobe_q <= integ_q & ~integ;
            cal_meta <= cal;
            cal_sync <= cal_meta;
        end
    end

    assign cmp_clk = strobe_q;

    // Test mode, taken only while the reset is closed
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            test_q      <= 1'b0;
            test_code_q <= 8'h00;
        end else if (reset_closed) begin
            test_q      <= test;
            test_code_q <= test_code;
        end
    end

    assign pix_on  = ~test_q;
    assign test_on = test_q;
    assign fix_on  = ~test_q;

    // Successive approximation, MSB first
    assign watchdog_expired = searching && (idle_cycles == 7'(WATCHDOG_CYCLES - 1));
    assign start_search     = cal_sync && armed;

    always_comb begin
        decided = trial;
        if (cmp) decided[bit_index] = 1'b0;
        if (bit_index != 3'd0) decided[bit_index - 3'd1] = 1'b1;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            searching   <= 1'b0;
            armed       <= 1'b1;
            hold_off    <= 1'b0;
            trim_valid  <= 1'b0;
            keep_trial  <= 1'b0;
            done_q      <= 1'b0;
            stalled     <= 1'b0;
            trial       <= MID_SCALE;
            trim        <= MID_SCALE;
            bit_index   <= 3'd7;
            idle_cycles <= 7'd0;
        end else begin
            // Re-arm whenever cal is seen low; a running search is then abandoned at its next slot.
            if (!cal_sync) armed <= 1'b1;

            if (searching && !slot) idle_cycles <= idle_cycles + 7'd1;
            else idle_cycles <= 7'd0;

            // done is set and cleared with the state it reports, on the same edge as the code, so
            // that it never pulses while armed and searching change together.
            // A search that is due clears it at once.
            if (start_search) done_q <= 1'b0;

            if (reset_closed && keep_trial) begin
                keep_trial <= 1'b0;
                done_q     <= trim_valid & ~start_search;
            end

            if (watchdog_expired) begin
                // Integration windows stopped arriving: abandon and return to the last trim code.
                // With integ stuck high the trial code stays until the reset closes, so the code
                // never moves inside an open window.
                searching  <= 1'b0;
                stalled    <= 1'b1;
                keep_trial <= ~reset_closed;
                done_q     <= trim_valid & reset_closed & ~start_search;
            end else if (slot) begin
                if (test_q) begin
                    // A search cut off by test mode starts again once test falls, if cal stays high.
                    if (searching) begin
                        armed  <= 1'b1;
                        done_q <= 1'b0;
                    end
                    searching <= 1'b0;
                    hold_off  <= 1'b1;
                end else if (hold_off) begin
                    // The first window after test mode runs with the fixed source still settling.
                    hold_off <= 1'b0;
                end else if (searching && armed && !cal_sync) begin
                    searching <= 1'b0;
                    done_q    <= trim_valid;
                end else if (start_search) begin
                    searching <= 1'b1;
                    armed     <= 1'b0;
                    stalled   <= 1'b0;
                    trial     <= MID_SCALE;
                    bit_index <= 3'd7;
                end else if (searching) begin
                    trial <= decided;
                    if (bit_index == 3'd0) begin
                        trim       <= decided;
                        trim_valid <= 1'b1;
                        searching  <= 1'b0;
                        done_q     <= 1'b1;
                    end else begin
                        bit_index <= bit_index - 3'd1;
                    end
                end
            end
        end
    end

    // Code in use: it changes only at slots and reset-closed edges
    assign code = test_q ? test_code_q : ((searching | keep_trial) ? trial : trim);

    assign done = done_q & ~test_q;

endmodule
