// =====================================================================================================
// seq_bench.sv: sequencer and macro model under framer traffic
// =====================================================================================================
`timescale 1ns/1ps

module seq_bench;

    // -------------------------------------------------------------------------------------------------
    // Timing of the framer
    // -------------------------------------------------------------------------------------------------
    localparam real PERIOD_NS   = 10.0;
    localparam real LAUNCH_NS   = 0.15;    // framer's flops after CLK rise, as in the transistor benches
    localparam real INPUT_NS    = 0.5;     // CE and SLEEP settled after CLK rise (datasheet, section 4)
    localparam real LATE_NS     = 0.5;     // a late CE, after the CLK fall
    localparam real SETTLE_NS   = 1.0;     // outputs settled after an edge
    localparam real COMBINE_NS  = 0.5;     // a combinational response
    localparam real SAMPLE_NS   = 9.0;     // Q read back, after the rise that took the read
    localparam real RECOVERY_NS = 4.85;    // PD fall to WLOFF fall, at least: row model_rail_recovery
    localparam real RESET_NS    = 2.5;     // a reset asserted after an edge, clear of the checks
    localparam int  TRIES       = 4;       // rises an access may wait before it counts as lost

    // -------------------------------------------------------------------------------------------------
    // Sequencer and macro
    // -------------------------------------------------------------------------------------------------
    logic       CLK   = 1'b0;
    logic       RST_N = 1'b1;
    logic       SLEEP = 1'b1;
    logic       CE    = 1'b0;
    logic       WE    = 1'b0;
    logic [4:0] A     = 5'd0;
    logic [7:0] D     = 8'd0;
    wire  [7:0] Q;
    wire        PD, WLOFF, READY;

    always #(PERIOD_NS / 2) CLK = ~CLK;

    pwr_seq dut (.CLK(CLK), .RST_N(RST_N), .SLEEP(SLEEP), .CE(CE), .PD(PD), .WLOFF(WLOFF), .READY(READY));

    sram256 macro (
        .CLK(CLK), .CE(CE), .WE(WE),
        .A4(A[4]), .A3(A[3]), .A2(A[2]), .A1(A[1]), .A0(A[0]),
        .D7(D[7]), .D6(D[6]), .D5(D[5]), .D4(D[4]), .D3(D[3]), .D2(D[2]), .D1(D[1]), .D0(D[0]),
        .PD(PD), .WLOFF(WLOFF),
        .Q7(Q[7]), .Q6(Q[6]), .Q5(Q[5]), .Q4(Q[4]), .Q3(Q[3]), .Q2(Q[2]), .Q1(Q[1]), .Q0(Q[0]),
        .VDD(1'b1), .VSS(1'b0)
    );

    // -------------------------------------------------------------------------------------------------
    // Failures
    // -------------------------------------------------------------------------------------------------
    int failures      = 0;
    int reads_checked = 0;
    int sleeps        = 0;
    int resets        = 0;
    int late_flagged  = 0;
    int late_refused  = 0;

    task automatic fail(input string what);
        failures++;
        $display("seq_bench: %0.3f ns: %s", $realtime, what);
    endtask

    // -------------------------------------------------------------------------------------------------
    // Edges seen
    // -------------------------------------------------------------------------------------------------
    // Taken in the active region of each edge, before the sequencer's flops update.
    real  last_rise  = -1.0e9;
    real  last_fall  = -1.0e9;
    real  sleep_fell = -1.0e9;
    real  reset_rose = -1.0e9;
    real  reset_fell = -1.0e9;
    real  pd_rose    = -1.0e9;
    real  pd_fell    = -1.0e9;
    real  wloff_rose = -1.0e9;
    real  first_edge = -1.0e9;    // first CLK edge after the last release
    logic sleep_at_fall, ce_at_fall, wloff_at_fall, reset_at_fall;

    always @(posedge CLK) last_rise = $realtime;

    always @(CLK) if (first_edge < reset_rose) first_edge = $realtime;

    always @(negedge CLK) begin
        last_fall     = $realtime;
        sleep_at_fall = SLEEP;
        ce_at_fall    = CE;
        wloff_at_fall = WLOFF;
        reset_at_fall = RST_N;
    end

    always @(negedge SLEEP) sleep_fell = $realtime;
    always @(posedge RST_N) reset_rose = $realtime;
    always @(negedge RST_N) reset_fell = $realtime;

    // -------------------------------------------------------------------------------------------------
    // WLOFF: only while CLK is low, at a fall, by the rules
    // -------------------------------------------------------------------------------------------------
    always @(WLOFF) begin
        if (CLK !== 1'b0)
            fail("WLOFF moved while CLK was high");
        if (RST_N === 1'b1 && $realtime - last_fall > SETTLE_NS)
            fail("WLOFF moved away from a CLK fall");
    end

    always @(posedge WLOFF) begin
        wloff_rose = $realtime;
        if (RST_N === 1'b1 && !(sleep_at_fall === 1'b1 && ce_at_fall === 1'b0))
            fail("WLOFF rose without SLEEP high and CE low at the fall");
    end

    always @(negedge WLOFF) begin
        if (sleep_at_fall !== 1'b0)
            fail("WLOFF fell at a fall with SLEEP high");
        if (PD !== 1'b0)
            fail("WLOFF fell while PD was high");
        else if ($realtime - pd_fell < RECOVERY_NS - 1.0e-3)
            fail("WLOFF fell too soon after PD");
    end

    // -------------------------------------------------------------------------------------------------
    // CE and SLEEP: settled INPUT_NS after a rise, taken at the fall
    // -------------------------------------------------------------------------------------------------
    logic expect_late = 1'b0;

    always @(CE or SLEEP) begin
        if ($realtime > 0.0 && RST_N === 1'b1 && $realtime - last_rise > INPUT_NS) begin
            if (expect_late)
                late_flagged++;
            else
                fail("CE or SLEEP changed later than 0.5 ns after a CLK rise");
        end
    end

    // -------------------------------------------------------------------------------------------------
    // PD: rises a fall after WLOFF, falls with SLEEP or at the first edge after a release
    // -------------------------------------------------------------------------------------------------
    always @(posedge PD) begin
        pd_rose = $realtime;
        if (WLOFF !== 1'b1)
            fail("PD rose while WLOFF was low");
        else if (RST_N === 1'b1) begin
            if ($realtime - last_fall > SETTLE_NS)
                fail("PD rose away from a CLK fall");
            if (wloff_rose > last_fall - SETTLE_NS)
                fail("PD rose at the fall that raised WLOFF");
            if (sleep_at_fall !== 1'b1)
                fail("PD rose at a fall with SLEEP low");
        end
    end

    always @(negedge PD) begin
        pd_fell = $realtime;
        if (SLEEP !== 1'b0)
            fail("PD fell with SLEEP high");
        else if (!(first_edge > reset_rose && $realtime - first_edge <= COMBINE_NS)) begin
            if ($realtime - reset_rose <= COMBINE_NS)
                fail("PD fell at a release, before a CLK edge");
            else if ($realtime - sleep_fell > COMBINE_NS)
                fail("PD fell later than SLEEP");
        end
    end

    // A SLEEP that falls as RST_N rises leaves PD to the first edge
    always @(negedge SLEEP) begin
        #(COMBINE_NS);
        if (RST_N === 1'b1 && SLEEP === 1'b0 && PD !== 1'b0 && sleep_fell - reset_rose > COMBINE_NS)
            fail("PD did not fall with SLEEP");
    end

    // A release with SLEEP low: PD falls at the first CLK edge after it
    always @(posedge RST_N) begin
        @(CLK);
        #(COMBINE_NS);
        if (RST_N === 1'b1 && SLEEP === 1'b0 && PD !== 1'b0)
            fail("PD did not fall at the first CLK edge after a release");
    end

    // -------------------------------------------------------------------------------------------------
    // State after each fall
    // -------------------------------------------------------------------------------------------------
    // The first fall after a release with no rise between holds WLOFF, as a wake's first edge
    always @(negedge CLK) begin
        logic sleep, ce, wloff, in_reset, fresh;
        sleep = sleep_at_fall;
        ce    = ce_at_fall;
        wloff = wloff_at_fall;
        in_reset = reset_at_fall !== 1'b1;
        fresh    = reset_rose > last_rise;
        #(SETTLE_NS);
        if (!in_reset && RST_N === 1'b1) begin
            if (fresh && sleep === 1'b0 && (WLOFF !== 1'b1 || PD !== 1'b0))
                fail("no release at the first fall after a reset: PD low, WLOFF high");
            else if (!fresh && sleep === 1'b0 && (WLOFF !== 1'b0 || PD !== 1'b0))
                fail("no wake at the first fall with SLEEP low");
            if (sleep === 1'b1 && ce === 1'b0 && WLOFF !== 1'b1)
                fail("no entry at a fall with SLEEP high and CE low");
            if (sleep === 1'b1 && ce === 1'b1 && wloff === 1'b0 && WLOFF !== 1'b0)
                fail("entry during an access");
            if (sleep === 1'b1 && wloff === 1'b1 && PD !== 1'b1)
                fail("PD not high a fall after WLOFF");
            if (sleep === 1'b1 && wloff === 1'b0 && PD !== 1'b0)
                fail("PD high at the fall that raised WLOFF");
        end
    end

    // -------------------------------------------------------------------------------------------------
    // READY, known outputs and reset state
    // -------------------------------------------------------------------------------------------------
    task automatic check_outputs();
        if (^{PD, WLOFF, READY} === 1'bx)
            fail("unknown output of the sequencer");
        else if (READY !== ~WLOFF)
            fail("READY is not the inverse of WLOFF");
        if (RST_N === 1'b0 && $realtime - reset_fell > COMBINE_NS && {PD, WLOFF, READY} !== 3'b110)
            fail($sformatf("reset state is PD=%b WLOFF=%b READY=%b, not 1 1 0", PD, WLOFF, READY));
    endtask

    always @(posedge CLK) begin
        #(SETTLE_NS);
        check_outputs();
        #(PERIOD_NS / 2 - SETTLE_NS - 0.05);
        check_outputs();
    end

    always @(negedge CLK) begin
        #(SETTLE_NS);
        check_outputs();
        #(PERIOD_NS / 2 - SETTLE_NS - 0.05);
        check_outputs();
    end

    // -------------------------------------------------------------------------------------------------
    // Gated clock: quiet while asleep, no glitch
    // -------------------------------------------------------------------------------------------------
    logic held       = 1'b0;
    real  gated_edge = -1.0e9;

    always @(posedge CLK) begin
        #(SETTLE_NS);
        held = RST_N === 1'b1 && SLEEP === 1'b1 && PD === 1'b1 && pd_rose < last_rise && reset_rose < last_rise;
    end

    always @(negedge SLEEP or negedge RST_N) held = 1'b0;

    // A reset may move it while the flops are held
    always @(dut.clock_gate.X) begin
        if (held)
            fail("gated clock moved while asleep");
        if (RST_N === 1'b1 && $realtime - gated_edge < 0.4 * PERIOD_NS)
            fail("gated clock glitched");
        gated_edge = $realtime;
    end

    // -------------------------------------------------------------------------------------------------
    // Accesses taken, against a reference memory
    // -------------------------------------------------------------------------------------------------
    logic [7:0] reference [0:31];
    logic       taken       = 1'b0;
    int         read_serial = 0;

    task automatic check_read(input logic [4:0] where, input logic [7:0] expected, input int serial);
        #(SAMPLE_NS);
        if (serial != read_serial) return;
        reads_checked++;
        if (Q !== expected)
            fail($sformatf("read of word %0d gave %b, expected %b", where, Q, expected));
    endtask

    always @(posedge CLK) begin
        taken = CE === 1'b1 && READY === 1'b1;
        if (CE === 1'b1 && READY === 1'b1 && (PD !== 1'b0 || WLOFF !== 1'b0))
            fail("access taken while PD or WLOFF was high");
        if (taken && WE === 1'b1)
            reference[A] = D;
        else if (taken) begin
            read_serial++;
            fork check_read(A, reference[A], read_serial); join_none
        end
    end

    // A reset drops a read in flight: Q goes to 0 with PD
    always @(negedge RST_N) read_serial++;

    // -------------------------------------------------------------------------------------------------
    // Framer
    // -------------------------------------------------------------------------------------------------
    int seed = 20261224;

    // Called just after a rise: drive the inputs, and return just after the next rise
    task automatic present(input logic sleep, input logic ce, input logic we, input logic [4:0] where,
                           input logic [7:0] data);
        SLEEP = sleep;
        CE    = ce;
        WE    = we;
        A     = where;
        D     = data;
        @(posedge CLK);
        #(LAUNCH_NS);
    endtask

    task automatic idle(input int cycles, input logic sleep);
        repeat (cycles) present(sleep, 1'b0, 1'b0, A, D);
    endtask

    // An access may be presented while READY is high, or as SLEEP falls; it is held until taken
    task automatic access(input logic we, input logic [4:0] where, input logic [7:0] data,
                          input logic sleep);
        int tries = 0;
        if (READY !== 1'b1 && sleep !== 1'b0)
            fail("bench: access presented while asleep");
        do begin
            present(sleep, 1'b1, we, where, data);
            tries++;
        end while (!taken && tries < TRIES);
        if (!taken)
            fail($sformatf("access to word %0d not taken in %0d rises", where, TRIES));
    endtask

    task automatic write_word(input logic [4:0] where, input logic [7:0] data);
        access(1'b1, where, data, 1'b0);
    endtask

    task automatic read_word(input logic [4:0] where);
        access(1'b0, where, D, 1'b0);
    endtask

    task automatic read_all();
        for (int word = 0; word < 32; word++) read_word(word[4:0]);
    endtask

    task automatic traffic(input int cycles);
        repeat (cycles) begin
            int choice;
            choice = $unsigned($random(seed)) % 4;
            if (choice == 0)
                idle(1, 1'b0);
            else if (choice == 1)
                write_word($random(seed), $random(seed));
            else
                read_word($random(seed));
        end
    endtask

    // A framer that follows READY: with READY high it may present an access and ask for sleep at once;
    // with READY low it presents one only as it drops SLEEP
    task automatic follow_ready(input int cycles);
        repeat (cycles) begin
            int   choice;
            logic sleep;
            choice = $unsigned($random(seed)) % 6;
            sleep  = $unsigned($random(seed)) % 3 == 0;
            if (READY === 1'b1 && choice < 3)
                access(choice == 0, $random(seed), $random(seed), sleep);
            else if (READY !== 1'b1 && choice < 2)
                access(1'b0, $random(seed), D, 1'b0);
            else
                present(sleep | (choice == 5), 1'b0, 1'b0, A, D);
        end
    endtask

    // A CE presented LATE_NS after the fall, against the rule: the sequencer took CE low at the fall
    // and entered, and the model refuses the write at the next rise and loses the word. The word is
    // written again as the framer wakes the macro.
    task automatic late_enable(input logic [4:0] where, input logic [7:0] data);
        int violations_before;
        SLEEP = 1'b1;
        CE    = 1'b0;
        @(negedge CLK);
        #(LATE_NS);
        violations_before = macro.violations;
        expect_late       = 1'b1;
        CE                = 1'b1;
        WE                = 1'b1;
        A                 = where;
        D                 = data;
        @(posedge CLK);
        #(LAUNCH_NS);
        expect_late       = 1'b0;
        if (WLOFF !== 1'b1)
            fail("late CE: no entry at the fall before it");
        if (taken)
            fail("late CE: the write was taken");
        if (macro.violations != violations_before + 1)
            fail("late CE: the model did not refuse the write");
        else
            late_refused++;
        reference[where] = 8'hxx;
        idle(2, 1'b1);
        access(1'b1, where, data, 1'b0);
    endtask

    // Entry with SLEEP, a stay, and a wake with a read presented as SLEEP falls
    task automatic sleep_and_wake(input int stay);
        sleeps++;
        idle(stay, 1'b1);
        access(1'b0, $random(seed), D, 1'b0);
    endtask

    // -------------------------------------------------------------------------------------------------
    // Resets
    // -------------------------------------------------------------------------------------------------
    // Asserted while CLK is low (the macro's word lines may only move then), released just after a
    // rise with the SLEEP level given.
    task automatic reset_now(input int cycles, input logic sleep_after);
        resets++;
        RST_N = 1'b0;
        CE    = 1'b0;
        repeat (cycles) @(posedge CLK);
        #(LAUNCH_NS);
        RST_N = 1'b1;
        present(sleep_after, 1'b0, 1'b0, A, D);
    endtask

    // Called just after a rise; SLEEP raised now reaches the state named after `falls` falls
    task automatic reset_in_state(input int falls, input logic sleep_after);
        SLEEP = 1'b1;
        CE    = 1'b0;
        repeat (falls) @(negedge CLK);
        #(RESET_NS);
        reset_now(2, sleep_after);
    endtask

    // -------------------------------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------------------------------
    initial begin
        // Power-up in reset, released awake
        #(RESET_NS);
        RST_N = 1'b0;
        repeat (2) @(posedge CLK);
        #(LAUNCH_NS);
        RST_N = 1'b1;
        present(1'b0, 1'b0, 1'b0, 5'd0, 8'd0);
        idle(2, 1'b0);

        // Every word written, then read back
        for (int word = 0; word < 32; word++) write_word(word[4:0], $random(seed));
        read_all();
        traffic(200);

        // A late CE, against the rule, then the word read back
        late_enable(5'd9, 8'h5A);
        read_word(5'd9);
        read_all();

        // Sleep and wake, retained data read back
        sleep_and_wake(1);
        sleep_and_wake(2);
        sleep_and_wake(20);
        read_all();

        // Sleep asked during a burst of accesses: entry waits for the first idle cycle
        for (int burst = 0; burst < 12; burst++)
            access(burst % 3 == 0, $random(seed), $random(seed), 1'b1);
        idle(6, 1'b1);
        access(1'b0, 5'd7, D, 1'b0);
        read_all();

        // SLEEP toggling every cycle, with and without a read presented as it falls
        for (int cycle = 0; cycle < 40; cycle++) begin
            if (cycle % 2 == 0)      present(1'b1, 1'b0, 1'b0, A, D);
            else if (cycle % 4 == 1) access(1'b0, $random(seed), D, 1'b0);
            else                     present(1'b0, 1'b0, 1'b0, A, D);
        end
        idle(2, 1'b0);
        read_all();

        // Reset in each state, released awake and asleep
        for (int sleep_after = 0; sleep_after < 2; sleep_after++) begin
            // awake
            @(negedge CLK);
            #(RESET_NS);
            reset_now(2, sleep_after[0]);
            idle(3, sleep_after[0]);
            access(1'b0, 5'd1, D, 1'b0);

            // WLOFF high, PD low; PD high, clock not yet held; asleep with the clock held
            for (int falls = 1; falls <= 3; falls++) begin
                reset_in_state(falls, sleep_after[0]);
                idle(3, sleep_after[0]);
                access(1'b0, 5'd2, D, 1'b0);
            end

            // waking: SLEEP low, WLOFF still high (CLK high only)
            idle(6, 1'b1);
            SLEEP = 1'b0;
            #(RESET_NS);
            reset_now(2, sleep_after[0]);
            idle(3, sleep_after[0]);
            access(1'b0, 5'd3, D, 1'b0);
            read_all();
        end

        // A framer that follows READY
        follow_ready(400);
        idle(2, 1'b0);
        read_all();

        // Sleep and wake among traffic
        repeat (20) begin
            traffic(10);
            sleep_and_wake(1 + $unsigned($random(seed)) % 5);
        end
        read_all();

        // Verdict
        idle(2, 1'b0);
        if (reads_checked < 600) fail($sformatf("only %0d reads checked", reads_checked));
        if (sleeps < 20 || resets < 10) fail("fewer sleeps or resets than planned");
        if (late_flagged != 1 || late_refused != 1)
            fail($sformatf("late CE flagged %0d times and refused %0d times, not once each", late_flagged,
                           late_refused));
        failures += macro.violations - late_refused;
        $display("model_violations = %0d", macro.violations - late_refused);
        $display("late_ce_flagged = %0d", late_flagged);
        $display("late_ce_refused = %0d", late_refused);
        $display("reads_checked = %0d", reads_checked);
        $display("sleeps = %0d", sleeps);
        $display("resets = %0d", resets);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
