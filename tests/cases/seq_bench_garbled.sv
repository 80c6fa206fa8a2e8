// Deliberate test bug: a bench whose figure line holds no number.
// Run by the sequencer's tests; never part of the product.
// =====================================================================================================
// seq_bench_garbled.sv: bench that prints a garbled figure
// =====================================================================================================
`timescale 1ns/1ps

module seq_bench;
    initial begin
        $display("failures = none");
        $finish;
    end
endmodule
