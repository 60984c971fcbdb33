// itc_gryi_1 functional model, written by python -m itty_carry.netlist from cells/catalog.toml
`timescale 1ns / 1ps
`celldefine
module itc_gryi_1 (GI, PI, GJ, GN);
  input  GI;
  input  PI;
  input  GJ;
  output GN;

  assign GN = ~(GI | (PI & GJ));
endmodule
`endcelldefine
