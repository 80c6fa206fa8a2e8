// =====================================================================================================
// sram256.sv: timed real-number model of the 256-bit macro
// =====================================================================================================
// The defaults are the typical corner's figures (tt, 1.20 V, 27 C) from the block runs of
// tools/model_check.py (signoff sim signoff/sram.toml model_check --corner tt, extracted slice);
// model_check gives each corner's own figures to its harness's parameters; the committed set of each
// corner is model/parameters/CORNER.txt (make model-parameters-renew).
`timescale 1ns/1ps

module sram256 #(
    // -------------------------------------------------------------------------------------------------
    // Read path, CLK rise to Q, ns
    // -------------------------------------------------------------------------------------------------
    parameter real CLOCK_GATE_NS    = 0.122,   // CLK pin to CLKP (clkgate)
    parameter real CLKP_TO_SAE_NS   = 1.391,   // control chain (control)
    parameter real SAE_TO_SAS_NS    = 0.078,   // strobe (control)
    parameter real SAS_TO_QIB_NS    = 0.182,   // output latch on the slice's outputs (outlatch, sense_slice)
    parameter real QIB_TO_Q_NS      = 0.095,   // isolation NOR into the bench's load (iso)

    // -------------------------------------------------------------------------------------------------
    // Bit-line split at SAE
    // -------------------------------------------------------------------------------------------------
    parameter real CELL_CURRENT_UA  = 57.8,    // accessed cell, mean from word line to SAE (bitcell)
    parameter real BIT_LINE_FF      = 40.3,    // that charge over the split: bit line, cells, slice
    parameter real WL_TO_SAE_NS     = 0.463,   // word line rise to SAE rise (decoder, control)
    parameter real RAIL_V           = 1.139,   // periphery rail under load (header)
    parameter real SPLIT_MIN_MV     = 72.0,    // the specification's floor

    // -------------------------------------------------------------------------------------------------
    // Input timing at the pins, around CLK rise, ns
    // -------------------------------------------------------------------------------------------------
    // The window runs from edge - setup to edge + hold; a negative hold ends it before the edge.
    parameter real SETUP_NS         = 0.024,   // inflop behind clkgate
    parameter real HOLD_NS          = 0.016,   // inflop behind clkgate

    // -------------------------------------------------------------------------------------------------
    // Clock at the pin, ns
    // -------------------------------------------------------------------------------------------------
    // The control chain runs an access in CLK high and precharges in CLK low; the macro is verified
    // at 100 MHz only. An access in a cycle that breaks one of these is lost.
    parameter real MIN_PERIOD_NS    = 10.0,    // 100 MHz, the specification's clock
    parameter real MIN_HIGH_NS      = 4.5,     // access to the self-timed word-line end, with margin
    parameter real MIN_LOW_NS       = 4.5,     // bit-line and data-line precharge, with margin

    // -------------------------------------------------------------------------------------------------
    // Power-down and wake-up
    // -------------------------------------------------------------------------------------------------
    parameter real RAIL_RECOVERY_NS = 1.016,   // PD fall to VDDP at 95 % (header)
    parameter real PD_CURRENT_UA    = 0.0158,  // array, header off, clamps, clock gate, isolation
    parameter bit  REPORT_RULES     = 1'b1     // print each broken rule
) (
    input  wire CLK,
    input  wire CE, WE,
    input  wire A4, A3, A2, A1, A0,
    input  wire D7, D6, D5, D4, D3, D2, D1, D0,
    input  wire PD, WLOFF,
    output wire Q7, Q6, Q5, Q4, Q3, Q2, Q1, Q0,
    input  wire VDD, VSS,
    output real IDD_UA             // supply current in power-down, uA; NaN while awake (not modelled)
);

    // -------------------------------------------------------------------------------------------------
    // Equations
    // -------------------------------------------------------------------------------------------------
    // Access: clock gate + CLKP to SAE + SAE to strobe + latch + isolation (design review L2)
    localparam real STROBE_NS = CLOCK_GATE_NS + CLKP_TO_SAE_NS + SAE_TO_SAS_NS;
    localparam real ACCESS_NS = STROBE_NS + SAS_TO_QIB_NS + QIB_TO_Q_NS;

    // Split: the cell current into the bit line from word line to SAE, at most the rail
    localparam real SPLIT_LINEAR_MV = 1.0e3 * CELL_CURRENT_UA * WL_TO_SAE_NS / BIT_LINE_FF;
    localparam real SPLIT_MV        = SPLIT_LINEAR_MV < 1.0e3 * RAIL_V ? SPLIT_LINEAR_MV : 1.0e3 * RAIL_V;
    localparam bit  SPLIT_OK        = SPLIT_MV >= SPLIT_MIN_MV;

    // -------------------------------------------------------------------------------------------------
    // State
    // -------------------------------------------------------------------------------------------------
    wire [4:0] address = {A4, A3, A2, A1, A0};
    wire [7:0] data    = {D7, D6, D5, D4, D3, D2, D1, D0};

    logic [7:0] memory [0:31];
    logic [7:0] latched         = 8'hxx;   // output latch, true data (QIB inverted), on VDDP
    logic       rail            = 1'b0;    // VDDP recovered
    integer     rail_serial     = 0;       // one a release: a later PD rise cancels a recovery
    integer     read_serial     = 0;       // one a read: a later read or broken rule overrides it
    integer     violations      = 0;       // broken rules so far, for benches that count them

    // Last change of each input group, and the last edge
    real        ce_changed      = -1.0e9;
    real        we_changed      = -1.0e9;
    real        address_changed = -1.0e9;
    real        data_changed    = -1.0e9;
    real        edge_time       = -1.0e9;
    real        fall_time       = -1.0e9;
    real        rise_before     = -1.0e9;
    logic       edge_ready      = 1'b0;
    logic       edge_write      = 1'b0;
    logic       edge_read       = 1'b0;
    logic [4:0] edge_address    = 5'd0;
    logic       pd_before       = 1'bx;
    logic       wloff_before    = 1'bx;

    // Q = NOR(QIB, PD), on VDD
    assign {Q7, Q6, Q5, Q4, Q3, Q2, Q1, Q0} = ~(~latched | {8{PD}});

    // Power-up: nothing retained; a macro awake from the start recovers its rail as after a release
    initial begin
        for (int word = 0; word < 32; word++) memory[word] = 8'hxx;
        IDD_UA = $bitstoreal(64'h7FF8_0000_0000_0000);
        #0;
        if (pd_before === 1'bx) pd_before = PD;
        if (wloff_before === 1'bx) wloff_before = WLOFF;
        if (PD === 1'b1) IDD_UA = PD_CURRENT_UA;
        if (PD === 1'b0 && rail_serial == 0) begin
            rail_serial++;
            fork recover(rail_serial); join_none
        end
    end

    // -------------------------------------------------------------------------------------------------
    // Broken rules
    // -------------------------------------------------------------------------------------------------
    function automatic bit known(input logic [7:0] value);
        return ^value !== 1'bx;
    endfunction

    task automatic broken(input string rule);
        violations++;
        if (REPORT_RULES) $display("sram256: %0.3f ns: %s", $realtime, rule);
    endtask

    task automatic lose_output();
        read_serial++;
        latched = 8'hxx;
    endtask

    task automatic lose_all();
        for (int word = 0; word < 32; word++) memory[word] = 8'hxx;
        lose_output();
    endtask

    // A write that may have hit this word, or any word when the address is unknown
    task automatic lose_word(input logic [4:0] where);
        if (known({3'b000, where})) memory[where] = 8'hxx;
        else for (int word = 0; word < 32; word++) memory[word] = 8'hxx;
    endtask

    // -------------------------------------------------------------------------------------------------
    // Input changes, and hold after the edge
    // -------------------------------------------------------------------------------------------------
    function automatic bit in_hold(input real now);
        return edge_ready && HOLD_NS > 0.0 && now - edge_time < HOLD_NS;
    endfunction

    always @(CE) begin
        ce_changed = $realtime;
        if (in_hold($realtime)) begin
            broken("hold of CE");
            lose_output();
            lose_word(edge_address);
        end
    end

    always @(WE) begin
        we_changed = $realtime;
        if (in_hold($realtime) && (edge_write || edge_read)) begin
            broken("hold of WE");
            lose_output();
            lose_word(edge_address);
        end
    end

    always @(address) begin
        address_changed = $realtime;
        if (in_hold($realtime) && (edge_write || edge_read)) begin
            broken("hold of A");
            if (edge_read) lose_output();
            if (edge_write) lose_word(5'bxxxxx);
        end
    end

    always @(data) begin
        data_changed = $realtime;
        if (in_hold($realtime) && edge_write) begin
            broken("hold of D");
            lose_word(edge_address);
        end
    end

    // -------------------------------------------------------------------------------------------------
    // Clock edge
    // -------------------------------------------------------------------------------------------------
    function automatic bit in_setup(input real changed, input real now);
        return changed > now - SETUP_NS && changed <= now + HOLD_NS;
    endfunction

    // Bits that change are unknown from the strobe to the access time
    task automatic deliver(input logic [7:0] value, input integer serial);
        #(STROBE_NS);
        if (serial == read_serial)
            for (int bit_index = 0; bit_index < 8; bit_index++)
                if (latched[bit_index] !== value[bit_index]) latched[bit_index] = 1'bx;
        #(ACCESS_NS - STROBE_NS);
        if (serial == read_serial) latched = value;
    endtask

    // A rise closer than the clock's rules to the last rise or fall
    function automatic bit clock_too_fast(input real now);
        return now - rise_before < MIN_PERIOD_NS - 1.0e-3 || now - fall_time < MIN_LOW_NS - 1.0e-3;
    endfunction

    always @(posedge CLK) begin : clock_edge
        real  now;
        now          = $realtime;
        rise_before  = edge_time;
        edge_ready   = WLOFF === 1'b0 && PD === 1'b0 && rail;
        edge_time    = now;
        edge_write   = 1'b0;
        edge_read    = 1'b0;
        edge_address = address;

        // Access while not ready
        if (!edge_ready) begin
            if (CE !== 1'b0) begin
                broken("access while the macro is not ready");
                lose_output();
                if (WE !== 1'b0) lose_word(address);
            end
        end

        // Clock period and low time
        else if (CE !== 1'b0 && clock_too_fast(now)) begin
            broken("CLK period or low time below the minimum");
            lose_output();
            if (WE !== 1'b0) lose_word(address);
        end

        // Enable and direction
        else if (in_setup(ce_changed, now) || (CE !== 1'b0 && CE !== 1'b1)) begin
            broken("setup of CE");
            lose_output();
            lose_word(address);
        end
        else if (CE === 1'b0) begin
        end
        else if (in_setup(we_changed, now) || (WE !== 1'b0 && WE !== 1'b1)) begin
            broken("setup of WE");
            lose_output();
            lose_word(address);
        end

        // Write
        else if (WE === 1'b1) begin
            edge_write = 1'b1;
            if (in_setup(address_changed, now) || !known({3'b000, address})) begin
                broken("setup of A in a write");
                lose_word(5'bxxxxx);
            end
            else if (in_setup(data_changed, now)) begin
                broken("setup of D");
                lose_word(address);
            end
            else memory[address] = data;
        end

        // Read
        else begin
            edge_read = 1'b1;
            read_serial++;
            if (in_setup(address_changed, now) || !known({3'b000, address})) begin
                broken("setup of A in a read");
                fork deliver(8'hxx, read_serial); join_none
            end
            else if (!SPLIT_OK)
                fork deliver(8'hxx, read_serial); join_none
            else
                fork deliver(memory[address], read_serial); join_none
        end
    end

    // An access cut short by an early fall
    always @(negedge CLK) begin
        fall_time = $realtime;
        if ((edge_read || edge_write) && $realtime - edge_time < MIN_HIGH_NS - 1.0e-3) begin
            broken("CLK high time below the minimum");
            if (edge_read) lose_output();
            if (edge_write) lose_word(edge_address);
        end
    end

    // -------------------------------------------------------------------------------------------------
    // Power-down and wake-up
    // -------------------------------------------------------------------------------------------------
    task automatic recover(input integer serial);
        #(RAIL_RECOVERY_NS);
        if (serial == rail_serial && PD === 1'b0) rail = 1'b1;
    endtask

    // PD high removes the rail and the latch's data; entry only with the word lines clamped
    always @(PD) begin
        rail_serial++;
        if (PD !== 1'b0) begin
            if (pd_before === 1'b0 && WLOFF !== 1'b1) begin
                broken("PD rose while WLOFF was low");
                lose_all();
            end
            rail = 1'b0;
            lose_output();
            IDD_UA = PD_CURRENT_UA;
        end
        else begin
            fork recover(rail_serial); join_none
            IDD_UA = $bitstoreal(64'h7FF8_0000_0000_0000);
        end
        pd_before = PD;
    end

    // WLOFF moves only while CLK is low, and falls only once the rail has recovered
    always @(WLOFF) begin
        if ((wloff_before === 1'b0 || wloff_before === 1'b1) && CLK !== 1'b0) begin
            broken("WLOFF moved while CLK was high");
            lose_all();
        end
        if (wloff_before === 1'b1 && WLOFF !== 1'b1 && (!rail || PD !== 1'b0)) begin
            broken("WLOFF fell before the rail recovered");
            lose_all();
        end
        wloff_before = WLOFF;
    end

endmodule
