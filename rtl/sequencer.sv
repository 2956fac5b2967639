// sopfscvfront production-test sequencer

module sequencer #(
    parameter int GAP_BITS = 32,
    parameter int WINDOW_BITS = 64,
    parameter int DIFF_MIN = 7,
    parameter int DIFF_MAX = 22,
    parameter int CM_MIN = -21,
    parameter int CM_MAX = -7
) (
    input  logic clk,
    input  logic rst_n,
    input  logic start,
    input  logic bs,
    output logic test_diff,
    output logic test_cm,
    output logic test_cmr,
    output logic done,
    output logic pass,
    output logic dem
);

    localparam int PHASE_BITS = GAP_BITS + WINDOW_BITS;
    localparam int COUNT_WIDTH = $clog2(WINDOW_BITS + 1);
    localparam int BIT_WIDTH = $clog2(PHASE_BITS);

    typedef enum logic [2:0] {
        IDLE,
        ZERO,
        DIFFERENTIAL,
        CM_REFERENCE,
        COMMON_MODE,
        FINISHED
    } state_t;

    state_t state;
    logic [BIT_WIDTH-1:0] bit_index;
    logic [COUNT_WIDTH-1:0] ones;
    logic [COUNT_WIDTH-1:0] ones_zero, ones_diff, ones_cm_reference;
    logic [2:0] start_sync;
    logic start_edge;
    logic last_bit, in_window;
    logic [COUNT_WIDTH-1:0] ones_next;
    logic signed [COUNT_WIDTH+1:0] diff_step, cm_step;
    logic [5:0] dem_count;

    // synchronise START and take its rising edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) start_sync <= '0;
        else start_sync <= {start_sync[1:0], start};
    end
    assign start_edge = start_sync[1] & ~start_sync[2];

    assign last_bit = (bit_index == BIT_WIDTH'(PHASE_BITS - 1));
    assign in_window = (bit_index >= BIT_WIDTH'(GAP_BITS));

    // count the ones of the window, this bit included
    assign ones_next = ones + COUNT_WIDTH'(in_window && bs);

    // window steps against their references
    assign diff_step = $signed({2'b00, ones_diff}) - $signed({2'b00, ones_zero});
    assign cm_step = $signed({2'b00, ones_next}) - $signed({2'b00, ones_cm_reference});

    // run the four windows, each after its settling gap
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            bit_index <= '0;
            ones <= '0;
            ones_zero <= '0;
            ones_diff <= '0;
            ones_cm_reference <= '0;
            done <= 1'b0;
            pass <= 1'b0;
        end else if (start_edge) begin
            state <= ZERO;
            bit_index <= '0;
            ones <= '0;
            done <= 1'b0;
            pass <= 1'b0;
        end else if (state != IDLE && state != FINISHED) begin
            if (last_bit) begin
                bit_index <= '0;
                ones <= '0;
                case (state)
                    ZERO: begin
                        ones_zero <= ones_next;
                        state <= DIFFERENTIAL;
                    end
                    DIFFERENTIAL: begin
                        ones_diff <= ones_next;
                        state <= CM_REFERENCE;
                    end
                    CM_REFERENCE: begin
                        ones_cm_reference <= ones_next;
                        state <= COMMON_MODE;
                    end
                    default: begin
                        state <= FINISHED;
                        done <= 1'b1;
                        pass <= (diff_step >= DIFF_MIN) && (diff_step <= DIFF_MAX)
                             && (cm_step >= CM_MIN) && (cm_step <= CM_MAX);
                    end
                endcase
            end else begin
                ones <= ones_next;
                bit_index <= bit_index + 1'b1;
            end
        end
    end

    // divide the clock by 64 for the conveyor's DEM phases
    // The count moves on the falling edge, with the DAC update, so that each phase change
    // lands half a period before a decision. A 256-bit window then holds four DEM periods.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) dem_count <= '0;
        else dem_count <= dem_count + 1'b1;
    end
    assign dem = dem_count[5];

    // drive the test switches of the running window only
    always_comb begin
        test_diff = (state == DIFFERENTIAL);
        test_cm = (state == COMMON_MODE);
        test_cmr = (state == CM_REFERENCE) || (state == COMMON_MODE);
    end

endmodule
