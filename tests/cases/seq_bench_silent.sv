// Deliberate test bug: a bench that ends without printing its figure.
// Run by the sequencer's tests; never part of the product.
// =====================================================================================================
// seq_bench_silent.sv: bench that prints nothing
// =====================================================================================================
`timescale 1ns/1ps

module seq_bench;
    initial #10 $finish;
endmodule
