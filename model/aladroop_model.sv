`timescale 1ns / 1ps

module aladroop_model (
    input  real         rail,
    input  real         set,
    input  logic        range_sel,
    input  logic        clk,
    output logic [14:0] therm
);

    localparam real OVERDRIVE_MV = 12.0;
    localparam int KEYS = 63;

    real above_fine [0:14];
    real below_fine [0:14];
    real above_coarse [0:14];
    real below_coarse [0:14];
    real decision_ns;
    real regeneration_ns;
    string corner;

    logic [14:0] state;

    // comparator n drives therm[14 - n]
    for (genvar k = 0; k < 15; k++) begin : order
        assign therm[k] = state[14 - k];
    end

    // parameter file

    function automatic string key_name(int index);
        if (index < 15) return $sformatf("above_fine_%02d", index);
        if (index < 30) return $sformatf("below_fine_%02d", index - 15);
        if (index < 45) return $sformatf("above_coarse_%02d", index - 30);
        if (index < 60) return $sformatf("below_coarse_%02d", index - 45);
        if (index == 60) return "decision_ns";
        if (index == 61) return "regeneration_ns";
        return "corner";
    endfunction

    function automatic string strip_comment(string line);
        for (int k = 0; k < line.len(); k++)
            if (line[k] == "#" || line[k] == "\n" || line[k] == 8'd13) begin
                if (k == 0) return "";
                return line.substr(0, k - 1);
            end
        return line;
    endfunction

    initial begin
        string path, line, key, value, rest;
        int file, count, number, index;
        real values [0:KEYS - 1];
        bit seen [0:KEYS - 1];

        if (!$value$plusargs("aladroop_params=%s", path))
            $fatal(1, "aladroop_model: no +aladroop_params=PATH given");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "aladroop_model: cannot read %s", path);
        for (index = 0; index < KEYS; index++) seen[index] = 0;
        number = 0;
        while (!$feof(file)) begin
            line = "";
            if ($fgets(line, file) == 0) break;
            number++;
            line = strip_comment(line);
            key = "";
            value = "";
            rest = "";
            count = $sscanf(line, "%s %s %s", key, value, rest);
            if (count <= 0 || key == "") continue;
            if (count != 2)
                $fatal(1, "aladroop_model: %s line %0d does not parse: %s", path, number, line);
            index = 0;
            while (index < KEYS && key != key_name(index)) index++;
            if (index == KEYS)
                $fatal(1, "aladroop_model: %s line %0d has an unknown key %s", path, number, key);
            if (seen[index])
                $fatal(1, "aladroop_model: %s line %0d repeats %s", path, number, key);
            if (key == "corner")
                corner = value;
            else if ($sscanf(value, "%f%s", values[index], rest) != 1)
                $fatal(1, "aladroop_model: %s line %0d has no number: %s", path, number, line);
            seen[index] = 1;
        end
        $fclose(file);
        for (index = 0; index < KEYS; index++)
            if (!seen[index])
                $fatal(1, "aladroop_model: %s has no %s", path, key_name(index));

        for (int n = 0; n < 15; n++) begin
            above_fine[n] = values[n];
            below_fine[n] = values[15 + n];
            above_coarse[n] = values[30 + n];
            below_coarse[n] = values[45 + n];
        end
        decision_ns = values[60];
        regeneration_ns = values[61];
        if (decision_ns <= 0.0 || regeneration_ns < 0.0)
            $fatal(1, "aladroop_model: %s needs decision_ns > 0 and regeneration_ns >= 0", path);
    end

    // decisions

    function automatic real trip(int n, logic last);
        if (range_sel)
            return last ? above_coarse[n] : below_coarse[n];
        return last ? above_fine[n] : below_fine[n];
    endfunction

    function automatic real decision_time(real overdrive);
        if (overdrive >= OVERDRIVE_MV)
            return decision_ns;
        return decision_ns + regeneration_ns * $ln(OVERDRIVE_MV / overdrive);
    endfunction

    initial state = '0;

    // a decision that lands after the next rising edge never reaches the bit, because the next
    // decision has begun. The high phase is not the bound, because decision_ns also holds the
    // output latch, which at the slow corners ends after the falling edge.
    for (genvar n = 0; n < 15; n++) begin : comparator
        integer cycle = 0;
        integer ticket;
        real overdrive;

        always @(posedge clk) begin
            cycle = cycle + 1;
            overdrive = 1e3 * (rail - set) - trip(n, state[n]);
            // a zero overdrive never resolves
            if (overdrive != 0.0)
                ticket <= #(decision_time(overdrive < 0.0 ? -overdrive : overdrive))
                    2 * cycle + (overdrive > 0.0);
        end

        always @(ticket)
            if (ticket / 2 == cycle)
                state[n] = ticket % 2;
    end

endmodule
