// Sequencer testbench

`timescale 1ps / 1ps

module hmix_seq_tb #(
    parameter int CYCLE_LIMIT = 5000
);

    localparam int STROBE_HALF = 10000;
    localparam int LATCH_SETUP = 2000;
    localparam int SETTLE = 2000;
    localparam int CYCLE = 20000;
    localparam int STROBE_LIMIT = 16;
    localparam int TEST_EDGE_LEAD = 20;

    logic       test;
    logic       strobe;
    logic       latch;
    logic       side;
    logic       tone;
    logic [2:0] codei_pin;
    logic [2:0] codeq_pin;
    logic [2:0] codei;
    logic [2:0] codeq;
    logic [2:0] tcode;
    logic       tbuf_en;
    logic       sel_q;
    logic [10:0] outputs;

    int    failures = 0;
    int    unknown_outputs = 0;
    int    checks = 0;
    int    slips = 0;
    int    runs = 0;
    string case_name = "start";

    // Tester strobe faults, counted by channel and strobe
    int extra_edge_channel = -1;
    int extra_edge_at = -1;
    int strobe_count = 0;
    int tester_channel = 0;

    real null_code [0:1];

    hmix_seq dut (
        .test      (test),
        .strobe    (strobe),
        .latch     (latch),
        .codei_pin (codei_pin),
        .codeq_pin (codeq_pin),
        .codei     (codei),
        .codeq     (codeq),
        .tcode     (tcode),
        .tbuf_en   (tbuf_en),
        .sel_q     (sel_q)
    );

    assign outputs = {codei, codeq, tcode, tbuf_en, sel_q};

    // Count checks and failures
    task automatic check_code(input string what, input logic [2:0] expected, input logic [2:0] seen);
        checks++;
        if (seen !== expected) begin
            failures++;
            $display("seq: FAIL %s: %s expected %b, seen %b", case_name, what, expected, seen);
        end
    endtask

    task automatic check_bit(input string what, input logic expected, input logic seen);
        checks++;
        if (seen !== expected) begin
            failures++;
            $display("seq: FAIL %s: %s expected %b, seen %b", case_name, what, expected, seen);
        end
    endtask

    task automatic check_int(input string what, input int expected, input int seen);
        checks++;
        if (seen != expected) begin
            failures++;
            $display("seq: FAIL %s: %s expected %0d, seen %0d", case_name, what, expected, seen);
        end
    endtask

    task automatic fail(input string what);
        checks++;
        failures++;
        $display("seq: FAIL %s: %s", case_name, what);
    endtask

    // Check every output bit for x or z
    // Bits are taken one at a time from a declared vector, because $isunknown in Icarus 13 is wrong on some
    // concatenations of known values.
    function automatic string output_name(input int bit_index);
        if (bit_index >= 8) return $sformatf("codei[%0d]", bit_index - 8);
        if (bit_index >= 5) return $sformatf("codeq[%0d]", bit_index - 5);
        if (bit_index >= 2) return $sformatf("tcode[%0d]", bit_index - 2);
        return bit_index == 1 ? "tbuf_en" : "sel_q";
    endfunction

    task automatic check_known(input string where);
        for (int bit_index = 10; bit_index >= 0; bit_index--) begin
            checks++;
            if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) begin
                unknown_outputs++;
                $display("seq: FAIL %s: %s %s expected 0 or 1, seen %b", case_name, where, output_name(bit_index),
                         outputs[bit_index]);
            end
        end
    endtask

    // Model the mixer's IM2 at ATEST
    // Each channel's ATEST output pair shifts by a differential part, linear in the code with its null
    // between codes, and by a common-mode part with its null 3.6 codes away toward mid-range. Only P minus N
    // cancels the common-mode part, so a tester reading one side alone picks a wrong code.
    function automatic real differential_slope(input int channel);
        return channel == 0 ? 6.2e-6 : -7.4e-6;
    endfunction

    function automatic real common_slope(input int channel);
        return channel == 0 ? 9.0e-6 : 8.0e-6;
    endfunction

    function automatic real common_null(input int channel);
        return null_code[channel] < 3.5 ? null_code[channel] + 3.6 : null_code[channel] - 3.6;
    endfunction

    function automatic int nearest_code(input int channel);
        int best = 0;
        for (int code = 1; code < 8; code++) begin
            if ((code - null_code[channel]) ** 2 < (best - null_code[channel]) ** 2) best = code;
        end
        return best;
    endfunction

    function automatic bit atest_valid();
        if (tbuf_en !== 1'b1 || (sel_q !== 1'b0 && sel_q !== 1'b1) || side === 1'bx || tone === 1'bx) return 0;
        return sel_q ? (^codeq) !== 1'bx : (^codei) !== 1'bx;
    endfunction

    function automatic real atest_level();
        int  channel;
        int  code;
        real differential;
        real common;
        channel = sel_q;
        code = sel_q ? codeq : codei;
        differential = tone ? differential_slope(channel) * (code - null_code[channel]) : 0.0;
        common = tone ? common_slope(channel) * (code - common_null(channel)) : 0.0;
        if (side == 1'b0) return 0.6120 + 0.15e-3 * code + differential / 2 + common;
        return 0.6085 - 0.10e-3 * code - differential / 2 + common;
    endfunction

    // Drive the tester pins
    task automatic strobe_pulse(input logic latch_level);
        latch = latch_level;
        #LATCH_SETUP;
        strobe = 1'b1;
        #STROBE_HALF;
        strobe = 1'b0;
        strobe_count++;

        // Add a glitch edge after the chosen strobe
        if (tester_channel == extra_edge_channel && strobe_count == extra_edge_at) begin
            #1000 strobe = 1'b1;
            #1000 strobe = 1'b0;
            #(STROBE_HALF - LATCH_SETUP - 2000);
        end else begin
            #(STROBE_HALF - LATCH_SETUP);
        end
        latch = 1'b0;
    endtask

    // A strobe at release rises 20 ps ahead of TEST, inside TEST's own edge, so the reset still holds the
    // counter and the step is lost.
    task automatic enter_test(input bit strobe_at_release);
        strobe_count = 0;
        if (strobe_at_release) begin
            strobe = 1'b1;
            #TEST_EDGE_LEAD test = 1'b1;
            #(STROBE_HALF - TEST_EDGE_LEAD) strobe = 1'b0;
            strobe_count++;
            #STROBE_HALF;
        end else begin
            test = 1'b1;
            #CYCLE;
        end
    endtask

    // Read the code under test and follow it
    task automatic read_tcode(input int channel, input int expected, output int seen);
        #SETTLE;
        check_known($sformatf("%s code step", channel ? "Q" : "I"));
        check_bit("tbuf_en in test mode", 1'b1, tbuf_en);
        check_bit($sformatf("sel_q while %s is stepped", channel ? "Q" : "I"), channel[0], sel_q);
        if (channel == 0) begin
            check_code("TCODE against CODEI in STEP_I", codei, tcode);
            check_code("CODEQ from the pins in STEP_I", codeq_pin, codeq);
        end else begin
            check_code("TCODE against CODEQ in STEP_Q", codeq, tcode);
        end
        if ((^tcode) === 1'bx) begin
            fail($sformatf("TCODE %b cannot be read", tcode));
            seen = expected;
        end else begin
            seen = tcode;
        end
        if (seen != expected) begin
            slips++;
            $display("seq: %s: TCODE shows %0d where the tester strobed to %0d, so it follows TCODE",
                     case_name, seen, expected);
        end
    endtask

    // Take the shift of P minus N and of P alone
    task automatic measure(output real shift, output real p_shift);
        real levels [0:3];
        for (int index = 0; index < 4; index++) begin
            side = index[0];
            tone = index[1];
            #SETTLE;
            if (atest_valid()) levels[index] = atest_level();
            else begin
                levels[index] = 0.0;
                fail($sformatf("ATEST cannot be read (tbuf_en %b, sel_q %b)", tbuf_en, sel_q));
            end
        end
        side = 1'b0;
        tone = 1'b0;
        shift = (levels[2] - levels[3]) - (levels[0] - levels[1]);
        p_shift = levels[2] - levels[0];
    endtask

    // Trim one channel by the tester procedure
    task automatic trim_channel(input int channel, input int first_expected, input logic [2:0] held_i,
                                output int latched);
        real shift [0:7];
        real p_shift [0:7];
        real reading;
        real p_reading;
        bit  measured [0:7];
        int  expected;
        int  seen;
        int  count;
        int  strobes;
        int  best;
        int  p_best;
        string name;
        name = channel ? "Q" : "I";
        tester_channel = channel;
        for (int code = 0; code < 8; code++) measured[code] = 0;
        expected = first_expected;

        // Scan every code by TCODE
        strobes = 0;
        forever begin
            read_tcode(channel, expected, seen);
            if (channel == 1) begin
                check_code("CODEI held in STEP_Q", held_i, codei);
                codei_pin = 3'(5 * seen + 3);
                #1 check_code("CODEI held against its pins in STEP_Q", held_i, codei);
            end else begin
                codeq_pin = 3'(3 * seen + 1);
                #1 check_code("CODEQ follows its pins in STEP_I", codeq_pin, codeq);
            end
            // Pass scalars and copy them, because Icarus 13 loses or crashes on an array element as a task output
            measure(reading, p_reading);
            shift[seen] = reading;
            p_shift[seen] = p_reading;
            measured[seen] = 1;
            count = 0;
            for (int code = 0; code < 8; code++) count += measured[code];
            if (count == 8) break;
            if (strobes == STROBE_LIMIT) begin
                fail($sformatf("%s scan saw %0d codes in %0d strobes", name, count, STROBE_LIMIT));
                break;
            end
            strobe_pulse(1'b0);
            strobes++;
            expected = (seen + 1) % 8;
        end

        // Pick the code with the smallest shift
        expected = seen;
        best = 0;
        p_best = 0;
        for (int code = 1; code < 8; code++) begin
            if (shift[code] ** 2 < shift[best] ** 2) best = code;
            if (p_shift[code] ** 2 < p_shift[p_best] ** 2) p_best = code;
        end
        check_int($sformatf("%s code of the smallest P minus N shift", name), nearest_code(channel), best);
        checks++;
        if (p_best == best) begin
            failures++;
            $display("seq: FAIL %s: %s code from SIDE low alone expected to differ from %0d, seen %0d",
                     case_name, name, best, p_best);
        end

        // Strobe on with wrap until TCODE shows the best code
        strobes = 0;
        forever begin
            read_tcode(channel, expected, seen);
            if (seen == best) break;
            if (strobes == STROBE_LIMIT) begin
                fail($sformatf("TCODE did not reach %s code %0d in %0d strobes", name, best, STROBE_LIMIT));
                break;
            end
            strobe_pulse(1'b0);
            strobes++;
            expected = (seen + 1) % 8;
        end

        // Latch the code that TCODE shows
        strobe_pulse(1'b1);
        latched = seen;
        $display("seq: %s: %s null %.1f, latched code %0d (SIDE low alone would pick %0d)",
                 case_name, name, null_code[channel], latched, p_best);
    endtask

    // Hold both codes in DONE
    task automatic check_done(input logic [2:0] held_i, input logic [2:0] held_q);
        for (int step = 0; step <= 6; step++) begin
            #SETTLE;
            check_known("DONE");
            check_code("CODEI held in DONE", held_i, codei);
            check_code("CODEQ held in DONE", held_q, codeq);
            check_code("TCODE shows Q in DONE", held_q, tcode);
            check_bit("sel_q in DONE", 1'b1, sel_q);
            check_bit("tbuf_en in DONE", 1'b1, tbuf_en);
            if (step == 6) break;
            codei_pin = 3'(step + 2);
            codeq_pin = 3'(7 - step);
            strobe_pulse(step[0]);
        end
    endtask

    // Leave test mode and get the pins at once
    task automatic leave_test();
        codei_pin = 3'b101;
        codeq_pin = 3'b010;
        test = 1'b0;
        #1;
        check_code("CODEI from the pins at TEST low", codei_pin, codei);
        check_code("CODEQ from the pins at TEST low", codeq_pin, codeq);
        check_bit("tbuf_en at TEST low", 1'b0, tbuf_en);
        check_bit("sel_q at TEST low", 1'b0, sel_q);
        #CYCLE;
    endtask

    // Run the whole procedure on one pair of nulls
    task automatic trim_run(input string name, input real null_i, input real null_q, input bit strobe_at_release,
                            input int glitch_channel, input int glitch_at, input int expected_slips);
        int latched_i;
        int latched_q;
        int first;
        case_name = name;
        runs++;
        slips = 0;
        null_code[0] = null_i;
        null_code[1] = null_q;
        extra_edge_channel = glitch_channel;
        extra_edge_at = glitch_at;
        $display("seq: %s: I null %.1f, Q null %.1f", case_name, null_i, null_q);

        // Enter STEP_I at counter 0
        codei_pin = 3'b110;
        codeq_pin = 3'b011;
        enter_test(strobe_at_release);
        first = strobe_at_release ? 1 : 0;
        trim_channel(0, first, 3'b000, latched_i);

        // Step Q with I held, from counter 0
        strobe_count = 0;
        trim_channel(1, 0, 3'(latched_i), latched_q);

        check_int("tester slips seen through TCODE", expected_slips, slips);
        check_int("I code latched", nearest_code(0), latched_i);
        check_int("Q code latched", nearest_code(1), latched_q);
        check_done(3'(nearest_code(0)), 3'(nearest_code(1)));
        extra_edge_channel = -1;
        leave_test();
    endtask

    // Time-out by bench cycles
    initial begin
        repeat (CYCLE_LIMIT) #CYCLE;
        failures++;
        $display("seq: FAIL %s: time-out, the bench did not end within %0d cycles of %0d ps",
                 case_name, CYCLE_LIMIT, CYCLE);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    initial begin
        // Start every input unknown
        test = 1'bx;
        strobe = 1'bx;
        latch = 1'bx;
        codei_pin = 3'bxxx;
        codeq_pin = 3'bxxx;
        side = 1'b0;
        tone = 1'b0;
        #CYCLE;

        // Reset from TEST low and check the first cycles
        case_name = "reset";
        $display("seq: %s: TEST from x to low, then four strobes at TEST low and four in STEP_I", case_name);
        codei_pin = 3'b100;
        codeq_pin = 3'b011;
        strobe = 1'b0;
        latch = 1'b0;
        test = 1'b0;
        #1 check_known("TEST low");
        for (int step = 0; step < 4; step++) begin
            strobe_pulse(step[0]);
            check_known($sformatf("TEST low, cycle %0d", step + 1));
            check_code("CODEI from the pins at TEST low", codei_pin, codei);
            check_code("CODEQ from the pins at TEST low", codeq_pin, codeq);
            check_bit("tbuf_en at TEST low", 1'b0, tbuf_en);
        end
        test = 1'b1;
        #1 check_known("TEST rise");
        for (int step = 0; step < 4; step++) begin
            #SETTLE;
            check_known($sformatf("STEP_I, cycle %0d", step + 1));
            check_code("CODEI counter in STEP_I", 3'(step), codei);
            check_code("TCODE in STEP_I", 3'(step), tcode);
            check_bit("sel_q in STEP_I", 1'b0, sel_q);
            check_bit("tbuf_en in STEP_I", 1'b1, tbuf_en);
            strobe_pulse(1'b0);
            check_known($sformatf("STEP_I, cycle %0d after STROBE", step + 1));
        end
        test = 1'b0;
        #CYCLE;

        // Follow the pins outside test mode
        case_name = "pins";
        $display("seq: %s: TEST low with pin changes, strobes and LATCH", case_name);
        for (int step = 0; step < 8; step++) begin
            codei_pin = 3'(step);
            codeq_pin = 3'(~step);
            #1;
            check_code("CODEI from the pins", codei_pin, codei);
            check_code("CODEQ from the pins", codeq_pin, codeq);
            check_bit("tbuf_en at TEST low", 1'b0, tbuf_en);
            check_bit("sel_q at TEST low", 1'b0, sel_q);
            strobe_pulse(step[1]);
            check_code("CODEI from the pins after STROBE", codei_pin, codei);
            check_code("CODEQ from the pins after STROBE", codeq_pin, codeq);
        end

        // Return to TEST low inside STEP_Q and enter again
        case_name = "return";
        $display("seq: %s: TEST low in STEP_Q, then STEP_I again from 0", case_name);
        codei_pin = 3'b001;
        codeq_pin = 3'b110;
        enter_test(1'b0);
        repeat (3) strobe_pulse(1'b0);
        strobe_pulse(1'b1);
        repeat (2) strobe_pulse(1'b0);
        #SETTLE;
        check_code("CODEI held in STEP_Q", 3'd3, codei);
        check_code("CODEQ counter in STEP_Q", 3'd2, codeq);
        leave_test();
        enter_test(1'b0);
        check_code("CODEI counter after a new entry", 3'd0, codei);
        check_code("TCODE after a new entry", 3'd0, tcode);
        check_code("CODEQ from the pins after a new entry", codeq_pin, codeq);
        check_bit("sel_q after a new entry", 1'b0, sel_q);
        strobe_pulse(1'b1);
        #SETTLE;
        check_code("CODEI held at 0 after a new entry", 3'd0, codei);
        check_code("CODEQ counter from 0 after a new entry", 3'd0, codeq);
        check_bit("sel_q in STEP_Q", 1'b1, sel_q);
        strobe_pulse(1'b1);
        check_done(3'd0, 3'd0);
        leave_test();

        // Trim with the nulls inside the range, next to its ends and beyond them
        trim_run("mid-range", 2.3, 5.6, 1'b0, -1, -1, 0);
        trim_run("code ends", 0.2, 6.8, 1'b0, -1, -1, 0);
        trim_run("beyond the ends", 7.4, -0.3, 1'b0, -1, -1, 0);
        trim_run("mid-range again", 4.6, 3.3, 1'b0, -1, -1, 0);

        // Lose the first strobe at reset release
        trim_run("lost strobe", 1.7, 4.2, 1'b1, -1, -1, 1);

        // Add one edge, before the I latch and inside the Q scan
        // I strobe 11 is the last one toward code 3 (seven to scan, four with wrap), so TCODE shows 4 at the latch.
        trim_run("extra edge at the I latch", 3.4, 6.3, 1'b0, 0, 11, 1);
        trim_run("extra edge in the Q scan", 5.2, 2.6, 1'b0, 1, 3, 1);

        $display("seq: %0d checks in %0d trim runs, %0d ns", checks, runs, $time / 1000);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
