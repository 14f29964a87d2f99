// Amplitude calibration search
`timescale 1ns / 1ps

module amp_cal (
    input  logic       clk,
    input  logic       en,
    input  logic       comp,
    output logic [4:0] code,
    output logic       strobe,
    output logic       done,
    output logic       railed
);

    logic [1:0] en_sync;
    logic       run;
    logic       busy;
    logic [2:0] bit_index;
    logic [2:0] phase;
    logic [2:0] last_phase;

    // Synchronise enable
    // en low clears both stages at once, so the tail turns off without waiting for clk.
    always_ff @(posedge clk or negedge en) begin
        if (!en) en_sync <= 2'b00;
        else     en_sync <= {en_sync[0], 1'b1};
    end

    assign run = en_sync[1];

    // Give the first trial eight cycles
    // The oscillator starts from noise on the first trial code, which takes up
    // to about 50 ns at ss_hot, so the MSB waits twice as long as the others.
    assign last_phase = (bit_index == 3'd4) ? 3'd7 : 3'd3;

    // Step the search
    // A bit's trial is set on one edge and decided on the edge after its last phase.
    always_ff @(posedge clk or negedge run) begin
        if (!run) begin
            code      <= 5'd0;
            busy      <= 1'b0;
            done      <= 1'b0;
            bit_index <= 3'd4;
            phase     <= 3'd0;
        end else if (!busy && !done) begin
            code      <= 5'b10000;
            busy      <= 1'b1;
            bit_index <= 3'd4;
            phase     <= 3'd0;
        end else if (busy) begin
            phase <= phase + 3'd1;
            if (phase == last_phase) begin
                // comp comes from the comparator's SR latch, which has held it since the strobe edge.
                if (comp) code[bit_index] <= 1'b0;
                if (bit_index == 3'd0) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end else begin
                    code[bit_index - 3'd1] <= 1'b1;
                    bit_index <= bit_index - 3'd1;
                    phase     <= 3'd0;
                end
            end
        end
    end

    // Strobe in the second half of the last cycle
    always_ff @(negedge clk or negedge run) begin
        if (!run) strobe <= 1'b0;
        else      strobe <= busy && (phase == last_phase);
    end

    assign railed = done && (code == 5'd0 || code == 5'd31);

endmodule
