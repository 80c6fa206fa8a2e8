// =====================================================================================================
// seq_reset.sv: sequencer reset in and out of every state
// =====================================================================================================
`timescale 1ns/1ps

module seq_reset;

    // -------------------------------------------------------------------------------------------------
    // Timing
    // -------------------------------------------------------------------------------------------------
    localparam real PERIOD_NS = 10.0;
    localparam real LAUNCH_NS = 0.15;    // framer's flops after CLK rise
    localparam real SAMPLE_NS = 0.25;    // outputs sampled this often once reset is applied
    localparam real OFFSET_NS = 0.07;    // grid clear of every stimulus time
    localparam real SETTLE_NS = 0.5;     // reset state reached after RST_N falls
    localparam real RAIL_NS   = 4.85;    // VDDP back after PD falls, at most: row model_rail_recovery

    // -------------------------------------------------------------------------------------------------
    // Sequencer
    // -------------------------------------------------------------------------------------------------
    logic CLK   = 1'b0;
    logic RST_N = 1'b1;
    logic SLEEP = 1'b1;
    logic CE    = 1'b0;
    wire  PD, WLOFF, READY;

    always #(PERIOD_NS / 2) CLK = ~CLK;

    pwr_seq dut (.CLK(CLK), .RST_N(RST_N), .SLEEP(SLEEP), .CE(CE), .PD(PD), .WLOFF(WLOFF), .READY(READY));

    // -------------------------------------------------------------------------------------------------
    // Unknown outputs, from the first reset on
    // -------------------------------------------------------------------------------------------------
    int   unknown_outputs    = 0;
    int   reset_state_errors = 0;
    int   resets             = 0;
    logic applied            = 1'b0;
    real  reset_fell         = -1.0e9;

    task automatic sample();
        for (int index = 0; index < 3; index++) begin
            logic value;
            value = index == 0 ? PD : index == 1 ? WLOFF : READY;
            if (value !== 1'b0 && value !== 1'b1) begin
                unknown_outputs++;
                $display("seq_reset: %0.3f ns: output %0d is %b", $realtime, index, value);
            end
        end
        if (RST_N === 1'b0 && $realtime - reset_fell >= SETTLE_NS && {PD, WLOFF, READY} !== 3'b110) begin
            reset_state_errors++;
            $display("seq_reset: %0.3f ns: PD=%b WLOFF=%b READY=%b in reset", $realtime, PD, WLOFF, READY);
        end
    endtask

    always @(negedge RST_N) begin
        applied    = 1'b1;
        reset_fell = $realtime;
    end

    // sampled on a grid and at every output change
    initial begin
        #(OFFSET_NS);
        forever begin
            if (applied) sample();
            #(SAMPLE_NS);
        end
    end

    always @(PD or WLOFF or READY) begin
        #0;
        if (applied) sample();
    end

    // -------------------------------------------------------------------------------------------------
    // PD's fall to WLOFF's fall, against the rail's recovery
    // -------------------------------------------------------------------------------------------------
    // Taken a picosecond after WLOFF falls, so that a PD falling at the same edge counts as a zero gap.
    real pd_fell       = -1.0e9;
    real least_gap     = 1.0e9;
    int  wloff_falls   = 0;
    int  early_wloff   = 0;

    always @(negedge PD) pd_fell = $realtime;

    always @(negedge WLOFF) begin
        real gap;
        #0.001;
        if (applied && RST_N === 1'b1) begin
            gap = PD === 1'b0 ? $realtime - 0.001 - pd_fell : 0.0;
            if (gap < 0.0) gap = 0.0;
            wloff_falls++;
            if (gap < least_gap) least_gap = gap;
            if (gap < RAIL_NS - 1.0e-3) begin
                early_wloff++;
                $display("seq_reset: %0.3f ns: WLOFF fell %0.3f ns after PD, before the rail recovers", $realtime - 0.001,
                         gap);
            end
        end
    end

    // -------------------------------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------------------------------
    // just after a rise: inputs for a cycle
    task automatic cycle(input logic sleep, input logic ce);
        SLEEP = sleep;
        CE    = ce;
        @(posedge CLK);
        #(LAUNCH_NS);
    endtask

    // Drive the sequencer into a state from awake, then reset it at a phase; released with SLEEP given
    //   state 0 awake, 1 WLOFF up, 2 PD up, 3 clock held, 4 waking (SLEEP fallen, WLOFF still up)
    task automatic reset_from(input int state, input real delay, input int held, input logic sleep_after,
                              input logic ce_during);
        repeat (3) cycle(1'b0, 1'b0);
        if (state >= 1) cycle(1'b1, 1'b0);
        if (state >= 2) cycle(1'b1, 1'b0);
        if (state >= 3) cycle(1'b1, 1'b0);
        if (state == 4) begin
            cycle(1'b1, 1'b0);
            SLEEP = 1'b0;
        end
        else if (state >= 1) SLEEP = 1'b1;
        #(delay);
        resets++;
        RST_N = 1'b0;
        CE    = ce_during;
        repeat (held) @(posedge CLK);
        #(delay);
        RST_N = 1'b1;
        SLEEP = sleep_after;
        repeat (4) cycle(sleep_after, 1'b0);
        repeat (2) cycle(1'b0, 1'b0);
    endtask

    initial begin
        // from power-up, with the flops unknown, before the first clock edge
        #(PERIOD_NS / 5);
        RST_N = 1'b0;
        #(PERIOD_NS * 2);
        @(posedge CLK);
        #(LAUNCH_NS);
        RST_N = 1'b1;

        // every state, both clock phases, released at either phase, SLEEP and CE both ways
        for (int state = 0; state < 5; state++)
            for (int phase = 0; phase < 4; phase++)
                for (int sleep_after = 0; sleep_after < 2; sleep_after++)
                    reset_from(state, 0.5 + 2.4 * phase, 1 + phase % 2, sleep_after[0], phase[1]);

        // reset pulses shorter than a cycle, around each edge
        for (int offset = 0; offset < 20; offset++) begin
            @(posedge CLK);
            #(0.5 * offset);
            RST_N = 1'b0;
            #(0.3 + 0.2 * offset);
            RST_N = 1'b1;
            SLEEP = offset[0];
        end
        repeat (4) cycle(1'b0, 1'b0);

        // a bench that saw no WLOFF fall measured no gap
        if (wloff_falls == 0) least_gap = 0.0;
        $display("resets = %0d", resets);
        $display("reset_state_errors = %0d", reset_state_errors);
        $display("wloff_falls = %0d", wloff_falls);
        $display("early_wloff = %0d", early_wloff);
        $display("pd_to_wloff_ps = %0d", $rtoi(least_gap * 1.0e3 + 0.5));
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
