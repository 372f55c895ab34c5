// Verilated logic, C entry points
#include <cstdint>
#include "Vandeye_logic.h"
#include "Vandeye_logic___024root.h"
#include "verilated.h"

struct Handle {
    VerilatedContext context;
    Vandeye_logic *top;
};

extern "C" {

void *al_new(void) {
    Handle *h = new Handle;
    h->top = new Vandeye_logic(&h->context);
    h->top->clk = 0;
    h->top->rst_n = 0;
    h->top->por_n = 0;
    h->top->eval();
    return h;
}

void al_free(void *p) {
    Handle *h = static_cast<Handle *>(p);
    h->top->final();
    delete h->top;
    delete h;
}

// inputs held until the next call
void al_inputs(void *p, uint32_t q, int rst_n, int por_n, int wr, uint32_t addr,
               uint32_t wdata) {
    Vandeye_logic *t = static_cast<Handle *>(p)->top;
    t->q = q & 0xFFFFFFu;
    t->rst_n = rst_n ? 1 : 0;
    t->por_n = por_n ? 1 : 0;
    t->bus_wr = wr ? 1 : 0;
    t->bus_addr = addr & 0xFFu;
    t->bus_wdata = wdata;
    t->eval();
}

// one rising edge, then the outputs settle
void al_tick(void *p) {
    Vandeye_logic *t = static_cast<Handle *>(p)->top;
    t->clk = 1;
    t->eval();
    t->clk = 0;
    t->eval();
}

// outputs: th_code low, th_code high, dly_gray, word, word_valid, burst, bus_rdata, dly_vgray
void al_outputs(void *p, uint32_t *out) {
    Vandeye_logic *t = static_cast<Handle *>(p)->top;
    uint64_t th = t->th_code;
    out[0] = static_cast<uint32_t>(th);
    out[1] = static_cast<uint32_t>(th >> 32);
    out[2] = t->dly_gray;
    out[3] = t->word;
    out[4] = t->word_valid;
    out[5] = t->burst;
    out[6] = t->bus_rdata;
    out[7] = t->dly_vgray;
}

// inside the logic, without a bus cycle: status, then the error counts low word first
void al_peek(void *p, uint32_t *out) {
    Vandeye_logic___024root *r = static_cast<Handle *>(p)->top->rootp;
    out[0] = r->andeye_logic__DOT__status;
    for (int k = 0; k < 3; k++)
        out[k + 1] = r->andeye_logic__DOT__errors[k];
}

}
