// Search logic bench around the column model

`timescale 1ns / 1ps

module logic_tb;

    localparam time CLOCK_PERIOD = 1000;
    localparam time WINDOW = 20000;
    localparam time GAP = 4000;
    localparam int  CYCLES_PER_WINDOW = 24;
    localparam int  WATCHDOG_CYCLES = 64;
    localparam int  SEARCH_WINDOWS = 12;

    localparam real PIXEL_LOW = 80.0e3;
    localparam real PIXEL_NOMINAL = 100.0e3;
    localparam real PIXEL_HIGH = 120.0e3;
    localparam real PIXEL_OPEN = 1.0e12;
    localparam real PIXEL_SHORT = 0.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cal = 1'b0;
    logic       integ = 1'b0;
    logic       test = 1'b0;
    logic [7:0] test_code = 8'h00;
    real        vcm = 0.5;
    real        vref = 0.95;
    real        r_pixel = PIXEL_NOMINAL;
    real        held;
    logic [7:0] code;
    logic       done;
    logic       stalled;

    logic       oracle_reset = 1'b1;
    logic       oracle_sample = 1'b0;
    logic       oracle_strobe = 1'b0;
    logic [7:0] oracle_code = 8'h00;
    real        oracle_pixel = PIXEL_NOMINAL;
    real        oracle_out;
    real        oracle_held;
    logic       oracle_cmp;

    bit    stall_request = 1'b0;
    logic  stall_level = 1'b0;
    bit    window_monitor = 1'b0;
    int    failures = 0;
    int    case_failures = 0;
    string case_name = "setup";
    string failed_cases = "";

    logic [7:0] ideal_low;
    logic [7:0] ideal_nominal;
    logic [7:0] ideal_high;
    logic [7:0] ideal_open;
    logic [7:0] ideal_short;

    pitskim_column #(
        .WATCHDOG_CYCLES(WATCHDOG_CYCLES),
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
        .held     (held),
        .code     (code),
        .done     (done),
        .stalled  (stalled)
    );

    // The oracle runs one window per code on the same timing, with no search logic.
    pitskim_column_analog #(
`include "column_params_tt.svh"
    ) oracle (
        .vcm     (vcm),
        .vref    (vref),
        .r_pixel (oracle_pixel),
        .ctia_rst(oracle_reset),
        .sh_smp  (oracle_sample),
        .cmp_clk (oracle_strobe),
        .pix_on  (1'b1),
        .test_on (1'b0),
        .fix_on  (1'b1),
        .code    (oracle_code),
        .out     (oracle_out),
        .held    (oracle_held),
        .cmp     (oracle_cmp)
    );

    // Clock and windows
    // Window edges fall on clk falls. A stall holds integ at stall_level from the end of the
    // window or gap that leaves it there, until released.
    always #(CLOCK_PERIOD / 2) clk = ~clk;

    initial begin
        #12000;
        forever begin
            integ = 1'b1;
            #WINDOW;
            if (stall_request && stall_level) begin
                wait (!stall_request);
                @(negedge clk);
            end
            integ = 1'b0;
            #GAP;
            if (stall_request && !stall_level) begin
                wait (!stall_request);
                @(negedge clk);
            end
        end
    end

    // Code held through every open window
    always @(code) begin
        if (window_monitor && rst_n === 1'b1 && column.ctia_rst === 1'b0)
            check(1'b0, $sformatf("code moved to %0d at %.1f us with the window open", code, $realtime / 1000.0));
    end

    // Flag held for at least a clock period
    // done is read by the tester and the imager, so a pulse shorter than a clock is a failure.
    realtime done_rose;

    always @(done) begin
        if (done === 1'b1) done_rose = $realtime;
        else if (window_monitor && rst_n === 1'b1 && $realtime - done_rose < CLOCK_PERIOD)
            check(1'b0, $sformatf("done pulsed for %.1f ns at %.1f us", $realtime - done_rose, $realtime / 1000.0));
    end

    // Check bookkeeping
    task automatic check(input bit passed, input string what);
        if (!passed) begin
            failures++;
            case_failures++;
            $display("    %s failed: %s", case_name, what);
            $fflush();
        end
    endtask

    task automatic begin_case(input string name, input string what);
        case_name = name;
        case_failures = 0;
        $display("case %s: %s", name, what);
        $fflush();
    endtask

    task automatic end_case;
        if (case_failures == 0) begin
            $display("PASS %s", case_name);
        end else begin
            $display("FAIL %s, %0d failed checks", case_name, case_failures);
            failed_cases = {failed_cases, " ", case_name};
        end
        $fflush();
    endtask

    // Ideal code from the oracle
    // Every code gets its own window, so the result stands even if the DAC is not monotonic.
    task automatic find_ideal(input real resistance, output logic [7:0] ideal);
        oracle_pixel = resistance;
        ideal = 8'h00;
        for (int value = 0; value < 256; value++) begin
            oracle_code = 8'(value);
            #GAP;
            oracle_sample = 1'b1;
            oracle_reset = 1'b0;
            #WINDOW;
            oracle_sample = 1'b0;
            #(CLOCK_PERIOD / 2);
            oracle_strobe = 1'b1;
            #(CLOCK_PERIOD / 2);
            check(oracle_cmp !== 1'bx && oracle_cmp !== 1'bz, $sformatf("oracle comparator unknown at code %0d", value));
            if (oracle_cmp === 1'b0) ideal = 8'(value);
            oracle_strobe = 1'b0;
            oracle_reset = 1'b1;
        end
        $display("    oracle: %.0f ohm gives ideal code %0d", resistance, ideal);
        $fflush();
    endtask

    // Bounded waits
    // Flags and code are read at clk falls, integ at clk rises, so no read races a change.
    task automatic wait_done(input logic level, input int windows, output bit seen);
        seen = 1'b0;
        for (int cycle = 0; cycle < windows * CYCLES_PER_WINDOW; cycle++) begin
            @(negedge clk);
            if (done === level) begin
                seen = 1'b1;
                return;
            end
        end
    endtask

    task automatic wait_code(input logic [7:0] value, input int windows, output bit seen);
        seen = 1'b0;
        for (int cycle = 0; cycle < windows * CYCLES_PER_WINDOW; cycle++) begin
            @(negedge clk);
            if (code === value) begin
                seen = 1'b1;
                return;
            end
        end
    endtask

    task automatic wait_stalled(input int cycles, output bit seen);
        seen = 1'b0;
        for (int cycle = 0; cycle < cycles; cycle++) begin
            @(negedge clk);
            if (stalled === 1'b1) begin
                seen = 1'b1;
                return;
            end
        end
    endtask

    task automatic wait_integ(input logic level, output bit seen);
        logic previous;
        seen = 1'b0;
        previous = integ;
        for (int cycle = 0; cycle < 2 * CYCLES_PER_WINDOW; cycle++) begin
            @(posedge clk);
            if (previous !== level && integ === level) begin
                seen = 1'b1;
                return;
            end
            previous = integ;
        end
    endtask

    task automatic wait_windows(input int count, output bit seen);
        seen = 1'b1;
        for (int window = 0; window < count && seen; window++) wait_integ(1'b0, seen);
    endtask

    // Reset the column between cases
    // rst_n falls between clk edges and rises on a clk fall.
    task automatic reset_column;
        @(posedge clk);
        #(CLOCK_PERIOD / 4);
        rst_n = 1'b0;
        cal = 1'b0;
        test = 1'b0;
        stall_request = 1'b0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
    endtask

    // Raise cal in a gap, after the decision slot
    task automatic raise_cal_in_gap(output bit seen);
        wait_integ(1'b0, seen);
        repeat (2) @(negedge clk);
        cal = 1'b1;
    endtask

    // Drop cal long enough for the synchronizer to see it
    task automatic drop_cal;
        @(negedge clk);
        cal = 1'b0;
        repeat (4) @(negedge clk);
    endtask

    // Search from cal to done
    // done already high from an earlier search must fall first, as the new search starts.
    task automatic finish_search(input bit was_done, output bit seen);
        seen = 1'b1;
        if (was_done) begin
            wait_done(1'b0, 2, seen);
            check(seen, "done never fell, so no search started");
        end
        if (seen) begin
            wait_done(1'b1, SEARCH_WINDOWS, seen);
            check(seen, $sformatf("no done within %0d windows", SEARCH_WINDOWS));
        end
    endtask

    // Final code and flags, held through the read window and one more while cal stays high
    task automatic check_result(input logic [7:0] expected, input logic expected_stalled, input string pixel);
        bit seen;
        check(code === expected, $sformatf("%s pixel ends at code %0d, ideal %0d", pixel, code, expected));
        check(done === 1'b1, $sformatf("%s pixel: done is %b at the end", pixel, done));
        check(stalled === expected_stalled, $sformatf("%s pixel: stalled is %b, expected %b", pixel, stalled, expected_stalled));

        for (int window = 0; window < 2; window++) begin
            wait_integ(1'b0, seen);
            check(seen, "integ stopped after the search");
            if (!seen) break;
            repeat (2) @(negedge clk);
            check(code === expected && done === 1'b1,
                  $sformatf("%s pixel: code %0d, done %b in read window %0d", pixel, code, done, window + 1));
        end
    endtask

    task automatic search_pixel(input real resistance, input logic [7:0] ideal, input string pixel);
        bit seen;
        bit was_done;
        was_done = done;
        r_pixel = resistance;
        raise_cal_in_gap(seen);
        check(seen, "integ not running before cal");
        if (seen) finish_search(was_done, seen);
        if (seen) check_result(ideal, 1'b0, pixel);
        drop_cal;
    endtask

    // Wait for the window of the second trial, which follows the MSB decision
    task automatic enter_second_trial(input logic [7:0] ideal, output bit seen);
        logic [7:0] second_trial;
        second_trial = ideal[7] ? 8'hc0 : 8'h40;
        wait_code(second_trial, 3, seen);
        check(seen, $sformatf("second trial %0d never came", second_trial));
        if (seen) begin
            wait_integ(1'b1, seen);
            check(seen, "no window for the second trial");
        end
    endtask

    // Cases
    task automatic normal_search;
        begin_case("normal_search", "80, 100 and 120 kOhm pixels, cal raised in a gap");
        reset_column;
        search_pixel(PIXEL_LOW, ideal_low, "80 kOhm");
        search_pixel(PIXEL_NOMINAL, ideal_nominal, "100 kOhm");
        search_pixel(PIXEL_HIGH, ideal_high, "120 kOhm");
        end_case;
    endtask

    // Start each try from code 0, which a shorted pixel leaves, so a window that mixed two
    // codes would keep the MSB wrongly.
    task automatic cal_mid_window;
        const time offsets[2] = '{12250, 19750};
        bit seen;
        begin_case("cal_mid_window", "cal rises 12.25 and 19.75 us into a window at code 0, 80 kOhm pixel");
        reset_column;
        foreach (offsets[index]) begin
            search_pixel(PIXEL_SHORT, ideal_short, "shorted");
            r_pixel = PIXEL_LOW;
            wait_integ(1'b1, seen);
            check(seen, "no window to raise cal in");
            if (!seen) break;
            #(offsets[index] - CLOCK_PERIOD / 2);
            cal = 1'b1;
            finish_search(1'b1, seen);
            if (seen) check_result(ideal_low, 1'b0, "80 kOhm");
            drop_cal;
        end
        end_case;
    endtask

    // Drop cal inside the second trial's window, first rising again in the same window, then
    // only after the decision slot, where the last trim code must return.
    task automatic restart_mid_trial;
        bit seen;
        begin_case("restart_mid_trial", "cal falls inside the second trial's window, 100 kOhm then 80 kOhm pixel");
        reset_column;
        r_pixel = PIXEL_NOMINAL;
        raise_cal_in_gap(seen);
        if (seen) enter_second_trial(ideal_nominal, seen);
        if (seen) begin
            #4750;
            cal = 1'b0;
            #5000;
            cal = 1'b1;
            wait_done(1'b1, SEARCH_WINDOWS, seen);
            check(seen, $sformatf("no done within %0d windows of the restart", SEARCH_WINDOWS));
        end
        if (seen) check_result(ideal_nominal, 1'b0, "100 kOhm");
        drop_cal;

        r_pixel = PIXEL_LOW;
        raise_cal_in_gap(seen);
        if (seen) begin
            wait_done(1'b0, 2, seen);
            check(seen, "done never fell, so no search started");
        end
        if (seen) enter_second_trial(ideal_low, seen);
        if (seen) begin
            #4750;
            cal = 1'b0;
            wait_integ(1'b0, seen);
            check(seen, "integ stopped with cal low");
        end
        if (seen) begin
            repeat (2) @(negedge clk);
            check(code === ideal_nominal && done === 1'b1,
                  $sformatf("abandoned search left code %0d and done %b, last trim %0d", code, done, ideal_nominal));
            wait_integ(1'b1, seen);
            check(seen, "integ stopped after the abandoned search");
        end
        if (seen) begin
            #10250;
            cal = 1'b1;
            finish_search(1'b1, seen);
        end
        if (seen) check_result(ideal_low, 1'b0, "80 kOhm");
        drop_cal;
        end_case;
    endtask

    task automatic reset_with_cal_high;
        bit seen;
        begin_case("reset_with_cal_high", "rst_n released mid-window with cal already high, 120 kOhm pixel");
        wait_integ(1'b1, seen);
        #(CLOCK_PERIOD / 4);
        rst_n = 1'b0;
        cal = 1'b1;
        test = 1'b0;
        r_pixel = PIXEL_HIGH;
        repeat (5) @(negedge clk);
        rst_n = 1'b1;
        wait_done(1'b1, SEARCH_WINDOWS, seen);
        check(seen, $sformatf("no done within %0d windows of the release", SEARCH_WINDOWS));
        if (seen) check_result(ideal_high, 1'b0, "120 kOhm");
        drop_cal;
        end_case;
    endtask

    // Trim the 120 kOhm pixel, then enter test mode from the third trial of the 100 kOhm pixel.
    // The first window after test is run on a shorted pixel, so a search that used it would
    // clear its MSB.
    // Trim the 120 kOhm pixel, then run three windows of a search for another
    task automatic retrim_three_windows(input real resistance, input string interruption, output bit seen);
        reset_column;
        search_pixel(PIXEL_HIGH, ideal_high, "120 kOhm");
        r_pixel = resistance;
        raise_cal_in_gap(seen);
        if (seen) begin
            wait_done(1'b0, 2, seen);
            check(seen, "done never fell, so no search started");
        end
        if (seen) begin
            wait_windows(3, seen);
            check(seen, $sformatf("integ stopped before %s", interruption));
        end
    endtask

    task automatic test_mid_search;
        const logic [7:0] test_codes[2] = '{8'h3c, 8'ha5};
        logic [7:0] first_code;
        bit seen;
        begin_case("test_mid_search", "test high mid-search for four windows, then a new search, 100 kOhm pixel");
        test_code = test_codes[0];
        retrim_three_windows(PIXEL_NOMINAL, "test", seen);
        if (seen) begin
            wait_integ(1'b1, seen);
            #9750;
            test = 1'b1;
        end

        // Code follows test_code from the first reset after test rises
        for (int window = 0; window < 4 && seen; window++) begin
            wait_integ(1'b1, seen);
            check(seen, "integ stopped in test mode");
            if (!seen) break;
            check(column.test_on === 1'b1, $sformatf("test mode not taken by window %0d", window));
            check(code === test_code, $sformatf("code %0d in test mode, test_code %0d", code, test_code));
            check(done === 1'b0 && stalled === 1'b0, $sformatf("done %b, stalled %b in test mode", done, stalled));
            if (window == 1) begin
                #9750;
                test_code = test_codes[1];
            end
        end

        // Leave test mode mid-window and poison the first window after it
        if (seen) begin
            #9750;
            test = 1'b0;
            wait_integ(1'b1, seen);
            check(seen, "integ stopped leaving test mode");
        end
        if (seen) begin
            check(column.test_on === 1'b0, "test mode still on in the first window after test");
            check(done === 1'b0, $sformatf("done high on the old trim code %0d before the cut search ran again", code));
            first_code = code;
            r_pixel = PIXEL_SHORT;
            wait_integ(1'b0, seen);
            r_pixel = PIXEL_NOMINAL;
            wait_integ(1'b1, seen);
            check(seen, "integ stopped after test mode");
        end

        // Wait out an early done, then the new search
        if (seen) begin
            check(code === first_code || code === 8'h80,
                  $sformatf("code went from %0d to %0d on the first window after test", first_code, code));
            if (done === 1'b1) begin
                wait_done(1'b0, 2, seen);
                check(seen, "done never fell, so no search started after test");
            end
        end
        if (seen) begin
            wait_done(1'b1, SEARCH_WINDOWS, seen);
            check(seen, $sformatf("no done within %0d windows after test", SEARCH_WINDOWS));
        end
        if (seen) check_result(ideal_nominal, 1'b0, "100 kOhm");
        drop_cal;
        end_case;
    endtask

    // Trim the 120 kOhm pixel, then stall the windows during a search of the 80 kOhm pixel.
    // The RTL starts again only after cal is seen low, so cal is toggled once integ runs.
    task automatic stall_search(input logic level);
        bit seen;
        bit was_done;
        logic [7:0] stuck_code;
        retrim_three_windows(PIXEL_LOW, "the stall", seen);

        // Stall from the next window or gap and wait for the watchdog
        if (seen) begin
            stall_level = level;
            stall_request = 1'b1;
            wait_stalled(WATCHDOG_CYCLES + CYCLES_PER_WINDOW, seen);
            check(seen, $sformatf("stalled not raised within %0d cycles", WATCHDOG_CYCLES + CYCLES_PER_WINDOW));
        end
        // With integ stuck high the window stays open, so the abandoned trial code stays in use
        if (seen && !level) begin
            check(code === ideal_high, $sformatf("code %0d after the stall, last trim %0d", code, ideal_high));
            check(done === 1'b1, $sformatf("done is %b after the stall with a trim code in use", done));
            repeat (CYCLES_PER_WINDOW) @(negedge clk);
            check(code === ideal_high && stalled === 1'b1, "code or stalled moved while integ stayed put");
        end
        if (seen && level) begin
            stuck_code = code;
            check(done === 1'b0, "done is high while the abandoned trial code is still in use");
            repeat (CYCLES_PER_WINDOW) @(negedge clk);
            check(code === stuck_code && stalled === 1'b1 && done === 1'b0,
                  "code, stalled or done moved while integ stayed put");
        end

        // Resume with cal high, then toggle cal
        stall_request = 1'b0;
        if (seen) begin
            wait_windows(2, seen);
            check(seen, "integ did not resume");
        end
        if (seen && level) begin
            check(code === ideal_high && done === 1'b1,
                  $sformatf("code %0d, done %b once the reset closed, last trim %0d", code, done, ideal_high));
        end
        if (seen) begin
            $display("    integ back with cal high: code %0d, done %b, stalled %b after two windows", code, done, stalled);
            $fflush();
            drop_cal;
            was_done = done;
            raise_cal_in_gap(seen);
        end
        if (seen) finish_search(was_done, seen);
        if (seen) check_result(ideal_low, 1'b0, "80 kOhm");
        drop_cal;
    endtask

    task automatic stalled_integ_low;
        begin_case("stalled_integ_low", "integ held low after the third trial, 80 kOhm pixel trimmed before at 120 kOhm");
        stall_search(1'b0);
        end_case;
    endtask

    task automatic stalled_integ_high;
        begin_case("stalled_integ_high", "integ held high after the third trial, 80 kOhm pixel trimmed before at 120 kOhm");
        stall_search(1'b1);
        end_case;
    endtask

    task automatic open_pixel;
        begin_case("open_pixel", "pixel of 1e12 ohm, taken as open");
        reset_column;
        search_pixel(PIXEL_OPEN, ideal_open, "open");
        end_case;
    endtask

    task automatic shorted_pixel;
        begin_case("shorted_pixel", "pixel of 0 ohm");
        reset_column;
        search_pixel(PIXEL_SHORT, ideal_short, "shorted");
        end_case;
    endtask

    initial begin
        $display("oracle: one window a code for each pixel");
        $fflush();
        find_ideal(PIXEL_LOW, ideal_low);
        find_ideal(PIXEL_NOMINAL, ideal_nominal);
        find_ideal(PIXEL_HIGH, ideal_high);
        find_ideal(PIXEL_OPEN, ideal_open);
        find_ideal(PIXEL_SHORT, ideal_short);
        if (failures != 0) failed_cases = {failed_cases, " oracle"};

        window_monitor = 1'b1;
        normal_search;
        cal_mid_window;
        restart_mid_trial;
        reset_with_cal_high;
        test_mid_search;
        stalled_integ_low;
        stalled_integ_high;
        open_pixel;
        shorted_pixel;

        $display("failures = %0d", failures);
        if (failed_cases == "") failed_cases = " none";
        $display("failed cases:%s", failed_cases);
        $finish;
    end

endmodule
