// a latch: q follows d while en is high
module with_latch (input en, d, output reg q);
  always @* if (en) q = d;
endmodule
