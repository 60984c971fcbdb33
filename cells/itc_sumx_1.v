// itc_sumx_1 model, written by python -m itty_carry.verilog from cells/catalog.toml and build/lib/tt/itc_sumx_1.lib
`timescale 1ns / 1ps
`celldefine
module itc_sumx_1 (P, C, S);
  input  P;
  input  C;
  output S;

  assign S = (P ^ C);

  // tt, mid-table
  specify
    (P => S) = (0.318, 0.339);
    (C => S) = (0.335, 0.352);
  endspecify
endmodule
`endcelldefine
