/* andeye slice bring-up */
#include "andeye_fw.h"

#include <stddef.h>

#define CONTROL 0x00u
#define STATUS 0x04u
#define DELAY 0x08u
#define THRESHOLD0 0x0Cu
#define DWELL 0x24u
#define TIMEOUT 0x28u
#define BURST 0x2Cu
#define PRBS_ERRORS 0x48u
#define UI_CODES 0x4Cu
#define SETTLE 0x50u

#define START (1u << 0)
#define MISSION_EN (1u << 1)
#define SOFT_RESET (1u << 2)
#define CLEAR_COUNTS (1u << 4)

#define BUSY (1u << 0)
#define DONE (1u << 1)
#define LOCKED (1u << 2)
#define FAILED (1u << 4)
#define RESERVED 0xF0800000u

static uint32_t field(uint32_t status, unsigned shift)
{
    return (status >> shift) & 0x3Fu;
}

static uint32_t get(struct andeye_slice *slice, uint32_t address)
{
    return slice->io.read(slice->io.context, address);
}

static void put(struct andeye_slice *slice, uint32_t address, uint32_t value)
{
    slice->io.write(slice->io.context, address, value);
}

static int read_status(struct andeye_slice *slice)
{
    slice->status = get(slice, STATUS);
    slice->polls++;
    return (slice->status & RESERVED) ? ANDEYE_ERR_NO_ANSWER : ANDEYE_OK;
}

static int valid(const struct andeye_slice *slice)
{
    const struct andeye_config *c = &slice->config;

    if (!slice->io.read || !slice->io.write || !slice->io.wait)
        return 0;
    if (c->dwell == 0 || c->dwell > 4092 || c->dwell % 4)
        return 0;
    if (c->timeout == 0 || c->timeout > 0xFFFFu || c->settle == 0 || c->settle > 0xFFu)
        return 0;
    if (c->burst_period == 0 || c->burst_period > 0xFFFFu || c->probe_margin > 0xFFu)
        return 0;
    if (c->ui_codes == 0 || c->ui_codes > 63)
        return 0;
    return c->poll_cycles && c->poll_limit && c->watch_cycles;
}

static int reset_and_configure(struct andeye_slice *slice)
{
    const struct andeye_config *c = &slice->config;
    const uint32_t address[] = {DWELL, TIMEOUT, SETTLE, BURST, UI_CODES};
    const uint32_t value[] = {c->dwell, c->timeout, c->settle,
                              c->burst_period | c->probe_margin << 16, c->ui_codes};
    unsigned n;
    int rc;

    /* pulse soft reset and wait for the sequencer to go idle */
    put(slice, CONTROL, SOFT_RESET);
    for (n = 0;; n++) {
        if (n == ANDEYE_RESET_POLLS)
            return ANDEYE_ERR_STUCK;
        slice->io.wait(slice->io.context, c->poll_cycles);
        rc = read_status(slice);
        if (rc)
            return rc;
        if (!(slice->status & BUSY))
            break;
    }

    /* write the configuration and read it back */
    for (n = 0; n < sizeof address / sizeof address[0]; n++)
        put(slice, address[n], value[n]);
    for (n = 0; n < sizeof address / sizeof address[0]; n++)
        if (get(slice, address[n]) != value[n])
            return ANDEYE_ERR_NO_ANSWER;
    return ANDEYE_OK;
}

static void read_results(struct andeye_slice *slice)
{
    unsigned s;

    slice->unreachable = field(slice->status, 5);
    slice->timed_out = field(slice->status, 11);
    slice->clipped = field(slice->status, 17);
    slice->flagged |= slice->unreachable | slice->timed_out;
    for (s = 0; s < ANDEYE_SLICERS; s++)
        slice->thresholds[s] = get(slice, THRESHOLD0 + 4 * s) & 0x7Fu;
    slice->delay = get(slice, DELAY) & 0x3Fu;
}

static uint32_t count_window(struct andeye_slice *slice)
{
    put(slice, CONTROL, MISSION_EN | CLEAR_COUNTS);
    slice->io.wait(slice->io.context, slice->config.watch_cycles);
    return get(slice, PRBS_ERRORS);
}

static int train(struct andeye_slice *slice)
{
    uint32_t n;
    int rc;

    /* start and poll until the sequencer is idle with a result */
    put(slice, CONTROL, START);
    slice->trainings++;
    for (n = 0;; n++) {
        if (n == slice->config.poll_limit)
            return ANDEYE_ERR_STUCK;
        slice->io.wait(slice->io.context, slice->config.poll_cycles);
        rc = read_status(slice);
        if (rc)
            return rc;
        if (!(slice->status & BUSY) && (slice->status & (DONE | FAILED)))
            break;
    }

    read_results(slice);
    if (slice->status & FAILED)
        return ANDEYE_ERR_FAILED;
    if (!(slice->status & LOCKED))
        return ANDEYE_ERR_UNLOCKED;

    /* enter mission mode and take the error count of a healthy window */
    put(slice, CONTROL, MISSION_EN);
    slice->baseline_errors = count_window(slice);
    return slice->flagged ? ANDEYE_FLAGGED : ANDEYE_OK;
}

void andeye_defaults(struct andeye_config *config)
{
    config->dwell = ANDEYE_DWELL;
    config->timeout = ANDEYE_TIMEOUT;
    config->settle = ANDEYE_SETTLE;
    config->burst_period = ANDEYE_BURST_PERIOD;
    config->probe_margin = ANDEYE_PROBE_MARGIN;
    config->ui_codes = ANDEYE_UI_CODES;
    config->poll_cycles = ANDEYE_POLL_CYCLES;
    config->poll_limit = ANDEYE_POLL_LIMIT;
    config->watch_cycles = ANDEYE_WATCH_CYCLES;
    config->drift_errors = ANDEYE_DRIFT_ERRORS;
}

int andeye_bring_up(struct andeye_slice *slice)
{
    int rc;

    if (!slice || !valid(slice))
        return ANDEYE_ERR_ARGUMENT;
    slice->flagged = 0;
    slice->polls = 0;
    slice->trainings = 0;

    rc = reset_and_configure(slice);
    if (rc)
        return rc;
    return train(slice);
}

int andeye_service(struct andeye_slice *slice)
{
    uint32_t errors;
    int rc;

    if (!slice || !valid(slice))
        return ANDEYE_ERR_ARGUMENT;
    slice->polls = 0;
    slice->window_errors = 0;

    /* keep flags that the mission loop raised */
    rc = read_status(slice);
    if (rc)
        return rc;
    read_results(slice);

    /* retrain on a lost lock or on payload errors above the healthy window's */
    if (!(slice->status & BUSY) && (slice->status & DONE) && (slice->status & LOCKED)) {
        errors = count_window(slice);
        slice->window_errors = errors;
        if (errors <= slice->baseline_errors ||
            errors - slice->baseline_errors <= slice->config.drift_errors)
            return ANDEYE_OK;
    }
    rc = train(slice);
    return rc < 0 ? rc : ANDEYE_RETRAINED;
}

const char *andeye_result_name(int code)
{
    switch (code) {
    case ANDEYE_OK:
        return "ok";
    case ANDEYE_FLAGGED:
        return "flagged";
    case ANDEYE_RETRAINED:
        return "retrained";
    case ANDEYE_ERR_ARGUMENT:
        return "argument";
    case ANDEYE_ERR_NO_ANSWER:
        return "no_answer";
    case ANDEYE_ERR_STUCK:
        return "stuck";
    case ANDEYE_ERR_FAILED:
        return "failed";
    case ANDEYE_ERR_UNLOCKED:
        return "unlocked";
    default:
        return "unknown";
    }
}
