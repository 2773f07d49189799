// TBUF_X8.v: written by ixsel from the TBUF family
`timescale 1ns/1ps

module TBUF_X8 (A, EN, Y);
  input A;
  input EN;
  output Y;

  bufif1 (Y, A, EN);

  specify
    (A => Y) = (0.344, 0.328);
    (EN => Y) = (0.343, 0.357, 0.161, 0.343, 0.131, 0.357);
  endspecify
endmodule
