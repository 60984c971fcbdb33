// itc_pgn_1 functional model, written by python -m itty_carry.netlist from cells/catalog.toml
`timescale 1ns / 1ps
`celldefine
module itc_pgn_1 (A, B, GN, PN);
  input  A;
  input  B;
  output GN;
  output PN;

  assign GN = ~(A & B);
  assign PN = ~(A ^ B);
endmodule
`endcelldefine
