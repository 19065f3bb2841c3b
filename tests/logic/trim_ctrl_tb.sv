// Self-checking testbench for trim_ctrl with a behavioural comparator.

`timescale 1ns / 1ps

module trim_ctrl_tb;

    localparam real ClockPeriod = 100.0;
    localparam int CycleLimit = 3000;
    localparam int SearchCycles = 12;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       test_en = 1'b0;
    logic       scan_en = 1'b0;
    logic       scan_in = 1'b0;
    logic       scan_load = 1'b0;
    logic       cmp = 1'b0;
    logic       az;
    logic       cmp_clk;
    logic [3:0] code;
    logic       done;
    logic       fail;
    logic       scan_out;

    int failures = 0;
    int reset_x = 0;
    int cycles = 0;

    // Comparator model in codes. Auto-zero stores the offset while az is
    // high and cancels it afterwards, and the residual is what it leaves.
    real balance = 6.5;
    real offset = 0.0;
    real residual = 0.0;
    real stored_offset = 0.0;

    trim_ctrl dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .test_en  (test_en),
        .scan_en  (scan_en),
        .scan_in  (scan_in),
        .scan_load(scan_load),
        .cmp      (cmp),
        .az       (az),
        .cmp_clk  (cmp_clk),
        .code     (code),
        .done     (done),
        .fail     (fail),
        .scan_out (scan_out)
    );

    always #(ClockPeriod / 2) clk = !clk;

    always @(posedge clk) begin
        cycles <= cycles + 1;
        if (cycles > CycleLimit) begin
            $display("ERROR: cycle limit of %0d reached", CycleLimit);
            failures++;
            report();
        end
    end

    always @(az or offset)
        if (az === 1'b1)
            stored_offset = offset;

    always @(posedge cmp_clk)
        cmp <= (real'(code) + offset - stored_offset + residual) > balance;

    // Checks and stimulus tasks
    function automatic int unknown_bits(input logic [9:0] value);
        int count = 0;
        for (int i = 0; i < 10; i++)
            if (value[i] !== 1'b0 && value[i] !== 1'b1)
                count++;
        return count;
    endfunction

    function automatic logic [9:0] outputs();
        return {az, cmp_clk, code, done, fail, scan_out};
    endfunction

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL at %0t: %s", $realtime, what);
        end
    endtask

    task automatic report();
        $display("failures = %0d", failures);
        $display("reset_x = %0d", reset_x);
        $finish(0);
    endtask

    // Step to the next falling edge, where every output is settled.
    task automatic next_cycle();
        @(negedge clk);
    endtask

    task automatic check_reset_values(input string when);
        int unknown = unknown_bits(outputs());
        reset_x += unknown;
        check(unknown == 0, {"unknown output bits ", when});
        check(code === 4'b1000 && done === 1'b0 && fail === 1'b0 &&
              az === 1'b0 && cmp_clk === 1'b0, {"reset values ", when});
    endtask

    task automatic apply_reset();
        next_cycle();
        rst_n = 1'b0;
        #(ClockPeriod / 4);
        check_reset_values("during reset");
        next_cycle();
        next_cycle();
        check_reset_values("during reset");
        rst_n = 1'b1;
        next_cycle();
        check_reset_values("one clock after reset");
    endtask

    function automatic int expected_code(input real effective);
        if (effective < 0.0)
            return 0;
        if (effective >= 15.0)
            return 15;
        return $floor(effective);
    endfunction

    // Raise test_en, follow every cycle of the search and check the outcome.
    task automatic run_search(input real new_balance, input real new_offset,
                              input real new_residual);
        real effective = new_balance - new_residual;
        int final_code = expected_code(effective);
        bit final_fail = (final_code == 0 && real'(final_code) > effective) ||
                         (final_code == 15 && !(real'(final_code) > effective));
        int pulses = 0;
        int az_cycles = 0;
        logic [3:0] trial_code;

        balance = new_balance;
        offset = new_offset;
        residual = new_residual;

        test_en = 1'b0;
        next_cycle();
        test_en = 1'b1;

        for (int k = 0; k <= SearchCycles + 2; k++) begin
            next_cycle();
            pulses += (cmp_clk === 1'b1);
            az_cycles += (az === 1'b1);

            check(az === (k < 2), $sformatf("az in cycle %0d of B=%0.2f", k, new_balance));
            check(cmp_clk === (k >= 3 && k <= 11 && k % 2 == 1),
                  $sformatf("cmp_clk in cycle %0d of B=%0.2f", k, new_balance));
            check(done === (k >= SearchCycles),
                  $sformatf("done in cycle %0d of B=%0.2f", k, new_balance));

            if (k < 2) begin
                check(code === 4'b1000, $sformatf("code %0d during auto-zero", code));
            end else if (k < 10) begin
                // Bits above the trial bit are already final.
                int bit_index = 3 - (k - 2) / 2;
                trial_code = (4'(final_code) >> (bit_index + 1) << (bit_index + 1)) |
                             (4'b0001 << bit_index);
                check(code === trial_code,
                      $sformatf("trial code %0d in cycle %0d, expected %0d (B=%0.2f)",
                                code, k, trial_code, new_balance));
            end else begin
                check(code === 4'(final_code),
                      $sformatf("code %0d in cycle %0d, expected %0d (B=%0.2f)",
                                code, k, final_code, new_balance));
            end
        end

        check(pulses == 5, $sformatf("%0d cmp_clk pulses in a search", pulses));
        check(az_cycles == 2, $sformatf("%0d auto-zero cycles", az_cycles));
        check(fail === final_fail,
              $sformatf("fail %b for B=%0.2f, expected %b", fail, new_balance, final_fail));
    endtask

    task automatic check_live(input logic [5:0] expected, input string when);
        check({done, fail, code} === expected,
              $sformatf("live bits %b %s, expected %b", {done, fail, code}, when, expected));
    endtask

    // Shift six bits through the shadow, MSB of data first, and return the
    // bits that came out on scan_out in the same order.
    task automatic scan_shift(input logic [5:0] data, output logic [5:0] read,
                              input logic [5:0] live);
        for (int i = 5; i >= 0; i--) begin
            scan_en = 1'b1;
            scan_in = data[i];
            next_cycle();
            read[i] = scan_out;
            check_live(live, "while shifting");
        end
        scan_en = 1'b0;
        scan_in = 1'b0;
    endtask

    // Test sequence
    initial begin
        logic [5:0] read;
        logic [5:0] live;

        $timeformat(-9, 0, " ns", 0);
        #(ClockPeriod / 4);
        rst_n = 1'b0;
        #(ClockPeriod / 10);
        check_reset_values("at power-up");
        apply_reset();

        // Searches across the range
        run_search(0.3, 0.0, 0.0);
        run_search(6.5, 0.0, 0.0);
        run_search(8.2, 0.0, 0.0);
        run_search(14.7, 0.0, 0.0);
        run_search(-0.6, 0.0, 0.0);
        run_search(20.0, 0.0, 0.0);
        run_search(4.0, 0.0, 0.0);

        // Comparator offset, cancelled and not
        run_search(6.5, 3.0, 0.0);
        run_search(6.5, -2.5, 0.0);
        run_search(9.5, 2.0, 1.0);

        // Result held after test_en falls
        run_search(11.6, 0.0, 0.0);
        live = {done, fail, code};
        test_en = 1'b0;
        repeat (8) next_cycle();
        check_live(live, "after test_en fell");
        check(live === {1'b1, 1'b0, 4'd11}, "result before test_en fell");

        // One search per rising edge
        test_en = 1'b1;
        next_cycle();
        for (int k = 0; k < 30; k++) begin
            next_cycle();
            if (k >= SearchCycles + 1) begin
                check(az === 1'b0 && cmp_clk === 1'b0, "activity with test_en held high");
                check(done === 1'b1, "done with test_en held high");
            end
        end
        test_en = 1'b0;

        // Second search after test_en toggles
        run_search(2.2, 0.0, 0.0);
        test_en = 1'b0;
        next_cycle();
        run_search(13.1, 0.0, 0.0);
        test_en = 1'b0;
        next_cycle();

        // Scan read with zeros shifted in
        run_search(6.5, 0.0, 0.0);
        test_en = 1'b0;
        next_cycle();
        live = {done, fail, code};
        scan_shift(6'b000000, read, live);
        check(read === live, $sformatf("scan read %b, expected %b", read, live));
        repeat (4) next_cycle();
        check_live(live, "after scan read");

        // Scan read of a failed search
        run_search(-1.0, 0.0, 0.0);
        test_en = 1'b0;
        next_cycle();
        live = {done, fail, code};
        scan_shift(6'b000000, read, live);
        check(read === 6'b110000, $sformatf("scan read %b after failed search", read));
        next_cycle();
        check_live(live, "after reading a failed search");

        // Scan load of a chosen code
        live = {done, fail, code};
        scan_shift({2'b00, 4'd11}, read, live);
        check_live(live, "before scan_load");
        scan_load = 1'b1;
        next_cycle();
        scan_load = 1'b0;
        check_live({2'b00, 4'd11}, "after a scan load");
        repeat (3) next_cycle();
        check_live({2'b00, 4'd11}, "after a scan load");

        // scan_load held for several clocks
        scan_shift({2'b00, 4'd3}, read, {2'b00, 4'd11});
        scan_load = 1'b1;
        repeat (4) begin
            next_cycle();
            check_live({2'b00, 4'd3}, "with scan_load held high");
        end
        scan_load = 1'b0;

        // scan_load while shifting is ignored
        scan_load = 1'b1;
        scan_shift(6'b000000, read, {2'b00, 4'd3});
        check(read === {2'b00, 4'd3}, $sformatf("scan read %b with scan_load high", read));
        scan_load = 1'b0;
        next_cycle();
        check_live({2'b00, 4'd3}, "after shifting with scan_load high");

        // The shadow follows the live bits again after a read
        scan_shift(6'b000000, read, {2'b00, 4'd3});
        check(read === {2'b00, 4'd3}, $sformatf("second scan read %b", read));

        // Reset in the middle of a search
        balance = 3.3;
        test_en = 1'b1;
        repeat (2) next_cycle();
        check(az === 1'b1 && done === 1'b0, "search running before the reset");
        test_en = 1'b0;
        apply_reset();
        repeat (3) begin
            next_cycle();
            check_reset_values("after a reset during a search");
        end

        // Search after the reset
        run_search(7.9, 0.0, 0.0);
        test_en = 1'b0;

        repeat (2) next_cycle();
        report();
    end

endmodule
