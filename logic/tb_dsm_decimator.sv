// dsm decimator testbench

`timescale 1ns / 1ps

module tb_dsm_decimator;

    localparam real PERIOD_NS = 195.3125;
    localparam int  SHOWN = 10;

    logic               clk = 1'b0;
    logic               rst_n = 1'b1;
    logic               out_bit = 1'bx;
    logic               chop_bit = 1'bx;
    logic signed [15:0] data;
    logic               valid;

    int cycles = 0, outputs = 0, mismatches = 0, unknowns = 0;

    dsm_decimator dut (.*);

    always #(PERIOD_NS / 2) clk = ~clk;

    initial begin
        string path;
        int    file, fields;
        int    reset_line, out_line, chop_line, valid_line, data_line;

        if (!$value$plusargs("vectors=%s", path)) $fatal(1, "no +vectors=FILE given");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);

        // Start from power-up with no reset and unknown inputs, so the registers hold X
        // until the first reset line of the file clears them.
        repeat (3) @(negedge clk);

        forever begin
            fields = $fscanf(file, "%d %d %d %d %d\n",
                             reset_line, out_line, chop_line, valid_line, data_line);
            if (fields != 5) break;

            // drive between clock edges
            rst_n    = reset_line[0];
            out_bit  = out_line[0];
            chop_bit = chop_line[0];

            // check a quarter period after the rising edge
            @(posedge clk);
            #(PERIOD_NS / 4);
            cycles++;
            // Icarus 13 reads $isunknown of a concatenation as true here, so each is tested alone
            if ($isunknown(data) || $isunknown(valid)) begin
                unknowns++;
                if (unknowns <= SHOWN)
                    $display("unknown at cycle %0d: valid %b data %b", cycles, valid, data);
            end else begin
                if (valid) outputs++;
                if (valid !== valid_line[0] || (valid && data !== 16'(data_line))) begin
                    mismatches++;
                    if (mismatches <= SHOWN)
                        $display("mismatch at cycle %0d: valid %b data %0d, expected %0d %0d",
                                 cycles, valid, data, valid_line, data_line);
                end
            end
            @(negedge clk);
        end

        $fclose(file);
        $display("result cycles=%0d outputs=%0d mismatches=%0d unknowns=%0d",
                 cycles, outputs, mismatches, unknowns);
        $finish;
    end

endmodule
