// Sequencer testbench

`timescale 1ns / 1ps

module sequencer_tb;

    localparam realtime PERIOD = 781.25ns;
    localparam int REPORT_LIMIT = 20;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic bs = 1'b0;
    logic test_diff, test_cm, test_cmr, done, pass, dem;

    string folder;
    int checks = 0;
    int failures = 0;

    sequencer dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    task automatic fail(string message);
        failures++;
        if (failures <= REPORT_LIMIT) $display("FAIL %s", message);
    endtask

    // check one output against the file
    task automatic expect_output(string where, string name, logic value, int expected);
        checks++;
        if (value !== 1'(expected)) fail($sformatf("%s: %s is %b, expected %0d", where, name, value, expected));
    endtask

    // replay one scenario and compare its verdicts with the expected list
    task automatic replay(string scenario, string verdicts);
        string path = {folder, "/", scenario, ".txt"};
        string seen = "";
        int file, periods, fields;
        int rst_n_in, start_in, bs_in, diff, cm, cmr, done_out, pass_out;
        int done_before = 0;

        file = $fopen(path, "r");
        if (file == 0) begin
            fail($sformatf("%s: missing", path));
            return;
        end
        if ($fscanf(file, "%d\n", periods) != 1 || periods < 1) begin
            fail($sformatf("%s: no period count", path));
            $fclose(file);
            return;
        end

        // stop at the first short or garbled line
        for (int period = 0; period < periods; period++) begin
            string where = $sformatf("%s period %0d", scenario, period);
            fields = $fscanf(file, "%d %d %d %d %d %d %d %d\n",
                             rst_n_in, start_in, bs_in, diff, cm, cmr, done_out, pass_out);
            if (fields != 8) begin
                fail($sformatf("%s: short or garbled at period %0d of %0d", path, period, periods));
                period = periods;
                continue;
            end

            // drive on the falling edge, check once the rising edge has passed
            @(negedge clk);
            rst_n = rst_n_in[0];
            start = start_in[0];
            bs = bs_in[0];
            @(posedge clk);
            #(PERIOD / 4);

            expect_output(where, "test_diff", test_diff, diff);
            expect_output(where, "test_cm", test_cm, cm);
            expect_output(where, "test_cmr", test_cmr, cmr);
            expect_output(where, "done", done, done_out);
            expect_output(where, "pass", pass, pass_out);

            // record each verdict as it is raised
            if (done_out && !done_before) seen = {seen, pass === 1'b1 ? "P" : "F"};
            done_before = done_out;
        end

        if (!$feof(file) && $fscanf(file, "%d", fields) == 1) fail($sformatf("%s: data after period %0d", path, periods));
        $fclose(file);

        if (seen != verdicts) fail($sformatf("%s: verdicts %s, expected %s", scenario, seen, verdicts));
        $display("%s: %0d periods, verdicts %s, %0d failures so far", scenario, periods, seen, failures);
    endtask

    // DEM phase from reset: low for 32 falling edges, then high for 32, through a START
    task automatic check_dem(int periods);
        int edges = 0;
        @(negedge clk);
        rst_n = 1'b0;
        start = 1'b0;
        #(PERIOD / 4);
        expect_output("dem in reset", "dem", dem, 0);
        @(posedge clk);
        rst_n = 1'b1;
        repeat (periods) begin
            @(negedge clk);
            edges++;
            start = (edges >= 40 && edges < 44);
            bs = edges % 3 == 0;
            #(PERIOD / 8);
            expect_output($sformatf("dem after %0d falling edges", edges), "dem", dem, (edges / 32) % 2);
        end
        $display("dem: %0d periods from reset, %0d failures so far", periods, failures);
    endtask

    initial begin
        if (!$value$plusargs("bitstreams=%s", folder)) folder = "build/sequencer";

        // verdicts P and F, one for each run that finishes
        replay("good", "PP");
        replay("itest_open", "F");
        replay("dead_cmr", "F");
        replay("diff_reversed", "F");
        replay("cmr_reversed", "F");
        replay("standing_high", "P");
        replay("standing_low", "P");
        replay("reset_mid_test", "P");
        replay("restart_mid_test", "P");

        // window edges and thresholds, from placed bits
        replay("bounds_low", "P");
        replay("bounds_high", "P");
        replay("below_diff_min", "F");
        replay("above_diff_max", "F");
        replay("above_cm_max", "F");
        replay("below_cm_min", "F");

        // DEM divider
        check_dem(256);

        if (checks == 0) fail("no output was checked");
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
