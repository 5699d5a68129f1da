// Flow input: an instance of a cell that is not ours (a black box): synthesis must refuse it.
(* blackbox *)
module foreign_inv (input A, output Y);
endmodule

module flow_foreign (input a, output y);
  foreign_inv u0 (.A(a), .Y(y));
endmodule
