// Reset test of akiden_sar: counts unknown output bits from the first reset edge on.

`timescale 1ns / 1ps

module akiden_sar_reset_tb;

    localparam real HALF_PERIOD = 50.0;

    // clk and cmp stay unknown until they are first driven
    logic       clk;
    logic       cmp;
    logic       rst_n = 1'b1;
    logic [4:0] code;
    logic       done;

    akiden_sar dut (
        .clk  (clk),
        .rst_n(rst_n),
        .cmp  (cmp),
        .code (code),
        .done (done)
    );

    int unknowns = 0;
    int samples = 0;
    bit sampling = 1'b0;

    task automatic sample(input string where);
        logic [5:0] outputs;
        int         count;

        outputs = {done, code};
        count = 0;
        foreach (outputs[i])
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                count++;
        samples++;
        unknowns += count;
        if (count != 0)
            $display("%t, %s: done %b code %b", $realtime, where, done, code);
    endtask

    always @(posedge clk)
        if (sampling)
            #0.5 sample("rising edge");

    always @(negedge clk)
        if (sampling)
            #0.5 sample("falling edge");

    // clock control
    bit running = 1'b0;

    always begin
        wait (running);
        #HALF_PERIOD if (running) clk = !clk;
    end

    task automatic assert_reset(input realtime at);
        #(at) rst_n = 1'b0;
        sampling = 1'b1;
        #0.5 sample("after reset edge");
    endtask

    task automatic hold_stopped(input int count);
        repeat (count) #37 sample("clock stopped");
    endtask

    task automatic release_reset(input realtime at);
        #(at) rst_n = 1'b1;
        #0.5 sample("after release");
    endtask

    // comparator pattern, fixed seed
    int unsigned seed = 7;

    always @(negedge clk)
        if (rst_n === 1'b1)
            cmp <= #1 $urandom(seed) % 2;

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // reset from unknown clock and comparator, clock not running
        assert_reset(7.3);
        hold_stopped(3);

        clk = 1'b0;
        running = 1'b1;
        repeat (4) @(posedge clk);
        release_reset(21.0);
        repeat (20) @(posedge clk);

        // reset while running, between edges
        assert_reset(13.0);
        repeat (3) @(posedge clk);
        release_reset(31.0);
        repeat (8) @(posedge clk);

        // reset with the clock stopped low, then high
        @(negedge clk) #10 running = 1'b0;
        assert_reset(140.0);
        hold_stopped(4);
        release_reset(20.0);
        hold_stopped(2);
        running = 1'b1;
        repeat (20) @(posedge clk);
        @(posedge clk) #10 running = 1'b0;
        assert_reset(90.0);
        hold_stopped(2);
        running = 1'b1;
        repeat (3) @(posedge clk);
        release_reset(17.0);
        repeat (20) @(posedge clk);

        // reset on a rising edge, released on a falling edge
        @(posedge clk) rst_n = 1'b0;
        #0.5 sample("after reset edge");
        repeat (2) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;
        repeat (20) @(posedge clk);

        $display("sampled %0d times", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

    initial begin
        #1ms;
        $display("watchdog expired at %t", $realtime);
        $fatal(1);
    end

endmodule
