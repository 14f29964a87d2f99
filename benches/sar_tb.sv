// Search testbench around the amplitude model
`timescale 1ns / 1ps

module sar_tb;

    localparam real PERIOD = 20.0;
    localparam real PI = 3.14159265358979;
    localparam int  SEARCH_CYCLES = 27;
    localparam int  STROBES = 5;
    localparam int  HOLD_CYCLES = 20;

    // Typical figures at tt
    // From the CI run of 0294ef7: the extracted DAC's full scale at code 31 (31 binary
    // units and the keep-alive unit), the calibrated amplitude at code 15, the pair's
    // voltage limit 2 (Vcm - V(tail)) at code 31 and the detector's trip amplitude.
    localparam real TYPICAL_FULL_SCALE = 3.50e-3;
    localparam real CALIBRATED_AMPLITUDE = 0.807;
    localparam int  CALIBRATED_CODE = 15;
    localparam real TYPICAL_LIMIT = 0.925;
    localparam real TYPICAL_TRIP = 0.823;

    // Onset between codes 2 (0.385 mA, no oscillation) and 3 (0.508 mA), from the
    // model_amp staircase of the extracted core at tt
    localparam real TYPICAL_ONSET = 0.45e-3;

    logic       clk = 1'b0;
    logic       en;
    logic       comp = 1'bx;
    logic [4:0] code;
    logic       strobe;
    logic       done;
    logic       railed;

    amp_cal dut (
        .clk    (clk),
        .en     (en),
        .comp   (comp),
        .code   (code),
        .strobe (strobe),
        .done   (done),
        .railed (railed)
    );

    // Model of the loop
    real full_scale, rp, limit, onset, trip;

    function automatic real tail_current(input int trial);
        return (trial + 1) * full_scale / 32.0;
    endfunction

    function automatic real amplitude(input int trial);
        real current, level;
        current = tail_current(trial);
        if (current < onset) return 0.0;
        level = 4.0 / PI * current * rp;
        return (level > limit) ? limit : level;
    endfunction

    // Set the typical loop
    // Rp is fitted to the calibrated point, so it absorbs what (4/pi) I Rp leaves out.
    // It comes to about 362 ohm, where the tank's AC Rp at vtune 0.1 V reads 264 ohm.
    task automatic set_typical();
        full_scale = TYPICAL_FULL_SCALE;
        limit = TYPICAL_LIMIT;
        onset = TYPICAL_ONSET;
        trip = TYPICAL_TRIP;
        rp = CALIBRATED_AMPLITUDE / (4.0 / PI * tail_current(CALIBRATED_CODE));
    endtask

    // Latch the decision at the strobe
    always @(posedge strobe) begin
        if ($isunknown(code)) comp <= 1'bx;
        else                  comp <= amplitude(code) > trip;
    end

    // Clock, stoppable at either level
    bit clock_running = 1'b1;

    always begin
        #(PERIOD / 2);
        if (clock_running) clk = ~clk;
    end

    // Failure log
    int    failures = 0;
    string case_name = "power-up";

    task automatic fail(input string what);
        failures++;
        $display("FAIL %s at %0t ps: %s", case_name, $time, what);
    endtask

    // Count edges and strobes from en
    int         cycles = 0;
    int         done_cycle = -1;
    int         strobe_count = 0;
    int         strobe_cycles[STROBES];
    logic [4:0] strobe_codes[STROBES];

    always @(posedge clk) cycles++;

    always @(posedge done) done_cycle = cycles;

    always @(posedge strobe) begin
        if (clk !== 1'b0) fail("strobe rose in the first half of a cycle");
        if (strobe_count < STROBES) begin
            strobe_cycles[strobe_count] = cycles;
            strobe_codes[strobe_count] = code;
        end
        strobe_count++;
    end

    always @(posedge railed) if (done !== 1'b1) fail("railed rose without done");

    // Watch outputs that must not move
    bit         holding = 1'b0;
    bit         held_in_reset = 1'b0;
    logic [4:0] held_code;

    always @(code or strobe or done or railed) begin
        if (holding)
            fail($sformatf("outputs moved after done: code %0d strobe %b done %b railed %b",
                           code, strobe, done, railed));
        if (held_in_reset)
            fail($sformatf("outputs moved with en low: code %0d strobe %b done %b railed %b",
                           code, strobe, done, railed));
    end

    // Check the reset state
    task automatic check_reset(input string when);
        if (code !== 5'd0 || strobe !== 1'b0 || done !== 1'b0 || railed !== 1'b0)
            fail($sformatf("%s: code %b strobe %b done %b railed %b, expected all low",
                           when, code, strobe, done, railed));
    endtask

    // Drop en between edges
    task automatic drop_en(input real low_time);
        holding = 1'b0;
        en = 1'b0;
        #1;
        check_reset("1 ns after en fell, before any clock edge");
        held_in_reset = 1'b1;
        #(low_time - 1);
        held_in_reset = 1'b0;
    endtask

    // Raise en in the second half of a cycle
    task automatic raise_en();
        @(negedge clk);
        #3;
        cycles = 0;
        done_cycle = -1;
        strobe_count = 0;
        en = 1'b1;
    endtask

    // Find the code the model should give
    // A search keeps the largest code whose amplitude reads at or below the trip,
    // or ends at code 0 if even code 0 reads above it.
    function automatic int model_code();
        int result = 0;
        for (int trial = 0; trial < 32; trial++)
            if (amplitude(trial) <= trip) result = trial;
        return result;
    endfunction

    // Wait for done and check the search
    task automatic finish_search(input int target);
        int         expected;
        logic [4:0] kept;
        logic [4:0] trial;

        expected = model_code();
        if (expected != target)
            fail($sformatf("stimulus: the model crosses the trip above code %0d, not %0d",
                           expected, target));

        for (int wait_cycles = 0; wait_cycles < SEARCH_CYCLES + 10; wait_cycles++) begin
            @(posedge clk);
            #1;
            if (done === 1'b1) break;
        end

        if (done !== 1'b1)
            fail($sformatf("done still %b %0d cycles after en", done, cycles));
        else if (done_cycle != SEARCH_CYCLES)
            fail($sformatf("done rose %0d cycles after en, expected %0d", done_cycle, SEARCH_CYCLES));

        if (code !== expected[4:0])
            fail($sformatf("code %0d, expected %0d", code, expected));
        if (railed !== (expected == 0 || expected == 31))
            fail($sformatf("railed %b, expected %b for code %0d", railed,
                           expected == 0 || expected == 31, expected));

        if (strobe_count != STROBES)
            fail($sformatf("%0d strobes before done, expected %0d", strobe_count, STROBES));

        kept = 5'd0;
        for (int index = 0; index < STROBES && index < strobe_count; index++) begin
            trial = kept | (5'b10000 >> index);
            if (strobe_cycles[index] != 10 + 4 * index)
                fail($sformatf("strobe %0d in cycle %0d, expected %0d",
                               index, strobe_cycles[index], 10 + 4 * index));
            if (strobe_codes[index] !== trial)
                fail($sformatf("strobe %0d on code %0d, expected %0d",
                               index, strobe_codes[index], trial));
            if (amplitude(trial) <= trip) kept = trial;
        end

        // Start the hold once the last strobe has fallen
        // The strobe stays high until the falling edge after the decision, so it
        // overlaps done by half a cycle.
        @(negedge clk);
        #1;
        if (strobe !== 1'b0) fail("strobe still high half a cycle after done");
        held_code = code;
        holding = 1'b1;
        repeat (HOLD_CYCLES) @(posedge clk);
        #1;
        if (strobe_count != STROBES)
            fail($sformatf("%0d strobes after done", strobe_count - STROBES));
    endtask

    // Run one whole search
    task automatic search(input string name, input int target);
        case_name = name;
        drop_en(3 * PERIOD);
        raise_en();
        finish_search(target);
    endtask

    // Drop en partway through a search
    task automatic abort(input string name, input int after_cycles, input real offset,
                         input real low_time);
        case_name = name;
        drop_en(3 * PERIOD);
        raise_en();
        repeat (after_cycles) @(posedge clk);
        #(offset);
        drop_en(low_time);
    endtask

    // Put the trip halfway between a target code and the next
    task automatic scale_for(input int target);
        set_typical();
        full_scale = trip / (target + 1.5) * 32.0 / (4.0 / PI * rp);
    endtask

    initial begin
        // Drop en at 1 ns, after every flop waits on its edge
        // Icarus can run a time-0 assignment before the always_ff blocks wait, and the
        // flops then stay unknown until a clock edge, which en held low never allows.
        #1;
        en = 1'b0;
        #1;
        check_reset("1 ns after en fell from unknown");
        repeat (3) @(posedge clk);
        #1;
        check_reset("three edges with en low");

        // Typical loop
        set_typical();
        search("typical", CALIBRATED_CODE);

        // Every target code
        for (int target = 0; target < 32; target++) begin
            scale_for(target);
            search($sformatf("target %0d", target), target);
        end

        // Railed ends
        set_typical();
        full_scale = 80e-3;
        search("code 0 reads above the trip", 0);

        set_typical();
        limit = 0.60;
        search("voltage limit below the trip", 31);

        set_typical();
        onset = 5e-3;
        search("no code oscillates", 31);

        // en dropped and raised mid-search
        set_typical();
        abort("en low in synchroniser", 1, 4, 2 * PERIOD);
        scale_for(22);
        raise_en();
        finish_search(22);

        scale_for(9);
        abort("en low on first trial", 6, 7, 2 * PERIOD);
        scale_for(27);
        raise_en();
        finish_search(27);

        scale_for(0);
        abort("en low with first strobe high", 10, 13, PERIOD);
        scale_for(31);
        raise_en();
        finish_search(31);

        scale_for(17);
        abort("en low on third trial", 16, 5, 5 * PERIOD);
        scale_for(4);
        raise_en();
        finish_search(4);

        scale_for(30);
        abort("en low with last strobe high", 26, 13, 3 * PERIOD);
        scale_for(1);
        raise_en();
        finish_search(1);

        scale_for(12);
        abort("en glitch shorter than a cycle", 14, 3, 4);
        set_typical();
        raise_en();
        finish_search(CALIBRATED_CODE);

        // Clock stopped after done
        scale_for(21);
        search("clock stopped low after done", 21);
        @(negedge clk);
        clock_running = 1'b0;
        scale_for(3);
        #(50 * PERIOD);
        if (clk !== 1'b0) fail("clock did not stop low");
        clock_running = 1'b1;
        repeat (HOLD_CYCLES) @(posedge clk);

        case_name = "clock stopped high after done";
        @(posedge clk);
        clock_running = 1'b0;
        #(50 * PERIOD);
        if (clk !== 1'b1) fail("clock did not stop high");
        clock_running = 1'b1;
        repeat (HOLD_CYCLES) @(posedge clk);
        #1;
        if (code !== held_code || done !== 1'b1 || railed !== 1'b0 || strobe !== 1'b0)
            fail($sformatf("after the clock restarted: code %0d done %b railed %b strobe %b",
                           code, done, railed, strobe));
        if (strobe_count != STROBES)
            fail($sformatf("%0d strobes after done", strobe_count - STROBES));

        // Recalibrate after the stop
        search("recalibration after the stop", 3);

        holding = 1'b0;
        $display("failures = %0d", failures);
        $finish;
    end

    // Stop a search that hangs
    initial begin
        #200000;
        $fatal(1, "sar_tb did not finish in 200 us of simulated time");
    end

endmodule
