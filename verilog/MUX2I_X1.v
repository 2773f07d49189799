// MUX2I_X1.v: written by ixsel from the MUX2I family
`timescale 1ns/1ps

module MUX2I_X1 (D0, D1, S, Y);
  input D0;
  input D1;
  input S;
  output Y;

  assign Y = ~(S ? D1 : D0);

  specify
    if (!S) (D0 => Y) = (0.520, 0.419);
    if (S) (D1 => Y) = (0.521, 0.417);
    if (D0 && !D1) (S => Y) = (0.514, 0.403);
    if (!D0 && D1) (S => Y) = (0.514, 0.411);
  endspecify
endmodule
