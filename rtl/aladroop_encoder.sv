`timescale 1ns / 1ps

module aladroop_encoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [14:0] therm,
    output logic [3:0]  code,
    output logic        out_of_range
);

    logic [14:0] sampled;
    logic [14:0] corrected;
    logic [6:0]  half;
    logic [2:0]  quarter;
    logic [3:0]  binary;

    // bubble correction, padded with 1 below therm[0] and 0 above therm[14]
    wire [16:0] padded = {1'b0, sampled, 1'b1};

    for (genvar k = 0; k < 15; k++) begin : majority
        assign corrected[k] = (padded[k] & padded[k + 1]) | (padded[k] & padded[k + 2])
                            | (padded[k + 1] & padded[k + 2]);
    end

    // multiplexer converter: the middle bit of each partial code is the next binary bit
    assign binary[3] = corrected[7];
    assign half      = binary[3] ? corrected[14:8] : corrected[6:0];
    assign binary[2] = half[3];
    assign quarter   = binary[2] ? half[6:4] : half[2:0];
    assign binary[1] = quarter[1];
    assign binary[0] = binary[1] ? quarter[2] : quarter[0];

    // asynchronous reset, so that code is known from power-up before the comparator clock runs
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            sampled      <= '0;
            code         <= '0;
            out_of_range <= 1'b1;
        end else begin
            sampled      <= therm;
            code         <= binary;
            out_of_range <= binary == 4'd0 || binary == 4'd15;
        end

endmodule
