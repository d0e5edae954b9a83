// Search logic reset test

`timescale 1ns / 1ps

module reset_tb;

    localparam time CLOCK_PERIOD = 1000;
    localparam time WINDOW = 20000;
    localparam time GAP = 4000;
    localparam int  CYCLES_PER_WINDOW = 24;
    localparam int  REPORT_LIMIT = 20;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       cal = 1'bx;
    logic       integ = 1'b0;
    logic       test = 1'bx;
    logic       cmp = 1'bx;
    logic [7:0] test_code = 8'hxx;
    bit         comparator_on = 1'b0;

    logic       ctia_rst;
    logic       sh_smp;
    logic       cmp_clk;
    logic       pix_on;
    logic       test_on;
    logic       fix_on;
    logic       done;
    logic       stalled;
    logic [7:0] code;

    real        vcm = 0.5;
    real        vref = 0.95;
    real        r_pixel = 100.0e3;
    real        column_held;
    logic [7:0] column_code;
    logic       column_done;
    logic       column_stalled;

    bit sampling = 1'b0;
    int unknowns = 0;
    int seed = 7;
    int reported = 0;

    sar_logic logic_core (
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

    pitskim_column #(
`include "column_params_tt.svh"
    ) column (
        .clk      (clk),
        .rst_n    (rst_n),
        .cal      (cal),
        .integ    (integ),
        .test     (test),
        .test_code(test_code),
        .vcm      (vcm),
        .vref     (vref),
        .r_pixel  (r_pixel),
        .held     (column_held),
        .code     (column_code),
        .done     (column_done),
        .stalled  (column_stalled)
    );

    // Clock from 2 us, so the reset at time 0 has no clock edge to lean on
    initial begin
        #2000;
        forever #(CLOCK_PERIOD / 2) clk = ~clk;
    end

    // Windows from 3 us, through every reset
    initial begin
        #3000;
        forever begin
            integ = 1'b1;
            #WINDOW;
            integ = 1'b0;
            #GAP;
        end
    end

    // Comparator of the bare logic: above code 150 the held output is taken as high
    always @(posedge cmp_clk) begin
        if (comparator_on) cmp <= (code > 8'd150);
    end

    // Unknown outputs, 1 ns after every clk edge and every reset assertion
    task automatic count_unknowns(input string when);
        logic [15:0] logic_bits;
        logic [9:0]  column_bits;
        int          found;
        logic_bits = {ctia_rst, sh_smp, cmp_clk, pix_on, test_on, fix_on, done, stalled, code};
        column_bits = {column_done, column_stalled, column_code};
        found = 0;
        foreach (logic_bits[index]) if (logic_bits[index] !== 1'b0 && logic_bits[index] !== 1'b1) found++;
        foreach (column_bits[index]) if (column_bits[index] !== 1'b0 && column_bits[index] !== 1'b1) found++;
        if (column_held != column_held) found++;

        if (found != 0) begin
            unknowns += found;
            if (reported < REPORT_LIMIT) begin
                $display("    %0d unknown at %.1f us (%s): logic %b, column %b, held %f",
                         found, $realtime / 1000.0, when, logic_bits, column_bits, column_held);
                $fflush();
            end
            reported++;
        end
    endtask

    always @(clk) begin
        #1;
        if (sampling) count_unknowns("clk edge");
    end

    always @(negedge rst_n) begin
        #1;
        count_unknowns("reset asserted");
    end

    // Inputs at random levels, unknown one cycle in three, while rst_n is low
    task automatic scramble_inputs(input int cycles);
        for (int cycle = 0; cycle < cycles; cycle++) begin
            @(negedge clk);
            if (cycle % 3 == 0) begin
                cal = 1'bx;
                test = 1'bz;
                cmp = 1'bx;
                test_code = 8'hxx;
            end else begin
                cal = 1'($random(seed));
                test = 1'($random(seed));
                cmp = 1'($random(seed));
                test_code = 8'($random(seed));
            end
        end
    endtask

    // Release on a clk fall with every input defined
    task automatic release_reset(input logic [7:0] value);
        @(negedge clk);
        cal = 1'b1;
        test = 1'b0;
        cmp = 1'b0;
        test_code = value;
        @(negedge clk);
        comparator_on = 1'b1;
        rst_n = 1'b1;
    endtask

    task automatic report(input string phase);
        $display("%s: %0d unknown output bits so far", phase, unknowns);
        $fflush();
    endtask

    initial begin
        // Reset at time 0 with the inputs unknown
        rst_n <= 1'b0;
        sampling = 1'b1;
        $display("reset asserted at time 0, inputs unknown or toggling");
        $fflush();
        @(negedge clk);
        scramble_inputs(30);
        release_reset(8'h5a);
        report("first reset");

        // One search, then two windows of test mode
        repeat (11 * CYCLES_PER_WINDOW) @(negedge clk);
        require_done("first reset");
        @(negedge integ);
        #10000;
        test = 1'b1;
        repeat (2 * CYCLES_PER_WINDOW) @(negedge clk);
        test = 1'b0;
        report("search and test mode");

        // Second reset mid-window, during a search
        @(negedge clk);
        cal = 1'b0;
        repeat (4) @(negedge clk);
        cal = 1'b1;
        repeat (3 * CYCLES_PER_WINDOW) @(negedge clk);
        @(posedge integ);
        #10250;
        comparator_on = 1'b0;
        rst_n = 1'b0;
        scramble_inputs(2 * CYCLES_PER_WINDOW);
        release_reset(8'ha5);
        report("reset mid-search");

        // Another search after the release
        repeat (11 * CYCLES_PER_WINDOW) @(negedge clk);
        report("search after reset");
        require_done("second reset");

        $display("unknowns = %0d", unknowns);
        $finish;
    end

    // Stop without a figure if the stretch of normal operation never finished a search
    task automatic require_done(input string phase);
        if (done !== 1'b1 || column_done !== 1'b1) begin
            $display("reset_tb: no search finished after the %s (done %b, column done %b)", phase, done, column_done);
            $fatal(1);
        end
    endtask

endmodule
