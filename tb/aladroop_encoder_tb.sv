`timescale 1ns / 1ps

module aladroop_encoder_tb;

    localparam real PERIOD = 2.5;
    localparam real SET = 0.95;
    localparam real NEAR = 0.5e-3;
    localparam logic [14:0] BUBBLE_BITS = 15'b110_0000_0000_0011;

    real rail = SET;
    real set = SET;
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic range_sel = 1'b0;
    logic [14:0] decided;
    logic [14:0] bubble = '0;
    logic [14:0] therm;
    logic [3:0] code;
    logic out_of_range;

    aladroop_model model (.rail(rail), .set(set), .range_sel(range_sel), .clk(clk), .therm(decided));

    // single bubbles are forced between the model and the encoder
    assign therm = decided ^ bubble;

    aladroop_encoder dut (.clk(clk), .rst_n(rst_n), .therm(therm), .code(code), .out_of_range(out_of_range));

    always #(PERIOD / 2) clk = ~clk;

    // references

    function automatic real full_scale(logic coarse);
        return coarse ? 0.224 : 0.168;
    endfunction

    // therm[k] trips at (2k - 14)/14 of full scale; -1 when the input lies too near a trip level
    function automatic int ideal_code(real volts, logic coarse);
        int ones = 0;
        real level;
        for (int k = 0; k < 15; k++) begin
            level = (2 * k - 14) / 14.0 * full_scale(coarse);
            if (volts - level < NEAR && level - volts < NEAR)
                return -1;
            if (volts > level)
                ones++;
        end
        return ones;
    endfunction

    function automatic int corrected_code(logic [14:0] bits);
        logic [16:0] padded;
        int ones = 0;
        padded = {1'b0, bits, 1'b1};
        for (int k = 1; k <= 15; k++)
            if (int'(padded[k - 1]) + int'(padded[k]) + int'(padded[k + 1]) >= 2)
                ones++;
        return ones;
    endfunction

    function automatic int bubble_position(logic [14:0] mask);
        for (int k = 0; k < 15; k++)
            if (mask[k])
                return k;
        return -1;
    endfunction

    // checker

    int failures = 0;
    int checks = 0;
    int decision_ideal = -1;
    int held_reference, held_ideal, held_bubble;
    int expected_reference, expected_ideal, expected_bubble;
    bit held_valid = 0, expected_valid = 0;

    task automatic fail(string what);
        failures++;
        if (failures <= 10)
            $display("%0.3f ns: %s (code %0d, out_of_range %b, reference %0d, ideal %0d, bubble at %0d)",
                     $realtime, what, code, out_of_range, expected_reference, expected_ideal, expected_bubble);
    endtask

    // the model decides at an edge, the input register samples at the next and the output register one later
    always @(posedge clk) begin
        expected_reference = held_reference;
        expected_ideal = held_ideal;
        expected_bubble = held_bubble;
        expected_valid = held_valid && rst_n;

        held_reference = corrected_code(therm);
        held_ideal = decision_ideal;
        held_bubble = bubble_position(bubble);
        held_valid = rst_n;

        decision_ideal = ideal_code(rail - set, range_sel);
    end

    always @(negedge clk) if (expected_valid) begin
        checks++;
        if (code !== 4'(expected_reference))
            fail("code differs from the reference");
        if (out_of_range !== (expected_reference == 0 || expected_reference == 15))
            fail("out_of_range differs from the reference");
        // away from the transition a single bubble must be removed entirely
        if (expected_ideal >= 0 && expected_reference != expected_ideal
                && (expected_bubble < 0 || expected_bubble <= expected_ideal - 3
                    || expected_bubble >= expected_ideal + 2))
            fail("reference differs from the ideal code");
    end

    // stimulus

    int driven = 0;

    function automatic real code_centre(int value, logic coarse);
        return (2 * value - 15) / 14.0 * full_scale(coarse);
    endfunction

    task automatic hold_input(real volts, int cycles);
        rail = SET + volts;
        repeat (cycles) @(negedge clk);
        driven += cycles;
    endtask

    task automatic sine(real amplitude, int cycles);
        real frequency = 13.0 / 512.0 / PERIOD;
        // steps are offset from the clock edges, so that the model never samples during an update
        #(PERIOD / 20);
        for (int step = 0; step < 10 * cycles; step++) begin
            rail = SET + amplitude * $sin(2.0 * 3.141592653589793 * frequency * step * PERIOD / 10.0);
            #(PERIOD / 10);
        end
        @(negedge clk);
        driven += cycles;
    endtask

    initial begin
        repeat (3) @(negedge clk);
        rst_n = 1'b1;

        // every code, up and down, both ranges
        for (int coarse = 0; coarse < 2; coarse++) begin
            range_sel = coarse;
            for (int value = 0; value < 16; value++)
                hold_input(code_centre(value, coarse), 4);
            for (int value = 15; value >= 0; value--)
                hold_input(code_centre(value, coarse), 4);
        end

        // one bubble a sample at bits 0, 1, 13 and 14, at every code
        for (int coarse = 0; coarse < 2; coarse++) begin
            range_sel = coarse;
            for (int position = 0; position < 15; position++) if (BUBBLE_BITS[position])
                for (int value = 0; value < 16; value++) begin
                    hold_input(code_centre(value, coarse), 2);
                    bubble = 15'(1) << position;
                    hold_input(code_centre(value, coarse), 1);
                    bubble = '0;
                end
        end

        // near-full-scale sines
        range_sel = 1'b0;
        sine(0.185, 512);
        range_sel = 1'b1;
        sine(0.245, 512);

        repeat (3) @(negedge clk);
        if (checks < driven) begin
            $display("only %0d of %0d cycles were checked", checks, driven);
            failures++;
        end
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
