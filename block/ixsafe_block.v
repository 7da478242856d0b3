// ixsafe_block: the clock-control block that uses the library's row cells as a block team would.
// Now: a hardened configuration register of ixsafe__dlhr_1 latches, written through a kit
// clock gate, whose outputs mask a data word that kit flops register. Each later cell of the
// library joins here with a few lines (a section of its own below).
//
// The library's cells are instantiated by name, so synthesis keeps them; kit cells by name too
// where the structure matters (the clock gate).
module ixsafe_block #(parameter N = 8) (
    input  wire         clk,
    input  wire         rst_n,
    input  wire         cfg_we,     // write request, synchronous to clk
    input  wire [N-1:0] cfg_d,      // configuration word
    input  wire [N-1:0] din,        // data word, masked by the configuration
    output reg  [N-1:0] dout,       // din & configuration, registered
    output wire [N-1:0] cfg         // the configuration, as stored
);
    // The write request and the word are registered; the request opens a kit clock gate for one
    // cycle, and its high phase writes the word into the hardened latches.
    reg [N-1:0] word;
    reg         we;
    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            word <= {N{1'b0}};
            we   <= 1'b0;
        end else begin
            word <= cfg_d;
            we   <= cfg_we;
        end

    wire strobe;
    sky130_fd_sc_hd__dlclkp_1 write_gate (.CLK(clk), .GATE(we), .GCLK(strobe));

    // --- ixsafe__dlhr_1: the hardened configuration register -------------------------------
    genvar i;
    generate
        for (i = 0; i < N; i = i + 1) begin : bit_
            ixsafe__dlhr_1 cfg_latch (.D(word[i]), .GATE(strobe), .Q(cfg[i]));
        end
    endgenerate

    always @(posedge clk or negedge rst_n)
        if (!rst_n) dout <= {N{1'b0}};
        else        dout <= din & cfg;
endmodule
