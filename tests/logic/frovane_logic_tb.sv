// Self-checking testbench of trim_ctrl with the real-number model as its comparator.

`timescale 1ns / 1ps

module frovane_logic_tb;

    localparam real ClockPeriod = 100.0;
    localparam int CycleLimit = 4000;
    localparam int SearchCycles = 12;
    localparam int Codes = 16;
    localparam real SourceOhm = 50.0;
    localparam real ToneDbm = -30.0;
    localparam real ToneHz = 2.4e9;

    // Emf amplitude of a tone of this available power from a 50 ohm source
    localparam real ToneEmf = $sqrt(8.0 * SourceOhm * 1e-3 * 10.0 ** (ToneDbm / 10.0));

    logic       clk = 1'b0;
    logic       rst_n;
    logic       test_en = 1'b0;
    logic       scan_en = 1'b0;
    logic       scan_in = 1'b0;
    logic       scan_load = 1'b0;
    logic       cmp;
    logic       az;
    logic       cmp_clk;
    logic [3:0] code;
    logic       done;
    logic       fail;
    logic       scan_out;

    int failures = 0;
    int reset_x = 0;
    int cycles = 0;

    real tone_v = ToneEmf;
    real tap_error_db = 0.0;
    real out_v, gain_db, nf_db, iip3_dbm, balance_db;

    // Second model instance, stepped by the bench to read the balance table
    logic [3:0] table_code;
    logic       table_cmp;
    real        table_out_v, table_gain_db, table_nf_db, table_iip3_dbm, table_balance_db;
    real        balance_table[Codes];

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

    frovane_model amplifier (
        .tone_v      (tone_v),
        .freq_hz     (ToneHz),
        .code        (code),
        .tap_error_db(tap_error_db),
        .az          (az),
        .cmp_clk     (cmp_clk),
        .cmp         (cmp),
        .out_v       (out_v),
        .gain_db     (gain_db),
        .nf_db       (nf_db),
        .iip3_dbm    (iip3_dbm),
        .balance_db  (balance_db)
    );

    frovane_model balance_probe (
        .tone_v      (ToneEmf),
        .freq_hz     (ToneHz),
        .code        (table_code),
        .tap_error_db(0.0),
        .az          (1'b0),
        .cmp_clk     (1'b0),
        .cmp         (table_cmp),
        .out_v       (table_out_v),
        .gain_db     (table_gain_db),
        .nf_db       (table_nf_db),
        .iip3_dbm    (table_iip3_dbm),
        .balance_db  (table_balance_db)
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

    // Checks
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

    // An unknown output counts in reset_x alone, and the reset values are
    // checked only once every bit is known.
    task automatic check_reset_values(input string when);
        int unknown = unknown_bits(outputs());
        reset_x += unknown;
        if (unknown != 0)
            $display("UNKNOWN at %0t: %0d output bits %s (%b)", $realtime, unknown, when, outputs());
        else
            check(code === 4'b1000 && done === 1'b0 && fail === 1'b0 &&
                  az === 1'b0 && cmp_clk === 1'b0 && scan_out === 1'b0,
                  {"reset values ", when});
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

    // Balance of the model
    task automatic read_balance_table();
        for (int k = 0; k < Codes; k++) begin
            table_code = 4'(k);
            #1;
            balance_table[k] = table_balance_db;
            $display("model balance at code %2d: %8.4f dB", k, table_balance_db);
        end
        for (int k = 0; k + 1 < Codes; k++)
            check(balance_table[k + 1] > balance_table[k],
                  $sformatf("model balance falls from code %0d to %0d", k, k + 1));
    endtask

    // The search must find the largest code whose balance is not above 0, and
    // flag a balance above 0 at code 0 or not above 0 at code 15. With the
    // tone off the comparator sees only its cancelled offset and never sets.
    task automatic expected_search(input real error_db, output int final_code, output bit final_fail);
        final_code = -1;
        if (tone_v == 0.0) begin
            final_code = Codes - 1;
            final_fail = 1'b1;
            return;
        end
        for (int k = 0; k < Codes; k++)
            if (balance_table[k] + error_db <= 0.0)
                final_code = k;
        final_fail = (final_code < 0) || (final_code == Codes - 1);
        if (final_code < 0)
            final_code = 0;
    endtask

    // Tap error that places the crossing at a fractional code, between the
    // neighbouring codes of the table
    function automatic real crossing_error(input real position);
        int lower;
        real share;
        if (position < 0.0)
            return -(balance_table[0] + position * (balance_table[1] - balance_table[0]));
        if (position >= Codes - 1)
            return -(balance_table[Codes - 1] +
                     (position - (Codes - 1)) * (balance_table[Codes - 1] - balance_table[Codes - 2]));
        lower = int'($floor(position));
        share = position - lower;
        return -((1.0 - share) * balance_table[lower] + share * balance_table[lower + 1]);
    endfunction

    // Raise test_en, follow every cycle of the search and check the outcome.
    task automatic run_search(input real error_db, input string label,
                              input int intended_code, input bit intended_fail);
        int final_code;
        bit final_fail;
        int pulses = 0;
        int az_cycles = 0;
        realtime start_time;
        realtime done_time = 0;
        logic [3:0] trial_code;

        tap_error_db = error_db;
        expected_search(error_db, final_code, final_fail);
        check(final_code == intended_code && final_fail == intended_fail,
              $sformatf("%s placed at code %0d fail %0d, meant %0d fail %0d",
                        label, final_code, final_fail, intended_code, intended_fail));

        test_en = 1'b0;
        next_cycle();
        test_en = 1'b1;
        start_time = $realtime;

        fork
            begin
                @(posedge done);
                done_time = $realtime;
            end
        join_none

        for (int k = 0; k <= SearchCycles + 2; k++) begin
            next_cycle();
            pulses += (cmp_clk === 1'b1);
            az_cycles += (az === 1'b1);

            check(az === (k < 2), $sformatf("az %b in cycle %0d of %s", az, k, label));
            check(cmp_clk === (k >= 3 && k <= 11 && k % 2 == 1),
                  $sformatf("cmp_clk %b in cycle %0d of %s", cmp_clk, k, label));
            check(done === (k >= SearchCycles),
                  $sformatf("done %b in cycle %0d of %s", done, k, label));

            if (k < 2) begin
                check(code === 4'b1000, $sformatf("code %0d during auto-zero of %s", code, label));
            end else if (k < 10) begin
                // Bits above the trial bit are already final.
                int bit_index = 3 - (k - 2) / 2;
                trial_code = (4'(final_code) >> (bit_index + 1) << (bit_index + 1)) |
                             (4'b0001 << bit_index);
                check(code === trial_code,
                      $sformatf("trial code %0d in cycle %0d of %s, expected %0d",
                                code, k, label, trial_code));
            end else begin
                check(code === 4'(final_code),
                      $sformatf("code %0d in cycle %0d of %s, expected %0d",
                                code, k, label, final_code));
            end
        end
        disable fork;

        // Edge 12 follows test_en by 12.5 periods in this bench.
        check(done_time - start_time > 1200.0 && done_time - start_time < 1300.0,
              $sformatf("done %0.0f ns after test_en in %s", done_time - start_time, label));
        check(pulses == 5, $sformatf("%0d cmp_clk pulses in %s", pulses, label));
        check(az_cycles == 2, $sformatf("%0d auto-zero cycles in %s", az_cycles, label));
        check(fail === final_fail,
              $sformatf("fail %b in %s, expected %b", fail, label, final_fail));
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
        real error_db;

        $timeformat(-9, 0, " ns", 0);

        // Power-up and reset
        #(ClockPeriod / 4);
        rst_n = 1'b0;
        #(ClockPeriod / 10);
        check_reset_values("at power-up");
        check(cmp === 1'b0, "model comparator unknown or set at power-up");
        apply_reset();

        read_balance_table();

        // Crossing midway between every pair of neighbouring codes
        for (int k = 0; k + 1 < Codes; k++)
            run_search(crossing_error(k + 0.5), $sformatf("crossing %0d|%0d", k, k + 1), k, 0);

        // Balance beyond either end of the range
        run_search(crossing_error(-0.5), "crossing below code 0", 0, 1);
        run_search(crossing_error(Codes - 0.5), "crossing above code 15", Codes - 1, 1);
        run_search(crossing_error(-6.0), "crossing far below code 0", 0, 1);

        // With the tone off only the detector offset is left. Auto-zero
        // cancels it, so every decision keeps its bit and the search ends at
        // code 15 with fail set.
        tone_v = 0.0;
        run_search(0.0, "tone off", Codes - 1, 1);
        tone_v = ToneEmf;

        // Result held after test_en falls and the balance moves
        error_db = crossing_error(11.5);
        run_search(error_db, "crossing 11|12 before test_en falls", 11, 0);
        live = {done, fail, code};
        test_en = 1'b0;
        repeat (4) next_cycle();
        check_live(live, "after test_en fell");
        check(live === {1'b1, 1'b0, 4'd11}, "result before test_en fell");
        foreach (balance_table[k]) begin
            tap_error_db = -balance_table[k] + ((k % 2) ? 3.0 : -3.0);
            next_cycle();
            check(az === 1'b0 && cmp_clk === 1'b0, "comparator activity while idle");
            check_live(live, $sformatf("after the balance moved to place code %0d", k));
        end

        // One search per rising edge
        tap_error_db = error_db;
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
        run_search(crossing_error(2.5), "second search at 2|3", 2, 0);
        test_en = 1'b0;
        next_cycle();
        run_search(crossing_error(13.5), "third search at 13|14", 13, 0);
        test_en = 1'b0;
        next_cycle();

        // Scan read with zeros shifted in
        run_search(crossing_error(6.5), "crossing 6|7 before a scan read", 6, 0);
        test_en = 1'b0;
        next_cycle();
        live = {done, fail, code};
        scan_shift(6'b000000, read, live);
        check(read === live, $sformatf("scan read %b, expected %b", read, live));
        check(read === {1'b1, 1'b0, 4'd6}, $sformatf("scan read %b after a search at 6|7", read));
        repeat (4) next_cycle();
        check_live(live, "after scan read");

        // Scan read of a failed search
        run_search(crossing_error(-0.5), "crossing below code 0 before a scan read", 0, 1);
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
        tap_error_db = crossing_error(3.5);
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
        run_search(crossing_error(7.5), "crossing 7|8 after a reset", 7, 0);
        test_en = 1'b0;

        repeat (2) next_cycle();
        report();
    end

endmodule
