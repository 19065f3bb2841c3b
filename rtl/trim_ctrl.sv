// Test-mode trim controller for the noise-cancelling path.
//
// A rising edge of test_en starts a four-bit successive-approximation search
// for the DAC code at which the comparator finds the CS path balanced. After
// two auto-zero cycles each bit is tried for two cycles (set the bit, then
// clock the comparator), and a final pair of cycles at the result checks that
// the search did not run off either end of the range. A six-bit shadow
// register lets a tester read {done, fail, code} or load a code without
// disturbing the live bits.

`timescale 1ns / 1ps

module trim_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_en,
    input  logic       scan_en,
    input  logic       scan_in,
    input  logic       scan_load,
    input  logic       cmp,
    output logic       az,
    output logic       cmp_clk,
    output logic [3:0] code,
    output logic       done,
    output logic       fail,
    output logic       scan_out
);

    localparam logic [3:0] MidCode = 4'b1000;
    localparam logic [3:0] LastStep = 4'd11;

    logic       test_en_q;
    logic       busy;
    logic [3:0] step;
    logic [3:0] trial;
    logic [5:0] shadow;
    logic       start;
    logic       load;

    // We sample test_en directly, without a synchroniser, because the tester
    // drives it in step with clk and a synchroniser would delay auto-zero by
    // two cycles.
    assign start = test_en && !test_en_q;
    assign load  = scan_load && !scan_en;

    // Search sequencer
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            test_en_q <= 1'b0;
            busy      <= 1'b0;
            step      <= 4'd0;
            trial     <= 4'd0;
            az        <= 1'b0;
            cmp_clk   <= 1'b0;
            code      <= MidCode;
            done      <= 1'b0;
            fail      <= 1'b0;
        end else begin
            test_en_q <= test_en;

            if (load) begin
                // A load also aborts a search in progress.
                {done, fail, code} <= shadow;
                busy    <= 1'b0;
                az      <= 1'b0;
                cmp_clk <= 1'b0;
            end else if (start) begin
                busy    <= 1'b1;
                step    <= 4'd0;
                trial   <= MidCode;
                az      <= 1'b1;
                cmp_clk <= 1'b0;
                code    <= MidCode;
                done    <= 1'b0;
                fail    <= 1'b0;
            end else if (busy) begin
                step <= step + 4'd1;

                case (step)
                    4'd0: ;
                    4'd1: az <= 1'b0;
                    LastStep: begin
                        cmp_clk <= 1'b0;
                        fail    <= (code == 4'd0 && cmp) || (code == 4'd15 && !cmp);
                        done    <= 1'b1;
                        busy    <= 1'b0;
                    end
                    default:
                        if (!cmp_clk) begin
                            cmp_clk <= 1'b1;
                        end else begin
                            // Decide this bit, try the next
                            cmp_clk <= 1'b0;
                            code    <= (cmp ? code & ~trial : code) | (trial >> 1);
                            trial   <= trial >> 1;
                        end
                endcase
            end
        end
    end

    // Scan shadow
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            shadow   <= {2'b00, MidCode};
            scan_out <= 1'b0;
        end else begin
            scan_out <= shadow[5];

            // The shadow holds during a load so that a scan_load held high
            // for several clocks does not swap the live and shadow bits.
            if (scan_en)
                shadow <= {shadow[4:0], scan_in};
            else if (!scan_load)
                shadow <= {done, fail, code};
        end
    end

endmodule
