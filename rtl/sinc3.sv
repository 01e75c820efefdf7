// sinc3 decimator by 128

`default_nettype none

module sinc3 (
    input  wire logic        clk,
    input  wire logic        rst_n,
    input  wire logic        bs,
    output logic [21:0]      dout,
    output logic             dvalid
);

    localparam int WIDTH = 22;
    localparam int RATIO_BITS = 7;
    localparam logic [RATIO_BITS-1:0] LAST_PHASE = 7'd127;

    // Modular registers: 22 bits hold the word's full range 0 to 2^21, so wrap-around in the
    // integrators cancels in the combs.
    logic [WIDTH-1:0] integrator1, integrator2, integrator3;
    logic [WIDTH-1:0] comb1_delay, comb2_delay, comb3_delay;
    logic [RATIO_BITS-1:0] phase;

    logic [WIDTH-1:0] integrator1_next, integrator2_next, integrator3_next;
    logic [WIDTH-1:0] comb1, comb2, comb3;

    // Chain integrators within one clock
    // The chain adds no latency, so word m is made of the bits up to and including the bit taken
    // at the edge that outputs it (alignment in doc/decimator.md).
    assign integrator1_next = integrator1 + {{(WIDTH-1){1'b0}}, bs};
    assign integrator2_next = integrator2 + integrator1_next;
    assign integrator3_next = integrator3 + integrator2_next;

    // Difference the decimated integral
    assign comb1 = integrator3_next - comb1_delay;
    assign comb2 = comb1 - comb2_delay;
    assign comb3 = comb2 - comb3_delay;

    // Integrate at the input rate
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integrator1 <= '0;
            integrator2 <= '0;
            integrator3 <= '0;
            phase       <= '0;
        end else begin
            integrator1 <= integrator1_next;
            integrator2 <= integrator2_next;
            integrator3 <= integrator3_next;
            phase       <= phase + 1'b1;
        end
    end

    // Comb once every 128 clocks
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            comb1_delay <= '0;
            comb2_delay <= '0;
            comb3_delay <= '0;
            dout        <= '0;
            dvalid      <= 1'b0;
        end else begin
            dvalid <= (phase == LAST_PHASE);
            if (phase == LAST_PHASE) begin
                comb1_delay <= integrator3_next;
                comb2_delay <= comb1;
                comb3_delay <= comb2;
                dout        <= comb3;
            end
        end
    end

endmodule

`default_nettype wire
