// Self-checking bench of trim_sar around the behavioural channel.
`timescale 1ns / 1ps

module trim_sar_tb;

    // Expected result. The bits are tried from the top in slots 2 to 6 with the half step on, and a
    // bit is kept when out lies above in, so the search ends on the code c whose held residual
    // r(c) = offset - (c - 15.5) * step lies in (threshold - step/2, threshold + step/2]. Outside the
    // trim range it ends on code 0 or 31. done rises at the sixth rising clk edge after rst_n is
    // released, which is the clk of slot 7, and nothing changes after that until the next reset.

    // SLOT TIMING (ns)
    localparam real SLOT        = 4000.0;
    localparam real CLK_RISE    = 100.0;
    localparam real CLK_FALL    = 300.0;
    localparam real STROBE_RISE = 3930.0;
    localparam real STROBE_FALL = 3970.0;
    localparam real RELEASE     = 200.0;
    localparam real SAMPLE      = 1000.0;   // outputs read here, well after the clk
    localparam int  DONE_SLOT   = 7;
    localparam int  LAST_SLOT   = 11;       // four slots of hold after done

    logic       clk = 1'b0;
    logic       strobe = 1'b0;
    logic       rst_n = 1'bx;
    logic       dec;
    logic       model_dec;
    logic       dec_forced = 1'bx;
    logic       dec_override = 1'b1;
    logic [4:0] trim;
    logic       done;

    int cases = 0;
    int failures = 0;
    bit case_failed;
    string label;

    event slot_start;

    trim_sar dut (
        .clk   (clk),
        .rst_n (rst_n),
        .dec   (dec),
        .trim  (trim),
        .done  (done)
    );

    channel_model channel (
        .trim   (trim),
        .done   (done),
        .strobe (strobe),
        .dec    (model_dec)
    );

    assign dec = dec_override ? dec_forced : model_dec;

    // CLOCKS
    always begin
        -> slot_start;
        #(CLK_RISE) clk = 1'b1;
        #(CLK_FALL - CLK_RISE) clk = 1'b0;
        #(STROBE_RISE - CLK_FALL) strobe = 1'b1;
        #(STROBE_FALL - STROBE_RISE) strobe = 1'b0;
        #(SLOT - STROBE_FALL);
    end

    // REFERENCE
    function automatic real held_residual(input int code, input real offset, input real step);
        return offset - (code - 15.5) * step;
    endfunction

    function automatic int expected_code(input real offset, input real step, input real threshold);
        if (held_residual(31, offset, step) > threshold + step / 2.0)
            return 31;
        if (held_residual(0, offset, step) <= threshold - step / 2.0)
            return 0;
        for (int code = 0; code < 32; code++) begin
            if (held_residual(code, offset, step) > threshold - step / 2.0 &&
                held_residual(code, offset, step) <= threshold + step / 2.0)
                return code;
        end
        return -1;
    endfunction

    // Only the first miss of a case is printed, because one wrong bit spoils every later check
    task automatic fail(input int slot, input string message);
        if (!case_failed)
            $display("FAIL %s, slot %0d: %s", label, slot, message);
        case_failed = 1;
    endtask

    task automatic check_reset(input int slot);
        if (trim !== 5'b10000 || done !== 1'b0)
            fail(slot, $sformatf("under reset trim = %b, done = %b, expected 10000, 0", trim, done));
    endtask

    // ONE SEARCH
    // rst_n is low on entry. With cut_slot > 0 the search is reset again at cut_at ns of that slot.
    task automatic search(input logic first_dec, input int expected, input int cut_slot,
                          input real cut_at);
        logic [4:0] kept;
        logic       taken;
        int         trial;

        kept = 5'b00000;
        dec_override = 1'b1;
        dec_forced = first_dec;

        for (int slot = 1; slot <= LAST_SLOT; slot++) begin
            @(slot_start);

            // Decision that the clk of this slot takes
            #(CLK_RISE - 50.0);
            taken = dec;
            if (slot >= 3 && slot <= DONE_SLOT)
                kept[DONE_SLOT - slot] = taken;

            if (slot == cut_slot && cut_at < SAMPLE) begin
                #(cut_at - (CLK_RISE - 50.0)) rst_n = 1'b0;
                #1 check_reset(slot);
                return;
            end

            #(RELEASE - (CLK_RISE - 50.0));
            if (slot == 1)
                rst_n = 1'b1;
            if (slot == 2)
                dec_override = 1'b0;    // slot 1's decision has been taken and must be discarded

            // State after the clk
            #(SAMPLE - RELEASE);
            trial = DONE_SLOT - 1 - slot;
            if ($isunknown(trim) || $isunknown(done))
                fail(slot, $sformatf("unknown output, trim = %b, done = %b", trim, done));
            else if (done !== (slot >= DONE_SLOT))
                fail(slot, $sformatf("done = %b", done));
            else if (slot <= 2 && trim !== 5'b10000)
                fail(slot, $sformatf("trim = %b before the first bit is decided, expected 10000", trim));
            else if (slot > 2 && slot < DONE_SLOT &&
                     trim !== (((kept >> trial) | 5'b1) << trial))
                fail(slot, $sformatf("trim = %b on trial of bit %0d, decisions so far %b",
                                     trim, trial, kept >> (trial + 1)));
            else if (slot >= DONE_SLOT && trim !== expected[4:0])
                fail(slot, $sformatf("trim = %0d, expected %0d", trim, expected));

            // A comparator that keeps deciding after done must not move the code
            if (slot >= DONE_SLOT) begin
                dec_override = 1'b1;
                dec_forced = slot[0];
            end

            if (slot == cut_slot) begin
                #(cut_at - SAMPLE) rst_n = 1'b0;
                #1 check_reset(slot);
                return;
            end
        end
    endtask

    // ONE CASE
    task automatic run_case(input real offset, input real step, input real threshold,
                            input logic first_dec, input int cut_slot, input real cut_at);
        int expected;

        expected = expected_code(offset, step, threshold);
        label = $sformatf("offset %.4f mV, step %.3f mV, threshold %.3f mV, first dec %b",
                          offset, step, threshold, first_dec);
        if (cut_slot > 0)
            label = $sformatf("%s, reset at %.0f ns of slot %0d", label, cut_at, cut_slot);
        case_failed = 0;
        cases++;

        channel.offset_mv = offset;
        channel.step_mv = step;
        channel.threshold_mv = threshold;

        @(slot_start);
        #(SAMPLE) rst_n = 1'b0;
        #1 check_reset(0);

        if (cut_slot > 0)
            search(first_dec, expected, cut_slot, cut_at);
        search(first_dec, expected, 0, 0.0);

        if (expected < 0)
            fail(0, "no code holds the residual");
        if (case_failed)
            failures++;
    endtask

    // CASES
    real steps[3]      = '{0.9, 1.0, 1.31};              // vddl at 1.08 V, nominal, extracted at ff_hot
    real thresholds[5] = '{0.0, 0.25, -0.25, 0.45, -0.45};
    logic firsts[3]    = '{1'b0, 1'b1, 1'bx};

    initial begin
        int n;
        real step;
        real threshold;

        n = 0;
        foreach (steps[i]) begin
            step = steps[i];
            foreach (thresholds[j]) begin
                threshold = thresholds[j];

                // Sweep 4 steps beyond each end, on a grid that misses every boundary
                for (int k = 0; k <= 400; k++) begin
                    run_case((-20.03 + 0.1 * k) * step, step, threshold, firsts[n % 3], 0, 0.0);
                    n++;
                end

                // Either side of each boundary
                for (int k = -16; k <= 16; k++) begin
                    run_case(threshold + (k - 0.01) * step, step, threshold, firsts[n % 3], 0, 0.0);
                    run_case(threshold + (k + 0.01) * step, step, threshold, firsts[n % 3], 0, 0.0);
                    n++;
                end

                // Centre of every code, and far outside the range
                for (int code = 0; code < 32; code++) begin
                    if (expected_code(threshold + (code - 15.5) * step, step, threshold) != code) begin
                        $display("FAIL reference gives code %0d at the centre of code %0d",
                                 expected_code(threshold + (code - 15.5) * step, step, threshold), code);
                        failures++;
                    end
                    run_case(threshold + (code - 15.5) * step, step, threshold, firsts[n % 3], 0, 0.0);
                    n++;
                end
                run_case(100.0 * step, step, threshold, firsts[n % 3], 0, 0.0);
                run_case(-100.0 * step, step, threshold, firsts[n % 3], 0, 0.0);
                n++;
            end
        end

        // Reset in the middle of a search, before and after done, inside and outside the clk pulse
        for (int slot = 1; slot <= LAST_SLOT; slot++) begin
            foreach (firsts[i]) begin
                run_case(-7.3, 1.0, 0.25, firsts[i], slot, 2000.0);
                run_case(12.6, 1.0, -0.25, firsts[i], slot, 150.0);
            end
        end

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        if (cases == 0)
            $fatal(1, "no case ran");
        $finish;
    end

endmodule
