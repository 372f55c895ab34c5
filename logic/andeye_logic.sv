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
    logic [9:0]  dwell_cycles;
    logic [15:0] timeout;
    logic [15:0] period;
    logic [7:0]  margin;
    logic [6:0]  ui_codes;
    logic [7:0]  settle;
    logic [31:0] status;
    logic [5:0]  step;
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
    logic [32:0] prbs_sum;

    regs registers (
        .clk(clk), .rst_n(rst_n), .bus_wr(bus_wr), .bus_addr(bus_addr), .bus_wdata(bus_wdata),
        .bus_rdata(bus_rdata), .start(start), .soft_reset(soft_reset),
        .clear_counts(clear_counts), .mission_en(mission_en), .manual(manual),
        .write_delay(write_delay), .write_code(write_code), .dwell_cycles(dwell_cycles), .timeout(timeout),
        .period(period), .margin(margin), .ui_codes(ui_codes), .settle(settle),
        .status(status), .step(step), .code(th_code), .errors(errors),
        .prbs_errors(prbs_errors), .halfwidth(halfwidth), .delay_half(delay_half)
    );

    prbs_check even_check (
        .clk(clk), .rst_n(rst_n), .bits(q[11:0]), .seed(seed), .count(count), .clear(clear),
        .errors(errors[35:0]), .symbol_errors(even_symbol_errors), .state(even_state)
    );

    prbs_check odd_check (
        .clk(clk), .rst_n(rst_n), .bits(q[23:12]), .seed(seed), .count(count), .clear(clear),
        .errors(errors[71:36]), .symbol_errors(odd_symbol_errors), .state(odd_state)
    );

    train sequencer (
        .clk(clk), .rst_n(rst_n), .por_n(por_n), .start(start), .soft_reset(soft_reset),
        .mission_en(mission_en), .manual(manual), .write_delay(write_delay),
        .write_code(write_code), .write_value(bus_wdata[6:0]), .dwell_cycles(dwell_cycles),
        .timeout(timeout), .period(period), .margin(margin), .ui_codes(ui_codes),
        .settle(settle), .errors(errors), .even_state(even_state), .odd_state(odd_state),
        .code(th_code), .step(step), .seed(seed), .count(count), .clear(clear),
        .burst(burst), .payload(payload), .status(status), .halfwidth(halfwidth),
        .delay_half(delay_half)
    );

    demux2 words (
        .clk(clk), .rst_n(rst_n), .q(q), .odd_first(status[3]), .word(word),
        .word_valid(word_valid)
    );

    // count payload symbol errors, saturating
    assign prbs_sum = {1'b0, prbs_errors} + 33'(even_symbol_errors) + 33'(odd_symbol_errors);

    always_ff @(posedge clk) begin
        if (!rst_n || clear_counts || soft_reset)
            prbs_errors <= '0;
        else if (payload)
            prbs_errors <= prbs_sum[32] ? 32'hffffffff : prbs_sum[31:0];
    end

    assign dly_gray = step ^ (step >> 1);
endmodule
