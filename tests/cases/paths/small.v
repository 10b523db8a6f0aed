// ----------------------------------------------------------------------
// small.v  Four-bit counter with a scan chain
// ----------------------------------------------------------------------

module small (
    input  wire       clk,
    input  wire       enable,
    input  wire       scan_enable,
    input  wire       scan_in,
    output wire       scan_out,
    output reg  [3:0] count
);

    // scan shifts scan_in into bit 0 and out of bit 3
    wire [3:0] shifted = {count[2:0], scan_in};
    wire [3:0] counted = enable ? count + 4'd1 : count;

    always @(posedge clk)
        count <= scan_enable ? shifted : counted;

    assign scan_out = count[3];

endmodule
