module sequencer #(
    parameter int GAP_BITS = 32,
    parameter int WINDOW_BITS = 64,
    parameter int DIFF_MIN = 6,
    parameter int DIFF_MAX = 20,
    parameter int CM_MIN = -22
) ();
endmodule
