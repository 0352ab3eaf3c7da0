/* ════════════════════════════════════════════════════════════════════════════
 *  txc_bringup.c          reset, calibrate and lock the clock multiplier
 * ════════════════════════════════════════════════════════════════════════════ */
#include <stddef.h>

#include "txc_bringup.h"
#include "txc_regs.h"

enum wait_result {
    WAIT_DONE,
    WAIT_REF_LOST,
    WAIT_TIMEOUT
};

struct session {
    const struct txc_bus *bus;
    struct txc_report    *report;
};

/* ── Bus access ────────────────────────────────────────────────────────── */

static uint16_t read_register(struct session *session, unsigned index)
{
    session->report->reads++;
    return session->bus->read(session->bus->context, index);
}

static void write_register(struct session *session, unsigned index, uint16_t value)
{
    session->bus->write(session->bus->context, index, value);
}

static uint16_t read_status(struct session *session)
{
    uint16_t status = read_register(session, TXC_STATUS);

    session->report->status = status;
    return status;
}

static int32_t read_signed(struct session *session, unsigned index)
{
    uint16_t value = read_register(session, index);

    return value & 0x8000u ? (int32_t)value - 0x10000 : (int32_t)value;
}

/* ── Waits ─────────────────────────────────────────────────────────────── */

/* A step ends once busy has been read high and then low, with a done bit
 * set for a command. Busy must be seen high first because the read right
 * after a CTRL write can still show the idle status, and a done bit can be
 * left from an earlier run. */
static enum wait_result wait_step(struct session *session, uint16_t done_mask, uint32_t bound)
{
    uint32_t reads;
    int      started = 0;

    for (reads = 0; reads < bound; reads++) {
        uint16_t status = read_status(session);

        if (status & TXC_STATUS_REF_LOST)
            return WAIT_REF_LOST;
        if (status & TXC_STATUS_BUSY)
            started = 1;
        else if (started && (done_mask == 0 || (status & done_mask)))
            return WAIT_DONE;
    }
    return WAIT_TIMEOUT;
}

/* The bus side keeps a lol set by an earlier loss of reference until
 * clear_lol, so it is cleared before tracking and read back as low. */
static enum wait_result clear_lol(struct session *session)
{
    uint32_t reads;

    write_register(session, TXC_CMD, TXC_CMD_CLEAR_LOL);
    for (reads = 0; reads < TXC_CLEAR_READS; reads++) {
        uint16_t status = read_status(session);

        if (status & TXC_STATUS_REF_LOST)
            return WAIT_REF_LOST;
        if (!(status & (TXC_STATUS_BUSY | TXC_STATUS_LOL)))
            return WAIT_DONE;
    }
    return WAIT_TIMEOUT;
}

static int wait_lock(struct session *session)
{
    uint32_t reads;

    for (reads = 0; reads < TXC_LOCK_READS; reads++) {
        uint16_t status = read_status(session);

        if (status & TXC_STATUS_REF_LOST)
            return TXC_REF_LOST;
        if (status & TXC_STATUS_LOL)
            return TXC_LOL;
        if (status & TXC_STATUS_LOCK)
            return TXC_LOCKED;
    }
    return TXC_LOCK_TIMEOUT;
}

/* ── Bring-up ──────────────────────────────────────────────────────────── */

int txc_bringup(const struct txc_bus *bus, unsigned divsel, struct txc_report *report)
{
    struct session   session;
    enum wait_result result;
    uint16_t         ctrl;
    int              outcome;

    if (report == NULL)
        return TXC_BAD_ARGUMENT;
    report->step   = TXC_STEP_NONE;
    report->status = 0;
    report->band   = 0;
    report->count  = 0;
    report->ki     = 0;
    report->gain   = 0;
    report->fine   = 0;
    report->reads  = 0;
    if (bus == NULL || bus->read == NULL || bus->write == NULL || divsel > TXC_DIVSEL_18)
        return TXC_BAD_ARGUMENT;
    session.bus    = bus;
    session.report = report;

    /* soft reset */
    report->step = TXC_STEP_RESET;
    write_register(&session, TXC_CTRL, TXC_CTRL_SOFT_RST);
    write_register(&session, TXC_CTRL, 0);

    /* start-up */
    report->step = TXC_STEP_STARTUP;
    ctrl = (uint16_t)(TXC_CTRL_EN | TXC_CTRL_DIVSEL(divsel));
    write_register(&session, TXC_CTRL, ctrl);
    result = wait_step(&session, 0, TXC_STARTUP_READS);
    if (result == WAIT_REF_LOST)
        return TXC_REF_LOST;
    if (result == WAIT_TIMEOUT)
        return TXC_STARTUP_TIMEOUT;

    /* band search */
    report->step = TXC_STEP_BAND;
    write_register(&session, TXC_CMD, TXC_CMD_BAND_SEARCH);
    result = wait_step(&session, TXC_STATUS_BAND_DONE | TXC_STATUS_BAND_FAIL, TXC_BAND_READS);
    if (result == WAIT_REF_LOST)
        return TXC_REF_LOST;
    if (result == WAIT_TIMEOUT)
        return TXC_BAND_TIMEOUT;
    report->band  = read_register(&session, TXC_BAND) & TXC_BAND_MASK;
    report->count = read_register(&session, TXC_COUNT);
    if (report->status & TXC_STATUS_BAND_FAIL)
        return TXC_BAND_FAIL;

    /* gain normalization */
    report->step = TXC_STEP_NORM;
    write_register(&session, TXC_CMD, TXC_CMD_GAIN_NORM);
    result = wait_step(&session, TXC_STATUS_NORM_DONE | TXC_STATUS_NORM_FAIL, TXC_NORM_READS);
    if (result == WAIT_REF_LOST)
        return TXC_REF_LOST;
    if (result == WAIT_TIMEOUT)
        return TXC_NORM_TIMEOUT;
    report->gain = read_signed(&session, TXC_GAIN);
    report->ki   = read_register(&session, TXC_KI) & TXC_KI_MASK;
    report->fine = read_register(&session, TXC_FINE) & TXC_FINE_MASK;
    if (report->status & TXC_STATUS_NORM_FAIL)
        return TXC_NORM_FAIL;

    /* tracking */
    report->step = TXC_STEP_TRACK;
    result = clear_lol(&session);
    if (result == WAIT_REF_LOST)
        return TXC_REF_LOST;
    if (result == WAIT_TIMEOUT)
        return TXC_LOL;
    ctrl |= TXC_CTRL_INJ_EN | TXC_CTRL_TRACK_EN;
    write_register(&session, TXC_CTRL, ctrl);
    outcome = wait_lock(&session);
    if (outcome != TXC_REF_LOST)
        report->fine = read_register(&session, TXC_FINE) & TXC_FINE_MASK;
    return outcome;
}

/* ── Names ─────────────────────────────────────────────────────────────── */

const char *txc_outcome_name(int outcome)
{
    switch (outcome) {
    case TXC_LOCKED:          return "locked";
    case TXC_REF_LOST:        return "ref_lost";
    case TXC_BAND_FAIL:       return "band_fail";
    case TXC_NORM_FAIL:       return "norm_fail";
    case TXC_STARTUP_TIMEOUT: return "startup_timeout";
    case TXC_BAND_TIMEOUT:    return "band_timeout";
    case TXC_NORM_TIMEOUT:    return "norm_timeout";
    case TXC_LOCK_TIMEOUT:    return "lock_timeout";
    case TXC_LOL:             return "lol";
    case TXC_BAD_ARGUMENT:    return "bad_argument";
    default:                  return "unknown";
    }
}

const char *txc_step_name(int step)
{
    switch (step) {
    case TXC_STEP_NONE:    return "none";
    case TXC_STEP_RESET:   return "reset";
    case TXC_STEP_STARTUP: return "startup";
    case TXC_STEP_BAND:    return "band";
    case TXC_STEP_NORM:    return "norm";
    case TXC_STEP_TRACK:   return "track";
    default:               return "unknown";
    }
}
