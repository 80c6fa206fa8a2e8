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

    // Each flop resets low, so that the flow adds no inverters around it: ready is READY, powered_up
    // the inverse of the power-down state, asleep the clock gate's state.
    logic ready;
    logic powered_up;
    logic asleep;
    logic hold;
    logic gated_clock;
    logic falling_clock;
    logic ready_next;
    logic powered_up_next;
    logic powered_down;
    logic access_low;
    logic wake_term;

    // -------------------------------------------------------------------------------------------------
    // Clock gate
    // -------------------------------------------------------------------------------------------------
    // Raw CLK drives this one kit gate, on its inner input B: with A held high the NOR stage's series
    // node stays discharged, so only B's gate charge moves with CLK.
    // No glitch: hold changes only while CLK is high, where the gate's output is high either way.
    // SLEEP is launched by the framer just after a CLK rise, and asleep changes just after a rise of
    // the gated clock, which is a CLK rise. At entry hold rises half a cycle after PD, in CLK high; at
    // exit it falls with SLEEP, in CLK high, and the first gated fall is CLK's next fall. A reset drops
    // hold at once, and the flops are held in reset while the clock runs.
    sg13g2_and2_1 hold_gate      (.X(hold), .A(asleep), .B(SLEEP));
    sg13g2_or2_1  clock_gate     (.X(gated_clock), .A(hold), .B(CLK));
    sg13g2_inv_1  clock_inverter (.Y(falling_clock), .A(gated_clock));

    // -------------------------------------------------------------------------------------------------
    // Sequence at gated-clock falls
    // -------------------------------------------------------------------------------------------------
    // WLOFF rises only with SLEEP high and no access presented; PD follows a fall later. Without
    // SLEEP both clear at the next fall, which drops WLOFF. A reset raises WLOFF at once: asserted
    // while awake and CLK is high, it cuts that cycle's access short.
    // WLOFF falls only at a fall with PD already low. Reset leaves asleep low under the power-down
    // state, so that PD stays high to the first edge after a release, and WLOFF falls a fall after PD,
    // as in a wake.
    // The gates are kit cells by hand: the flow's own mapping of the same logic gave 18 to 19 cells
    // and 0.30 to 0.33 uA asleep at ff_hot (seq_sleep), over the sequencer's 0.3 uA share.
    //   ready_next      = not (SLEEP and (WLOFF or not CE) or PD)
    //   powered_up_next = not (SLEEP and WLOFF)
    sg13g2_nand2_1  access_gate (.Y(access_low), .A(ready), .B(CE));
    sg13g2_a21oi_1  ready_gate  (.Y(ready_next), .A1(SLEEP), .A2(access_low), .B1(PD));
    sg13g2_nand2b_1 power_gate  (.Y(powered_up_next), .A_N(ready), .B(SLEEP));

    always_ff @(posedge falling_clock or negedge RST_N) begin
        if (!RST_N) begin
            ready      <= 1'b0;
            powered_up <= 1'b0;
        end else begin
            ready      <= ready_next;
            powered_up <= powered_up_next;
        end
    end

    // -------------------------------------------------------------------------------------------------
    // Hold after a gated rise
    // -------------------------------------------------------------------------------------------------
    sg13g2_inv_1 power_inverter (.Y(powered_down), .A(powered_up));

    always_ff @(posedge gated_clock or negedge RST_N) begin
        if (!RST_N) asleep <= 1'b0;
        else        asleep <= powered_down;
    end

    // -------------------------------------------------------------------------------------------------
    // Outputs
    // -------------------------------------------------------------------------------------------------
    // PD drops as soon as SLEEP falls once asleep. After a release with SLEEP low it stays high to the
    // first CLK edge: a rise sets asleep, a fall raises powered_up. ready in the term keeps PD low
    // while WLOFF is low.
    //   PD = powered_down and WLOFF and (SLEEP or not asleep)
    sg13g2_nor2b_1 wake_gate (.Y(wake_term), .A(SLEEP), .B_N(asleep));
    sg13g2_nor3_1  pd_gate   (.Y(PD), .A(powered_up), .B(ready), .C(wake_term));

    sg13g2_inv_1 wloff_inverter (.Y(WLOFF), .A(ready));

    assign READY = ready;

endmodule
