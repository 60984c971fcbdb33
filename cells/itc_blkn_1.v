// itc_blkn_1 model, written by python -m itty_carry.verilog from cells/catalog.toml and build/lib/tt/itc_blkn_1.lib
`timescale 1ns / 1ps
`celldefine
module itc_blkn_1 (GI_N, PI_N, GJ_N, PJ_N, G, P);
  input  GI_N;
  input  PI_N;
  input  GJ_N;
  input  PJ_N;
  output G;
  output P;

  assign G = ~(GI_N & (PI_N | GJ_N));
  assign P = ~(PI_N | PJ_N);

  // tt, mid-table
  specify
    (GI_N => G) = (0.147, 0.140);
    (PI_N => G) = (0.130, 0.126);
    (GJ_N => G) = (0.158, 0.151);
    (PI_N => P) = (0.127, 0.120);
    (PJ_N => P) = (0.162, 0.146);
  endspecify
endmodule
`endcelldefine
