// itc_blkn_1 model, written by python -m itty_carry.verilog from cells/catalog.toml and build/lib/tt/itc_blkn_1.lib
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

  // tt, mid-table
  specify
    (GIN => G) = (0.147, 0.140);
    (PIN => G) = (0.130, 0.126);
    (GJN => G) = (0.158, 0.151);
    (PIN => P) = (0.127, 0.120);
    (PJN => P) = (0.162, 0.146);
  endspecify
endmodule
`endcelldefine
