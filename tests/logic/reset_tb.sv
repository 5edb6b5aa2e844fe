`timescale 1ps/1ps

// Reset test: every controller output must be 0 or 1 while and after rst_n is low
module reset_tb;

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

    always #1250 lclk = ~lclk;
    always #5000 pclk = ~pclk;

    int unknown_outputs = 0;
    int checks = 0;

    // one check of the whole output set, every APB address
    task automatic check_outputs(input string when);
        logic [7:0] address;
        logic [31:0] seen;
        logic [52:0] all_outputs;
        for (int index = 0; index < 6; index++) begin
            address = 8'(4 * index);
            paddr = address;
            #1;
            seen = prdata;
            checks++;
            // Icarus 13 reports $isunknown of a concatenation as 1, so the
            // outputs are gathered into one vector and reduced.
            all_outputs = {seen, pready, coarse, fine, ldo_en, dac_en,
                           locked, lol, cal_fail};
            if ((^all_outputs) === 1'bx) begin
                unknown_outputs++;
                $display("unknown output %s, paddr %h: prdata %b pready %b coarse %b fine %b ldo_en %b dac_en %b locked %b lol %b cal_fail %b",
                         when, address, seen, pready, coarse, fine, ldo_en,
                         dac_en, locked, lol, cal_fail);
            end
        end
        paddr = 8'h00;
    endtask

    initial begin
        // during reset, before any clock edge
        #10 rst_n = 1'b0;
        #100;
        check_outputs("in reset before clocks");

        // during reset, with clocks running
        #50000;
        check_outputs("in reset with clocks");

        // after release, with the controller idle
        rst_n = 1'b1;
        #50000;
        check_outputs("after release");

        if (checks != 18) unknown_outputs++;
        $display("unknown_outputs = %0d", unknown_outputs);
        if (unknown_outputs != 0) $fatal(1, "reset test failed");
        $finish;
    end

endmodule
