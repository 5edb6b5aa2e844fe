`timescale 1ps/1ps
// Drives loop_harness with free-running clocks and no detector activity, and
// prints when the controller leaves reset and what its registers hold.
module harness_tb #(
    parameter int PRESET_COARSE = 16,
    parameter int PRESET_FINE   = 32,
    parameter int WAIT_CYCLES   = 4,
    parameter int BAND_OFFSET   = 24
);
    logic lclk = 0, pclk = 0, rst_n;
    logic [4:0] coarse;
    logic [5:0] fine;
    logic ldo_en, dac_en, locked, lol, cal_fail;
    logic [2:0] state;

    always #833 lclk = ~lclk;
    always #1250 pclk = ~pclk;
    initial begin
        #1 rst_n = 0;
        #999 rst_n = 1;
    end

    loop_harness #(.PRESET_COARSE(PRESET_COARSE), .PRESET_FINE(PRESET_FINE), .WAIT_CYCLES(WAIT_CYCLES),
                   .BAND_OFFSET(BAND_OFFSET), .TRACE_FILE("harness_trace.txt")) h (.lclk(lclk), .pclk(pclk), .rst_n(rst_n), .bbpd(1'b0), .fld2(1'b0), .fld3(1'b0),
                    .fld5(1'b1), .act(lclk), .coarse(coarse), .fine(fine), .ldo_en(ldo_en), .dac_en(dac_en),
                    .locked(locked), .lol(lol), .cal_fail(cal_fail), .state(state));

    initial begin
        wait (state != 3'd0);
        $display("start_ps = %0d", $time);
        $display("writes = %0d", h.index);
        $display("preset = %0d %0d", h.ctrl.preset_coarse, h.ctrl.preset_fine);
        $display("wait = %0d", h.ctrl.wait_cycles);
        $display("band = %0d", h.ctrl.band_offset);
        $finish;
    end
    initial #200000 begin
        $display("no start");
        $finish;
    end
endmodule
