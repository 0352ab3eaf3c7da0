/* ════════════════════════════════════════════════════════════════════════════
 *  txc_regs.h             txc_ctrl register map
 * ════════════════════════════════════════════════════════════════════════════ */
#ifndef TXC_REGS_H
#define TXC_REGS_H

#include <stdint.h>

/* ── Register indices ──────────────────────────────────────────────────── */

#define TXC_CTRL                0x0u
#define TXC_CMD                 0x1u
#define TXC_STATUS              0x2u
#define TXC_BAND                0x3u
#define TXC_FINE                0x4u
#define TXC_KI                  0x5u
#define TXC_COUNT               0x6u
#define TXC_GAIN                0x7u
#define TXC_REGISTER_COUNT      8u

/* ── CTRL ──────────────────────────────────────────────────────────────── */

#define TXC_CTRL_EN             0x0001u
#define TXC_CTRL_INJ_EN         0x0002u
#define TXC_CTRL_TRACK_EN       0x0004u
#define TXC_CTRL_DIVSEL_SHIFT   3u
#define TXC_CTRL_DIVSEL_MASK    0x0018u
#define TXC_CTRL_SOFT_RST       0x0020u

#define TXC_CTRL_DIVSEL(mode)   ((uint16_t)(((mode) << TXC_CTRL_DIVSEL_SHIFT) & TXC_CTRL_DIVSEL_MASK))

/* divsel modes */
#define TXC_DIVSEL_14           0u      /* 3.5 GHz */
#define TXC_DIVSEL_16           1u      /* 4.0 GHz */
#define TXC_DIVSEL_18           2u      /* 4.5 GHz */

/* ── CMD (write one, reads 0) ──────────────────────────────────────────── */

#define TXC_CMD_BAND_SEARCH     0x0001u
#define TXC_CMD_GAIN_NORM       0x0002u
#define TXC_CMD_CLEAR_LOL       0x0004u

/* ── STATUS ────────────────────────────────────────────────────────────── */

#define TXC_STATUS_BUSY         0x0001u
#define TXC_STATUS_BAND_DONE    0x0002u
#define TXC_STATUS_BAND_FAIL    0x0004u
#define TXC_STATUS_NORM_DONE    0x0008u
#define TXC_STATUS_NORM_FAIL    0x0010u
#define TXC_STATUS_LOCK         0x0020u
#define TXC_STATUS_LOL          0x0040u
#define TXC_STATUS_SLEWING      0x0080u
#define TXC_STATUS_REF_LOST     0x0100u

/* ── Value fields ──────────────────────────────────────────────────────── */

#define TXC_BAND_MASK           0x007Fu
#define TXC_FINE_MASK           0x03FFu
#define TXC_KI_MASK             0x03FFu
#define TXC_KI_FRACTION_BITS    8u

/* ── Reset values ──────────────────────────────────────────────────────── */

#define TXC_BAND_RESET          64u
#define TXC_FINE_RESET          512u
#define TXC_KI_RESET            128u

#endif
