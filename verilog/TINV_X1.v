// TINV_X1.v: written by ixsel from the TINV family
`timescale 1ns/1ps

module TINV_X1 (A, EN, Y);
  input A;
  input EN;
  output Y;

  notif1 (Y, A, EN);
endmodule
