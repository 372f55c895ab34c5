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
#define MANUAL (1u << 3)
#define CLEAR_COUNTS (1u << 4)

#define BUSY (1u << 0)
#define DONE (1u << 1)
#define LOCKED (1u << 2)
#define FAILED (1u << 4)
#define PHASE_SHIFT 24
#define RESERVED 0xF0800000u

#define CONFIG_REGISTERS 5u

/* longest mission burst: nine counted points, a restoring point and the delay's walks */
#define BURST_POINTS 10u
#define BURST_COUNTS 9u
#define BURST_SPARE 198u

/*
 * Longest training, in points: nine trials at each of the 64 scan steps and at the placed
 * step, for each slicer a search past its time-out and the walks of 128 codes, the rescan and
 * the final check. A point lasts 7 cycles more than its settle and count, 2 more when seeded.
 */
#define TRAINING_POINTS (64u * 9u + 9u + 6u * 136u + 64u + 1u)
#define SEEDED_POINTS (64u * 9u + 9u + 6u + 64u + 1u)
#define POINT_CYCLES 7u
#define SEED_CYCLES 2u
#define TRAINING_SPARE (4u * 63u + 64u)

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

static uint64_t saturate(uint64_t value)
{
    return value > UINT32_MAX ? UINT32_MAX : value;
}

uint32_t andeye_burst_cycles(const struct andeye_config *config)
{
    return (uint32_t)saturate(BURST_POINTS * (uint64_t)config->settle
                              + BURST_COUNTS * (uint64_t)(config->dwell / 4u) + BURST_SPARE);
}

uint32_t andeye_training_polls(const struct andeye_config *config)
{
    uint64_t point = POINT_CYCLES + (uint64_t)config->settle + config->dwell / 4u;
    uint64_t cycles = TRAINING_POINTS * point + SEEDED_POINTS * SEED_CYCLES
                      + 6u * (uint64_t)config->timeout + TRAINING_SPARE;

    if (!config->poll_cycles)
        return 0;
    return (uint32_t)saturate(cycles / config->poll_cycles + 2u);
}

static int check(const struct andeye_slice *slice)
{
    const struct andeye_config *c = &slice->config;

    if (!slice->io.read || !slice->io.write || !slice->io.wait)
        return ANDEYE_ERR_ARGUMENT;
    if (c->dwell == 0 || c->dwell > 4092 || c->dwell % 4)
        return ANDEYE_ERR_ARGUMENT;
    if (c->timeout == 0 || c->timeout > 0xFFFFu || c->settle == 0 || c->settle > 0xFFu)
        return ANDEYE_ERR_ARGUMENT;
    if (c->burst_period == 0 || c->burst_period > 0xFFFFu || c->probe_margin > 0xFFu)
        return ANDEYE_ERR_ARGUMENT;
    if (c->ui_codes == 0 || c->ui_codes > 63)
        return ANDEYE_ERR_ARGUMENT;
    if (!c->poll_cycles || !c->watch_cycles)
        return ANDEYE_ERR_ARGUMENT;

    /* keep at least half of every burst period for payload */
    if (2u * (uint64_t)andeye_burst_cycles(c) > c->burst_period)
        return ANDEYE_ERR_BURST;
    return ANDEYE_OK;
}

static void config_words(const struct andeye_config *c, uint32_t address[],
                         uint32_t value[])
{
    address[0] = DWELL;
    value[0] = c->dwell;
    address[1] = TIMEOUT;
    value[1] = c->timeout;
    address[2] = SETTLE;
    value[2] = c->settle;
    address[3] = BURST;
    value[3] = c->burst_period | c->probe_margin << 16;
    address[4] = UI_CODES;
    value[4] = c->ui_codes;
}

static int configured(struct andeye_slice *slice)
{
    uint32_t address[CONFIG_REGISTERS], value[CONFIG_REGISTERS];
    unsigned n;

    config_words(&slice->config, address, value);
    for (n = 0; n < CONFIG_REGISTERS; n++)
        if (get(slice, address[n]) != value[n])
            return 0;
    return 1;
}

static int configure(struct andeye_slice *slice)
{
    uint32_t address[CONFIG_REGISTERS], value[CONFIG_REGISTERS];
    unsigned n;

    /* write the configuration and read it back */
    config_words(&slice->config, address, value);
    for (n = 0; n < CONFIG_REGISTERS; n++)
        put(slice, address[n], value[n]);
    return configured(slice) ? ANDEYE_OK : ANDEYE_ERR_NO_ANSWER;
}

static int soft_reset(struct andeye_slice *slice)
{
    unsigned n;
    int rc;

    /* pulse soft reset and wait for the sequencer to go idle */
    put(slice, CONTROL, SOFT_RESET);
    for (n = 0; n < ANDEYE_RESET_POLLS; n++) {
        slice->io.wait(slice->io.context, slice->config.poll_cycles);
        rc = read_status(slice);
        if (rc)
            return rc;
        if (!(slice->status & BUSY))
            return ANDEYE_OK;
    }
    return ANDEYE_ERR_STUCK;
}

static void read_results(struct andeye_slice *slice)
{
    unsigned s;
    uint32_t delay;

    slice->unreachable = field(slice->status, 5);
    slice->timed_out = field(slice->status, 11);
    slice->clipped = field(slice->status, 17);
    slice->flagged |= slice->unreachable | slice->timed_out;
    for (s = 0; s < ANDEYE_SLICERS; s++)
        slice->thresholds[s] = get(slice, THRESHOLD0 + 4 * s) & 0x7Fu;

    /* rotator code in bits 5:0, vernier code in bits 10:8 */
    delay = get(slice, DELAY);
    slice->delay = delay & 0x3Fu;
    slice->vernier = (delay >> 8) & 0x7u;
}

static uint32_t count_window(struct andeye_slice *slice)
{
    put(slice, CONTROL, MISSION_EN | CLEAR_COUNTS);
    slice->io.wait(slice->io.context, slice->config.watch_cycles);
    return get(slice, PRBS_ERRORS);
}

/*
 * Mission mode runs when the sequencer is trained, locked and out of its idle phase, with
 * mission enable set and manual mode clear. Leaving manual mode can leave the sequencer idle
 * with trained and locked still set, so the phase and control are read as well.
 */
static int in_mission(struct andeye_slice *slice)
{
    uint32_t status = slice->status;
    uint32_t control;

    if ((status & (BUSY | DONE | LOCKED | FAILED)) != (DONE | LOCKED))
        return 0;
    if (!((status >> PHASE_SHIFT) & 0xFu))
        return 0;
    control = get(slice, CONTROL);
    if ((control & (MISSION_EN | MANUAL)) != MISSION_EN)
        return 0;
    return configured(slice);
}

static int train(struct andeye_slice *slice)
{
    uint32_t limit = andeye_training_polls(&slice->config);
    uint32_t n;
    int rc;

    /* write the configuration first, because a functional reset may have cleared it */
    rc = configure(slice);
    if (rc)
        return rc;

    /* start and poll until the sequencer is idle with a result */
    put(slice, CONTROL, START);
    slice->trainings++;
    for (n = 0;; n++) {
        if (n == limit)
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
    config->watch_cycles = ANDEYE_WATCH_CYCLES;
    config->drift_errors = ANDEYE_DRIFT_ERRORS;
}

int andeye_bring_up(struct andeye_slice *slice)
{
    int rc;

    if (!slice)
        return ANDEYE_ERR_ARGUMENT;
    rc = check(slice);
    if (rc)
        return rc;
    slice->flagged = 0;
    slice->polls = 0;
    slice->trainings = 0;

    rc = soft_reset(slice);
    if (rc)
        return rc;
    return train(slice);
}

int andeye_service(struct andeye_slice *slice)
{
    uint32_t errors;
    int rc;

    if (!slice)
        return ANDEYE_ERR_ARGUMENT;
    rc = check(slice);
    if (rc)
        return rc;
    slice->polls = 0;
    slice->window_errors = 0;

    /* keep flags that the mission loop raised */
    rc = read_status(slice);
    if (rc)
        return rc;
    read_results(slice);

    /*
     * Retrain outside mission mode or on payload errors above the healthy window's. The
     * allowance grows by an eighth of the healthy count, the spread of a flagged slicer's rate.
     */
    if (in_mission(slice)) {
        errors = count_window(slice);
        slice->window_errors = errors;
        if (errors <= slice->baseline_errors ||
            errors - slice->baseline_errors <=
                slice->config.drift_errors + slice->baseline_errors / 8)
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
    case ANDEYE_ERR_BURST:
        return "burst";
    default:
        return "unknown";
    }
}
