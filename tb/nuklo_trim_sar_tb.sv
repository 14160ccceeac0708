// Trim search testbench

`timescale 1ns / 1ps

module nuklo_trim_sar_tb;

    localparam real CLOCK_NS = 100.0;
    localparam int CODES = 31;
    localparam int FULL_SCALE = 15;
    localparam int MAX_CASES = 1000;
    localparam int SEARCH_STEPS = 5;
    localparam int TIMEOUT_CLOCKS = 400;
    localparam int HELD_CLOCKS = 8;

    // Valid stays low for 4 to 9 clocks after each request
    localparam int LEAST_HOLD = 4;
    localparam int HOLD_SPREAD = 6;

    localparam int WAIT_REQUEST = 0;
    localparam int HOLD = 1;
    localparam int ANSWER = 2;
    localparam int LINGER = 3;

    logic clk = 1'b0;
    logic reset = 1'b1;
    logic start = 1'b0;
    logic im2_positive = 1'b0;
    logic im2_valid = 1'b0;
    wire measure_request;
    wire done;
    wire [4:0] trim_code;

    real offset_uv[MAX_CASES];
    real im2_uv[MAX_CASES][CODES];
    int cases;
    int case_index;
    int failures = 0;
    int measurements;
    int code_moves;
    int plant_state = WAIT_REQUEST;
    int wait_clocks;
    logic [4:0] measured_code;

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

    function automatic int code_value(logic [4:0] code);
        return code[4] ? -int'(code[3:0]) : int'(code[3:0]);
    endfunction

    function automatic logic positive_at(int index, logic [4:0] code);
        return im2_uv[index][code_value(code) + FULL_SCALE] > 0.0;
    endfunction

    // Read the plant table
    task automatic read_table();
        string path;
        int file;
        int codes;
        int scanned;
        real value;

        if (!$value$plusargs("table=%s", path))
            $fatal(1, "no table given (+table=PATH)");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %0s", path);
        if ($fscanf(file, "%d %d", cases, codes) != 2)
            $fatal(1, "%0s: no header line", path);
        if (codes != CODES)
            $fatal(1, "%0s: %0d codes, the search has %0d", path, codes, CODES);
        if (cases < 1 || cases > MAX_CASES)
            $fatal(1, "%0s: %0d cases, between 1 and %0d expected", path, cases, MAX_CASES);

        for (int index = 0; index < cases; index++) begin
            if ($fscanf(file, "%f", value) != 1)
                $fatal(1, "%0s: case %0d has no offset", path, index);
            offset_uv[index] = value;
            for (int code = 0; code < CODES; code++) begin
                if ($fscanf(file, "%f", value) != 1)
                    $fatal(1, "%0s: case %0d is short or garbled at code %0d", path, index,
                           code - FULL_SCALE);
                im2_uv[index][code] = value;
            end
        end
        // Icarus returns 0 rather than -1 at the end after trailing white space
        scanned = $fscanf(file, "%f", value);
        if (scanned > 0 || !$feof(file))
            $fatal(1, "%0s: more values than %0d cases", path, cases);
        $fclose(file);
        $display("read %0d cases from %0s", cases, path);
    endtask

    // Model the measurement logic, with the wrong polarity until valid rises
    always @(negedge clk) begin
        if (reset) begin
            plant_state = WAIT_REQUEST;
            im2_valid = 1'b0;
            im2_positive = 1'b0;
        end else begin
            case (plant_state)
                WAIT_REQUEST: begin
                    im2_valid = 1'b0;
                    im2_positive = !positive_at(case_index, trim_code);
                    if (measure_request) begin
                        measured_code = trim_code;
                        measurements++;
                        wait_clocks = LEAST_HOLD + (3 * measurements + case_index) % HOLD_SPREAD;
                        plant_state = HOLD;
                    end
                end

                HOLD: begin
                    if (trim_code !== measured_code)
                        code_moves++;
                    wait_clocks--;
                    if (wait_clocks > 0) begin
                        im2_positive = !positive_at(case_index, measured_code);
                    end else begin
                        im2_positive = positive_at(case_index, measured_code);
                        im2_valid = 1'b1;
                        plant_state = ANSWER;
                    end
                end

                // Valid lingers for up to two clocks after the request falls
                ANSWER: begin
                    if (measure_request && trim_code !== measured_code)
                        code_moves++;
                    if (!measure_request) begin
                        wait_clocks = (measurements + case_index) % 3;
                        plant_state = LINGER;
                    end
                end

                LINGER: begin
                    if (wait_clocks > 0) begin
                        wait_clocks--;
                    end else begin
                        im2_valid = 1'b0;
                        im2_positive = !positive_at(case_index, trim_code);
                        plant_state = WAIT_REQUEST;
                    end
                end
            endcase
        end
    end

    task automatic fail(string message);
        failures++;
        $display("case %0d, offset %0.3f uV: %0s", case_index, offset_uv[case_index], message);
    endtask

    task automatic apply_reset();
        reset = 1'b1;
        start = 1'b0;
        repeat (3) @(negedge clk);
        reset = 1'b0;
    endtask

    // Check one finished search against the table
    task automatic check_result();
        bit accepted[CODES];
        int found;
        int low;
        int high;
        bit crossing;
        logic [4:0] final_code;

        crossing = 0;
        for (int code = 0; code < CODES; code++)
            accepted[code] = 0;
        for (int code = 0; code < CODES - 1; code++)
            if ((im2_uv[case_index][code] > 0.0) != (im2_uv[case_index][code + 1] > 0.0)) begin
                accepted[code] = 1;
                accepted[code + 1] = 1;
                crossing = 1;
            end

        // Past either end, the end code on that side
        if (!crossing) begin
            if (im2_uv[case_index][0] > 0.0)
                accepted[0] = 1;
            else
                accepted[CODES - 1] = 1;
        end

        final_code = trim_code;
        found = code_value(final_code);
        $display("case %0d, offset %0.3f uV: code %0d", case_index, offset_uv[case_index], found);
        if (!accepted[found + FULL_SCALE]) begin
            low = FULL_SCALE + 1;
            high = -FULL_SCALE - 1;
            for (int code = 0; code < CODES; code++)
                if (accepted[code]) begin
                    low = (code - FULL_SCALE < low) ? code - FULL_SCALE : low;
                    high = (code - FULL_SCALE > high) ? code - FULL_SCALE : high;
                end
            fail($sformatf("code %0d (im2 %0.3f uV), expected %0d to %0d", found,
                           im2_uv[case_index][found + FULL_SCALE], low, high));
        end

        if (measurements != SEARCH_STEPS)
            fail($sformatf("%0d measurements, expected %0d", measurements, SEARCH_STEPS));
        if (code_moves != 0)
            fail($sformatf("code moved on %0d clocks while a measurement was pending", code_moves));

        // Hold the code with done asserted
        repeat (HELD_CLOCKS) begin
            @(negedge clk);
            if (trim_code !== final_code || done !== 1'b1 || measure_request !== 1'b0) begin
                fail("code, done or request moved after done");
                break;
            end
        end
    endtask

    initial begin
        int clocks;

        read_table();

        // Reset and check the idle outputs
        apply_reset();
        if (trim_code !== 5'd0 || done !== 1'b0 || measure_request !== 1'b0) begin
            failures++;
            $display("outputs after reset: code %b, done %b, request %b", trim_code, done,
                     measure_request);
        end

        for (case_index = 0; case_index < cases; case_index++) begin
            measurements = 0;
            code_moves = 0;

            // Start the search
            start = 1'b1;
            @(negedge clk);
            start = 1'b0;

            clocks = 0;
            while (done !== 1'b1 && clocks < TIMEOUT_CLOCKS) begin
                @(negedge clk);
                clocks++;
            end
            if (done !== 1'b1) begin
                fail($sformatf("done not asserted within %0d clocks", TIMEOUT_CLOCKS));
                apply_reset();
            end else begin
                check_result();
            end
        end

        $display("%0d cases checked", cases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
