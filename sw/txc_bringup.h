/* ════════════════════════════════════════════════════════════════════════════
 *  txc_bringup.h          clock multiplier bring-up over the register bus
 * ════════════════════════════════════════════════════════════════════════════ */
#ifndef TXC_BRINGUP_H
#define TXC_BRINGUP_H

#include <stdint.h>

/* ── Poll bounds ───────────────────────────────────────────────────────── */

/* Each bound is a count of STATUS reads, about four times its step at one
 * bus access per 20 ns. A faster bus shortens the time covered. */
#define TXC_STARTUP_READS       200u    /*  4.0 us, start-up 1 us */
#define TXC_BAND_READS          1040u   /* 20.8 us, band search 5.2 us */
#define TXC_NORM_READS          1660u   /* 33.2 us, normalization 8.3 us */
#define TXC_CLEAR_READS         16u     /*  0.3 us, clear_lol crossing */
#define TXC_LOCK_READS          800u    /* 16.0 us, lock 4 us after tracking */

/* ── Bus ───────────────────────────────────────────────────────────────── */

struct txc_bus {
    uint16_t (*read)(void *context, unsigned index);
    void     (*write)(void *context, unsigned index, uint16_t value);
    void      *context;
};

/* ── Outcomes and steps ────────────────────────────────────────────────── */

enum txc_outcome {
    TXC_LOCKED          = 0,
    TXC_REF_LOST        = 1,
    TXC_BAND_FAIL       = 2,
    TXC_NORM_FAIL       = 3,
    TXC_STARTUP_TIMEOUT = 4,
    TXC_BAND_TIMEOUT    = 5,
    TXC_NORM_TIMEOUT    = 6,
    TXC_LOCK_TIMEOUT    = 7,
    TXC_LOL             = 8,
    TXC_BAD_ARGUMENT    = 9
};

enum txc_step {
    TXC_STEP_NONE    = 0,
    TXC_STEP_RESET   = 1,
    TXC_STEP_STARTUP = 2,
    TXC_STEP_BAND    = 3,
    TXC_STEP_NORM    = 4,
    TXC_STEP_TRACK   = 5
};

/* ── Report ────────────────────────────────────────────────────────────── */

struct txc_report {
    int32_t  step;      /* enum txc_step */
    uint16_t status;    /* last STATUS read */
    uint16_t band;
    uint16_t count;     /* COUNT after the band search */
    uint16_t ki;
    int32_t  gain;
    uint16_t fine;
    uint32_t reads;
};

int         txc_bringup(const struct txc_bus *bus, unsigned divsel, struct txc_report *report);
const char *txc_outcome_name(int outcome);
const char *txc_step_name(int step);

#endif
