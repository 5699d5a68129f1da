// Flow input: a latch, which no flop of the library can be: synthesis must refuse it.
module flow_latch (input en, input d, output reg q);
  always @* if (en) q = d;
endmodule
