// Flow input: constant outputs (tie cells through hilomap) and a feed-through (buffer by insbuf).
module flow_ties (input a, input [1:0] b, output one, output zero, output thru, output [1:0] y);
  assign one = 1'b1;
  assign zero = 1'b0;
  assign thru = a;
  assign y = {b[0] & a, 1'b1};
endmodule
