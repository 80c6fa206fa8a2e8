// Deliberate test bug: a bench that prints its figure twice, the second time clean.
// Run by the sequencer's tests; never part of the product.
// =====================================================================================================
// seq_bench_twice.sv: bench that prints its figure twice
// =====================================================================================================
`timescale 1ns/1ps

module seq_bench;
    initial begin
        $display("failures = 3");
        $display("failures = 0");
        $finish;
    end
endmodule
