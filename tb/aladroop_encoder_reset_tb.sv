`timescale 1ns / 1ps

module aladroop_encoder_reset_tb;

    localparam real PERIOD = 2.5;
    localparam real SET = 0.95;
    localparam int COPIES = 6;
    localparam real STEP = 0.01;
    localparam real LENGTH = 10 * PERIOD;

    // reset is released before, at, just after and between the first rising edges (1.25 and 3.75 ns)
    function automatic real release_time(int copy);
        case (copy)
            0: return 0.5;
            1: return 1.25;
            2: return 1.251;
            3: return 2.5;
            4: return 3.75;
            default: return 3.76;
        endcase
    endfunction

    real rail = SET + 0.05;
    real set = SET;
    logic clk = 1'b0;
    logic range_sel = 1'b0;
    logic [14:0] therm;
    logic [COPIES - 1:0] rst_n;
    logic [3:0] code [COPIES];
    logic out_of_range [COPIES];

    aladroop_model model (.rail(rail), .set(set), .range_sel(range_sel), .clk(clk), .therm(therm));

    for (genvar copy = 0; copy < COPIES; copy++) begin : encoder
        aladroop_encoder dut (.clk(clk), .rst_n(rst_n[copy]), .therm(therm),
                              .code(code[copy]), .out_of_range(out_of_range[copy]));

        // asserted 1 ps after time 0, so that every process sees the falling edge
        initial begin
            #0.001 rst_n[copy] = 1'b0;
            #(release_time(copy) - 0.001) rst_n[copy] = 1'b1;
        end
    end

    initial begin
        #(PERIOD / 2);
        forever #(PERIOD / 2) clk = ~clk;
    end

    int unknown = 0;
    int samples = 0;
    logic [4:0] outputs;

    initial begin
        #0.002;
        while ($realtime < LENGTH) begin
            // bits are compared one by one, since $isunknown on an array element misreads known bits in Icarus 13
            for (int copy = 0; copy < COPIES; copy++) begin
                outputs = {out_of_range[copy], code[copy]};
                for (int k = 0; k < 5; k++)
                    if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1)
                        unknown++;
            end
            samples++;
            #STEP;
        end
        if (samples < LENGTH / STEP - 1)
            $fatal(1, "reset test: only %0d samples taken", samples);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
