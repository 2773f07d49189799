// TINV_X1.v: written by ixsel from the TINV family
`timescale 1ns/1ps

module TINV_X1 (A, EN, Y);
  input A;
  input EN;
  output Y;

  notif1 (Y, A, EN);

  specify
    (A => Y) = (0.510, 0.409);
    (EN => Y) = (0.473, 0.404, 0.005, 0.473, 0.109, 0.404);
  endspecify
endmodule
