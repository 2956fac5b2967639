// Sequencer reset test

`timescale 1ns / 1ps

module sequencer_reset;

    localparam realtime PERIOD = 781.25ns;
    localparam int RUN_PERIODS = 4 * 96 + 16;

    logic clk = 1'b0;
    logic clock_on = 1'b0;
    logic rst_n, start, bs;
    logic test_diff, test_cm, test_cmr, done, pass, dem;

    int samples = 0;
    int unknown_outputs = 0;
    int seed = 1;

    sequencer dut (.*);

    always #(PERIOD / 2) if (clock_on) clk = ~clk;

    // count every output that is x or z
    task automatic sample(string where);
        logic [5:0] outputs = {test_diff, test_cm, test_cmr, done, pass, dem};
        samples++;
        for (int bit_index = 0; bit_index < 6; bit_index++) begin
            if ($isunknown(outputs[bit_index])) begin
                unknown_outputs++;
                if (unknown_outputs <= 20) $display("FAIL %s: outputs %b", where, outputs);
            end
        end
    endtask

    // one period with BS at random, checked after the rising edge
    task automatic clocked(string where, int periods, logic start_level);
        repeat (periods) begin
            @(negedge clk);
            start = start_level;
            bs = $urandom(seed) % 2;
            @(posedge clk);
            #(PERIOD / 4);
            sample(where);
        end
    endtask

    initial begin
        // every input unknown and no clock
        {rst_n, start, bs} = 'x;
        clk = 1'bx;
        #(2 * PERIOD);

        // assert reset with the clock still unknown and stopped
        rst_n = 1'b0;
        #(PERIOD / 4);
        sample("reset, clock stopped");
        $display("reset asserted with unknown clock, start and bs");

        // run the clock with START and BS still unknown
        clk = 1'b0;
        clock_on = 1'b1;
        repeat (8) begin
            @(posedge clk);
            #(PERIOD / 4);
            sample("reset, inputs unknown");
        end

        // release reset and stay idle
        clocked("reset released", 1, 1'b0);
        rst_n = 1'b1;
        clocked("idle", 20, 1'b0);
        $display("reset released, idle");

        // whole test with a random bitstream
        clocked("start", 4, 1'b1);
        clocked("running", RUN_PERIODS, 1'b0);
        $display("first test run, done = %b", done);

        // reset in mid-test with START unknown, released with START high
        clocked("second start", 4, 1'b1);
        clocked("second run", 150, 1'b0);
        @(negedge clk);
        {rst_n, start, bs} = {1'b0, 1'bx, 1'bx};
        repeat (4) begin
            @(posedge clk);
            #(PERIOD / 4);
            sample("reset in mid-test");
        end
        @(negedge clk);
        start = 1'b1;
        rst_n = 1'b1;
        clocked("released with START high", RUN_PERIODS, 1'b0);
        $display("reset in mid-test and run after release, done = %b", done);

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
