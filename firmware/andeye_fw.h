/* andeye slice firmware */
#ifndef ANDEYE_FW_H
#define ANDEYE_FW_H

#include <stdint.h>

/* return codes */
#define ANDEYE_OK 0
#define ANDEYE_FLAGGED 1
#define ANDEYE_RETRAINED 2
#define ANDEYE_ERR_ARGUMENT (-1)
#define ANDEYE_ERR_NO_ANSWER (-2)
#define ANDEYE_ERR_STUCK (-3)
#define ANDEYE_ERR_FAILED (-4)
#define ANDEYE_ERR_UNLOCKED (-5)
#define ANDEYE_ERR_BURST (-6)

/* defaults */
#define ANDEYE_DWELL 64
#define ANDEYE_TIMEOUT 8192
#define ANDEYE_SETTLE 24
#define ANDEYE_BURST_PERIOD 2048
#define ANDEYE_PROBE_MARGIN 3
#define ANDEYE_UI_CODES 32
#define ANDEYE_POLL_CYCLES 256
#define ANDEYE_RESET_POLLS 8
#define ANDEYE_WATCH_CYCLES 1024
#define ANDEYE_DRIFT_ERRORS 4

#define ANDEYE_SLICERS 6

struct andeye_io {
    void *context;
    uint32_t (*read)(void *context, uint32_t address);
    void (*write)(void *context, uint32_t address, uint32_t value);
    void (*wait)(void *context, uint32_t cycles);
};

struct andeye_config {
    uint32_t dwell;
    uint32_t timeout;
    uint32_t settle;
    uint32_t burst_period;
    uint32_t probe_margin;
    uint32_t ui_codes;
    uint32_t poll_cycles;
    uint32_t watch_cycles;
    uint32_t drift_errors;
};

struct andeye_slice {
    struct andeye_io io;
    struct andeye_config config;
    uint32_t status;
    uint32_t thresholds[ANDEYE_SLICERS];
    uint32_t delay;
    uint32_t vernier;
    uint32_t unreachable;
    uint32_t timed_out;
    uint32_t clipped;
    uint32_t flagged;
    uint32_t baseline_errors;
    uint32_t window_errors;
    uint32_t polls;
    uint32_t trainings;
};

void andeye_defaults(struct andeye_config *config);
uint32_t andeye_burst_cycles(const struct andeye_config *config);
uint32_t andeye_training_polls(const struct andeye_config *config);
int andeye_bring_up(struct andeye_slice *slice);
int andeye_service(struct andeye_slice *slice);
const char *andeye_result_name(int code);

#endif
