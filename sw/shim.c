/* ════════════════════════════════════════════════════════════════════════════
 *  shim.c                 bring-up bus through host function pointers
 * ════════════════════════════════════════════════════════════════════════════ */
#include <stddef.h>

#include "txc_bringup.h"

typedef unsigned (*txc_shim_read_fn)(unsigned index);
typedef void     (*txc_shim_write_fn)(unsigned index, unsigned value);

void txc_shim_bind(txc_shim_read_fn read, txc_shim_write_fn write);
int  txc_shim_bringup(unsigned divsel, struct txc_report *out);

static txc_shim_read_fn  bound_read;
static txc_shim_write_fn bound_write;

static uint16_t shim_read(void *context, unsigned index)
{
    (void)context;
    return (uint16_t)(bound_read(index) & 0xFFFFu);
}

static void shim_write(void *context, unsigned index, uint16_t value)
{
    (void)context;
    bound_write(index, value);
}

void txc_shim_bind(txc_shim_read_fn read, txc_shim_write_fn write)
{
    bound_read  = read;
    bound_write = write;
}

int txc_shim_bringup(unsigned divsel, struct txc_report *out)
{
    struct txc_bus bus;

    if (bound_read == NULL || bound_write == NULL)
        return txc_bringup(NULL, divsel, out);
    bus.read    = shim_read;
    bus.write   = shim_write;
    bus.context = NULL;
    return txc_bringup(&bus, divsel, out);
}
