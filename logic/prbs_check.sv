// PRBS7 checker of one bank
module prbs_check (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [11:0] bits,
    input  logic        seed,
    input  logic        count,
    input  logic        clear,
    output logic [35:0] errors,
    output logic [2:0]  symbol_errors,
    output logic [6:0]  state
);
    logic [3:0]  msb;
    logic [3:0]  lsb;
    logic [6:0]  next;
    logic [11:0] expected;
    logic [3:0]  wrong;
    logic        counting;

    prbs7 predictor (.state(state), .msb(msb), .lsb(lsb), .next(next));

    // expected thermometer bits, slicer k deciding level > k
    assign expected = {msb & ~lsb, msb, msb | lsb};

    // flag wrong symbols, bubbles included
    for (genvar i = 0; i < 4; i++) begin : g_symbol
        logic [1:0] gray;
        logic       bubble;

        pam4_decode decode (.thermo({bits[8 + i], bits[4 + i], bits[i]}), .gray(gray),
                            .bubble(bubble));
        assign wrong[i] = bubble | (gray != {msb[i], lsb[i]});
    end

    assign symbol_errors = 3'(wrong[0]) + 3'(wrong[1]) + 3'(wrong[2]) + 3'(wrong[3]);

    // seed on the middle slicer, else free-run
    always_ff @(posedge clk) begin
        if (!rst_n)
            state <= '0;
        else if (seed)
            state <= {state[2:0], bits[4], bits[5], bits[6], bits[7]};
        else
            state <= next;
    end

    // register the count enable with the wrong decisions
    always_ff @(posedge clk) begin
        if (!rst_n)
            counting <= 1'b0;
        else
            counting <= count;
    end

    // count wrong decisions per slicer, saturating, a cycle after the bits
    for (genvar k = 0; k < 3; k++) begin : g_slicer
        logic [3:0]  miss;
        logic [2:0]  added;
        logic [12:0] sum;

        assign miss = bits[4 * k +: 4] ^ expected[4 * k +: 4];

        always_ff @(posedge clk) begin
            if (!rst_n)
                added <= '0;
            else
                added <= 3'(miss[0]) + 3'(miss[1]) + 3'(miss[2]) + 3'(miss[3]);
        end

        assign sum = {1'b0, errors[12 * k +: 12]} + 13'(added);

        always_ff @(posedge clk) begin
            if (!rst_n || clear)
                errors[12 * k +: 12] <= '0;
            else if (counting)
                errors[12 * k +: 12] <= sum[12] ? 12'hfff : sum[11:0];
        end
    end
endmodule
