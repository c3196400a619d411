// =============================================================================
// decoder.sv   Segment decoder and retiming register
// =============================================================================

module decoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [7:0]  code,
    output logic [18:0] q
);

    logic [18:0] lines;

    // binary LSB segments
    assign lines[3:0] = code[3:0];

    // thermometer MSB segments
    always_comb begin
        for (int i = 0; i < 15; i++)
            lines[4 + i] = (code[7:4] > 4'(i));
    end

    // retiming register, cleared to the dump side
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            q <= '0;
        else
            q <= lines;
    end

endmodule
