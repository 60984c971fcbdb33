// itc_gryi_1 model, written by python -m itty_carry.verilog from cells/catalog.toml and build/lib/tt/itc_gryi_1.lib
`timescale 1ns / 1ps
`celldefine
module itc_gryi_1 (GI, PI, GJ, GN);
  input  GI;
  input  PI;
  input  GJ;
  output GN;

  assign GN = ~(GI | (PI & GJ));

  // tt, mid-table
  specify
    (GI => GN) = (0.127, 0.116);
    (PI => GN) = (0.171, 0.155);
    (GJ => GN) = (0.163, 0.160);
  endspecify
endmodule
`endcelldefine
