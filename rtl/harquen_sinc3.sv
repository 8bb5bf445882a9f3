// Harquen sinc3 decimator by 128: it turns the modulator's DOUT stream at 2.56 MHz into a 23-bit
// two's-complement word at 20 kHz, counting each bit as +1 (DOUT = 1) or -1 (DOUT = 0). Three
// integrators run at the bit rate, and on every 128th rising edge three combs take their differences
// and load the word, with valid high for that one clock. The word spans -2^21 to +2^21 exactly, so
// every register is 23 bits and may wrap.

module harquen_sinc3 (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               dout,
    output logic        [22:0] data,    // two's complement
    output logic               valid
);

    localparam int W = 23;

    logic        [6:0]   phase;           // bit count within a word
    logic signed [W-1:0] i1, i2, i3;      // integrators
    logic signed [W-1:0] d1, d2, d3;      // comb delays, one word back
    logic signed [W-1:0] s1, s2, s3;      // integrators after this bit
    logic signed [W-1:0] c1, c2, c3;      // comb outputs

    // integrators, each taking this clock's sum of the one before; DOUT = 1 adds 000...01 (+1),
    // DOUT = 0 adds 111...11 (-1)
    assign s1 = i1 + {{(W-1){~dout}}, 1'b1};
    assign s2 = i2 + s1;
    assign s3 = i3 + s2;

    // combs at the word rate
    assign c1 = s3 - d1;
    assign c2 = c1 - d2;
    assign c3 = c2 - d3;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= '0;
            i1    <= '0;
            i2    <= '0;
            i3    <= '0;
            d1    <= '0;
            d2    <= '0;
            d3    <= '0;
            data  <= '0;
            valid <= 1'b0;
        end else begin
            phase <= phase + 7'd1;
            i1    <= s1;
            i2    <= s2;
            i3    <= s3;
            valid <= (phase == 7'd127);
            if (phase == 7'd127) begin
                d1   <= s3;
                d2   <= c1;
                d3   <= c2;
                data <= c3;
            end
        end
    end

endmodule
