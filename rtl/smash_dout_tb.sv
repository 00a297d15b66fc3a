// Self-checking testbench of smash_dout on the vectors of rtl/smash_dout_vectors.py
`timescale 1ns / 1ps

module smash_dout_tb;

    logic       clk = 1'b0;
    logic       rst = 1'b1;
    logic [7:0] d1 = 'x;
    logic [7:0] d2 = 'x;
    logic [3:0] code;
    logic       overload;

    smash_dout dut (.*);

    always #50 clk = ~clk;

    int    file;
    int    fields;
    int    line_number = 0;
    int    checked = 0;
    int    failures = 0;
    int    unknown_outputs = 0;
    int    rows = 0;
    int    want_line = 0;
    string path;
    string line;

    logic [3:0] row_rst;
    logic [7:0] row_d1;
    logic [7:0] row_d2;
    logic [3:0] want_code;
    logic [3:0] want_overload;
    logic [3:0] next_code;
    logic [3:0] next_overload;

    // outputs after a rising edge against the row of the period it ended
    task automatic check();
        checked++;
        if ((^code === 1'bx) || (overload !== 1'b0 && overload !== 1'b1))
            unknown_outputs++;
        if (code !== want_code || overload !== want_overload[0]) begin
            failures++;
            if (failures <= 20)
                $display("mismatch at line %0d: code %h overload %b, expected %h %b",
                         want_line, code, overload, want_code, want_overload[0]);
        end
    endtask

    initial begin
        if (!$value$plusargs("vectors=%s", path)) begin
            $display("error: no +vectors=FILE");
            $fatal(1);
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("error: cannot open %s", path);
            $fatal(1);
        end

        // Reset with unknown inputs first, so that no register is cleared by data instead.
        want_code = 4'd4;
        want_overload = 4'd0;
        repeat (3) begin
            @(posedge clk);
            #1 check();
        end

        while (!$feof(file)) begin
            line = "";
            void'($fgets(line, file));
            line_number++;
            if (line.len() == 0 || line == "\n")
                continue;
            if (line.substr(0, 0) == "#")
                continue;
            fields = $sscanf(line, "%h %h %h %h %h", row_rst, row_d1, row_d2, next_code, next_overload);
            if (fields != 5 || ^{row_rst, row_d1, row_d2, next_code, next_overload} === 1'bx
                    || row_rst > 1 || next_overload > 1 || next_code > 8) begin
                $display("error: line %0d of %s is not a vector: %s", line_number, path, line);
                $fatal(1);
            end
            if (rows == 0 && row_rst != 1) begin
                $display("error: the vectors must begin with a reset");
                $fatal(1);
            end

            // one clock period: d2 after L2, rst, d1 after L1
            @(posedge clk);
            #1 check();
            rows++;
            want_code = next_code;
            want_overload = next_overload;
            want_line = line_number;
            #3 d2 = row_d2;
            #6 rst = row_rst[0];
            #42 d1 = row_d1;
        end
        $fclose(file);

        @(posedge clk);
        #1 check();

        $display("rows = %0d", rows);
        $display("checked = %0d", checked);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
