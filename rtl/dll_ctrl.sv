// DLL controller. START powers the LDO and the DAC, then a cold start searches
// the coarse code in five binary steps while a warm start keeps the preset codes. A search
// that ends on a dead line switches the LDO and the DAC off and starts once more.
// TRACK steps the fine code from the bang-bang detector and carries into the
// coarse code at the fine rails. After eight reversals inside the false-lock
// window a sign test steps the code 4 LSB either side of the dither and LOCKED
// follows only if the detector points back each time. A guard sends the loop
// back to SEARCH on a harmonic, a frequency step or a rail at the end of the
// range, and a watchdog on pclk holds it in reset while lclk is stopped.
module dll_ctrl (
    input  logic        lclk,
    input  logic        pclk,
    input  logic        rst_n,

    input  logic        bbpd,
    input  logic [2:0]  fld,
    input  logic        act,

    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,

    output logic [4:0]  coarse,
    output logic [5:0]  fine,
    output logic        ldo_en,
    output logic        dac_en,
    output logic        locked,
    output logic        lol,
    output logic        cal_fail
);

    // register map
    localparam logic [7:0] ADDR_CTRL   = 8'h00;
    localparam logic [7:0] ADDR_PRESET = 8'h04;
    localparam logic [7:0] ADDR_WAIT   = 8'h08;
    localparam logic [7:0] ADDR_BAND   = 8'h0C;
    localparam logic [7:0] ADDR_STATUS = 8'h10;
    localparam logic [7:0] ADDR_CODES  = 8'h14;

    localparam logic [4:0] PRESET_COARSE_RESET = 5'd16;
    localparam logic [5:0] PRESET_FINE_RESET   = 6'd32;
    localparam logic [9:0] WAIT_RESET          = 10'd80;
    localparam logic [5:0] BAND_RESET          = 6'd24;

    // controller states
    localparam logic [2:0] ST_RESET  = 3'd0;
    localparam logic [2:0] ST_START  = 3'd1;
    localparam logic [2:0] ST_SEARCH = 3'd2;
    localparam logic [2:0] ST_TRACK  = 3'd3;
    localparam logic [2:0] ST_LOCKED = 3'd4;

    // A code written at an lclk edge reaches the detector outputs within
    // one lclk cycle, and the two retiming flops add two more, so the vote
    // only counts samples seen three or more edges after its own update.
    localparam int VOTE_LATENCY   = 3;
    localparam int UPDATE_CYCLES  = 4;
    localparam int SEARCH_SETTLE  = 8;
    localparam int SEARCH_SAMPLES = 8;
    localparam int LOCK_REVERSALS = 8;
    localparam int ONE_WAY_LIMIT  = 8;
    localparam int WINDOW_MISSES  = 4;
    localparam int DEAD_SAMPLES   = 8;
    localparam int SIGN_STEP      = 4;
    localparam int DISCHARGE      = 16;

    // A request through lclk must come back within this many pclk cycles,
    // 320 ns at 50 MHz and 40 ns at 400 MHz, where the round trip takes at
    // most 4 cycles with lclk at 400 MHz.
    localparam int WATCHDOG_CYCLES = 16;

    localparam logic [4:0] COARSE_MID = 5'd16;
    localparam logic [4:0] COARSE_MAX = 5'd31;
    localparam logic [5:0] FINE_MAX   = 6'd63;
    localparam logic [5:0] FINE_MID   = 6'd32;

    // ------------------------------------------------------------------
    // pclk domain
    // ------------------------------------------------------------------

    logic [1:0] prst_pipe;
    logic       prst_n;

    always_ff @(posedge pclk or negedge rst_n) begin
        if (!rst_n) prst_pipe <= 2'b00;
        else        prst_pipe <= {prst_pipe[0], 1'b1};
    end
    assign prst_n = prst_pipe[1];

    logic       ctrl_enable, ctrl_warm, ctrl_hold;
    logic [4:0] preset_coarse;
    logic [5:0] preset_fine;
    logic [9:0] wait_cycles;
    logic [5:0] band_offset;
    logic       lol_sticky;
    logic       wd_hold;
    logic       wd_fire;
    logic       lol_event_p;

    // status from lclk, read as quasi-static values
    logic [2:0] state;
    logic [3:0] harmonic_count;
    logic       lol_toggle;
    logic       wd_ack;

    logic [19:0] status_l, status_p;
    logic        lol_toggle_p, lol_toggle_seen;
    logic        wd_ack_p;

    assign status_l = {harmonic_count, cal_fail, locked, state, fine, coarse};

    dll_sync #(.WIDTH(20)) status_sync (
        .clk(pclk), .rst_n(prst_n), .d(status_l), .q(status_p)
    );

    logic [4:0] coarse_p;
    logic [5:0] fine_p;
    logic [2:0] state_p;
    logic       locked_p, cal_fail_p;
    logic [3:0] harmonic_count_p;

    assign {harmonic_count_p, cal_fail_p, locked_p, state_p, fine_p, coarse_p} = status_p;

    dll_sync #(.WIDTH(2)) event_sync (
        .clk(pclk), .rst_n(prst_n), .d({lol_toggle, wd_ack}),
        .q({lol_toggle_p, wd_ack_p})
    );

    // APB writes
    logic apb_write;
    assign apb_write = psel & penable & pwrite;

    always_ff @(posedge pclk or negedge prst_n) begin
        if (!prst_n) begin
            ctrl_enable   <= 1'b0;
            ctrl_warm     <= 1'b0;
            ctrl_hold     <= 1'b0;
            preset_coarse <= PRESET_COARSE_RESET;
            preset_fine   <= PRESET_FINE_RESET;
            wait_cycles   <= WAIT_RESET;
            band_offset   <= BAND_RESET;
        end else begin
            if (apb_write) begin
                case (paddr)
                    ADDR_CTRL: begin
                        ctrl_enable <= pwdata[0];
                        ctrl_warm   <= pwdata[1];
                        ctrl_hold   <= pwdata[2];
                    end
                    ADDR_PRESET: begin
                        preset_coarse <= pwdata[4:0];
                        preset_fine   <= pwdata[13:8];
                    end
                    ADDR_WAIT: wait_cycles <= pwdata[9:0];
                    ADDR_BAND: band_offset <= pwdata[5:0];
                    default: ;
                endcase
            end

            // A watchdog restart must search again, because the clock may
            // return at another frequency.
            if (wd_fire) ctrl_warm <= 1'b0;
        end
    end

    // sticky loss of lock, write 1 to clear
    assign lol_event_p = lol_toggle_p ^ lol_toggle_seen;

    always_ff @(posedge pclk or negedge prst_n) begin
        if (!prst_n) begin
            lol_toggle_seen <= 1'b0;
            lol_sticky      <= 1'b0;
        end else begin
            lol_toggle_seen <= lol_toggle_p;
            if (lol_event_p || wd_fire)
                lol_sticky <= 1'b1;
            else if (apb_write && paddr == ADDR_STATUS && pwdata[4])
                lol_sticky <= 1'b0;
        end
    end

    // lclk watchdog
    // The request toggles again as soon as its echo is back, so a stopped
    // lclk leaves one request unanswered. It keeps running while the
    // controller is held, and the first echo after lclk returns releases it.
    logic       wd_request, wd_answered;
    logic [4:0] wd_count;

    assign wd_answered = wd_ack_p == wd_request;
    assign wd_fire     = ctrl_enable && !wd_hold && !wd_answered
                         && wd_count == 5'(WATCHDOG_CYCLES - 1);

    always_ff @(posedge pclk or negedge prst_n) begin
        if (!prst_n) begin
            wd_request <= 1'b0;
            wd_count   <= '0;
            wd_hold    <= 1'b0;
        end else if (wd_answered) begin
            wd_request <= ~wd_request;
            wd_count   <= '0;
            wd_hold    <= 1'b0;
        end else if (!ctrl_enable) begin
            wd_count <= '0;
            wd_hold  <= 1'b0;
        end else if (wd_fire) begin
            wd_hold <= 1'b1;
        end else if (!wd_hold) begin
            wd_count <= wd_count + 5'd1;
        end
    end

    // APB reads
    assign pready = 1'b1;

    always_comb begin
        prdata = '0;
        case (paddr)
            ADDR_CTRL:   prdata[2:0]  = {ctrl_hold, ctrl_warm, ctrl_enable};
            ADDR_PRESET: begin
                prdata[4:0]  = preset_coarse;
                prdata[13:8] = preset_fine;
            end
            ADDR_WAIT:   prdata[9:0]  = wait_cycles;
            ADDR_BAND:   prdata[5:0]  = band_offset;
            ADDR_STATUS: begin
                prdata[2:0]  = state_p;
                prdata[3]    = locked_p;
                prdata[4]    = lol_sticky;
                prdata[5]    = cal_fail_p;
                prdata[11:8] = harmonic_count_p;
            end
            ADDR_CODES: begin
                prdata[4:0]  = coarse_p;
                prdata[13:8] = fine_p;
            end
            default: ;
        endcase
    end

    assign lol = lol_sticky;

    // ------------------------------------------------------------------
    // lclk domain
    // ------------------------------------------------------------------

    // The watchdog holds the controller in reset without a running lclk,
    // so the reset is asserted asynchronously and released on lclk.
    logic       ctrl_arst_n;
    logic [1:0] lrst_pipe, echo_rst_pipe;
    logic       lrst_n, echo_rst_n;

    assign ctrl_arst_n = rst_n & ~wd_hold;

    always_ff @(posedge lclk or negedge ctrl_arst_n) begin
        if (!ctrl_arst_n) lrst_pipe <= 2'b00;
        else              lrst_pipe <= {lrst_pipe[0], 1'b1};
    end
    assign lrst_n = lrst_pipe[1];

    // watchdog echo, outside the reset the watchdog drives
    always_ff @(posedge lclk or negedge rst_n) begin
        if (!rst_n) echo_rst_pipe <= 2'b00;
        else        echo_rst_pipe <= {echo_rst_pipe[0], 1'b1};
    end
    assign echo_rst_n = echo_rst_pipe[1];

    dll_sync echo_sync (
        .clk(lclk), .rst_n(echo_rst_n), .d(wd_request), .q(wd_ack)
    );

    // register values into lclk
    logic       enable_l, warm_l, hold_l;
    logic [4:0] preset_coarse_l;
    logic [5:0] preset_fine_l;
    logic [9:0] wait_l;
    logic [5:0] band_l;

    dll_sync #(.WIDTH(3)) ctrl_sync (
        .clk(lclk), .rst_n(lrst_n),
        .d({ctrl_hold, ctrl_warm, ctrl_enable}),
        .q({hold_l, warm_l, enable_l})
    );

    dll_sync #(.WIDTH(27), .RESET_VALUE({PRESET_COARSE_RESET, PRESET_FINE_RESET,
                                         WAIT_RESET, BAND_RESET}))
        setting_sync (
        .clk(lclk), .rst_n(lrst_n),
        .d({preset_coarse, preset_fine, wait_cycles, band_offset}),
        .q({preset_coarse_l, preset_fine_l, wait_l, band_l})
    );

    // detector retiming
    logic       bbpd_r;
    logic [2:0] fld_r;
    logic       act_r, act_last;

    dll_sync #(.WIDTH(5)) detector_sync (
        .clk(lclk), .rst_n(lrst_n), .d({bbpd, fld, act}), .q({bbpd_r, fld_r, act_r})
    );

    // dead line
    logic [3:0] act_still;
    logic       dead;

    always_ff @(posedge lclk or negedge lrst_n) begin
        if (!lrst_n) begin
            act_last  <= 1'b0;
            act_still <= '0;
        end else begin
            act_last <= act_r;
            if (act_r != act_last)
                act_still <= '0;
            else if (!dead)
                act_still <= act_still + 4'd1;
        end
    end
    assign dead = act_still >= 4'(DEAD_SAMPLES);

    // window decision, fld = {q2, q3, q5}
    logic too_long, too_short, in_window, line_long;

    assign too_long  = fld_r[2] | fld_r[1] | dead;
    assign in_window = ~too_long & fld_r[0];
    assign too_short = ~too_long & ~fld_r[0];

    // Inside the window the detector tells long from short, so the search
    // lands on the last code whose line at fine 32 is still one period or longer.
    assign line_long = too_long | (in_window & ~bbpd_r);

    // controller registers
    logic       warm, enable_seen;
    logic [10:0] start_count;
    logic       restarted;
    logic [5:0] band;
    logic [3:0] phase_count;
    logic [2:0] search_step;
    logic       search_check;
    logic [4:0] search_code;
    logic [3:0] long_votes, too_long_votes, too_short_votes, dead_votes;
    logic [1:0] update_count;
    logic [1:0] up_votes, down_votes;
    logic       last_up, have_dir;
    logic [3:0] reversals, one_way;
    logic [2:0] window_misses;
    logic       testing;
    logic [1:0] test_votes;
    logic [5:0] centre;

    // search step decision, including the sample at hand
    logic [3:0] long_total, too_long_total, too_short_total, dead_total;
    logic       keep_bit, check_fail, check_dead;

    assign long_total      = long_votes + 4'(line_long);
    assign too_long_total  = too_long_votes + 4'(too_long);
    assign too_short_total = too_short_votes + 4'(too_short);
    assign dead_total      = dead_votes + 4'(dead);
    assign keep_bit        = long_total > 4'(SEARCH_SAMPLES / 2);
    assign check_fail      = (search_code == COARSE_MAX && too_long_total > 4'(SEARCH_SAMPLES / 2))
                          || (search_code == 5'd0 && too_short_total > 4'(SEARCH_SAMPLES / 2));
    assign check_dead      = search_code == COARSE_MAX && dead_total > 4'(SEARCH_SAMPLES / 2);

    // tracking vote, including the sample at hand
    logic       counting, sample_up, sample_down, vote_up, vote_down;
    logic       update_slot, update_now, move_up, move_down;
    logic [2:0] up_total, down_total;

    assign counting    = update_count >= 2'(VOTE_LATENCY - 1);
    assign sample_up   = counting & in_window & bbpd_r;
    assign sample_down = counting & in_window & ~bbpd_r;
    assign up_total    = {1'b0, up_votes}   + {2'b00, sample_up};
    assign down_total  = {1'b0, down_votes} + {2'b00, sample_down};
    assign update_slot = update_count == 2'(UPDATE_CYCLES - 1);
    assign update_now  = update_slot && !hold_l;
    assign vote_up     = update_now && up_total > down_total;
    assign vote_down   = update_now && down_total > up_total;
    assign move_up     = vote_up && !testing;
    assign move_down   = vote_down && !testing;

    // moves and guard conditions
    logic reversal, carry, rail_stuck, guard_window, guard_one_way, guard;

    assign reversal      = have_dir && ((move_up && !last_up) || (move_down && last_up));
    assign carry         = (move_up && fine == FINE_MAX) || (move_down && fine == 6'd0);
    assign rail_stuck    = (move_up && fine == FINE_MAX && coarse == 5'd0)
                        || (move_down && fine == 6'd0 && coarse == COARSE_MAX);
    assign guard_window  = !in_window && window_misses == 3'(WINDOW_MISSES - 1);
    assign guard_one_way = state == ST_LOCKED && (move_up || move_down) && !reversal
                        && one_way >= 4'(ONE_WAY_LIMIT);
    assign guard         = guard_window || guard_one_way || rail_stuck;

    // sign test codes, clamped at the fine rails
    logic       test_start, test_pass;
    logic [5:0] centre_next, test_high, test_low;

    assign test_start  = state == ST_TRACK && in_window && reversal && !carry
                      && reversals >= 4'(LOCK_REVERSALS - 1);
    assign centre_next = move_up ? fine + 6'd1 : fine - 6'd1;
    assign test_high   = centre_next > FINE_MAX - 6'(SIGN_STEP) ? FINE_MAX : centre_next + 6'(SIGN_STEP);
    assign test_low    = centre < 6'(SIGN_STEP) ? 6'd0 : centre - 6'(SIGN_STEP);
    assign test_pass   = test_votes[1] ? vote_up : vote_down;

    always_ff @(posedge lclk or negedge lrst_n) begin
        if (!lrst_n) begin
            state           <= ST_RESET;
            coarse          <= PRESET_COARSE_RESET;
            fine            <= FINE_MID;
            ldo_en          <= 1'b0;
            dac_en          <= 1'b0;
            locked          <= 1'b0;
            cal_fail        <= 1'b0;
            warm            <= 1'b0;
            enable_seen     <= 1'b0;
            start_count     <= '0;
            band            <= BAND_RESET;
            phase_count     <= '0;
            search_step     <= '0;
            search_check    <= 1'b0;
            search_code     <= '0;
            long_votes      <= '0;
            too_long_votes  <= '0;
            too_short_votes <= '0;
            dead_votes      <= '0;
            restarted       <= 1'b0;
            update_count    <= '0;
            up_votes        <= '0;
            down_votes      <= '0;
            last_up         <= 1'b0;
            have_dir        <= 1'b0;
            reversals       <= '0;
            one_way         <= '0;
            window_misses   <= '0;
            testing         <= 1'b0;
            test_votes      <= '0;
            centre          <= FINE_MID;
            harmonic_count  <= '0;
            lol_toggle      <= 1'b0;
        end else if (!enable_l) begin
            state       <= ST_RESET;
            enable_seen <= 1'b0;
            testing     <= 1'b0;
            restarted   <= 1'b0;
            coarse   <= PRESET_COARSE_RESET;
            fine     <= FINE_MID;
            ldo_en   <= 1'b0;
            dac_en   <= 1'b0;
            locked   <= 1'b0;
            cal_fail <= 1'b0;
        end else begin
            case (state)
                // enable and warm_start are written together but synchronised
                // bit by bit, so warm_start is read one cycle after enable
                ST_RESET: begin
                    enable_seen <= 1'b1;
                    if (enable_seen) begin
                        state       <= ST_START;
                        ldo_en      <= 1'b1;
                        dac_en      <= 1'b1;
                        warm        <= warm_l;
                        start_count <= 11'(wait_l);
                        band        <= band_l;
                        if (warm_l) begin
                            coarse <= preset_coarse_l;
                            fine   <= preset_fine_l;
                        end
                    end
                end

                // a WAIT of 0 still spends one cycle here
                ST_START: begin
                    start_count <= start_count - 11'd1;
                    if (start_count <= 11'(wait_l)) begin
                        ldo_en <= 1'b1;
                        dac_en <= 1'b1;
                    end
                    if (start_count <= 11'd1) begin
                        if (warm) begin
                            state <= ST_TRACK;
                        end else begin
                            state        <= ST_SEARCH;
                            coarse       <= COARSE_MID;
                            fine         <= FINE_MID;
                            search_code  <= '0;
                            search_step  <= 3'd4;
                            search_check <= 1'b0;
                        end
                        phase_count     <= '0;
                        long_votes      <= '0;
                        too_long_votes  <= '0;
                        too_short_votes <= '0;
                        dead_votes      <= '0;
                        update_count    <= '0;
                        up_votes        <= '0;
                        down_votes      <= '0;
                        have_dir        <= 1'b0;
                        reversals       <= '0;
                        one_way         <= '0;
                        window_misses   <= '0;
                        testing         <= 1'b0;
                    end
                end

                // settle, then count decisions, then step or check
                ST_SEARCH: begin
                    phase_count <= phase_count + 4'd1;
                    if (phase_count >= 4'(SEARCH_SETTLE)) begin
                        long_votes      <= long_total;
                        too_long_votes  <= too_long_total;
                        too_short_votes <= too_short_total;
                        dead_votes      <= dead_total;
                    end

                    if (phase_count == 4'(SEARCH_SETTLE + SEARCH_SAMPLES - 1)) begin
                        phase_count     <= '0;
                        long_votes      <= '0;
                        too_long_votes  <= '0;
                        too_short_votes <= '0;
                        dead_votes      <= '0;

                        if (search_check) begin
                            search_check <= 1'b0;
                            if (check_dead && !restarted) begin
                                // A line stopped with vreg high stays stopped, so the regulator and
                                // DAC are switched off to discharge and started again once.
                                state       <= ST_START;
                                ldo_en      <= 1'b0;
                                dac_en      <= 1'b0;
                                restarted   <= 1'b1;
                                start_count <= 11'(wait_l) + 11'(DISCHARGE);
                            end else if (check_fail) begin
                                cal_fail    <= 1'b1;
                                coarse      <= COARSE_MID;
                                search_code <= '0;
                                search_step <= 3'd4;
                            end else begin
                                state         <= ST_TRACK;
                                restarted     <= 1'b0;
                                update_count  <= '0;
                                up_votes      <= '0;
                                down_votes    <= '0;
                                have_dir      <= 1'b0;
                                reversals     <= '0;
                                one_way       <= '0;
                                window_misses <= '0;
                            end
                        end else begin
                            if (keep_bit) search_code <= coarse;

                            if (search_step == 3'd0) begin
                                search_check <= 1'b1;
                                coarse       <= keep_bit ? coarse : search_code;
                            end else begin
                                search_step <= search_step - 3'd1;
                                coarse      <= (keep_bit ? coarse : search_code)
                                               | (5'd1 << (search_step - 3'd1));
                            end
                        end
                    end
                end

                ST_TRACK, ST_LOCKED: begin
                    update_count <= update_count + 2'd1;

                    if (update_slot) begin
                        up_votes   <= '0;
                        down_votes <= '0;
                    end else begin
                        up_votes   <= up_total[1:0];
                        down_votes <= down_total[1:0];
                    end

                    if (in_window) window_misses <= '0;
                    else           window_misses <= window_misses + 3'd1;

                    if (guard) begin
                        // back to a fresh search
                        state        <= ST_SEARCH;
                        locked       <= 1'b0;
                        testing      <= 1'b0;
                        lol_toggle   <= ~lol_toggle;
                        coarse       <= COARSE_MID;
                        fine         <= FINE_MID;
                        search_code  <= '0;
                        search_step  <= 3'd4;
                        search_check <= 1'b0;
                        phase_count  <= '0;
                        if (rail_stuck && state == ST_TRACK)
                            cal_fail <= 1'b1;
                        if (guard_window && harmonic_count != 4'hF)
                            harmonic_count <= harmonic_count + 4'd1;
                    end else if (testing) begin
                        // Two votes above the centre must go down and two below
                        // must go up. A tie, a wrong vote or a hold ends the test
                        // at the centre, and the reversals are counted again.
                        if (hold_l || (update_now && !test_pass)) begin
                            testing   <= 1'b0;
                            fine      <= centre;
                            reversals <= '0;
                        end else if (update_now) begin
                            test_votes <= test_votes + 2'd1;
                            if (test_votes == 2'd1) begin
                                fine <= test_low;
                            end else if (test_votes == 2'd3) begin
                                testing <= 1'b0;
                                fine    <= centre;
                                state   <= ST_LOCKED;
                                locked  <= 1'b1;
                            end
                        end
                    end else begin
                        if (move_up) begin
                            if (fine == FINE_MAX) begin
                                coarse <= coarse - 5'd1;
                                fine   <= FINE_MAX - band;
                            end else begin
                                fine <= fine + 6'd1;
                            end
                        end else if (move_down) begin
                            if (fine == 6'd0) begin
                                coarse <= coarse + 5'd1;
                                fine   <= band;
                            end else begin
                                fine <= fine - 6'd1;
                            end
                        end

                        if (move_up || move_down) begin
                            have_dir <= 1'b1;
                            last_up  <= move_up;
                            if (reversal)
                                one_way <= 4'd1;
                            else if (one_way != 4'hF)
                                one_way <= one_way + 4'd1;
                        end

                        // reversals only count with the window held
                        if (!in_window)
                            reversals <= '0;
                        else if (reversal && reversals != 4'hF)
                            reversals <= reversals + 4'd1;

                        if (test_start) begin
                            testing    <= 1'b1;
                            test_votes <= '0;
                            centre     <= centre_next;
                            fine       <= test_high;
                        end
                    end
                end

                default: state <= ST_RESET;
            endcase
        end
    end

endmodule
