// One buffer: input port a drives u1/A; u1/Y drives output port y and nothing else.
module top (a, y);
  input a;
  output y;
  buf u1 (.A(a), .Y(y));
endmodule
