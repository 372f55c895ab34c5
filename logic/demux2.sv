// Word demux and decode
module demux2 (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [23:0] q,
    input  logic        odd_first,
    output logic [31:0] word,
    output logic        word_valid
);
    logic        phase;
    logic [23:0] held;
    logic [47:0] pair;

    // pair two cycles on the toggle enable
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            phase <= 1'b0;
            held <= '0;
            pair <= '0;
            word_valid <= 1'b0;
        end else begin
            phase <= ~phase;
            word_valid <= phase;
            if (phase)
                pair <= {held, q};
            else
                held <= q;
        end
    end

    // decode sixteen symbols in time order, the first in the MSBs
    for (genvar n = 0; n < 16; n++) begin : g_symbol
        localparam int CYCLE = n / 8;
        localparam int SAMPLE = (n % 8) / 2;
        localparam int LATER = n % 2;
        logic [23:0] bits;
        logic [11:0] bank;
        /* verilator lint_off UNUSEDSIGNAL */
        logic        bubble;
        /* verilator lint_on UNUSEDSIGNAL */

        assign bits = CYCLE == 0 ? pair[47:24] : pair[23:0];
        assign bank = (LATER == 1) != odd_first ? bits[23:12] : bits[11:0];
        pam4_decode decode (.thermo({bank[8 + SAMPLE], bank[4 + SAMPLE], bank[SAMPLE]}),
                            .gray(word[31 - 2 * n -: 2]), .bubble(bubble));
    end
endmodule
