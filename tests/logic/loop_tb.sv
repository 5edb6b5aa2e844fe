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
    real metastable_ps = 0.0;
    int  seed = 1;

    function automatic real line_delay(input logic [4:0] c, input logic [5:0] f);
        return d0_ps - c * band_ps + f * lsb_ps;
    endfunction

    // exact fine lock point at a coarse code
    function automatic real lock_fine(input int c);
        return (period_ps - d0_ps + c * band_ps) / lsb_ps;
    endfunction

    // pclk, 100 MHz
    always #5000 pclk = ~pclk;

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

            line_alive = ldo_en && dac_en && !line_broken
                         && ($realtime - ldo_rise_ps >= ldo_start_ps);
            for (int i = CODE_DELAY; i > 0; i--) code_delay_line[i] = code_delay_line[i - 1];
            code_delay_line[0] = line_delay(coarse, fine);
            d_now = code_delay_line[CODE_DELAY];

            if (line_alive) begin
                // tap 8 of the previous edge against this one
                // a coin toss inside the metastable window, with a fixed seed
                if (launched_ps - period_ps < metastable_ps && period_ps - launched_ps < metastable_ps)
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
    endtask

    always @(posedge lclk) begin
        logic [2:0] state;
        real delay, change;
        state = dut.state;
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

        // Moves are judged by the line delay, so a carry between bands counts
        // as one step the same way, and are credited to the state that made them.
        if ((last_state == ST_TRACK || last_state == ST_LOCKED) && change != 0.0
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
    end

    always @(posedge locked) if (locked_at_ps < 0.0) locked_at_ps = $realtime;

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
    task automatic restart(input real period, input real d0);
        rst_n = 1'b0;
        clock_on = 1'b1;
        line_broken = 1'b0;
        period_ps = period;
        d0_ps = d0;
        band_ps = 9.0;
        lsb_ps = 0.375;
        ldo_start_ps = 100000.0;
        metastable_ps = 0.0;
        #20000;
        rst_n = 1'b1;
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

        // one update every four cycles deadline the lock point is reached
        settle_ps = (locked_at_ps > 0.0) ? locked_at_ps - track_entry_ps : 1.0e9;
        // six moves to the lock point, eight reversals, two spare updates
        expect_true(settle_ps <= ((offset > 0 ? offset : -offset) + 10) * 4 * 8 * period,
                    $sformatf("TRACK to LOCKED took %.1f ns", settle_ps / 1000.0));
        hold_lock(400000.0);
        expect_lock_at(c, "after warm start");
        expect_true(!lol && !cal_fail, "lol or cal_fail raised");
        expect_true(reversals_at_lock == 8, $sformatf("LOCKED after %0d reversals", reversals_at_lock));
        expect_true(jumps == 0, $sformatf("%0d steps of the line delay over one LSB", jumps));
        $display("  %s: TRACK to LOCKED %.1f ns, dither %0d..%0d, lock point %.2f",
                 name, settle_ps / 1000.0, lock_fine_min, lock_fine_max, lock_fine(c));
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
        $display("  %s: lock in %.1f ns, coarse %0d, dither %0d..%0d, lock point %.2f, one-way run %0d",
                 name, lock_time_ps / 1000.0, lock_coarse_min, lock_fine_min, lock_fine_max,
                 lock_fine(expected_coarse), track_run_max);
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

    // reference stops while locked and returns at another frequency
    task automatic watchdog_case();
        real stop_ps;
        logic [31:0] data;
        begin_case("clock_stop_4g0_return_3g2");
        restart(250.0, 438.0);
        ldo_start_ps = 20000.0;
        apb_write(ADDR_PRESET, {18'd0, 6'd27, 3'd0, 5'd22});
        apb_write(ADDR_WAIT, 32'd20);
        apb_write(ADDR_CTRL, 32'h3);
        wait_locked(2.0e6);
        expect_true(locked && visits[ST_SEARCH] == 0, "warm start did not lock");

        clock_on = 1'b0;
        stop_ps = $realtime;
        while (locked && $realtime < stop_ps + 2.0e6) #1000;
        // 128 pclk cycles after the last heartbeat edge, which came at most
        // 16 lclk cycles before the stop, plus the synchroniser
        expect_true(!locked && $realtime - stop_ps >= 1.25e6 && $realtime - stop_ps <= 1.40e6,
                    $sformatf("locked dropped %.1f ns after the stop, expected 1280 to 1360",
                              ($realtime - stop_ps) / 1000.0));
        #50000;
        expect_true(lol, "lol not raised");
        expect_true(!ldo_en && !dac_en, "enables still high with the controller held");
        apb_read(ADDR_CTRL, data);
        expect_true(data == 32'h1, $sformatf("CTRL reads %h, warm_start should be cleared", data));
        $display("  watchdog: locked low within %.1f ns after the stop", ($realtime - 50000.0 - stop_ps) / 1000.0);
        #2.0e6;

        period_ps = 312.5;
        ldo_rise_ps = $realtime;
        locked_at_ps = -1.0;
        clock_on = 1'b1;
        stop_ps = $realtime;
        wait_locked(4.0e6);
        expect_true(visits[ST_SEARCH] == 1, $sformatf("SEARCH entered %0d times", visits[ST_SEARCH]));
        expect_true(locked_at_ps > 0.0 && locked_at_ps - stop_ps <= 2.0e6,
                    $sformatf("relock %.1f ns after the clock returned", (locked_at_ps - stop_ps) / 1000.0));
        hold_lock(400000.0);
        expect_lock_at(15, "after the clock returned");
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

    // hold freezes the codes, release resumes tracking
    task automatic hold_case();
        int held_fine;
        bit moved;
        begin_case("hold_locked_4g0");
        restart(250.0, 438.0);
        apb_write(ADDR_CTRL, 32'h1);
        wait_locked(4.0e6);
        apb_write(ADDR_CTRL, 32'h5);
        #100000;
        held_fine = fine;
        moved = 1'b0;
        repeat (100) begin
            @(posedge lclk);
            if (int'(fine) != held_fine) moved = 1'b1;
        end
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
        watchdog_case();
        harmonic_case();
        hold_case();
        noisy_case("warm_4g8_metastable_0p2", 0.2, 35, 37);
        noisy_case("warm_4g8_metastable_0p4", 0.4, 34, 37);
        drift_case();

        $display("failures = %0d", failures);
        if (failures != 0) $fatal(1, "logic bench failed");
        $finish;
    end

endmodule
