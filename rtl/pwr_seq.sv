// =====================================================================================================
// pwr_seq.sv: power-down and wake-up sequencer of the macro
// =====================================================================================================
`timescale 1ns/1ps

module pwr_seq (
    input  logic CLK,
    input  logic RST_N,
    input  logic SLEEP,
    input  logic CE,
    output logic PD,
    output logic WLOFF,
    output logic READY
);

    logic asleep;
    logic hold;
    logic gated_clock;
    logic powered_down;

    // -------------------------------------------------------------------------------------------------
    // Clock gate
    // -------------------------------------------------------------------------------------------------
    // Raw CLK drives this one kit gate, on its inner input B: with A held high the NOR stage's series
    // node stays discharged, so only B's gate charge moves with CLK.
    // No glitch: hold changes only while CLK is high, where the gate's output is high either way.
    // SLEEP is launched by the framer just after a CLK rise, and asleep changes just after a rise of
    // the gated clock, which is a CLK rise. At entry hold rises half a cycle after PD, in CLK high; at
    // exit it falls with SLEEP, in CLK high, and the first gated fall is CLK's next fall. Only a reset
    // may raise hold while CLK is low, and the flops are held in reset then.
    assign hold = asleep & SLEEP;

    sg13g2_or2_1 clock_gate (.X(gated_clock), .A(hold), .B(CLK));

    // -------------------------------------------------------------------------------------------------
    // Sequence at gated-clock falls
    // -------------------------------------------------------------------------------------------------
    // WLOFF rises only with SLEEP high and no access presented; PD follows a fall later. Without
    // SLEEP both clear at the next fall, which drops WLOFF. A reset raises WLOFF at once: asserted
    // while awake and CLK is high, it cuts that cycle's access short.
    always_ff @(negedge gated_clock or negedge RST_N) begin
        if (!RST_N) begin
            WLOFF        <= 1'b1;
            powered_down <= 1'b1;
        end else begin
            WLOFF        <= SLEEP & (WLOFF | ~CE);
            powered_down <= SLEEP & WLOFF;
        end
    end

    // -------------------------------------------------------------------------------------------------
    // Hold after a gated rise
    // -------------------------------------------------------------------------------------------------
    always_ff @(posedge gated_clock or negedge RST_N) begin
        if (!RST_N) asleep <= 1'b1;
        else        asleep <= powered_down;
    end

    // -------------------------------------------------------------------------------------------------
    // Outputs
    // -------------------------------------------------------------------------------------------------
    // PD drops as soon as SLEEP falls, and stays high while RST_N is low. WLOFF in the term makes PD
    // rise after WLOFF when a reset comes while awake.
    assign PD    = powered_down & WLOFF & (SLEEP | ~RST_N);
    assign READY = ~WLOFF;

endmodule
