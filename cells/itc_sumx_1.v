// itc_sumx_1 functional model, written by python -m itty_carry.netlist from cells/catalog.toml
`timescale 1ns / 1ps
`celldefine
module itc_sumx_1 (P, C, S);
  input  P;
  input  C;
  output S;

  assign S = (P ^ C);
endmodule
`endcelldefine
