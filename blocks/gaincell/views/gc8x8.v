// gc8x8: behavioural model of the 8x8 gain-cell tile (oddtap-sizer, generated).
// A bit written with wwl low stores wbl; without a rewrite it becomes unknown after the
// retention time; a read (rwl low) discharges the precharged rbl when the bit is 1.
`timescale 1ns/1ps
module gaincell #(parameter real RETENTION_NS = 20000.0) (
    input wire wwl, input wire wbl, input wire rwl, output wire rbl, inout wire vdd, inout wire vss);
    reg bit_q = 1'bx;
    realtime t_wr = 0;
    always @(wwl or wbl) if (wwl === 1'b0) begin bit_q = wbl; t_wr = $realtime; end
    always @(negedge rwl) if ($realtime - t_wr > RETENTION_NS) bit_q = 1'bx;
    assign rbl = (rwl === 1'b0) ? ((bit_q === 1'b1) ? 1'b0 : (bit_q === 1'b0 ? 1'bz : 1'bx)) : 1'bz;
endmodule

module gc8x8 (
    input wire [7:0] wwl,
    input wire [7:0] rwl,
    input wire [7:0] wbl,
    inout wire [7:0] rbl,
    inout wire vdd,
    inout wire vss);
    genvar r, c;
    generate for (r = 0; r < 8; r = r + 1) begin : row
        for (c = 0; c < 8; c = c + 1) begin : col
            gaincell bit_i (.wwl(wwl[r]), .wbl(wbl[c]), .rwl(rwl[r]), .rbl(rbl[c]), .vdd(vdd), .vss(vss));
        end
    end endgenerate
    pullup (weak1) pu[7:0] (rbl);
endmodule
