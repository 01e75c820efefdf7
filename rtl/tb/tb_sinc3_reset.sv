// Reset test of the sinc3 decimator

`timescale 1ns / 1ps
`default_nettype none

module tb_sinc3_reset;

    localparam real PERIOD = 250.0;
    localparam real DRIVE_DELAY = 2.0;
    localparam int SHOWN = 5;

    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic bs = 1'bx;
    logic [21:0] dout;
    logic dvalid;

    bit armed = 1'b0;
    int edges = 0;
    int unknown = 0;
    int words = 0;
    int seed = 11;

    sinc3 dut (.clk(clk), .rst_n(rst_n), .bs(bs), .dout(dout), .dvalid(dvalid));

    always #(PERIOD / 2) clk = ~clk;

    // Check outputs at every edge
    // An XOR reduction is x when any bit is x or z. Icarus 13 keeps $isunknown of a concatenation
    // at 1 once it has seen an unknown bit, so the bench does not use it.
    always @(posedge clk or negedge clk) begin
        if (armed) begin
            edges++;
            if ((^dout === 1'bx) || (^dvalid === 1'bx)) begin
                unknown++;
                if (unknown <= SHOWN) $display("unknown output at %0t: dout %b dvalid %b", $time, dout, dvalid);
            end
            if (clk && dvalid === 1'b1) words++;
        end
    end

    // Drive random bits
    task automatic run(input int clocks);
        repeat (clocks) begin
            @(negedge clk);
            #(DRIVE_DELAY);
            bs = 1'($random(seed));
        end
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // Reset between clock edges
        // The bench powers up with rst_n and bs unknown.
        #(2.3 * PERIOD);
        rst_n = 1'b0;
        #(DRIVE_DELAY);
        armed = 1'b1;
        repeat (3) @(negedge clk);
        #(DRIVE_DELAY);
        rst_n = 1'b1;
        bs = 1'b1;
        run(5 * 128 + 40);

        // Reset in mid-word
        // rst_n is low for one clk rising edge, with bs unknown.
        @(negedge clk);
        #(DRIVE_DELAY);
        rst_n = 1'b0;
        bs = 1'bx;
        @(negedge clk);
        #(DRIVE_DELAY);
        rst_n = 1'b1;
        bs = 1'b1;
        run(3 * 128 + 70);

        // Reset while clk is high
        @(posedge clk);
        #(PERIOD / 4);
        rst_n = 1'b0;
        bs = 1'bx;
        @(negedge clk);
        #(DRIVE_DELAY);
        rst_n = 1'b1;
        bs = 1'b0;
        run(3 * 128);

        $display("edges = %0d", edges);
        $display("words = %0d", words);
        $display("unknown = %0d", unknown);
        $finish;
    end

endmodule

`default_nettype wire
