// Self-checking bench of the sinc3 decimator

`timescale 1ns / 1ps
`default_nettype none

module tb_sinc3;

    localparam real PERIOD = 250.0;
    localparam real DRIVE_DELAY = 2.0;
    localparam int SHOWN = 5;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic bs = 1'b0;
    logic [21:0] dout;
    logic dvalid;

    int expected[$];
    int seen = 0;
    int mismatches = 0;
    int bad_lines = 0;
    int bits = 0;
    int resets = 0;

    sinc3 dut (.clk(clk), .rst_n(rst_n), .bs(bs), .dout(dout), .dvalid(dvalid));

    always #(PERIOD / 2) clk = ~clk;

    // Compare each held word
    // dout and dvalid change only after clk rising, so clk falling sees them steady.
    always @(negedge clk) begin
        if (dvalid === 1'b1) begin
            if (seen < expected.size() && 32'(dout) !== expected[seen]) begin
                mismatches++;
                if (mismatches <= SHOWN)
                    $display("mismatch: word %0d is %0d, expected %0d", seen, dout, expected[seen]);
            end
            seen++;
        end
    end

    string case_path, expected_path, line, token, rest;
    int handle, value, code;

    initial begin
        if (!$value$plusargs("case=%s", case_path) || !$value$plusargs("expected=%s", expected_path))
            $fatal(1, "usage: vvp tb_sinc3.vvp +case=FILE +expected=FILE");

        // Read the reference words
        handle = $fopen(expected_path, "r");
        if (handle == 0) $fatal(1, "cannot open %s", expected_path);
        while ($fscanf(handle, "%d", value) == 1) expected.push_back(value);
        $fclose(handle);

        // Drive the case file
        // Each bit or reset is set 2 ns after clk falling, as the modulator's strobe sets dout, and
        // taken on the next clk rising; a reset line holds rst_n low for one rising edge with bs unknown.
        handle = $fopen(case_path, "r");
        if (handle == 0) $fatal(1, "cannot open %s", case_path);
        repeat (3) @(negedge clk);
        while ($fgets(line, handle)) begin
            code = $sscanf(line, "%s %s", token, rest);
            if (code >= 1 && token.len() > 0 && token[0] == "#") begin
                continue;
            end else if (code == 1 && (token == "0" || token == "1")) begin
                @(negedge clk);
                #(DRIVE_DELAY);
                rst_n = 1'b1;
                bs = (token == "1");
                bits++;
            end else if (code == 1 && token == "r") begin
                @(negedge clk);
                #(DRIVE_DELAY);
                rst_n = 1'b0;
                bs = 1'bx;
                resets++;
            end else begin
                bad_lines++;
                $display("bad line: %s", line);
            end
        end
        $fclose(handle);

        // Report after the last word
        @(negedge clk);
        #(DRIVE_DELAY);
        $display("bits = %0d", bits);
        $display("resets = %0d", resets);
        $display("expected = %0d", expected.size());
        $display("seen = %0d", seen);
        $display("mismatches = %0d", mismatches);
        $display("bad_lines = %0d", bad_lines);
        $finish;
    end

endmodule

`default_nettype wire
