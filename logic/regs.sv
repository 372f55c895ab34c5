// Register block
module regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        por_n,
    input  logic        bus_wr,
    input  logic [7:0]  bus_addr,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [31:0] bus_wdata,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [31:0] bus_rdata,
    output logic        start,
    output logic        soft_reset,
    output logic        clear_counts,
    output logic        mission_en,
    output logic        manual,
    output logic        write_delay,
    output logic [5:0]  write_code,
    output logic [6:0]  write_value,
    output logic [2:0]  write_vernier,
    output logic [9:0]  dwell_cycles,
    output logic [15:0] timeout,
    output logic [15:0] period,
    output logic [7:0]  margin,
    output logic [6:0]  ui_codes,
    output logic [7:0]  settle,
    input  logic [31:0] status,
    input  logic [5:0]  step,
    input  logic [2:0]  vernier,
    input  logic [41:0] code,
    input  logic [71:0] errors,
    input  logic [31:0] prbs_errors,
    input  logic [29:0] halfwidth,
    input  logic [5:0]  delay_half,
    input  logic [9:0]  placement
);
    localparam logic [7:0] CONTROL = 8'h00;
    localparam logic [7:0] STATUS = 8'h04;
    localparam logic [7:0] DELAY = 8'h08;
    localparam logic [7:0] DWELL = 8'h24;
    localparam logic [7:0] TIMEOUT = 8'h28;
    localparam logic [7:0] BURST = 8'h2C;
    localparam logic [7:0] PRBS_ERRORS = 8'h48;
    localparam logic [7:0] UI_CODES = 8'h4C;
    localparam logic [7:0] SETTLE = 8'h50;
    localparam logic [7:0] HALFWIDTH = 8'h54;
    localparam logic [7:0] DELAY_HALF = 8'h58;
    localparam logic [7:0] PLACEMENT = 8'h5C;

    logic        control_write;
    logic [7:0]  read_address;
    logic [31:0] selected;

    // register the self-clearing strobes and code writes
    assign control_write = bus_wr && bus_addr == CONTROL;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            start <= 1'b0;
            soft_reset <= 1'b0;
            clear_counts <= 1'b0;
            write_delay <= 1'b0;
            write_code <= '0;
            write_value <= '0;
            write_vernier <= '0;
        end else begin
            start <= control_write && bus_wdata[0];
            soft_reset <= control_write && bus_wdata[2];
            clear_counts <= control_write && bus_wdata[4];
            write_delay <= bus_wr && bus_addr == DELAY;
            for (int s = 0; s < 6; s++)
                write_code[s] <= bus_wr && bus_addr == 8'h0C + 8'(4 * s);
            write_value <= bus_wdata[6:0];
            write_vernier <= bus_wdata[10:8];
        end
    end

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            mission_en <= 1'b0;
            manual <= 1'b0;
        end else if (control_write) begin
            mission_en <= bus_wdata[1];
            manual <= bus_wdata[3];
        end
    end

    // Reset the configuration on the power-on reset only, so that a functional reset leaves
    // the trained lane's settings for the next training.
    always_ff @(posedge clk) begin
        if (!por_n) begin
            dwell_cycles <= 10'd16;
            timeout <= 16'd8192;
            period <= 16'd2048;
            margin <= 8'd3;
            ui_codes <= 7'd32;
            settle <= 8'd24;
        end else if (bus_wr) begin
            case (bus_addr)
                DWELL: dwell_cycles <= bus_wdata[11:2];
                TIMEOUT: timeout <= bus_wdata[15:0];
                BURST: begin
                    period <= bus_wdata[15:0];
                    margin <= bus_wdata[23:16];
                end
                UI_CODES: ui_codes <= bus_wdata[6:0];
                SETTLE: settle <= bus_wdata[7:0];
                default: ;
            endcase
        end
    end

    // Register the read address and the read data. The host holds bus_addr over two rising
    // edges, so the path from the read address to the data register gets two cycles.
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            read_address <= STATUS;
            bus_rdata <= '0;
        end else begin
            read_address <= bus_addr;
            bus_rdata <= selected;
        end
    end

    // select without side effects, one flat multiplexer
    always_comb begin
        case (read_address)
            CONTROL: selected = {28'd0, manual, 1'b0, mission_en, 1'b0};
            STATUS: selected = status;
            DELAY: selected = {21'd0, vernier, 2'd0, step};
            8'h0C: selected = {25'd0, code[6:0]};
            8'h10: selected = {25'd0, code[13:7]};
            8'h14: selected = {25'd0, code[20:14]};
            8'h18: selected = {25'd0, code[27:21]};
            8'h1C: selected = {25'd0, code[34:28]};
            8'h20: selected = {25'd0, code[41:35]};
            DWELL: selected = {20'd0, dwell_cycles, 2'b00};
            TIMEOUT: selected = {16'd0, timeout};
            BURST: selected = {8'd0, margin, period};
            8'h30: selected = {20'd0, errors[11:0]};
            8'h34: selected = {20'd0, errors[23:12]};
            8'h38: selected = {20'd0, errors[35:24]};
            8'h3C: selected = {20'd0, errors[47:36]};
            8'h40: selected = {20'd0, errors[59:48]};
            8'h44: selected = {20'd0, errors[71:60]};
            PRBS_ERRORS: selected = prbs_errors;
            UI_CODES: selected = {25'd0, ui_codes};
            SETTLE: selected = {24'd0, settle};
            HALFWIDTH: selected = {2'd0, halfwidth};
            DELAY_HALF: selected = {26'd0, delay_half};
            PLACEMENT: selected = {22'd0, placement};
            default: selected = '0;
        endcase
    end
endmodule
