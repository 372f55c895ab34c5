// andeye training logic
module andeye_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        por_n,
    input  logic [23:0] q,
    input  logic        bus_wr,
    input  logic [7:0]  bus_addr,
    input  logic [31:0] bus_wdata,
    output logic [31:0] bus_rdata,
    output logic [41:0] th_code,
    output logic [5:0]  dly_gray,
    output logic [2:0]  dly_vgray,
    output logic [31:0] word,
    output logic        word_valid,
    output logic        burst
);
    logic        start;
    logic        soft_reset;
    logic        clear_counts;
    logic        mission_en;
    logic        manual;
    logic        write_delay;
    logic [5:0]  write_code;
    logic [6:0]  write_value;
    logic [2:0]  write_vernier;
    logic [9:0]  dwell_cycles;
    logic [15:0] timeout;
    logic [15:0] period;
    logic [7:0]  margin;
    logic [6:0]  ui_codes;
    logic [7:0]  settle;
    logic [31:0] status;
    logic [5:0]  step;
    logic [2:0]  vernier;
    logic [9:0]  placement;
    logic [71:0] errors;
    logic [31:0] prbs_errors;
    logic [29:0] halfwidth;
    logic [5:0]  delay_half;
    logic        seed;
    logic        count;
    logic        clear;
    logic        payload;
    logic [6:0]  even_state;
    logic [6:0]  odd_state;
    logic [2:0]  even_symbol_errors;
    logic [2:0]  odd_symbol_errors;
    logic [3:0]  symbol_errors;
    logic        counting;
    logic [8:0]  low_sum;
    logic        upper_full;
    logic        carry;
    logic [23:0] bits;

    regs registers (
        .clk(clk), .rst_n(rst_n), .por_n(por_n), .bus_wr(bus_wr), .bus_addr(bus_addr),
        .bus_wdata(bus_wdata), .bus_rdata(bus_rdata), .start(start), .soft_reset(soft_reset),
        .clear_counts(clear_counts), .mission_en(mission_en), .manual(manual),
        .write_delay(write_delay), .write_code(write_code), .write_value(write_value),
        .write_vernier(write_vernier), .dwell_cycles(dwell_cycles), .timeout(timeout),
        .period(period), .margin(margin), .ui_codes(ui_codes), .settle(settle),
        .status(status), .step(step), .vernier(vernier), .code(th_code), .errors(errors),
        .prbs_errors(prbs_errors), .halfwidth(halfwidth), .delay_half(delay_half),
        .placement(placement)
    );

    // Retime the slicer bits before the checkers, because the demultiplexers hold them for only
    // 2 ns about the clock edge, too short for the symbol check behind them.
    always_ff @(posedge clk)
        bits <= q;

    prbs_check even_check (
        .clk(clk), .rst_n(rst_n), .bits(bits[11:0]), .seed(seed), .count(count), .clear(clear),
        .errors(errors[35:0]), .symbol_errors(even_symbol_errors), .state(even_state)
    );

    prbs_check odd_check (
        .clk(clk), .rst_n(rst_n), .bits(bits[23:12]), .seed(seed), .count(count), .clear(clear),
        .errors(errors[71:36]), .symbol_errors(odd_symbol_errors), .state(odd_state)
    );

    train sequencer (
        .clk(clk), .rst_n(rst_n), .por_n(por_n), .start(start), .soft_reset(soft_reset),
        .mission_en(mission_en), .manual(manual), .write_delay(write_delay),
        .write_code(write_code), .write_value(write_value), .write_vernier(write_vernier),
        .dwell_cycles(dwell_cycles),
        .timeout(timeout), .period(period), .margin(margin), .ui_codes(ui_codes),
        .settle(settle), .errors(errors), .even_state(even_state), .odd_state(odd_state),
        .code(th_code), .step(step), .vernier(vernier), .seed(seed), .count(count),
        .clear(clear), .burst(burst), .payload(payload), .status(status),
        .halfwidth(halfwidth), .delay_half(delay_half), .place_report(placement)
    );

    demux2 words (
        .clk(clk), .rst_n(rst_n), .q(q), .odd_first(status[3]), .word(word),
        .word_valid(word_valid)
    );

    // register both banks' symbol errors ahead of the count
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            symbol_errors <= '0;
            counting <= 1'b0;
        end else begin
            symbol_errors <= 4'(even_symbol_errors) + 4'(odd_symbol_errors);
            counting <= payload;
        end
    end

    // Count payload symbol errors, saturating, in two parts: the low byte takes the errors and
    // its carry reaches the upper bits a cycle later. A full upper part holds the low byte at
    // its top instead of wrapping.
    assign low_sum = {1'b0, prbs_errors[7:0]} + 9'(symbol_errors);
    assign upper_full = &prbs_errors[31:8];

    always_ff @(posedge clk) begin
        if (!rst_n || clear_counts || soft_reset) begin
            prbs_errors <= '0;
            carry <= 1'b0;
        end else begin
            carry <= counting && low_sum[8] && !upper_full;
            if (counting)
                prbs_errors[7:0] <= low_sum[8] && upper_full ? 8'hff : low_sum[7:0];
            if (carry && !upper_full)
                prbs_errors[31:8] <= prbs_errors[31:8] + 24'd1;
        end
    end

    // Drive the pins from flops holding the Gray codes, so that a step moves one pin and no
    // decode glitch reaches the clock path. Only the power-on reset clears them.
    always_ff @(posedge clk) begin
        if (!por_n) begin
            dly_gray <= '0;
            dly_vgray <= 3'b110;
        end else begin
            dly_gray <= step ^ (step >> 1);
            dly_vgray <= vernier ^ (vernier >> 1);
        end
    end
endmodule
