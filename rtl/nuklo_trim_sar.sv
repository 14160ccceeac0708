// IIP2 trim search

module nuklo_trim_sar (
    input  logic       clk,
    input  logic       reset,
    input  logic       start,
    input  logic       im2_positive,
    input  logic       im2_valid,
    output logic       measure_request,
    output logic       done,
    output logic [4:0] trim_code
);

    localparam logic [1:0] IDLE = 2'd0;
    localparam logic [1:0] RELEASE = 2'd1;
    localparam logic [1:0] MEASURE = 2'd2;
    localparam logic [1:0] FINISHED = 2'd3;

    // Index 4 is the sign decision at code 0, then magnitude bits 3 to 0
    localparam logic [2:0] SIGN_STEP = 3'd4;

    logic [1:0] state;
    logic [2:0] step;
    logic       sign;
    logic [3:0] magnitude;

    assign trim_code = {sign, magnitude};

    always_ff @(posedge clk) begin
        if (reset) begin
            state <= IDLE;
            step <= SIGN_STEP;
            sign <= 1'b0;
            magnitude <= 4'd0;
            measure_request <= 1'b0;
            done <= 1'b0;
        end else begin
            case (state)
                IDLE, FINISHED: begin
                    if (start) begin
                        state <= RELEASE;
                        step <= SIGN_STEP;
                        sign <= 1'b0;
                        magnitude <= 4'd0;
                        done <= 1'b0;
                    end
                end

                // Wait for the previous valid to fall, so that a stale result
                // is never taken for the new code
                RELEASE: begin
                    if (!im2_valid) begin
                        measure_request <= 1'b1;
                        state <= MEASURE;
                    end
                end

                // Act only on the polarity sampled while valid is high
                MEASURE: begin
                    if (im2_valid) begin
                        measure_request <= 1'b0;

                        if (step == SIGN_STEP) begin
                            sign <= im2_positive;
                            magnitude <= 4'b1000;
                            step <= 3'd3;
                            state <= RELEASE;
                        end else begin
                            // Clear the trial bit once the IM2 polarity has
                            // turned from that at code 0
                            if (im2_positive != sign)
                                magnitude[step[1:0]] <= 1'b0;

                            if (step == 3'd0) begin
                                state <= FINISHED;
                                done <= 1'b1;
                            end else begin
                                magnitude[step[1:0] - 2'd1] <= 1'b1;
                                step <= step - 3'd1;
                                state <= RELEASE;
                            end
                        end
                    end
                end
            endcase
        end
    end

endmodule
