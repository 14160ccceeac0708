// Trim search reset test

`timescale 1ns / 1ps

module nuklo_trim_sar_reset_tb;

    localparam real CLOCK_NS = 100.0;
    localparam int OUTPUT_BITS = 7;
    localparam int IDLE_CLOCKS = 10;
    localparam int HOLD_CLOCKS = 4;
    localparam int TIMEOUT_CLOCKS = 200;
    localparam int REPORTED_BITS = 10;

    logic clk = 1'b0;
    logic reset = 1'bx;
    logic start = 1'bx;
    logic im2_positive = 1'bx;
    logic im2_valid = 1'bx;
    wire measure_request;
    wire done;
    wire [4:0] trim_code;
    wire [OUTPUT_BITS - 1:0] outputs = {measure_request, done, trim_code};

    bit checking = 0;
    int unknown_outputs = 0;
    int checked_clocks = 0;
    int answers = 0;

    nuklo_trim_sar dut (
        .clk(clk),
        .reset(reset),
        .start(start),
        .im2_positive(im2_positive),
        .im2_valid(im2_valid),
        .measure_request(measure_request),
        .done(done),
        .trim_code(trim_code)
    );

    always #(CLOCK_NS / 2) clk = ~clk;

    // Check every output bit once a clock
    always @(negedge clk) begin
        if (checking) begin
            checked_clocks++;
            for (int index = 0; index < OUTPUT_BITS; index++)
                if (outputs[index] === 1'bx || outputs[index] === 1'bz) begin
                    unknown_outputs++;
                    if (unknown_outputs <= REPORTED_BITS)
                        $display("%t: output bit %0d is %b", $time, index, outputs[index]);
                end
        end
    end

    // Apply the synchronous reset with unknown inputs
    task automatic apply_reset();
        reset = 1'b1;
        start = 1'bx;
        im2_valid = 1'bx;
        im2_positive = 1'bx;
        @(posedge clk);
        @(negedge clk);
        checking = 1;
        repeat (2) @(negedge clk);
        reset = 1'b0;
        start = 1'b0;
        im2_valid = 1'b0;
    endtask

    // Answer one request, with an unknown polarity until valid rises. A search
    // that stalls is reported and left to the search testbench to count.
    task automatic answer(logic polarity);
        int clocks;

        clocks = 0;
        while (measure_request !== 1'b1 && clocks < TIMEOUT_CLOCKS) begin
            @(negedge clk);
            clocks++;
        end
        if (measure_request !== 1'b1) begin
            $display("no measurement request within %0d clocks", TIMEOUT_CLOCKS);
            return;
        end
        repeat (HOLD_CLOCKS) @(negedge clk);
        im2_positive = polarity;
        im2_valid = 1'b1;
        clocks = 0;
        while (measure_request === 1'b1 && clocks < TIMEOUT_CLOCKS) begin
            @(negedge clk);
            clocks++;
        end
        im2_valid = 1'b0;
        im2_positive = 1'bx;
        answers++;
    endtask

    task automatic start_search();
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // Drive unknown and random inputs before reset
        repeat (3) @(negedge clk);
        for (int clock = 0; clock < 6; clock++) begin
            {start, im2_valid, im2_positive} = $urandom;
            reset = clock[0] ? 1'bx : 1'b0;
            @(negedge clk);
        end

        apply_reset();
        repeat (IDLE_CLOCKS) @(negedge clk);

        // Run one whole search
        start_search();
        for (int step = 0; step < 5; step++)
            answer(step[0]);
        repeat (2) @(negedge clk);
        if (done !== 1'b1)
            $display("done not asserted after five measurements");
        repeat (IDLE_CLOCKS) @(negedge clk);

        // Reset in the middle of a second search
        start_search();
        answer(1'b1);
        answer(1'b0);
        apply_reset();
        repeat (IDLE_CLOCKS) @(negedge clk);

        $display("checked %0d output bits on %0d clocks after reset, %0d measurements answered",
                 OUTPUT_BITS, checked_clocks, answers);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
