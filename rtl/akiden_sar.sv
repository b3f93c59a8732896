// Successive-approximation controller for the output-stack midpoint trim.
// After rst_n is released and synchronised, it tries one bit every two clock cycles, MSB first.
// Each trial code goes out on a rising edge, the comparator decides on the falling edge 1.5 cycles
// later, and we take cmp on the next rising edge, keeping the bit when cmp is high.
// After bit 0 the code is held and done rises, which also turns on the DAC's half-unit sink.

`timescale 1ns / 1ps

module akiden_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [4:0] code,
    output logic       done
);

    // reset synchroniser
    logic [1:0] sync;
    logic       rst_sync_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            sync <= 2'b00;
        else
            sync <= {sync[0], 1'b1};
    end

    assign rst_sync_n = sync[1];

    // bit search
    logic [4:0] trial;
    logic       decide;

    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            code   <= 5'b10000;
            trial  <= 5'b10000;
            decide <= 1'b0;
            done   <= 1'b0;
        end else if (!done) begin
            if (trial == 5'b00000) begin
                done <= 1'b1;
            end else begin
                decide <= !decide;
                if (decide) begin
                    code  <= (cmp ? code : code & ~trial) | (trial >> 1);
                    trial <= trial >> 1;
                end
            end
        end
    end

endmodule
