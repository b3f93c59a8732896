// Self-checking testbench of akiden_sar around a real-valued DAC, midpoint and comparator.

`timescale 1ns / 1ps

module akiden_sar_tb;

    localparam real PERIOD = 100.0;
    localparam real VDD = 1.8;
    localparam real STEP = 0.018;
    localparam real TAU = 25.0;
    localparam int  DONE_LIMIT = 16;
    localparam int  HOLD_CYCLES = 20;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cmp = 1'b0;
    logic [4:0] code;
    logic       done;

    akiden_sar dut (
        .clk  (clk),
        .rst_n(rst_n),
        .cmp  (cmp),
        .code (code),
        .done (done)
    );

    always #(PERIOD / 2) clk = !clk;

    // DAC, midpoint and comparator
    // A larger code lowers mid, so mid above vdd/2 means the code is still too small and cmp high keeps the bit.
    // mid settles exponentially after each code change, so a decision taken too early sees a stale mid.
    real     top = VDD / 2 + 16.0 * STEP;
    real     mid_from = VDD / 2;
    real     mid_to = VDD / 2;
    realtime changed_at = 0.0;

    function automatic real mid_target();
        return top - STEP * (real'(code) + (done === 1'b1 ? 0.5 : 0.0));
    endfunction

    function automatic real mid_now();
        return mid_to + (mid_from - mid_to) * $exp(-($realtime - changed_at) / TAU);
    endfunction

    always @(code or done or top) begin
        mid_from = mid_now();
        mid_to = mid_target();
        changed_at = $realtime;
    end

    always @(negedge clk)
        cmp <= #1 (mid_now() > VDD / 2);

    // calibration run
    int failures = 0;
    int checks = 0;

    task automatic report(input string name, input bit pass, input string detail);
        checks++;
        if (!pass)
            failures++;
        $display("%-28s %s  %s", name, pass ? "pass" : "FAIL", detail);
    endtask

    // Reset is asserted and released 23 ns after a rising edge, so both edges fall between clock edges.
    task automatic start_reset(output bit clean);
        @(posedge clk);
        #23 rst_n = 1'b0;
        #1 clean = (code === 5'b10000) && (done === 1'b0);
    endtask

    task automatic release_reset();
        repeat (4) @(posedge clk);
        #23 rst_n = 1'b1;
    endtask

    task automatic wait_done(output int cycles, output bit held);
        logic [4:0] kept;

        cycles = 0;
        while (done !== 1'b1 && cycles < 2 * DONE_LIMIT) begin
            @(posedge clk);
            cycles++;
            #1;
        end

        held = (done === 1'b1);
        kept = code;
        repeat (HOLD_CYCLES) begin
            @(posedge clk);
            #1;
            if (done !== 1'b1 || code !== kept)
                held = 1'b0;
        end
    endtask

    task automatic calibrate(input real trim, output bit clean, output int cycles, output bit held);
        start_reset(clean);
        top = VDD / 2 + STEP * trim;
        release_reset();
        wait_done(cycles, held);
    endtask

    function automatic string summary(input int cycles, input real error);
        return $sformatf("code %05b, error %+6.2f mV, done after %0d cycles", code, 1e3 * error, cycles);
    endfunction

    // trim point near a code boundary
    task automatic check_trim(input int boundary, input real fraction);
        bit  clean, held, pass;
        int  cycles;
        real error;

        calibrate(boundary + fraction, clean, cycles, held);
        error = mid_now() - VDD / 2;
        pass = clean && held && cycles <= DONE_LIMIT && code === boundary[4:0]
               && error <= STEP / 2 && error >= -STEP / 2;
        report($sformatf("trim %5.2f", boundary + fraction), pass,
               $sformatf("%s, expected %05b", summary(cycles, error), boundary[4:0]));
    endtask

    // trim point outside the range
    task automatic check_end(input real trim, input logic [4:0] expected);
        bit clean, held, pass;
        int cycles;

        calibrate(trim, clean, cycles, held);
        pass = clean && held && cycles <= DONE_LIMIT && code === expected;
        report($sformatf("trim %5.2f (out of range)", trim), pass,
               $sformatf("%s, expected %05b", summary(cycles, mid_now() - VDD / 2), expected));
    endtask

    task automatic check_timing();
        bit    clean, held, pass;
        int    cycles;
        string kept;

        calibrate(12.5, clean, cycles, held);
        pass = clean && held && cycles <= DONE_LIMIT;
        kept = held ? "held" : "NOT held";
        report("done timing", pass,
               $sformatf("done after %0d cycles (limit %0d), %s for %0d cycles after",
                         cycles, DONE_LIMIT, kept, HOLD_CYCLES));
    endtask

    // reset in the middle of a calibration
    task automatic check_restart();
        bit    clean, restarted, held, pass;
        int    cycles;
        string back;

        start_reset(clean);
        top = VDD / 2 + STEP * 27.8;
        release_reset();
        repeat (7) @(posedge clk);
        #37 rst_n = 1'b0;
        #1 restarted = (code === 5'b10000) && (done === 1'b0);

        top = VDD / 2 + STEP * 6.2;
        release_reset();
        wait_done(cycles, held);
        pass = clean && restarted && held && cycles <= DONE_LIMIT && code === 5'b00110;
        back = restarted ? "returned" : "did NOT return";
        report("reset during calibration", pass,
               $sformatf("%s to 10000, then %s, expected 00110", back, summary(cycles, mid_now() - VDD / 2)));
    endtask

    int  boundaries[7] = '{0, 4, 8, 15, 16, 24, 30};
    real fractions[4] = '{0.05, 0.2, 0.8, 0.95};

    initial begin
        foreach (boundaries[b])
            foreach (fractions[f])
                check_trim(boundaries[b], fractions[f]);

        check_end(-1.5, 5'b00000);
        check_end(-0.2, 5'b00000);
        check_end(31.6, 5'b11111);
        check_end(34.0, 5'b11111);
        check_timing();
        check_restart();

        if (checks != $size(boundaries) * $size(fractions) + 6) begin
            $display("ran %0d checks of %0d", checks, $size(boundaries) * $size(fractions) + 6);
            failures++;
        end
        $display("failures = %0d", failures);
        if (failures == 0)
            $display("BENCH PASS");
        else
            $display("BENCH FAIL");
        $finish;
    end

    initial begin
        #2ms;
        $display("watchdog expired at %0.0f ns", $realtime);
        $display("BENCH FAIL");
        $fatal(1);
    end

endmodule
