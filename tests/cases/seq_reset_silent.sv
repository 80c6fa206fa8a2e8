// Deliberate test bug: a reset bench that ends without printing its figure.
// Run by the sequencer's tests; never part of the product.
// =====================================================================================================
// seq_reset_silent.sv: reset bench that prints nothing
// =====================================================================================================
`timescale 1ns/1ps

module seq_reset;
    initial #10 $finish;
endmodule
