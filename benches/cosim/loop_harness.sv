`timescale 1ps/1ps

// Controller wrapper for d_cosim: the ports are plain scalars and buses in the
// order the demo deck wires them, and a small APB sequencer starts the loop
// warm from the preset codes once rst_n rises. Every lclk cycle it appends the
// state, codes, locked, the detector's vote and the sign test's flag to
// TRACE_FILE and flushes it, so a run stopped early still leaves its trace.
module loop_harness #(
    parameter int PRESET_COARSE = 16,
    parameter int PRESET_FINE   = 32,
    parameter int WAIT_CYCLES   = 4,
    parameter int BAND_OFFSET   = 24,
    parameter     TRACE_FILE    = "loop_trace.txt"
) (
    input  logic       lclk,
    input  logic       pclk,
    input  logic       rst_n,
    input  logic       bbpd,
    input  logic       fld2,
    input  logic       fld3,
    input  logic       fld5,
    input  logic       act,
    output logic [4:0] coarse,
    output logic [5:0] fine,
    output logic       ldo_en,
    output logic       dac_en,
    output logic       locked,
    output logic       lol,
    output logic       cal_fail,
    output logic [2:0] state
);

    logic        psel, penable, pwrite;
    logic [7:0]  paddr;
    logic [31:0] pwdata, prdata;
    logic        pready;

    dll_ctrl ctrl (
        .lclk(lclk), .pclk(pclk), .rst_n(rst_n),
        .bbpd(bbpd), .fld({fld2, fld3, fld5}), .act(act),
        .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr),
        .pwdata(pwdata), .prdata(prdata), .pready(pready),
        .coarse(coarse), .fine(fine), .ldo_en(ldo_en), .dac_en(dac_en),
        .locked(locked), .lol(lol), .cal_fail(cal_fail)
    );

    assign state = ctrl.state;

    // trace
    // The row is written 1 ps after the lclk edge, once the edge's register updates are in.
    integer trace;

    initial begin
        trace = $fopen(TRACE_FILE, "w");
        if (trace == 0) $fatal(1, "loop_harness: can't open %s", TRACE_FILE);
        $fwrite(trace, "time_ps state coarse fine locked early testing\n");
        $fflush(trace);
    end

    always @(posedge lclk) begin
        #1;
        $fwrite(trace, "%0d %0d %0d %0d %0d %0d %0d\n", $time, state, coarse, fine, locked, bbpd, ctrl.testing);
        $fflush(trace);
    end

    // warm start writes
    localparam int WRITES = 4;

    logic [7:0]  write_addr [WRITES];
    logic [31:0] write_data [WRITES];

    assign write_addr[0] = 8'h04;
    assign write_data[0] = {18'd0, 6'(PRESET_FINE), 3'd0, 5'(PRESET_COARSE)};
    assign write_addr[1] = 8'h08;
    assign write_data[1] = 32'(WAIT_CYCLES);
    assign write_addr[2] = 8'h0C;
    assign write_data[2] = 32'(BAND_OFFSET);
    assign write_addr[3] = 8'h00;
    assign write_data[3] = 32'h3;

    // A write whose register already holds the value (BAND at its reset value,
    // say) is left out: each write costs two pclk cycles, 5 ns of the settling
    // run before START. The control write that starts the loop always goes.
    function automatic logic needed(input logic [2:0] k);
        case (k)
            3'd0:    needed = {ctrl.preset_fine, ctrl.preset_coarse} != {6'(PRESET_FINE), 5'(PRESET_COARSE)};
            3'd1:    needed = ctrl.wait_cycles != 10'(WAIT_CYCLES);
            3'd2:    needed = ctrl.band_offset != 6'(BAND_OFFSET);
            default: needed = 1'b1;
        endcase
    endfunction

    // The controller's own pclk reset synchroniser releases on the second edge
    // after rst_n. The sequencer idles for one edge, so its first setup phase
    // follows the second edge and the first write lands on the fourth, two
    // edges after the release.
    localparam logic [1:0] IDLE_EDGES = 2'd1;
    logic [1:0] idle;
    logic [2:0] index;

    // the first write from k on that is needed, or WRITES
    function automatic logic [2:0] first_needed(input logic [2:0] k);
        first_needed = 3'(WRITES);
        for (int j = WRITES - 1; j >= 0; j--)
            if (j >= k && needed(3'(j))) first_needed = 3'(j);
    endfunction

    always_ff @(posedge pclk or negedge rst_n) begin
        if (!rst_n) begin
            idle    <= '0;
            index   <= '0;
            psel    <= 1'b0;
            penable <= 1'b0;
            pwrite  <= 1'b0;
            paddr   <= '0;
            pwdata  <= '0;
        end else if (idle != IDLE_EDGES) begin
            idle <= idle + 2'd1;
        end else if (!psel || penable) begin : setup_phase
            // setup phase of the next write, back to back
            logic [2:0] next;
            next = first_needed(index);
            penable <= 1'b0;
            if (next != 3'(WRITES)) begin
                psel   <= 1'b1;
                pwrite <= 1'b1;
                paddr  <= write_addr[next];
                pwdata <= write_data[next];
                index  <= next + 3'd1;
            end else begin
                psel   <= 1'b0;
                pwrite <= 1'b0;
            end
        end else begin
            penable <= 1'b1;
        end
    end

endmodule
