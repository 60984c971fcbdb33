// itc_blki_1 functional model, written by python -m itty_carry.netlist from cells/catalog.toml
`timescale 1ns / 1ps
`celldefine
module itc_blki_1 (GI, PI, GJ, PJ, GN, PN);
  input  GI;
  input  PI;
  input  GJ;
  input  PJ;
  output GN;
  output PN;

  assign GN = ~(GI | (PI & GJ));
  assign PN = ~(PI & PJ);
endmodule
`endcelldefine
