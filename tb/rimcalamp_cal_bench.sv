`timescale 1ns/1ps

// Closes the loop of rimcalamp_cal around the model of the analog side, and
// checks every search against the code that the reference below predicts.
// Offsets are placed in LSB as the comparator sees them, the comparator's own
// offset included, so that the cases 0.05 LSB from a threshold stay there.
module rimcalamp_cal_bench;

    localparam realtime PERIOD = 50ns;
    // two synchroniser stages, eight waits, eleven decisions of four clocks
    // and two more strobes of two clocks on each of the last two
    localparam int RESET_CYCLES = 62;
    // and the recalibrate edge detector
    localparam int RESTART_CYCLES = 63;
    localparam int CYCLE_LIMIT = 64;
    localparam int SEARCH_CYCLES = 60;
    localparam int STROBES = 15;
    localparam int FULL_SCALE = 1023;
    localparam int TIMEOUT = 200;
    localparam real LSB_UV = 2000.0;
    localparam int COMPARATOR_OFFSET_UV = 300;
    // quiet enough that no decision 0.05 LSB from its threshold flips
    localparam int QUIET_NOISE_UV = 15;
    localparam int NOISY_NOISE_UV = 300;
    // A fifth of an LSB, placed one sigma from a threshold of the last two
    // bits: one strobe errs on 16% of such cases and the majority of three
    // on 7%, so 256 cases tell them apart.
    localparam int AVERAGED_NOISE_UV = 400;
    localparam int AVERAGED_CASES = 256;
    localparam int AVERAGED_WRONG_LIMIT = 28;
    localparam int LISTED = 40;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        recalibrate = 1'b0;
    logic        decision;
    logic        cal;
    logic        strobe;
    logic        sign;
    logic [9:0]  magnitude;
    logic        done;
    logic        full_scale;
    logic [10:0] code;

    rimcalamp_cal controller (.*);
    rimcalamp_analog_model analog_side (.cal, .strobe, .sign, .magnitude, .decision);

    always #(PERIOD / 2) clk = ~clk;

    integer seed = 20251;
    int     cases = 0;
    int     failures = 0;
    int     listed = 0;
    bit     case_failed;
    string  case_name;
    real    effective;

    task automatic begin_case(input string name);
        cases++;
        case_failed = 1'b0;
        case_name = name;
    endtask

    task automatic fail(input string what);
        if (!case_failed)
            failures++;
        case_failed = 1'b1;
        if (listed < LISTED)
            $display("FAIL %s: %s", case_name, what);
        listed++;
    endtask

    function automatic real absolute(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    typedef struct packed {
        logic        defined;
        logic        sign_free;
        logic [10:0] code;
    } prediction_t;

    // The search must end on the largest magnitude that does not overcorrect
    // the offset the comparator sees, in that offset's sign. Within the noise
    // of a threshold the code is not defined, except at zero, where only the
    // sign is free.
    function automatic prediction_t reference(input real offset_lsb, input real noise_lsb);
        prediction_t prediction;
        real         nearest;
        int          steps;
        nearest = $floor(offset_lsb + 0.5);
        prediction.defined = 1'b1;
        prediction.sign_free = 1'b0;
        if (absolute(offset_lsb - nearest) <= 5.0 * noise_lsb) begin
            if (nearest == 0.0)
                prediction.sign_free = 1'b1;
            else if (absolute(nearest) <= FULL_SCALE)
                prediction.defined = 1'b0;
        end
        if (offset_lsb > 0.0)
            steps = $rtoi($ceil(offset_lsb)) - 1;
        else
            steps = $rtoi($floor(-offset_lsb));
        if (steps > FULL_SCALE)
            steps = FULL_SCALE;
        prediction.code = {offset_lsb > 0.0, steps[9:0]};
        return prediction;
    endfunction

    task automatic place(input real offset_lsb, input int noise_uv);
        analog_side.comparator_offset_uv = $dist_normal(seed, 0, COMPARATOR_OFFSET_UV);
        analog_side.noise_uv = noise_uv;
        analog_side.offset_uv = (offset_lsb * LSB_UV - analog_side.comparator_offset_uv) / analog_side.GAIN;
        effective = offset_lsb;
    endtask

    // recalibrate pulses of a given width, or a level when the width is zero
    event pulse_start;
    int   pulse_cycles;

    always @(pulse_start) begin
        recalibrate = 1'b1;
        if (pulse_cycles > 0) begin
            repeat (pulse_cycles) @(posedge clk);
            #(PERIOD / 4) recalibrate = 1'b0;
        end
    end

    // Counts clocks from now to the end of a search, checking each cycle that
    // the held result stays and that cal stays high while done is low.
    task automatic await_done(input logic [10:0] held_code, input logic held_full_scale,
                              output int cycles, output int strobes);
        bit strobe_seen [1:TIMEOUT];
        bit searching;
        cycles = 0;
        searching = 1'b0;
        while (cycles < TIMEOUT && !(searching && done === 1'b1)) begin
            @(posedge clk);
            #1;
            cycles++;
            strobe_seen[cycles] = strobe === 1'b1;
            if (done !== 1'b1) begin
                searching = 1'b1;
                if (code !== held_code || full_scale !== held_full_scale)
                    fail($sformatf("code %h and full_scale %b moved during the search in cycle %0d",
                                   code, full_scale, cycles));
                if (cal !== 1'b1)
                    fail($sformatf("cal low during the search in cycle %0d", cycles));
            end
        end
        strobes = 0;
        for (int k = cycles - SEARCH_CYCLES + 1; k <= cycles; k++)
            if (k >= 1 && strobe_seen[k])
                strobes++;
        if (!(searching && done === 1'b1))
            fail($sformatf("no search ended within %0d cycles", TIMEOUT));
    endtask

    // Checks a finished search against the reference, then that its result holds.
    task automatic check_result(input int cycles, input int expected_cycles, input int strobes,
                                input real noise_uv);
        prediction_t expected;
        real         noise_lsb;
        real         residual_lsb;
        logic [10:0] final_code;
        noise_lsb = noise_uv / LSB_UV;
        if (cycles > CYCLE_LIMIT)
            fail($sformatf("%0d cycles, over the limit of %0d", cycles, CYCLE_LIMIT));
        if (cycles != expected_cycles)
            fail($sformatf("%0d cycles, expected %0d", cycles, expected_cycles));
        if (strobes != STROBES)
            fail($sformatf("%0d strobes, expected %0d", strobes, STROBES));
        if (cal !== 1'b0)
            fail("cal still high after done");
        if ({sign, magnitude} !== code)
            fail($sformatf("trim %b %0d differs from code %h", sign, magnitude, code));
        if (full_scale !== (code[9:0] == FULL_SCALE))
            fail($sformatf("full_scale %b with magnitude %0d", full_scale, code[9:0]));
        expected = reference(effective, noise_lsb);
        if (noise_uv == QUIET_NOISE_UV) begin
            if (!expected.defined)
                fail($sformatf("offset %.3f LSB within the noise of a threshold", effective));
            else if (code[9:0] !== expected.code[9:0]
                     || (!expected.sign_free && code[10] !== expected.code[10]))
                fail($sformatf("code %b %0d, expected %b %0d at %.3f LSB",
                               code[10], code[9:0], expected.code[10], expected.code[9:0], effective));
        end else if (absolute(effective) > 5.0 * noise_lsb && code[10] !== (effective > 0.0)) begin
            fail($sformatf("sign %b at %.3f LSB", code[10], effective));
        end
        // residual with the half-LSB source, once the trim has settled
        #(2 * PERIOD);
        residual_lsb = analog_side.seen_uv() / LSB_UV;
        if (absolute(effective) < FULL_SCALE + 1 && absolute(residual_lsb) > 0.5 + 5.0 * noise_lsb)
            fail($sformatf("residual %.3f LSB at %.3f LSB", residual_lsb, effective));
        final_code = code;
        repeat (6) begin
            @(posedge clk);
            #1;
            if (done !== 1'b1 || cal !== 1'b0 || strobe !== 1'b0 || code !== final_code
                || {sign, magnitude} !== final_code)
                fail("result did not hold after done");
        end
    endtask

    // reset asserted between clock edges, the outputs checked before the next
    task automatic assert_reset(input realtime phase);
        @(posedge clk);
        #(phase) rst_n = 1'b0;
        #1;
        if (cal !== 1'b1 || strobe !== 1'b0 || sign !== 1'b0 || magnitude !== '0
            || done !== 1'b0 || full_scale !== 1'b0 || code !== '0)
            fail("outputs not at their reset values 1 ns after reset");
    endtask

    task automatic release_reset(input realtime phase);
        @(posedge clk);
        #(phase) rst_n = 1'b1;
    endtask

    function automatic realtime phase_of(input int number);
        return (5 + 5 * (number % 9)) * 1ns;
    endfunction

    task automatic search_placed(input int noise_uv);
        int cycles;
        int strobes;
        assert_reset(phase_of(cases + 3));
        @(posedge clk);
        release_reset(phase_of(cases));
        await_done('0, 1'b0, cycles, strobes);
        check_result(cycles, RESET_CYCLES, strobes, noise_uv);
    endtask

    task automatic search_from_reset(input real offset_lsb, input int noise_uv);
        place(offset_lsb, noise_uv);
        search_placed(noise_uv);
    endtask

    // a new offset, then a rising recalibrate between clock edges
    task automatic search_from_recalibrate(input real offset_lsb, input int width,
                                           input logic [10:0] held_code, input logic held_full_scale);
        int cycles;
        int strobes;
        place(offset_lsb, QUIET_NOISE_UV);
        @(posedge clk);
        #(phase_of(cases + 5));
        pulse_cycles = width;
        -> pulse_start;
        await_done(held_code, held_full_scale, cycles, strobes);
        check_result(cycles, RESTART_CYCLES, strobes, QUIET_NOISE_UV);
    endtask

    task automatic recalibrate_low;
        @(posedge clk);
        #(PERIOD / 4) recalibrate = 1'b0;
    endtask

    initial begin
        logic [10:0] held;
        logic        held_full;
        int          cycles;
        int          strobes;

        // every magnitude, both signs, just above and just below each threshold
        for (int k = 0; k <= FULL_SCALE; k++) begin
            for (int side = 0; side < 4; side++) begin
                real fraction;
                real polarity;
                fraction = side % 2 ? 0.95 : 0.05;
                polarity = side < 2 ? 1.0 : -1.0;
                begin_case($sformatf("offset %.2f LSB", polarity * (k + fraction)));
                search_from_reset(polarity * (k + fraction), QUIET_NOISE_UV);
            end
        end

        // zero offset at the input, then at the comparator, where only the sign is free
        begin_case("zero input offset");
        place(0.0, QUIET_NOISE_UV);
        analog_side.offset_uv = 0.0;
        effective = analog_side.comparator_offset_uv / LSB_UV;
        search_placed(QUIET_NOISE_UV);
        begin_case("zero at the comparator");
        search_from_reset(0.0, QUIET_NOISE_UV);

        // at full scale and beyond it
        for (int n = 0; n < 8; n++) begin
            real level;
            case (n % 4)
                0: level = 1023.5;
                1: level = 1024.5;
                2: level = 1100.0;
                default: level = 5000.0;
            endcase
            if (n >= 4)
                level = -level;
            begin_case($sformatf("offset %.1f LSB", level));
            search_from_reset(level, QUIET_NOISE_UV);
        end

        // a comparator with noise, residual checked
        for (int n = 0; n < 64; n++) begin
            real level;
            level = $dist_uniform(seed, -1000000, 1000000) / 1000.0;
            begin_case($sformatf("noisy comparator, offset %.3f LSB", level));
            search_from_reset(level, NOISY_NOISE_UV);
        end

        // offsets one noise sigma from a threshold of bit 1 or bit 0, where
        // the votes decide; codes are counted against the noiseless search
        begin
            int wrong;
            wrong = 0;
            for (int n = 0; n < AVERAGED_CASES; n++) begin
                real         level;
                prediction_t expected;
                level = 4 * $dist_uniform(seed, 0, 254) + 1 + n % 3
                        + (n % 2 ? 1.0 : -1.0) * AVERAGED_NOISE_UV / LSB_UV;
                if (n % 4 >= 2)
                    level = -level;
                begin_case($sformatf("averaged decision, offset %.3f LSB", level));
                search_from_reset(level, AVERAGED_NOISE_UV);
                expected = reference(level, 0.0);
                if (code !== expected.code)
                    wrong++;
            end
            begin_case("majority of three at the last two bits");
            $display("averaged_wrong = %0d of %0d", wrong, AVERAGED_CASES);
            if (wrong > AVERAGED_WRONG_LIMIT)
                fail($sformatf("%0d of %0d codes wrong, more than %0d", wrong, AVERAGED_CASES,
                               AVERAGED_WRONG_LIMIT));
        end

        // reset in the wait, in the sign decision and among the magnitude bits
        for (int n = 0; n < 3; n++) begin
            int at;
            at = n == 0 ? 3 : (n == 1 ? 12 : 33);
            begin_case($sformatf("reset in cycle %0d of a search", at));
            place(-317.95, QUIET_NOISE_UV);
            assert_reset(phase_of(n));
            release_reset(phase_of(n + 1));
            repeat (at) @(posedge clk);
            place(611.05, QUIET_NOISE_UV);
            assert_reset(phase_of(n + 2));
            release_reset(phase_of(n + 3));
            await_done('0, 1'b0, cycles, strobes);
            check_result(cycles, RESET_CYCLES, strobes, QUIET_NOISE_UV);
        end

        // recalibrate as a level after a search, the old result held meanwhile
        begin_case("recalibrate level after a search");
        search_from_reset(402.95, QUIET_NOISE_UV);
        held = code;
        held_full = full_scale;
        search_from_recalibrate(-87.05, 0, held, held_full);
        begin_case("recalibrate held high, no second search");
        repeat (20) @(posedge clk);
        #1;
        if (done !== 1'b1 || code !== held_code_of(-87.05))
            fail("a level on recalibrate restarted the search");
        begin_case("falling recalibrate ignored");
        recalibrate_low;
        repeat (20) @(posedge clk);
        #1;
        if (done !== 1'b1 || cal !== 1'b0 || code !== held_code_of(-87.05))
            fail("a falling recalibrate restarted the search");

        // a one-cycle pulse, from a full-scale result to a small one
        begin_case("one-cycle recalibrate pulse");
        search_from_reset(-1100.0, QUIET_NOISE_UV);
        held = code;
        held_full = full_scale;
        search_from_recalibrate(3.95, 1, held, held_full);

        // recalibrate in the middle of the search that follows reset
        begin_case("recalibrate in the middle of a search");
        place(-250.05, QUIET_NOISE_UV);
        assert_reset(phase_of(7));
        release_reset(phase_of(8));
        repeat (30) @(posedge clk);
        search_from_recalibrate(777.95, 2, '0, 1'b0);

        // recalibrate in the middle of a recalibration, the first result held throughout
        begin_case("recalibrate in the middle of a recalibration");
        search_from_reset(1022.95, QUIET_NOISE_UV);
        held = code;
        held_full = full_scale;
        place(-511.05, QUIET_NOISE_UV);
        pulse_cycles = 2;
        -> pulse_start;
        repeat (25) @(posedge clk);
        if (done !== 1'b0 || code !== held)
            fail("the first recalibration did not start or lost the held code");
        search_from_recalibrate(-1.95, 2, held, held_full);

        // recalibrate high through reset: the search after release serves it
        begin_case("recalibrate high through reset");
        recalibrate = 1'b1;
        search_from_reset(-640.95, QUIET_NOISE_UV);
        repeat (20) @(posedge clk);
        #1;
        if (done !== 1'b1 || cal !== 1'b0)
            fail("a recalibrate held through reset started a second search");
        recalibrate = 1'b0;

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

    function automatic logic [10:0] held_code_of(input real offset_lsb);
        prediction_t expected;
        expected = reference(offset_lsb, QUIET_NOISE_UV / LSB_UV);
        return expected.code;
    endfunction

endmodule
