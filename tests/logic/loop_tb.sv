`timescale 1ps/1fs

// Closed-loop logic bench: dll_ctrl around a behavioural line, detector and divider
module loop_tb;

    // DUT
    logic        lclk = 1'b0, pclk = 1'b0, rst_n;
    logic        bbpd = 1'b0, act = 1'b0;
    logic [2:0]  fld = 3'b000;
    logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [7:0]  paddr = 8'h00;
    logic [31:0] pwdata = 32'h0;
    logic [31:0] prdata;
    logic        pready;
    logic [4:0]  coarse;
    logic [5:0]  fine;
    logic        ldo_en, dac_en, locked, lol, cal_fail;

    dll_ctrl dut (.*);

    localparam logic [7:0] ADDR_CTRL   = 8'h00;
    localparam logic [7:0] ADDR_PRESET = 8'h04;
    localparam logic [7:0] ADDR_WAIT   = 8'h08;
    localparam logic [7:0] ADDR_BAND   = 8'h0C;
    localparam logic [7:0] ADDR_STATUS = 8'h10;
    localparam logic [7:0] ADDR_CODES  = 8'h14;

    localparam logic [2:0] ST_RESET  = 3'd0;
    localparam logic [2:0] ST_START  = 3'd1;
    localparam logic [2:0] ST_SEARCH = 3'd2;
    localparam logic [2:0] ST_TRACK  = 3'd3;
    localparam logic [2:0] ST_LOCKED = 3'd4;

    // line model, D = D0 - coarse*band_step + fine*lsb (ps)
    real period_ps   = 208.333;
    real d0_ps       = 438.0;
    real band_ps     = 9.0;
    real lsb_ps      = 0.375;
    real ldo_start_ps = 100000.0;
    bit  clock_on    = 1'b1;
    bit  line_broken = 1'b0;
    bit  stuck_until_off = 1'b0;
    bit  ldo_was_on = 1'b0;
    real metastable_ps = 0.0;
    real noise_ps    = 0.0;
    bit  bbpd_random = 1'b0;
    int  seed = 1;

    function automatic real line_delay(input logic [4:0] c, input logic [5:0] f);
        return d0_ps - c * band_ps + f * lsb_ps;
    endfunction

    // exact fine lock point at a coarse code
    function automatic real lock_fine(input int c);
        return (period_ps - d0_ps + c * band_ps) / lsb_ps;
    endfunction

    // pclk, 100 MHz unless a case sets it
    real pclk_half_ps = 5000.0;
    always #(pclk_half_ps) pclk = ~pclk;

    // reference edges: divider, line, detector, flip-flops
    real    ldo_rise_ps = 0.0;
    real    launched_ps = 0.0;
    int     ref_count = 0;
    int     act_count = 0;
    bit     line_alive;

    // A new code reaches the line five reference edges late, so the detector
    // output changes just before the next lclk edge, the most the vote allows.
    localparam int CODE_DELAY = 5;
    real    code_delay_line [CODE_DELAY + 1];

    always @(posedge ldo_en) ldo_rise_ps = $realtime;

    function automatic logic tap_high(input int k, input real d);
        real phase;
        phase = k * d / (8.0 * period_ps);
        phase = phase - $floor(phase);
        return phase > 0.5;
    endfunction

    always begin
        #(period_ps);
        if (clock_on) begin
            real d_now;
            ref_count++;

            // lclk follows the reference edge a little ahead of the detector
            if (ref_count % 8 == 0)      lclk <= #10 1'b1;
            else if (ref_count % 8 == 4) lclk <= #10 1'b0;

            // a line stopped with vreg high runs again once the regulator has been off
            if (ldo_en) ldo_was_on = 1'b1;
            else if (stuck_until_off && ldo_was_on) line_broken = 1'b0;
            line_alive = ldo_en && dac_en && !line_broken
                         && ($realtime - ldo_rise_ps >= ldo_start_ps);
            for (int i = CODE_DELAY; i > 0; i--) code_delay_line[i] = code_delay_line[i - 1];
            code_delay_line[0] = line_delay(coarse, fine);
            d_now = code_delay_line[CODE_DELAY];

            if (line_alive) begin
                // tap 8 of the previous edge against this one, with a coin toss
                // inside the metastable window, Gaussian noise on the compared
                // time, or a detector that only tosses coins (fixed seeds)
                if (bbpd_random)
                    bbpd <= #30 1'($urandom(seed) % 2);
                else if (noise_ps > 0.0)
                    bbpd <= #30 (launched_ps + noise_ps * $dist_normal(seed, 0, 1000) / 1000.0 < period_ps);
                else if (launched_ps - period_ps < metastable_ps && period_ps - launched_ps < metastable_ps)
                    bbpd <= #30 1'($urandom(seed) % 2);
                else
                    bbpd <= #30 (launched_ps < period_ps);
                fld  <= #30 {tap_high(2, d_now), tap_high(3, d_now), tap_high(5, d_now)};
                act_count++;
                if (act_count % 32 == 0) act <= #30 ~act;
            end else begin
                bbpd <= #30 1'b0;
                fld  <= #30 3'b000;
            end
            launched_ps = d_now;
        end
    end

    // APB
    task automatic apb_write(input logic [7:0] address, input logic [31:0] data);
        @(posedge pclk);
        #1 psel = 1'b1; penable = 1'b0; pwrite = 1'b1; paddr = address; pwdata = data;
        @(posedge pclk);
        #1 penable = 1'b1;
        @(posedge pclk);
        #1 psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
    endtask

    task automatic apb_read(input logic [7:0] address, output logic [31:0] data);
        @(posedge pclk);
        #1 psel = 1'b1; penable = 1'b0; pwrite = 1'b0; paddr = address;
        @(posedge pclk);
        #1 penable = 1'b1;
        @(posedge pclk);
        data = prdata;
        #1 psel = 1'b0; penable = 1'b0;
    endtask

    // monitor on lclk, which reads the values ahead of each edge's update
    int   cycle = 0;
    int   state_cycles [5];
    int   start_without_enables = 0;
    int   visits [5];
    logic [2:0] last_state = ST_RESET;
    real  locked_at_ps = -1.0;
    real  enabled_at_ps = 0.0;
    int   lock_fine_min, lock_fine_max, lock_coarse_min, lock_coarse_max;
    int   track_run, track_run_max, last_move;
    int   moves_in_track, reversals_in_track, reversals_at_lock;
    int   jumps;
    int   track_cycles_before_search;
    real  track_entry_ps = -1.0;
    real  last_delay = -1.0;
    int   first_move;
    int   coarse_at_fail = -1, last_coarse = -1;
    bit   last_cal_fail = 1'b0;
    bit   last_testing = 1'b0;
    int   sign_tests, sign_fails, test_fine_min, test_fine_max, centre_at_lock;

    task automatic clear_monitor();
        for (int s = 0; s < 5; s++) begin
            state_cycles[s] = 0;
            visits[s] = 0;
        end
        start_without_enables = 0;
        locked_at_ps = -1.0;
        lock_fine_min = 99;  lock_fine_max = -1;
        lock_coarse_min = 99; lock_coarse_max = -1;
        track_run = 0; track_run_max = 0; last_move = 0;
        moves_in_track = 0; reversals_in_track = 0; reversals_at_lock = -1;
        jumps = 0;
        track_cycles_before_search = -1;
        track_entry_ps = -1.0;
        first_move = 0;
        coarse_at_fail = -1;
        sign_tests = 0; sign_fails = 0;
        test_fine_min = 99; test_fine_max = -1; centre_at_lock = -1;
    endtask

    always @(posedge lclk) begin
        logic [2:0] state;
        bit testing;
        real delay, change;
        state = dut.state;
        testing = dut.testing;
        delay = line_delay(coarse, fine);
        change = delay - last_delay;
        cycle++;

        if (state <= ST_LOCKED) state_cycles[state]++;
        if (state != last_state && state <= ST_LOCKED) visits[state]++;
        if (state == ST_START && !(ldo_en && dac_en)) start_without_enables++;
        if (state == ST_TRACK && last_state != ST_TRACK) begin
            if (track_entry_ps < 0.0) track_entry_ps = $realtime;
            last_move = 0;
        end
        if (state == ST_SEARCH && last_state == ST_TRACK && track_cycles_before_search < 0)
            track_cycles_before_search = state_cycles[ST_TRACK];

        if (state == ST_LOCKED) begin
            if (int'(fine) < lock_fine_min) lock_fine_min = fine;
            if (int'(fine) > lock_fine_max) lock_fine_max = fine;
            if (int'(coarse) < lock_coarse_min) lock_coarse_min = coarse;
            if (int'(coarse) > lock_coarse_max) lock_coarse_max = coarse;
        end

        // sign test codes, and how each test ended
        if (testing) begin
            if (!last_testing) begin
                sign_tests++;
                test_fine_min = 99; test_fine_max = -1;
            end
            if (int'(fine) < test_fine_min) test_fine_min = fine;
            if (int'(fine) > test_fine_max) test_fine_max = fine;
        end
        if (last_testing && !testing) begin
            if (state == ST_LOCKED) centre_at_lock = fine;
            else sign_fails++;
        end

        // Moves are judged by the line delay, so a carry between bands counts
        // as one step the same way, and are credited to the state that made them.
        // The update that starts a sign test counts as its vote's own move to
        // the centre, and the test's steps are not tracking moves.
        if (testing && !last_testing) change = line_delay(coarse, dut.centre) - last_delay;
        if ((last_state == ST_TRACK || last_state == ST_LOCKED) && change != 0.0 && !last_testing
            && (state == ST_TRACK || state == ST_LOCKED)) begin
            int move;
            move = change > 0.0 ? 1 : -1;
            if (change > 1.01 * lsb_ps || change < -1.01 * lsb_ps) jumps++;
            if (last_state == ST_TRACK) begin
                if (first_move == 0) first_move = move;
                moves_in_track++;
                if (last_move != 0 && move != last_move) reversals_in_track++;
                track_run = (move == last_move) ? track_run + 1 : 1;
                if (track_run > track_run_max) track_run_max = track_run;
            end
            last_move = move;
        end
        if (state == ST_LOCKED && last_state == ST_TRACK && reversals_at_lock < 0)
            reversals_at_lock = reversals_in_track;

        if (cal_fail && !last_cal_fail && coarse_at_fail < 0) coarse_at_fail = last_coarse;
        last_cal_fail = cal_fail;
        last_coarse = coarse;
        last_delay = delay;
        last_state = state;
        last_testing = testing;
    end

    always @(posedge locked) if (locked_at_ps < 0.0) locked_at_ps = $realtime;

    // watchdog events and the handshake's longest round trip in pclk cycles
    real unlocked_at_ps = -1.0, lol_at_ps = -1.0;
    int  watchdog_fires = 0;
    int  round_trip_max = 0;

    always @(negedge locked) unlocked_at_ps = $realtime;
    always @(posedge lol) lol_at_ps = $realtime;
    always @(posedge dut.wd_hold) watchdog_fires++;
    always @(posedge pclk)
        if (dut.wd_answered && int'(dut.wd_count) + 1 > round_trip_max)
            round_trip_max = int'(dut.wd_count) + 1;

    // bookkeeping of cases
    int    failures = 0;
    int    case_errors;
    string case_name;

    task automatic begin_case(input string name);
        case_name = name;
        case_errors = 0;
    endtask

    task automatic expect_true(input bit condition, input string what);
        if (!condition) begin
            case_errors++;
            $display("  %s: %s", case_name, what);
        end
    endtask

    task automatic end_case();
        if (case_errors == 0) begin
            $display("case %s: PASS", case_name);
        end else begin
            failures++;
            $display("case %s: FAIL (%0d checks)", case_name, case_errors);
        end
    endtask

    // reset the DUT and set up the model for a case
    real reset_at_ps = 0.0;

    task automatic restart(input real period, input real d0);
        rst_n = 1'b0;
        clock_on = 1'b1;
        line_broken = 1'b0;
        stuck_until_off = 1'b0;
        ldo_was_on = 1'b0;
        period_ps = period;
        d0_ps = d0;
        band_ps = 9.0;
        lsb_ps = 0.375;
        ldo_start_ps = 100000.0;
        pclk_half_ps = 5000.0;
        metastable_ps = 0.0;
        noise_ps = 0.0;
        bbpd_random = 1'b0;
        #20000;
        rst_n = 1'b1;
        reset_at_ps = $realtime;
        #20000;
        clear_monitor();
    endtask

    task automatic wait_locked(input real limit_ps);
        real deadline;
        deadline = $realtime + limit_ps;
        while (!locked && $realtime < deadline) #1000;
        repeat (2) @(posedge lclk);
    endtask

    // lock brackets the period: every dither code is within one LSB of T
    task automatic expect_lock_at(input int c, input string label);
        real f_lock;
        f_lock = lock_fine(c);
        expect_true(locked_at_ps > 0.0, {label, ": never LOCKED"});
        expect_true(lock_coarse_min == c && lock_coarse_max == c,
                    $sformatf("%s: coarse %0d..%0d in LOCKED, expected %0d",
                              label, lock_coarse_min, lock_coarse_max, c));
        expect_true(lock_fine_max - lock_fine_min <= 1,
                    $sformatf("%s: dither spans fine %0d..%0d", label, lock_fine_min, lock_fine_max));
        expect_true(lock_fine_min >= $floor(f_lock) - 0.01 && lock_fine_max <= $ceil(f_lock) + 0.01,
                    $sformatf("%s: dither %0d..%0d does not bracket the lock point %.2f",
                              label, lock_fine_min, lock_fine_max, f_lock));
    endtask

    // one sign test before LOCKED, 4 LSB either side of the code LOCKED starts from
    task automatic expect_sign_test(input string label);
        int high, low;
        high = centre_at_lock + 4 > 63 ? 63 : centre_at_lock + 4;
        low  = centre_at_lock - 4 < 0 ? 0 : centre_at_lock - 4;
        expect_true(sign_tests == 1 && sign_fails == 0,
                    $sformatf("%s: %0d sign tests, %0d failed", label, sign_tests, sign_fails));
        expect_true(centre_at_lock >= 0 && test_fine_max == high && test_fine_min == low,
                    $sformatf("%s: sign test on fine %0d..%0d, LOCKED from %0d", label,
                              test_fine_min, test_fine_max, centre_at_lock));
    endtask

    // observe the locked loop for a while
    task automatic hold_lock(input real span_ps);
        lock_fine_min = 99;  lock_fine_max = -1;
        lock_coarse_min = 99; lock_coarse_max = -1;
        #(span_ps);
    endtask

    // cases
    task automatic warm_start_case(input string name, input real period, input int c, input int offset);
        int preset_fine;
        real start_ps, enable_ps, settle_ps;
        int entry_to_lock;
        begin_case(name);
        restart(period, 438.0);
        ldo_start_ps = 20000.0;
        preset_fine = int'($floor(lock_fine(c) + 0.5)) + offset;
        apb_write(ADDR_PRESET, {18'd0, 6'(preset_fine), 3'd0, 5'(c)});
        apb_write(ADDR_WAIT, 32'd20);
        apb_write(ADDR_CTRL, 32'h3);
        enabled_at_ps = $realtime;
        wait_locked(2.0e6);

        expect_true(visits[ST_START] == 1, "START not passed once");
        expect_true(state_cycles[ST_START] == 20,
                    $sformatf("START held %0d lclk cycles, WAIT is 20", state_cycles[ST_START]));
        expect_true(start_without_enables == 0, "ldo_en or dac_en low in START");
        expect_true(visits[ST_SEARCH] == 0, "warm start went through SEARCH");
        expect_true(first_move == (offset > 0 ? -1 : 1),
                    $sformatf("first fine move %0d for a preset %0d LSB off", first_move, offset));

        // six moves to the lock point, eight reversals, four sign test votes
        // and two spare updates, each update four lclk cycles
        settle_ps = (locked_at_ps > 0.0) ? locked_at_ps - track_entry_ps : 1.0e9;
        expect_true(settle_ps <= ((offset > 0 ? offset : -offset) + 14) * 4 * 8 * period,
                    $sformatf("TRACK to LOCKED took %.1f ns", settle_ps / 1000.0));
        hold_lock(400000.0);
        expect_lock_at(c, "after warm start");
        expect_true(!lol && !cal_fail, "lol or cal_fail raised");
        expect_true(reversals_at_lock == 8, $sformatf("LOCKED after %0d reversals", reversals_at_lock));
        expect_true(jumps == 0, $sformatf("%0d steps of the line delay over one LSB", jumps));
        expect_sign_test(name);
        $display("  %s: TRACK to LOCKED %.1f ns, sign test on fine %0d..%0d, dither %0d..%0d, lock point %.2f",
                 name, settle_ps / 1000.0, test_fine_min, test_fine_max, lock_fine_min, lock_fine_max,
                 lock_fine(c));
        end_case();
    endtask

    task automatic cold_start_case(input string name, input real period, input real d0,
                                   input int expected_coarse, input int min_one_way);
        real lock_time_ps;
        logic [31:0] status, codes;
        begin_case(name);
        restart(period, d0);
        apb_write(ADDR_CTRL, 32'h1);
        enabled_at_ps = $realtime;
        wait_locked(4.0e6);
        lock_time_ps = locked_at_ps - enabled_at_ps;

        expect_true(visits[ST_SEARCH] == 1, $sformatf("SEARCH entered %0d times", visits[ST_SEARCH]));
        expect_true(locked_at_ps > 0.0 && lock_time_ps <= 2.0e6,
                    $sformatf("lock time %.1f ns over 2 us", lock_time_ps / 1000.0));
        expect_true(track_run_max >= min_one_way,
                    $sformatf("longest one-way TRACK run %0d, expected at least %0d",
                              track_run_max, min_one_way));
        hold_lock(400000.0);
        expect_lock_at(expected_coarse, "after search");
        expect_true(jumps == 0, $sformatf("%0d steps of the line delay over one LSB", jumps));
        expect_true(!lol && !cal_fail, "lol or cal_fail raised");

        // status and codes read back over APB
        apb_read(ADDR_STATUS, status);
        apb_read(ADDR_CODES, codes);
        expect_true(status[2:0] == ST_LOCKED && status[3] && !status[4] && !status[5],
                    $sformatf("STATUS reads %h", status));
        expect_true(codes[4:0] == coarse, $sformatf("CODES coarse %0d, live %0d", codes[4:0], coarse));
        expect_sign_test(name);
        $display("  %s: lock in %.1f ns from enable (%.1f ns from reset), coarse %0d, sign test on fine %0d..%0d, dither %0d..%0d, lock point %.2f, one-way run %0d",
                 name, lock_time_ps / 1000.0, (locked_at_ps - reset_at_ps) / 1000.0, lock_coarse_min,
                 test_fine_min, test_fine_max, lock_fine_min, lock_fine_max,
                 lock_fine(expected_coarse), track_run_max);
        end_case();
    endtask

    // a dead line that the restart through START brings back
    task automatic stuck_line_case(input string name, input real period, input real d0, input int expected_coarse);
        begin_case(name);
        restart(period, d0);
        line_broken = 1'b1;
        stuck_until_off = 1'b1;
        apb_write(ADDR_CTRL, 32'h1);
        enabled_at_ps = $realtime;
        wait_locked(4.0e6);

        expect_true(locked_at_ps > 0.0, "never locked after the restart");
        expect_true(visits[ST_START] == 2, $sformatf("START entered %0d times", visits[ST_START]));
        expect_true(visits[ST_SEARCH] == 2, $sformatf("SEARCH entered %0d times", visits[ST_SEARCH]));
        expect_true(!cal_fail, "cal_fail raised");
        hold_lock(400000.0);
        expect_lock_at(expected_coarse, "after the restart");
        $display("  %s: lock %.1f ns from enable after one restart", name, (locked_at_ps - enabled_at_ps) / 1000.0);
        end_case();
    endtask

    // calibration that can't succeed
    task automatic fail_case(input string name, input real period, input bit broken,
                             input int expected_coarse, input bit through_track);
        real deadline;
        begin_case(name);
        restart(period, 438.0);
        line_broken = broken;
        apb_write(ADDR_CTRL, 32'h1);
        deadline = $realtime + 4.0e6;
        while (!cal_fail && $realtime < deadline) #1000;

        // lol crosses into pclk
        #200000;

        expect_true(cal_fail, "cal_fail not raised within 4 us");
        expect_true(coarse_at_fail == expected_coarse,
                    $sformatf("coarse %0d when cal_fail rose, expected %0d", coarse_at_fail, expected_coarse));
        expect_true(visits[ST_LOCKED] == 0, "reached LOCKED");
        expect_true(through_track ? visits[ST_TRACK] > 0 : visits[ST_TRACK] == 0,
                    $sformatf("TRACK entered %0d times", visits[ST_TRACK]));
        expect_true(through_track == lol, $sformatf("lol %b", lol));
        expect_true(visits[ST_START] == (broken ? 2 : 1),
                    $sformatf("START entered %0d times, a dead line restarts once", visits[ST_START]));

        // it stays failed
        #2.0e6;
        expect_true(cal_fail && !locked && visits[ST_LOCKED] == 0, "cal_fail dropped or lock reported");
        end_case();
    endtask


    // warm start beyond the fine range of its band, carried through the coarse code
    task automatic carry_case(input string name, input int c, input int f, input int expected_coarse);
        begin_case(name);
        restart(250.0, 438.0);
        ldo_start_ps = 20000.0;
        apb_write(ADDR_PRESET, {18'd0, 6'(f), 3'd0, 5'(c)});
        apb_write(ADDR_WAIT, 32'd20);
        apb_write(ADDR_CTRL, 32'h3);
        wait_locked(2.0e6);
        expect_true(visits[ST_SEARCH] == 0, "went through SEARCH");
        hold_lock(400000.0);
        expect_lock_at(expected_coarse, "after carries");
        expect_true(jumps == 0, $sformatf("%0d steps of the line delay over one LSB", jumps));
        expect_true(!lol && !cal_fail, "lol or cal_fail raised");
        $display("  %s: coarse %0d fine %0d to coarse %0d, dither %0d..%0d, lock point %.2f",
                 name, c, f, lock_coarse_min, lock_fine_min, lock_fine_max, lock_fine(expected_coarse));
        end_case();
    endtask

    // frequency step inside the window while locked
    task automatic step_case();
        real step_ps;
        begin_case("step_4g8_to_4g0_locked");
        restart(208.333, 438.0);
        apb_write(ADDR_CTRL, 32'h1);
        wait_locked(4.0e6);
        hold_lock(200000.0);
        expect_lock_at(26, "before the step");

        period_ps = 250.0;
        step_ps = $realtime;
        while (!lol && $realtime < step_ps + 1.0e6) #1000;
        expect_true(lol, "lol not raised within 1 us of the step");
        expect_true($realtime - step_ps <= 250000.0,
                    $sformatf("lol %.1f ns after the step", ($realtime - step_ps) / 1000.0));
        expect_true(dut.harmonic_count == 4'd0, "counted as a harmonic");
        $display("  step: lol %.1f ns after the step", ($realtime - step_ps) / 1000.0);

        locked_at_ps = -1.0;
        wait_locked(2.0e6);
        expect_true(visits[ST_SEARCH] == 2, $sformatf("SEARCH entered %0d times", visits[ST_SEARCH]));
        hold_lock(400000.0);
        expect_lock_at(22, "after the step");
        end_case();
    endtask

    // Stop the reference for a while and check the watchdog. It must drop
    // locked and raise lol within 500 ns, and no sooner than the request
    // count allows, about 12 pclk cycles less the lclk half of a round trip.
    real drop_min_ps, drop_max_ps;

    task automatic stop_clock(input real stop_len_ps);
        real stop_ps, drop_ps, lol_ps, early_ps, late_ps;
        expect_true(locked && !lol, "not locked with lol low before the stop");
        unlocked_at_ps = -1.0;
        lol_at_ps = -1.0;
        clock_on = 1'b0;
        stop_ps = $realtime;
        #(stop_len_ps);

        drop_ps  = unlocked_at_ps < 0.0 ? 1.0e9 : unlocked_at_ps - stop_ps;
        lol_ps   = lol_at_ps < 0.0 ? 1.0e9 : lol_at_ps - stop_ps;
        early_ps = 12 * 2.0 * pclk_half_ps - 5000.0;
        late_ps  = 21 * 2.0 * pclk_half_ps < 500000.0 ? 21 * 2.0 * pclk_half_ps : 500000.0;
        expect_true(drop_ps >= early_ps && drop_ps <= late_ps,
                    $sformatf("locked dropped %.1f ns after the stop, expected %.1f to %.1f",
                              drop_ps / 1000.0, early_ps / 1000.0, late_ps / 1000.0));
        expect_true(lol_ps >= early_ps && lol_ps <= late_ps,
                    $sformatf("lol rose %.1f ns after the stop", lol_ps / 1000.0));
        expect_true(!locked && lol && !ldo_en && !dac_en, "controller not held with the clock stopped");
        if (drop_ps < drop_min_ps) drop_min_ps = drop_ps;
        if (drop_ps > drop_max_ps) drop_max_ps = drop_ps;
    endtask

    // relock after the clock returns, through START and SEARCH
    task automatic return_clock(input real period, input int c);
        real return_ps;
        int searches;
        searches = visits[ST_SEARCH];
        period_ps = period;
        locked_at_ps = -1.0;
        clock_on = 1'b1;
        return_ps = $realtime;
        wait_locked(4.0e6);
        expect_true(visits[ST_SEARCH] == searches + 1,
                    $sformatf("SEARCH entered %0d times after the return", visits[ST_SEARCH] - searches));
        expect_true(locked_at_ps > 0.0 && locked_at_ps - return_ps <= 2.0e6,
                    $sformatf("relock %.1f ns after the clock returned", (locked_at_ps - return_ps) / 1000.0));
        hold_lock(200000.0);
        expect_lock_at(c, "after the clock returned");
    endtask

    // warm start into lock, then stops of the reference at shifted instants
    task automatic clock_stop_case(input string name, input real pclk_mhz, input real period, input int c,
                                   input real stop_len_ps, input real return_period, input int return_c,
                                   input int stops);
        logic [31:0] data;
        begin_case(name);
        restart(period, 438.0);
        pclk_half_ps = 0.5e6 / pclk_mhz;
        ldo_start_ps = 20000.0;
        apb_write(ADDR_PRESET, {18'd0, 6'(int'($floor(lock_fine(c) + 0.5))), 3'd0, 5'(c)});
        apb_write(ADDR_WAIT, 32'd20);
        apb_write(ADDR_CTRL, 32'h3);
        wait_locked(2.0e6);
        expect_true(locked && visits[ST_SEARCH] == 0, "warm start did not lock");
        drop_min_ps = 1.0e9;
        drop_max_ps = 0.0;

        for (int k = 0; k < stops; k++) begin
            // a different handshake phase at every stop
            #(100000.0 + k * 7130.0);
            stop_clock(stop_len_ps);
            if (k == 0) begin
                apb_read(ADDR_CTRL, data);
                expect_true(data == 32'h1, $sformatf("CTRL reads %h, warm_start should be cleared", data));
            end
            return_clock(k == stops - 1 ? return_period : period, k == stops - 1 ? return_c : c);
            apb_write(ADDR_STATUS, 32'h10);
        end
        $display("  %s: pclk %.0f MHz, %0d stops of %.0f ns, locked low %.1f to %.1f ns after the stop",
                 name, pclk_mhz, stops, stop_len_ps / 1000.0, drop_min_ps / 1000.0, drop_max_ps / 1000.0);
        end_case();
    endtask

    // locked for a long time, the watchdog must never fire
    task automatic watchdog_quiet_case(input string name, input real pclk_period_ps, input real period,
                                       input int c, input real span_ps);
        begin_case(name);
        restart(period, 438.0);
        pclk_half_ps = pclk_period_ps / 2.0;
        apb_write(ADDR_CTRL, 32'h1);
        wait_locked(4.0e6);
        expect_true(locked, "no lock");
        watchdog_fires = 0;
        round_trip_max = 0;
        unlocked_at_ps = -1.0;
        hold_lock(span_ps);
        expect_true(watchdog_fires == 0 && !lol && locked && unlocked_at_ps < 0.0,
                    $sformatf("watchdog fired %0d times, lol %b, locked %b", watchdog_fires, lol, locked));
        expect_lock_at(c, "while the clock runs");
        expect_true(round_trip_max >= 2 && round_trip_max < 16,
                    $sformatf("handshake round trip %0d pclk cycles", round_trip_max));
        $display("  %s: %.0f us locked, no watchdog event, round trip at most %0d pclk cycles of 16",
                 name, span_ps / 1.0e6, round_trip_max);
        end_case();
    endtask

    // A detector that decides at random must never reach LOCKED
    task automatic random_detector_case(input string name, input real period, input int case_seed);
        real enable_ps;
        begin_case(name);
        restart(period, 438.0);
        bbpd_random = 1'b1;
        seed = case_seed;
        apb_write(ADDR_CTRL, 32'h1);
        enable_ps = $realtime;
        while (!locked && $realtime < enable_ps + 4.0e6) #1000;
        expect_true(locked_at_ps < 0.0,
                    $sformatf("LOCKED %.1f ns after enable, %.1f ps off one period", (locked_at_ps - enable_ps) / 1000.0,
                              line_delay(coarse, fine) - period_ps));
        expect_true(visits[ST_TRACK] > 0, "never reached TRACK");
        $display("  %s: seed %0d, %0d sign tests, %0d failed, %0d searches, %s",
                 name, case_seed, sign_tests, sign_fails, visits[ST_SEARCH],
                 locked_at_ps < 0.0 ? "never LOCKED" : "LOCKED");
        end_case();
    endtask

    // a real loop with Gaussian detector noise must still lock and hold
    task automatic noise_case(input string name, input real period, input int c, input bit warm,
                              input real rms_ps, input int case_seed);
        real enable_ps;
        begin_case(name);
        restart(period, 438.0);
        noise_ps = rms_ps;
        seed = case_seed;
        if (warm) begin
            ldo_start_ps = 20000.0;
            apb_write(ADDR_PRESET, {18'd0, 6'(int'($floor(lock_fine(c) + 0.5)) - 6), 3'd0, 5'(c)});
            apb_write(ADDR_WAIT, 32'd20);
            apb_write(ADDR_CTRL, 32'h3);
        end else begin
            apb_write(ADDR_CTRL, 32'h1);
        end
        enable_ps = $realtime;
        wait_locked(2.0e6);
        expect_true(locked_at_ps > 0.0, "no lock within 2 us");
        hold_lock(2.0e6);
        expect_true(lock_coarse_min == c && lock_coarse_max == c,
                    $sformatf("coarse %0d..%0d", lock_coarse_min, lock_coarse_max));
        expect_true(lock_fine_min >= $floor(lock_fine(c)) - 3 && lock_fine_max <= $ceil(lock_fine(c)) + 3,
                    $sformatf("dither %0d..%0d", lock_fine_min, lock_fine_max));
        expect_true(!lol && locked, "lock lost");
        $display("  %s: lock in %.1f ns, %0d sign tests, %0d failed, dither %0d..%0d over 2 us, lock point %.2f",
                 name, (locked_at_ps - enable_ps) / 1000.0, sign_tests, sign_fails,
                 lock_fine_min, lock_fine_max, lock_fine(c));
        end_case();
    endtask

    // warm start on the second harmonic
    task automatic harmonic_case();
        logic [31:0] data;
        begin_case("harmonic_warm_4g8");
        restart(208.333, 438.0);
        ldo_start_ps = 20000.0;
        apb_write(ADDR_PRESET, {18'd0, 6'd32, 3'd0, 5'd0});
        apb_write(ADDR_WAIT, 32'd20);
        apb_write(ADDR_CTRL, 32'h3);
        wait_locked(4.0e6);
        expect_true(visits[ST_SEARCH] == 1, $sformatf("SEARCH entered %0d times", visits[ST_SEARCH]));
        expect_true(track_cycles_before_search == 4,
                    $sformatf("guard after %0d cycles outside the window", track_cycles_before_search));
        hold_lock(400000.0);
        expect_lock_at(26, "after the harmonic");
        apb_read(ADDR_STATUS, data);
        expect_true(data[11:8] == 4'd1 && data[4] && data[3] && data[2:0] == ST_LOCKED,
                    $sformatf("STATUS reads %h", data));

        // lol is cleared by writing 1
        apb_write(ADDR_STATUS, 32'h10);
        apb_read(ADDR_STATUS, data);
        expect_true(!data[4] && !lol, $sformatf("lol not cleared, STATUS %h", data));
        end_case();
    endtask

    // whether fine changes over 100 lclk cycles
    task automatic watch_fine(output bit moved);
        int held_fine;
        held_fine = fine;
        moved = 1'b0;
        repeat (100) begin
            @(posedge lclk);
            if (int'(fine) != held_fine) moved = 1'b1;
        end
    endtask

    // hold freezes the codes, release resumes tracking
    task automatic hold_case();
        bit moved;
        begin_case("hold_locked_4g0");
        restart(250.0, 438.0);
        apb_write(ADDR_CTRL, 32'h1);
        wait_locked(4.0e6);
        apb_write(ADDR_CTRL, 32'h5);
        #100000;
        watch_fine(moved);
        expect_true(!moved, "fine code moved in hold");
        apb_write(ADDR_CTRL, 32'h1);
        hold_lock(400000.0);
        expect_lock_at(22, "after hold");
        expect_true(!lol, "lol raised");

        // disable returns to RESET with the enables low
        apb_write(ADDR_CTRL, 32'h0);
        #100000;
        expect_true(dut.state == ST_RESET && !ldo_en && !dac_en && !locked,
                    "disable did not return to RESET");
        end_case();
    endtask

    // hold set during a sign test ends it at the centre code
    task automatic hold_sign_test_case();
        int centre;
        bit moved;
        begin_case("hold_during_sign_test_4g0");
        restart(250.0, 438.0);
        pclk_half_ps = 1250.0;
        ldo_start_ps = 20000.0;
        apb_write(ADDR_PRESET, {18'd0, 6'(int'($floor(lock_fine(22) + 0.5)) + 6), 3'd0, 5'd22});
        apb_write(ADDR_WAIT, 32'd20);
        apb_write(ADDR_CTRL, 32'h3);
        wait (dut.testing);
        centre = dut.centre;
        apb_write(ADDR_CTRL, 32'h5);
        #20000;
        expect_true(!dut.testing && !locked && int'(fine) == centre,
                    $sformatf("in hold: testing %b, locked %b, fine %0d, centre %0d", dut.testing, locked, fine, centre));
        watch_fine(moved);
        expect_true(!moved && !locked, "fine moved or LOCKED in hold");
        apb_write(ADDR_CTRL, 32'h1);
        wait_locked(2.0e6);
        expect_true(sign_tests == 2 && sign_fails == 1,
                    $sformatf("%0d sign tests, %0d ended without LOCKED", sign_tests, sign_fails));
        hold_lock(200000.0);
        expect_lock_at(22, "after hold");
        end_case();
    endtask

    // Warm start with a metastable detector near lock. Codes within the
    // window decide at random, so the dither can reach one code past them.
    task automatic noisy_case(input string name, input real window_ps,
                              input int fine_low, input int fine_high);
        int preset_fine;
        begin_case(name);
        restart(208.333, 438.0);
        ldo_start_ps = 20000.0;
        metastable_ps = window_ps;
        seed = 7;
        preset_fine = int'($floor(lock_fine(27) + 0.5)) - 6;
        apb_write(ADDR_PRESET, {18'd0, 6'(preset_fine), 3'd0, 5'd27});
        apb_write(ADDR_WAIT, 32'd20);
        apb_write(ADDR_CTRL, 32'h3);
        wait_locked(2.0e6);
        expect_true(locked_at_ps > 0.0, "never LOCKED");
        hold_lock(2.0e6);
        expect_true(lock_coarse_min == 27 && lock_coarse_max == 27, "coarse moved");
        expect_true(lock_fine_min >= fine_low && lock_fine_max <= fine_high,
                    $sformatf("dither %0d..%0d, expected within %0d..%0d",
                              lock_fine_min, lock_fine_max, fine_low, fine_high));
        expect_true(!lol && locked, "lock lost");
        $display("  %s: dither %0d..%0d over 2 us, lock point %.2f",
                 name, lock_fine_min, lock_fine_max, lock_fine(27));
        end_case();
    endtask

    // locked at the fast end band, the clock drifts past its reach
    task automatic drift_case();
        real drift_start;
        int  coarse_at_lol;
        begin_case("drift_past_code31_locked");
        restart(208.333, 486.43);
        apb_write(ADDR_CTRL, 32'h1);
        wait_locked(4.0e6);
        expect_true(locked && coarse == 31, "no lock at code 31 before the drift");

        // 0.1 ps every 20 ns, slow enough for the dither to follow
        drift_start = $realtime;
        while (!lol && period_ps > 204.0) begin
            #20000;
            period_ps = period_ps - 0.1;
            if (locked) coarse_at_lol = coarse;
        end
        expect_true(lol, "lol not raised by the drift");
        expect_true(coarse_at_lol == 31, $sformatf("coarse %0d before lol", coarse_at_lol));
        expect_true(!cal_fail, "cal_fail raised from LOCKED");
        expect_true(period_ps < 207.4 + 0.3,
                    $sformatf("lol at period %.2f ps, the line reaches 207.43", period_ps));
        $display("  drift: lol at period %.2f ps", period_ps);

        // the search comes back to code 31 and TRACK finds the rail
        #2.0e6;
        expect_true(cal_fail && !locked, "cal_fail not raised after the drift");
        end_case();
    endtask

    initial begin
        logic [31:0] data;

        rst_n = 1'bx;
        #1000;

        // register reset values and read back
        begin_case("registers");
        restart(208.333, 438.0);
        apb_read(ADDR_CTRL, data);   expect_true(data == 32'h0, $sformatf("CTRL %h", data));
        apb_read(ADDR_PRESET, data); expect_true(data == 32'h2010, $sformatf("PRESET %h", data));
        apb_read(ADDR_WAIT, data);   expect_true(data == 32'd80, $sformatf("WAIT %h", data));
        apb_read(ADDR_BAND, data);   expect_true(data == 32'd24, $sformatf("BAND %h", data));
        apb_read(ADDR_STATUS, data); expect_true(data == 32'h0, $sformatf("STATUS %h", data));
        apb_read(ADDR_CODES, data);  expect_true(data == 32'h2010, $sformatf("CODES %h", data));
        apb_write(ADDR_PRESET, 32'h1F3F_3F1F);
        apb_read(ADDR_PRESET, data); expect_true(data == 32'h3F1F, $sformatf("PRESET %h after write", data));
        apb_write(ADDR_WAIT, 32'hFFFF_FFFF);
        apb_read(ADDR_WAIT, data);   expect_true(data == 32'h3FF, $sformatf("WAIT %h after write", data));
        end_case();

        // warm starts, both signs
        warm_start_case("warm_4g8_plus6", 208.333, 27, 6);
        warm_start_case("warm_3g2_minus6", 312.5, 16, -6);

        // cold starts through SEARCH
        cold_start_case("cold_3g2", 312.5, 438.0, 15, 0);
        cold_start_case("cold_4g0", 250.0, 438.0, 22, 0);
        cold_start_case("cold_4g8", 208.333, 438.0, 26, 0);

        // band ends, lock near either fine rail after a long one-way run in TRACK
        cold_start_case("end_slow_4g8_code31", 208.333, 486.43, 31, 25);
        cold_start_case("end_fast_3g2_code0", 312.5, 289.475, 0, 25);

        // a line stuck dead until the regulator is switched off, as after a clock gap at ff
        stuck_line_case("stuck_line_4g8", 208.333, 438.0, 26);

        // calibration failures
        fail_case("dead_line", 250.0, 1'b1, 31, 1'b0);
        fail_case("clock_1g43_too_slow", 700.0, 1'b0, 0, 1'b0);
        fail_case("clock_8g0_too_fast", 125.0, 1'b0, 31, 1'b0);
        fail_case("clock_2g0_rail_code0", 500.0, 1'b0, 0, 1'b1);
        fail_case("clock_6g5_rail_code31", 153.8, 1'b0, 31, 1'b1);

        // carries between bands, guard and watchdog
        carry_case("carry_up_4g0", 25, 50, 23);
        carry_case("carry_down_4g0", 19, 10, 21);
        step_case();
        harmonic_case();
        hold_case();
        hold_sign_test_case();
        noisy_case("warm_4g8_metastable_0p2", 0.2, 35, 37);
        noisy_case("warm_4g8_metastable_0p4", 0.4, 34, 37);
        drift_case();

        // watchdog: reference stops, and long runs with the clock on
        clock_stop_case("clock_stop_4g0_return_3g2", 100.0, 250.0, 22, 2.0e6, 312.5, 15, 1);
        clock_stop_case("clock_stop_1us_pclk100", 100.0, 250.0, 22, 1.0e6, 250.0, 22, 1);
        clock_stop_case("clock_stop_500ns_pclk50", 50.0, 208.333, 26, 0.5e6, 208.333, 26, 6);
        clock_stop_case("clock_stop_500ns_pclk100", 100.0, 250.0, 22, 0.5e6, 250.0, 22, 6);
        clock_stop_case("clock_stop_500ns_pclk400", 400.0, 312.5, 15, 0.5e6, 312.5, 15, 6);
        watchdog_quiet_case("quiet_pclk50_3g2", 19990.0, 312.5, 15, 20.0e6);
        watchdog_quiet_case("quiet_pclk50_4g8", 19990.0, 208.333, 26, 20.0e6);
        watchdog_quiet_case("quiet_pclk400_3g2", 2502.5, 312.5, 15, 20.0e6);
        watchdog_quiet_case("quiet_pclk400_4g8", 2502.5, 208.333, 26, 20.0e6);

        // sign test: a detector deciding at random never locks, a noisy one does
        for (int s = 1; s <= 4; s++) begin
            random_detector_case($sformatf("random_bbpd_3g2_seed%0d", s), 312.5, s);
            random_detector_case($sformatf("random_bbpd_4g0_seed%0d", s), 250.0, s);
            random_detector_case($sformatf("random_bbpd_4g8_seed%0d", s), 208.333, s);
        end
        noise_case("warm_4g8_noise_1lsb", 208.333, 27, 1'b1, 0.375, 11);
        noise_case("cold_4g0_noise_1lsb", 250.0, 22, 1'b0, 0.375, 12);
        noise_case("cold_3g2_noise_1lsb", 312.5, 15, 1'b0, 0.375, 13);

        $display("failures = %0d", failures);
        if (failures != 0) $fatal(1, "logic bench failed");
        $finish;
    end

endmodule
