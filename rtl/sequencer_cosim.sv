// Sequencer for co-simulation in ngspice

`timescale 1ns / 1ps

module sequencer_cosim (
    input  wire [3:0] inputs,
    output wire [5:0] outputs
);

    wire clk = inputs[3];
    wire rst_n = inputs[2];
    wire start = inputs[1];
    wire bs = inputs[0];
    wire test_diff, test_cm, test_cmr, done, pass, dem;
    reg [6:0] last_count;

    sequencer core (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .bs(bs),
        .test_diff(test_diff),
        .test_cm(test_cm),
        .test_cmr(test_cmr),
        .done(done),
        .pass(pass),
        .dem(dem)
    );

    // d_cosim takes the first signal of each vector as its top bit
    assign outputs = {test_diff, test_cm, test_cmr, done, pass, dem};

    // keep the last window's count, which the edge that raises done clears
    always @(posedge clk) last_count <= core.ones_next;

    // report the window counts for the testbench
    always @(posedge done) begin
        $display("sequencer: zero %0d differential %0d cm_reference %0d common_mode %0d pass %0d",
                 core.ones_zero, core.ones_diff, core.ones_cm_reference, last_count, pass);
        $fflush;
    end

endmodule
