// Power-up trim of the comparator threshold by a successive-approximation search.
`timescale 1ns/1ps

module calibration (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       comp,       // 1 while the reference is below the amplifier output
    output logic [4:0] trim,
    output logic       done,
    output logic       saturated
);

    localparam logic [4:0] NOMINAL_CODE = 5'd21;  // nominal flip code 10 plus the margin
    localparam logic [5:0] MARGIN       = 6'd11;  // tt and ss_cold within 0.6 mV of the 3.0 mV target
    localparam logic [5:0] CODE_MAX     = 6'd31;
    localparam logic [4:0] FLIP_MAX     = 5'd20;  // largest flip code that the margin does not clamp

    // The comparator decides on the rising edge. The first two samples after a
    // code change are dropped, so the three votes come from decisions taken two,
    // three and four cycles after the change, with the DAC fully settled.
    localparam logic [2:0] FIRST_VOTE = 3'd3;
    localparam logic [2:0] LAST_VOTE  = 3'd5;

    typedef enum logic [1:0] {IDLE, SEARCH, FINISHED} state_t;

    state_t     state;
    logic [1:0] start_sync;
    logic       comp_sample;
    logic [2:0] bit_index;
    logic [2:0] phase;
    logic [1:0] votes;
    logic [4:0] code;

    logic       vote_now;
    logic       keep_bit;
    logic [4:0] decided;
    logic [5:0] margin_sum;

    // COMPARATOR SAMPLE
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) comp_sample <= 1'b0;
        else        comp_sample <= comp;
    end

    // START SYNCHRONISER
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) start_sync <= 2'b00;
        else        start_sync <= {start_sync[0], start};
    end

    // DECISION OF THE CURRENT BIT
    always_comb begin
        vote_now   = (phase >= FIRST_VOTE);
        keep_bit   = (votes + {1'b0, comp_sample}) >= 2'd2;
        decided    = code;
        decided[bit_index] = keep_bit;
        margin_sum = {1'b0, decided} + MARGIN;
    end

    // SEARCH
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            bit_index <= 3'd4;
            phase     <= 3'd0;
            votes     <= 2'd0;
            code      <= 5'd0;
            trim      <= NOMINAL_CODE;
            done      <= 1'b0;
            saturated <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (start_sync[1]) begin
                        state     <= SEARCH;
                        bit_index <= 3'd4;
                        phase     <= 3'd1;
                        votes     <= 2'd0;
                        code      <= 5'b10000;
                        trim      <= 5'b10000;
                    end
                end

                SEARCH: begin
                    if (phase != LAST_VOTE) begin
                        phase <= phase + 3'd1;
                        if (vote_now && comp_sample) votes <= votes + 2'd1;
                    end else begin
                        phase <= 3'd1;
                        votes <= 2'd0;
                        if (bit_index == 3'd0) begin
                            state     <= FINISHED;
                            code      <= decided;
                            trim      <= (margin_sum > CODE_MAX) ? CODE_MAX[4:0] : margin_sum[4:0];
                            done      <= 1'b1;
                            saturated <= (decided == 5'd0) || (decided > FLIP_MAX);
                        end else begin
                            bit_index <= bit_index - 3'd1;
                            code      <= decided | (5'b00001 << (bit_index - 3'd1));
                            trim      <= decided | (5'b00001 << (bit_index - 3'd1));
                        end
                    end
                end

                FINISHED: ;

                default: state <= IDLE;
            endcase
        end
    end

endmodule
