// =====================================================================================================
// sram256_harness.sv: drives the model from a file of pin events
// =====================================================================================================
// Each line of STIMULUS is "time_ns PIN value" (PIN one of CLK CE WE A D PD WLOFF; A and D as numbers),
// in time order, and the last line is "time_ns END 0". "0 Wn value" loads word n at the start, as the
// transistor decks' initial conditions do. The harness prints every change of Q as "q time_ns bits"
// and the model's figures as "name = number".
`timescale 1ns/1ps

module sram256_harness #(
    parameter      STIMULUS         = "stimulus.txt",
    parameter real CLOCK_GATE_NS    = 0.122,
    parameter real CLKP_TO_SAE_NS   = 1.391,
    parameter real SAE_TO_SAS_NS    = 0.078,
    parameter real SAS_TO_QIB_NS    = 0.182,
    parameter real QIB_TO_Q_NS      = 0.095,
    parameter real CELL_CURRENT_UA  = 57.8,
    parameter real BIT_LINE_FF      = 40.3,
    parameter real WL_TO_SAE_NS     = 0.463,
    parameter real RAIL_V           = 1.139,
    parameter real SETUP_NS         = 0.024,
    parameter real HOLD_NS          = 0.016,
    parameter real RAIL_RECOVERY_NS = 1.016,
    parameter real PD_CURRENT_UA    = 0.0158
) ();

    // -------------------------------------------------------------------------------------------------
    // Model
    // -------------------------------------------------------------------------------------------------
    logic       CLK = 1'b0, CE = 1'b0, WE = 1'b0, PD = 1'b0, WLOFF = 1'b0;
    logic [4:0] A   = 5'd0;
    logic [7:0] D   = 8'd0;
    wire  [7:0] Q;
    real        idd_ua;

    sram256 #(
        .CLOCK_GATE_NS   (CLOCK_GATE_NS),
        .CLKP_TO_SAE_NS  (CLKP_TO_SAE_NS),
        .SAE_TO_SAS_NS   (SAE_TO_SAS_NS),
        .SAS_TO_QIB_NS   (SAS_TO_QIB_NS),
        .QIB_TO_Q_NS     (QIB_TO_Q_NS),
        .CELL_CURRENT_UA (CELL_CURRENT_UA),
        .BIT_LINE_FF     (BIT_LINE_FF),
        .WL_TO_SAE_NS    (WL_TO_SAE_NS),
        .RAIL_V          (RAIL_V),
        .SETUP_NS        (SETUP_NS),
        .HOLD_NS         (HOLD_NS),
        .RAIL_RECOVERY_NS(RAIL_RECOVERY_NS),
        .PD_CURRENT_UA   (PD_CURRENT_UA)
    ) dut (
        .CLK(CLK), .CE(CE), .WE(WE),
        .A4(A[4]), .A3(A[3]), .A2(A[2]), .A1(A[1]), .A0(A[0]),
        .D7(D[7]), .D6(D[6]), .D5(D[5]), .D4(D[4]), .D3(D[3]), .D2(D[2]), .D1(D[1]), .D0(D[0]),
        .PD(PD), .WLOFF(WLOFF),
        .Q7(Q[7]), .Q6(Q[6]), .Q5(Q[5]), .Q4(Q[4]), .Q3(Q[3]), .Q2(Q[2]), .Q1(Q[1]), .Q0(Q[0]),
        .VDD(1'b1), .VSS(1'b0), .IDD_UA(idd_ua)
    );

    // -------------------------------------------------------------------------------------------------
    // Output record
    // -------------------------------------------------------------------------------------------------
    always @(Q) $display("q %0.4f %b", $realtime, Q);

    // -------------------------------------------------------------------------------------------------
    // Pin events
    // -------------------------------------------------------------------------------------------------
    initial begin : events
        integer   file, fields, value, word;
        real      when;
        reg [8*8:1] pin;
        file = $fopen(STIMULUS, "r");
        if (file == 0) begin
            $display("harness: cannot open %s", STIMULUS);
            $finish(1);
        end
        forever begin
            fields = $fscanf(file, "%f %s %d\n", when, pin, value);
            if (fields != 3) begin
                $display("harness: a line of %s is not 'time PIN value'", STIMULUS);
                $finish(1);
            end
            if (when < $realtime) begin
                $display("harness: %s goes back in time at %0.4f ns", STIMULUS, when);
                $finish(1);
            end
            #(when - $realtime);
            case (pin)
                "CLK":   CLK   = value[0];
                "CE":    CE    = value[0];
                "WE":    WE    = value[0];
                "A":     A     = value[4:0];
                "D":     D     = value[7:0];
                "PD":    PD    = value[0];
                "WLOFF": WLOFF = value[0];
                "END": begin
                    $display("model_access_ns = %0.6f", dut.ACCESS_NS);
                    $display("model_split_mv = %0.6f", dut.SPLIT_MV);
                    $display("model_violations = %0d", dut.violations);
                    $display("model_pd_current_ua = %0.6f", PD_CURRENT_UA);
                    $finish(0);
                end
                default: begin
                    if ($sscanf(pin, "W%d", word) == 1 && word >= 0 && word < 32 && when == 0.0)
                        dut.memory[word] = value[7:0];
                    else begin
                        $display("harness: unknown pin %0s in %s", pin, STIMULUS);
                        $finish(1);
                    end
                end
            endcase
        end
    end

endmodule
