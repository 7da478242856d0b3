// ixsafe_block: the clock-control block that uses the library's row cells as a block team would.
// Now: a small hardened register file, WORDS words of BITS bits, stored in ixsafe__dlhr_1
// latches. A kit write decoder opens one kit clock gate (sky130_fd_sc_hd__dlclkp_1) a word,
// whose high phase writes that word's latches; a read mux takes a word to kit flops at the output.
// Kit flops register the inputs. Each later cell of the library joins here with a few lines (a
// section of its own below).
//
// The library's cells are instantiated by name, so synthesis keeps them; kit cells by name too
// where the structure matters (the clock gates).
module ixsafe_block #(parameter WORDS = 8, parameter BITS = 4, parameter A = 3) (
    input  wire            clk,
    input  wire            rst_n,
    input  wire            we,        // write request, synchronous to clk
    input  wire [A-1:0]    waddr,     // word to write
    input  wire [BITS-1:0] wdata,     // data to write
    input  wire [A-1:0]    raddr,     // word to read
    output reg  [BITS-1:0] rdata      // the word at raddr, registered
);
    // Inputs registered by kit flops. A write sampled at edge k opens its word's clock gate for
    // the high phase after edge k+1; the data is held one cycle more (wdata_w), so that it stays
    // put while the latches are open and they close on it.
    reg            we_q;
    reg [A-1:0]    waddr_q, raddr_q;
    reg [BITS-1:0] wdata_q, wdata_w;
    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            we_q    <= 1'b0;
            waddr_q <= {A{1'b0}};
            raddr_q <= {A{1'b0}};
            wdata_q <= {BITS{1'b0}};
            wdata_w <= {BITS{1'b0}};
        end else begin
            we_q    <= we;
            waddr_q <= waddr;
            raddr_q <= raddr;
            wdata_q <= wdata;
            wdata_w <= wdata_q;
        end

    // --- ixsafe__dlhr_1: the hardened register file ----------------------------------------
    wire [BITS-1:0] word_q [0:WORDS-1];
    genvar w, b;
    generate
        for (w = 0; w < WORDS; w = w + 1) begin : word_
            // The write decoder (kit gates from synthesis) and the word's clock gate.
            wire strobe;
            sky130_fd_sc_hd__dlclkp_1 write_gate (
                .CLK(clk), .GATE(we_q && waddr_q == w), .GCLK(strobe));
            for (b = 0; b < BITS; b = b + 1) begin : bit_
                ixsafe__dlhr_1 latch (.D(wdata_w[b]), .GATE(strobe), .Q(word_q[w][b]));
            end
        end
    endgenerate

    // The read mux (kit gates from synthesis) to the output flops.
    always @(posedge clk or negedge rst_n)
        if (!rst_n) rdata <= {BITS{1'b0}};
        else        rdata <= word_q[raddr_q];
endmodule
