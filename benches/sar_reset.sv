// Search reset test
`timescale 1ns / 1ps

module sar_reset;

    localparam real PERIOD = 20.0;

    logic       clk = 1'b0;
    logic       en;
    logic       comp;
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

    // Read above the trip from code 16
    always @(posedge strobe) comp <= code >= 5'd16;

    // Clock, held low until started
    bit clock_running = 1'b0;

    always begin
        #(PERIOD / 2);
        if (clock_running) clk = ~clk;
    end

    // Count unknown output bits
    int unknown_outputs = 0;

    task automatic check_outputs(input string when);
        logic [7:0] outputs;
        string      names[8] = '{"railed", "done", "strobe", "code[0]", "code[1]",
                                 "code[2]", "code[3]", "code[4]"};
        outputs = {code, strobe, done, railed};
        for (int index = 0; index < 8; index++)
            if ($isunknown(outputs[index])) begin
                unknown_outputs++;
                $display("UNKNOWN %s is %b at %0t ps, %s", names[index], outputs[index],
                         $time, when);
            end
    endtask

    // Check after every edge
    bit watching = 1'b0;

    always @(posedge clk or negedge clk) begin
        if (watching) begin
            #1;
            check_outputs(clk ? "after a rising edge" : "after a falling edge");
        end
    end

    initial begin
        // Drop en at 1 ns with the clock stopped
        // The outputs are unknown until en falls, as in the hardware before its reset.
        // en falls from unknown at 1 ns, not at time 0, because Icarus can run a time-0
        // assignment before the always_ff blocks wait and would then miss the edge.
        // With the clock stopped, only the asynchronous reset can clear the outputs.
        #1;
        en = 1'b0;
        #1;
        check_outputs("1 ns after en fell from unknown, no clock edge yet");

        // Run the clock with en low
        watching = 1'b1;
        clock_running = 1'b1;
        repeat (4) @(posedge clk);

        // Run a whole search
        @(negedge clk);
        #3;
        en = 1'b1;
        wait (done === 1'b1);
        repeat (5) @(posedge clk);
        #2;
        check_outputs("five cycles after done");

        // Drop en mid-search with the clock stopped high
        en = 1'b0;
        #20;
        en = 1'b1;
        repeat (8) @(posedge clk);
        clock_running = 1'b0;
        #3;
        en = 1'b0;
        #1;
        check_outputs("en dropped with the clock stopped high");

        // Drop en with a strobe high
        clock_running = 1'b1;
        @(negedge clk);
        #3;
        en = 1'b1;
        wait (strobe === 1'b1);
        #3;
        en = 1'b0;
        #1;
        check_outputs("en dropped with a strobe high");
        repeat (3) @(posedge clk);

        watching = 1'b0;
        #2;
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // Stop a test that hangs
    initial begin
        #20000;
        $fatal(1, "sar_reset did not finish in 20 us of simulated time");
    end

endmodule
