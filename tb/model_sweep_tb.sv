// Model calibration over a sweep of pixels

`timescale 1ns / 1ps

module model_sweep_tb;

    localparam time CLOCK_PERIOD = 1000;
    localparam time WINDOW = 20000;
    localparam time GAP = 4000;
    localparam time SEARCH_LIMIT = 400000;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cal = 1'b0;
    logic       integ = 1'b0;
    logic       test = 1'b0;
    logic [7:0] test_code = 8'h00;
    real        vcm = 0.5;
    real        vref = 0.95;
    real        r_pixel = 100.0e3;
    real        held;
    logic [7:0] code;
    logic       done;
    logic       stalled;

    real r_low;
    real r_high;
    int  pixels;
    bit  finished;

    pitskim_column #(
`include "column_params.svh"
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
        .held     (held),
        .code     (code),
        .done     (done),
        .stalled  (stalled)
    );

    // Clock and free-running windows, as the column bench runs them
    always #(CLOCK_PERIOD / 2) clk = ~clk;

    initial begin
        #12000;
        forever begin
            integ = 1'b1;
            #WINDOW;
            integ = 1'b0;
            #GAP;
        end
    end

    // Search each pixel from cal's rise, and read the window after done
    initial begin
        if (!$value$plusargs("r_low=%f", r_low) || !$value$plusargs("r_high=%f", r_high)
                || !$value$plusargs("pixels=%d", pixels) || pixels < 1) begin
            $display("model_sweep_tb: give +r_low=OHMS +r_high=OHMS +pixels=N");
            $fatal(1);
        end

        #15000;
        rst_n = 1'b1;
        for (int index = 0; index < pixels; index++) begin
            r_pixel = (pixels == 1) ? r_low : r_low + (r_high - r_low) * index / (pixels - 1);
            @(negedge integ);
            #2000;
            cal = 1'b1;

            finished = 1'b0;
            fork
                begin
                    if (done) @(negedge done);
                    @(posedge done);
                    @(negedge integ);
                    #500;
                    finished = 1'b1;
                end
                #SEARCH_LIMIT;
            join_any
            disable fork;

            $display("pixel %.1f %0d %0d %.4f", r_pixel, code, finished, (held - vref) * 1.0e3);
            cal = 1'b0;
        end
        $finish;
    end

endmodule
