// =============================================================================
// decoder.sv   Segment decoder and retiming register
// =============================================================================

module decoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [7:0]  code,
    output logic [18:0] q,
    output logic        up,
    output logic        down,
    output logic        big
);

    logic [18:0] lines;
    logic [7:0]  applied;

    // binary LSB segments
    assign lines[3:0] = code[3:0];

    // thermometer MSB segments
    always_comb begin
        for (int i = 0; i < 15; i++)
            lines[4 + i] = (code[7:4] > 4'(i));
    end

    // retiming register, cleared to the dump side
    // up and down give the direction of the step that the drivers take at the
    // next falling edge, half a period ahead, for the cascode gates. big
    // marks a step of 32 LSB or more, whose kick of the array's gate line the
    // bias generator rides out with that line cut from its amplifier.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            q       <= '0;
            applied <= '0;
            up      <= 1'b0;
            down    <= 1'b0;
            big     <= 1'b0;
        end else begin
            q       <= lines;
            applied <= code;
            up      <= (code > applied);
            down    <= (code < applied);
            big     <= ((code > applied) ? code - applied : applied - code) >= 8'd32;
        end
    end

endmodule
