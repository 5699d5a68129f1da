// Core-sizing test blocks for the block flow (flow_util.md, tests/test_flow.py): a W-bit adder,
// an unsigned comparator and a D-to-2^D decoder side by side, parameterised so that one source
// gives blocks of any size. flow_util_w18: about 3900 um2 of cells from synthesis at ss, some
// 5200 um2 after OpenROAD's repair at the 1.4545 ns default period.
module flow_util #(parameter W = 8, parameter D = 3) (
  input  [W-1:0]      a,
  input  [W-1:0]      b,
  input               ci,
  input  [D-1:0]      sel,
  output [W:0]        sum,
  output              lt,
  output              eq,
  output [(1<<D)-1:0] dec
);
  assign sum = a + b + ci;
  assign lt  = a < b;
  assign eq  = a == b;
  assign dec = {{((1<<D)-1){1'b0}}, 1'b1} << sel;
endmodule

module flow_util_w18 (input [17:0] a, b, input ci, input [3:0] sel, output [18:0] sum,
                      output lt, eq, output [15:0] dec);
  flow_util #(.W(18), .D(4)) u (.a(a), .b(b), .ci(ci), .sel(sel), .sum(sum), .lt(lt), .eq(eq), .dec(dec));
endmodule
