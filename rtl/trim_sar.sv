// Trim controller of the biquad, a 5-bit successive approximation of the code
// on the phase of bp against the 75 Hz tone. Each trial code, MSB first, gets
// SETTLE_CYCLES clocks to settle, and its bit is kept unless sign leads tone by
// more than half a step once the nominal outside lag is taken off. We count the
// lag over two tone periods as the clocks in which sign differs from tone,
// positive in the first half of each tone half-period and negative in the
// second. For a clean sign this is the sum of the four signed edge delays, and
// the chatter of a noisy sign averages out instead of moving an edge.
module trim_sar #(
    parameter int SETTLE_CYCLES = 1536,
    // nominal lag outside the loop per edge, in quarter clocks, the step that
    // a sum over four edges resolves
    parameter int LAG_QUARTERS = 16,
    parameter int HALF_STEP_CYCLES = 1,
    parameter int WINDOW_CYCLES = 2048
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       tone,
    input  logic       sign,
    output logic [4:0] code,
    output logic       done,
    output logic       error
);

    localparam int SETTLE_WIDTH = $clog2(SETTLE_CYCLES + 1);
    localparam int TIME_WIDTH = $clog2(WINDOW_CYCLES + 1);
    localparam int SUM_WIDTH = TIME_WIDTH + 2;
    localparam logic signed [SUM_WIDTH-1:0] THRESHOLD = SUM_WIDTH'(LAG_QUARTERS - 4 * HALF_STEP_CYCLES);
    localparam logic [4:0] CODE_RESET = 5'd16;

    typedef enum logic [1:0] {
        IDLE,
        SETTLE,
        MEASURE,
        FINISHED
    } state_t;

    // input synchronisers, with one more stage for edges
    logic [2:0] start_sync;
    logic [2:0] tone_sync;
    logic [3:0] sign_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_sync <= '0;
            tone_sync <= '0;
            sign_sync <= '0;
        end else begin
            start_sync <= {start_sync[1:0], start};
            tone_sync <= {tone_sync[1:0], tone};
            sign_sync <= {sign_sync[2:0], sign};
        end
    end

    logic start_rise;
    logic tone_now;
    logic tone_turning;
    logic sign_now;
    logic sign_edge;

    assign start_rise = start_sync[1] & ~start_sync[2];
    assign tone_now = tone_sync[2];
    assign tone_turning = tone_sync[1] ^ tone_sync[2];
    assign sign_now = sign_sync[2];
    assign sign_edge = sign_sync[2] ^ sign_sync[3];

    // tone phase
    logic [TIME_WIDTH-1:0] since_edge;
    logic [TIME_WIDTH-1:0] half_period;
    logic at_middle;
    logic second_half;

    // since_edge counts the clocks since tone_now last changed, so it is
    // cleared one clock ahead, when the change is in the stage before.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            since_edge <= '0;
            half_period <= '0;
        end else if (tone_turning) begin
            since_edge <= '0;
            half_period <= since_edge + 1'b1;
        end else if (~&since_edge) begin
            since_edge <= since_edge + 1'b1;
        end
    end

    assign at_middle = since_edge == half_period >> 1;
    assign second_half = since_edge >= half_period >> 1;

    // search
    state_t state;
    logic [4:0] trial;
    logic [SETTLE_WIDTH-1:0] settle_count;
    logic [TIME_WIDTH-1:0] window_count;
    logic armed;
    logic [1:0] windows;
    logic [2:0] sign_edges;
    logic window_target;
    logic window_sign_seen;
    logic signed [SUM_WIDTH-1:0] lag_sum;
    logic complete;
    logic keep;

    // A window runs from the middle of one tone half-period to the middle of
    // the next, so it holds one tone edge and the sign edge that answers it.
    assign complete = armed && at_middle && windows == 2'd3;
    assign keep = lag_sum > THRESHOLD;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            code <= CODE_RESET;
            done <= 1'b0;
            error <= 1'b0;
            trial <= '0;
            settle_count <= '0;
            window_count <= '0;
            armed <= 1'b0;
            windows <= '0;
            sign_edges <= '0;
            window_target <= 1'b0;
            window_sign_seen <= 1'b0;
            lag_sum <= '0;
        end else if (start_rise) begin
            state <= SETTLE;
            code <= 5'b10000;
            trial <= 5'b10000;
            done <= 1'b0;
            error <= 1'b0;
            settle_count <= '0;
        end else begin
            case (state)
                SETTLE: begin
                    settle_count <= settle_count + 1'b1;
                    if (settle_count == SETTLE_WIDTH'(SETTLE_CYCLES - 1)) begin
                        state <= MEASURE;
                        window_count <= '0;
                        armed <= 1'b0;
                        windows <= '0;
                        sign_edges <= '0;
                        lag_sum <= '0;
                    end
                end

                MEASURE: begin
                    window_count <= window_count + 1'b1;

                    if (complete) begin
                        if (sign_edges + window_sign_seen != 3'd4) begin
                            state <= FINISHED;
                            code <= CODE_RESET;
                            done <= 1'b1;
                            error <= 1'b1;
                        end else if (trial[0]) begin
                            state <= FINISHED;
                            done <= 1'b1;
                            code <= keep ? code : code & ~trial;
                        end else begin
                            state <= SETTLE;
                            settle_count <= '0;
                            trial <= trial >> 1;
                            code <= (keep ? code : code & ~trial) | trial >> 1;
                        end
                    end else if (window_count == TIME_WIDTH'(WINDOW_CYCLES - 1)) begin
                        state <= FINISHED;
                        code <= CODE_RESET;
                        done <= 1'b1;
                        error <= 1'b1;
                    end else begin
                        if (at_middle) begin
                            armed <= 1'b1;
                            window_target <= ~tone_now;
                            window_sign_seen <= sign_edge && sign_now != tone_now;
                            if (armed) begin
                                windows <= windows + 1'b1;
                                sign_edges <= sign_edges + window_sign_seen;
                            end
                        end else if (sign_edge && sign_now == window_target) begin
                            window_sign_seen <= 1'b1;
                        end

                        if ((armed || at_middle) && tone_now != sign_now)
                            lag_sum <= second_half ? lag_sum - 1'b1 : lag_sum + 1'b1;
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
