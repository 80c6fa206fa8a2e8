// Deliberate test bug: a bench that does not compile.
// Run by the sequencer's tests; never part of the product.
// =====================================================================================================
// seq_bench_broken.sv: bench with a syntax error
// =====================================================================================================
`timescale 1ns/1ps

module seq_bench;
    initial begin
        $display("failures = 0")
        $finish;
    end
endmodule
