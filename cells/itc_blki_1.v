// itc_blki_1 model, written by python -m itty_carry.verilog from cells/catalog.toml and build/lib/tt/itc_blki_1.lib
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

  // tt, mid-table
  specify
    (GI => GN) = (0.126, 0.115);
    (PI => GN) = (0.168, 0.150);
    (GJ => GN) = (0.164, 0.160);
    (PI => PN) = (0.101, 0.104);
    (PJ => PN) = (0.105, 0.106);
  endspecify
endmodule
`endcelldefine
