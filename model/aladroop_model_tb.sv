`timescale 1ns / 1ps

module aladroop_model_tb;

    localparam real PERIOD = 2.5;
    localparam real SET = 0.95;
    // the level changes this long after an edge and is read just before the next one
    localparam real CHANGE = 1.0;
    localparam real READ = 2.4;

    real rail, set, value;
    real levels[];
    logic range_sel, clk;
    logic [14:0] therm;
    string path;
    int file, count, selected;

    aladroop_model dut (.rail(rail), .set(set), .range_sel(range_sel), .clk(clk), .therm(therm));

    initial begin
        clk = 0;
        #(PERIOD / 2);
        forever begin
            clk = 1;
            #(PERIOD / 2);
            clk = 0;
            #(PERIOD / 2);
        end
    end

    initial begin
        if (!$value$plusargs("levels=%s", path) || !$value$plusargs("count=%d", count)
            || !$value$plusargs("range=%d", selected))
            $fatal(1, "aladroop_model_tb: +levels=PATH, +count=N and +range=0|1 are needed");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "aladroop_model_tb: cannot read %s", path);
        range_sel = selected[0];
        set = SET;
        levels = new[count];
        for (int cycle = 0; cycle < count; cycle++) begin
            if ($fscanf(file, "%f", value) != 1)
                $fatal(1, "aladroop_model_tb: %s holds fewer than %0d levels", path, count);
            levels[cycle] = value;
        end
        $fclose(file);

        // cycle k is decided at the edge PERIOD / 2 + k PERIOD, and the next level follows it
        rail = SET + levels[0];
        #(PERIOD / 2 + CHANGE);
        for (int cycle = 0; cycle < count; cycle++) begin
            if (cycle + 1 < count) rail = SET + levels[cycle + 1];
            #(READ - CHANGE);
            $display("cycle %0d %b", cycle, therm);
            #(PERIOD - READ + CHANGE);
        end
        $display("done");
        $finish;
    end

endmodule
