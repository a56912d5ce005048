// Behavioural model of the 1 KB dual-port SRAM macro. In a cycle in which a port is selected
// for a read, its dout returns to zero: it is 0 while the clock is high and shows the word read
// while the clock is low. The macro's dout does not return to zero otherwise: in a write cycle
// dout0 shows the written data, and in a deselected cycle both ports hold the last word read.
// This model gives 0 in both of those cycles.

`timescale 1ns/1ps

module sky130_sram_1kbyte_1rw1r_32x256_8 (
    input  [31:0] din0,
    input  [7:0]  addr0,
    input  [7:0]  addr1,
    input         csb0,
    input         csb1,
    input         web0,
    input         clk0,
    input         clk1,
    input  [3:0]  wmask0,
    output [31:0] dout0,
    output [31:0] dout1
`ifdef USE_POWER_PINS
    ,
    inout         vccd1,
    inout         vssd1
`endif
);

    // STORAGE
    reg [31:0] memory [0:255];

    // Byte-masked write
    function [31:0] merged(input [31:0] old, input [31:0] word, input [3:0] mask);
        integer index;
        begin
            merged = old;
            for (index = 0; index < 4; index = index + 1)
                if (mask[index])
                    merged[8*index +: 8] = word[8*index +: 8];
        end
    endfunction

    // PORT 0 (READ-WRITE)
    reg        selected0 = 1'b0;
    reg        write0 = 1'b0;
    reg [7:0]  address0 = 8'd0;
    reg [31:0] data0 = 32'd0;
    reg [3:0]  mask0 = 4'd0;

    always @(posedge clk0) begin
        selected0 <= !csb0;
        write0 <= !web0;
        address0 <= addr0;
        data0 <= din0;
        mask0 <= wmask0;
    end

    always @(negedge clk0)
        if (selected0 && write0)
            memory[address0] <= merged(memory[address0], data0, mask0);

    assign dout0 = (!clk0 && selected0 && !write0) ? memory[address0] : 32'd0;

    // PORT 1 (READ)
    reg       selected1 = 1'b0;
    reg [7:0] address1 = 8'd0;

    always @(posedge clk1) begin
        selected1 <= !csb1;
        address1 <= addr1;
    end

    // dout1 reads the array itself, so a port 0 write to the same word shows at once. The
    // macro leaves that collision undefined.
    assign dout1 = (!clk1 && selected1) ? memory[address1] : 32'd0;

endmodule
