// Logic reset testbench
`timescale 1ns / 1ps
module logic_reset;
    localparam int RESET_CYCLES = 3;
    localparam int LAST_ADDRESS = 8'h5C;
    localparam int HOLD_CYCLES = 2;
    localparam int PASSES = 2;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        por_n;
    logic [23:0] q;
    logic        bus_wr;
    logic [7:0]  bus_addr;
    logic [31:0] bus_wdata;
    logic [31:0] bus_rdata;
    logic [41:0] th_code;
    logic [5:0]  dly_gray;
    logic [2:0]  dly_vgray;
    logic [31:0] word;
    logic        word_valid;
    logic        burst;
    integer      seed = 1;
    integer      unknowns = 0;
    integer      checks = 0;
    integer      cycle = 0;

    andeye_logic dut (
        .clk(clk), .rst_n(rst_n), .por_n(por_n), .q(q), .bus_wr(bus_wr), .bus_addr(bus_addr),
        .bus_wdata(bus_wdata), .bus_rdata(bus_rdata), .th_code(th_code), .dly_gray(dly_gray),
        .dly_vgray(dly_vgray), .word(word), .word_valid(word_valid), .burst(burst)
    );

    always #2 clk = ~clk;

    // count bits that are x or z
    function automatic integer unknown_bits(input logic [127:0] value, input integer width);
        integer n;
        n = 0;
        for (int i = 0; i < width; i++)
            if (value[i] !== 1'b0 && value[i] !== 1'b1)
                n++;
        return n;
    endfunction

    task automatic check_outputs;
        integer found;
        found = unknown_bits({th_code, dly_gray, dly_vgray, word, word_valid, burst}, 85)
              + unknown_bits({96'd0, bus_rdata}, 32);
        checks++;
        if (found != 0)
            $display("logic_reset: cycle %0d after reset, %0d unknown output bits", cycle, found);
        unknowns += found;
    endtask

    initial begin
        // hold reset with unknown inputs
        $display("logic_reset: %0d reset cycles with x on q and the bus", RESET_CYCLES);
        rst_n = 1'b0;
        por_n = 1'b0;
        q = 'x;
        bus_wr = 1'bx;
        bus_addr = 'x;
        bus_wdata = 'x;
        repeat (RESET_CYCLES) @(negedge clk);

        // Release it, drive random slicer bits and bus data, and read every address and one
        // unused address in turn, each held over two edges. Every output is checked every
        // cycle, so each address's read data is seen once it has passed both read registers.
        rst_n = 1'b1;
        por_n = 1'b1;
        bus_wr = 1'b0;
        $display("logic_reset: checking every output while reading addresses 0 to 0x%0h, %0d passes",
                 LAST_ADDRESS + 4, PASSES);
        for (int pass = 0; pass < PASSES; pass++)
            for (int address = 0; address <= LAST_ADDRESS + 4; address += 4)
                for (int hold = 0; hold < HOLD_CYCLES; hold++) begin
                    bus_addr = 8'(address);
                    q = 24'($random(seed));
                    bus_wdata = $random(seed);
                    check_outputs();
                    cycle++;
                    @(negedge clk);
                end
        $display("logic_reset: %0d output checks", checks);
        $display("unknown bits %0d", unknowns);
        $finish;
    end
endmodule
