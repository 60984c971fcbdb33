// itc_pgn_1 model, written by python -m itty_carry.verilog from cells/catalog.toml and build/lib/tt/itc_pgn_1.lib
`timescale 1ns / 1ps
`celldefine
module itc_pgn_1 (A, B, GN, PN);
  input  A;
  input  B;
  output GN;
  output PN;

  assign GN = ~(A & B);
  assign PN = ~(A ^ B);

  // tt, mid-table
  specify
    (A => GN) = (0.102, 0.107);
    (B => GN) = (0.111, 0.112);
    (A => PN) = (0.240, 0.272);
    (B => PN) = (0.240, 0.271);
  endspecify
endmodule
`endcelldefine
