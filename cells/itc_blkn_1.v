// itc_blkn_1 functional model, written by python -m itty_carry.netlist from cells/catalog.toml
`timescale 1ns / 1ps
`celldefine
module itc_blkn_1 (GIN, PIN, GJN, PJN, G, P);
  input  GIN;
  input  PIN;
  input  GJN;
  input  PJN;
  output G;
  output P;

  assign G = ~(GIN & (PIN | GJN));
  assign P = ~(PIN | PJN);
endmodule
`endcelldefine
