// Delay pin toggles at gate level
`timescale 1ns / 1ps
module logic_gates;
    localparam logic [7:0] CONTROL = 8'h00;
    localparam logic [7:0] DELAY = 8'h08;
    localparam logic [31:0] MANUAL = 32'h8;
    localparam int RESET_CYCLES = 3;
    localparam int STEP_CYCLES = 8;
    localparam int READ_CYCLES = 3;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        por_n = 1'b0;
    logic [23:0] q = '0;
    logic        bus_wr = 1'b0;
    logic [7:0]  bus_addr = '0;
    logic [31:0] bus_wdata = '0;
    `include "logic_gates_pins.svh"

    logic [`DLY_WIDTH-1:0] last;
    integer toggles = 0;
    integer steps = 0;
    integer single = 0;
    integer unknown = 0;
    integer wrong_value = 0;
    logic [5:0] phase = '0;
    logic [2:0] vernier = '0;

    andeye_logic dut (.*);

    always #2 clk = ~clk;

    // Count bits by hand, because $countones and $isunknown miscount in this Icarus (13.0).
    function automatic integer ones(input logic [`DLY_WIDTH-1:0] value);
        integer n;
        n = 0;
        for (int i = 0; i < `DLY_WIDTH; i++)
            n += value[i] === 1'b1;
        return n;
    endfunction

    function automatic logic unknown_bits(input logic [`DLY_WIDTH-1:0] value);
        return ^value === 1'bx;
    endfunction

    // count every pin change, glitches included
    always @(`DLY_PINS) begin
        toggles += ones(`DLY_PINS ^ last);
        last = `DLY_PINS;
    end

    task automatic write(input logic [7:0] address, input logic [31:0] data);
        bus_wr = 1'b1;
        bus_addr = address;
        bus_wdata = data;
        @(negedge clk);
        bus_wr = 1'b0;
    endtask

    task automatic read(input logic [7:0] address, output logic [31:0] data);
        bus_addr = address;
        repeat (READ_CYCLES) @(negedge clk);
        data = bus_rdata;
    endtask

    // write one delay value and count the pin toggles until it has settled
    task automatic step_to(input string what, input int from, input int to);
        last = `DLY_PINS;
        toggles = 0;
        write(DELAY, {21'd0, vernier, 2'd0, phase});
        repeat (STEP_CYCLES) @(negedge clk);
        steps++;
        if (toggles == 1 && !unknown_bits(`DLY_PINS))
            single++;
        else
            $display("logic_gates: %s %0d to %0d toggled %0d pins, pins %b", what, from, to,
                     toggles, `DLY_PINS);
        if (unknown_bits(`DLY_PINS))
            unknown++;
`ifdef HAS_GRAY
        if (dly_gray !== (phase ^ (phase >> 1))) begin
            wrong_value++;
            $display("logic_gates: phase %0d reads %b on dly_gray", phase, dly_gray);
        end
`endif
    endtask

    initial begin
        logic [31:0] delay;

        // reset, then manual mode
        repeat (RESET_CYCLES) @(negedge clk);
        rst_n = 1'b1;
        por_n = 1'b1;
        write(CONTROL, MANUAL);
        repeat (STEP_CYCLES) @(negedge clk);

        // keep the vernier where reset left it while the phase moves
        read(DELAY, delay);
        vernier = delay[10:8];
        phase = delay[5:0];
        $display("logic_gates: delay register 0x%03h after reset, pins %b", delay[10:0],
                 `DLY_PINS);

        // step the phase up and down its range
        for (int k = 1; k <= 63; k++) begin
            phase = 6'(k);
            step_to("phase", k - 1, k);
        end
        for (int k = 62; k >= 0; k--) begin
            phase = 6'(k);
            step_to("phase", k + 1, k);
        end
        $display("phase steps %0d single %0d", steps, single);

        // step the vernier home, up to 7 and back
`ifdef HAS_VERNIER
        steps = 0;
        single = 0;
        while (vernier != 0) begin
            vernier--;
            step_to("vernier", vernier + 1, vernier);
        end
        for (int k = 1; k <= 7; k++) begin
            vernier = 3'(k);
            step_to("vernier", k - 1, k);
        end
        for (int k = 6; k >= 0; k--) begin
            vernier = 3'(k);
            step_to("vernier", k + 1, k);
        end
        $display("vernier steps %0d single %0d", steps, single);
`endif
        $display("unknown pins %0d wrong values %0d", unknown, wrong_value);
        $finish;
    end
endmodule
