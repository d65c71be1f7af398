/* ============================================================================
 * bringup.c   surlock register access and bring-up
 * ============================================================================ */

#include "bringup.h"

int surlock_read(unsigned address, uint16_t *value)
{
    return surlock_bus_read(address, value) ? SURLOCK_ERR_BUS : SURLOCK_OK;
}

int surlock_write(unsigned address, uint16_t value)
{
    return surlock_bus_write(address, value) ? SURLOCK_ERR_BUS : SURLOCK_OK;
}

static int ratio_code(unsigned ratio)
{
    switch (ratio) {
    case 24: return 0;
    case 28: return 1;
    case 32: return 2;
    default: return -1;
    }
}

static uint32_t elapsed_ns(uint32_t start)
{
    return surlock_time_ns() - start;
}

/* Every error return leaves the loop disabled */
static int fail(int code)
{
    (void)surlock_write(SURLOCK_CTRL, 0);
    return code;
}

/* The watchdog sets REF_LOST again at once while REF is stopped, so a
 * REF_LOST that stays clear after a write of 1 means REF runs. */
static int wait_reference(void)
{
    uint32_t start = surlock_time_ns();
    uint16_t status;

    for (;;) {
        if (surlock_read(SURLOCK_STATUS, &status) != SURLOCK_OK)
            return SURLOCK_ERR_BUS;
        if (!(status & SURLOCK_STATUS_REF_LOST))
            return SURLOCK_OK;
        if (elapsed_ns(start) >= SURLOCK_TIMEOUT_NS)
            return SURLOCK_ERR_REF;
        if (surlock_write(SURLOCK_STATUS, SURLOCK_STATUS_REF_LOST) != SURLOCK_OK)
            return SURLOCK_ERR_BUS;
    }
}

int surlock_bringup(unsigned ratio)
{
    int code = ratio_code(ratio);
    int result;
    int held = 0;
    uint16_t status;
    uint32_t start, locked_at = 0;

    if (code < 0)
        return fail(SURLOCK_ERR_RATIO);

    /* CAL only once REF runs, also after an earlier REF_LOST */
    result = wait_reference();
    if (result != SURLOCK_OK)
        return fail(result);

    if (surlock_write(SURLOCK_DIVIDE, (uint16_t)code) != SURLOCK_OK)
        return fail(SURLOCK_ERR_BUS);

    /* CAL clears the status of any earlier search */
    if (surlock_write(SURLOCK_CTRL, SURLOCK_CTRL_ENABLE | SURLOCK_CTRL_CAL) != SURLOCK_OK)
        return fail(SURLOCK_ERR_BUS);
    start = surlock_time_ns();

    for (;;) {
        if (surlock_read(SURLOCK_STATUS, &status) != SURLOCK_OK)
            return fail(SURLOCK_ERR_BUS);
        if (status & SURLOCK_STATUS_REF_LOST)
            return fail(SURLOCK_ERR_REF);
        if (status & SURLOCK_STATUS_CAL_FAIL)
            return fail(SURLOCK_ERR_CAL);
        if (status & SURLOCK_STATUS_LOST)
            return fail(SURLOCK_ERR_LOST);

        /* LOCKED must hold on every read for the whole hold time */
        if (!(status & SURLOCK_STATUS_LOCKED)) {
            held = 0;
        } else if (!held) {
            held = 1;
            locked_at = surlock_time_ns();
        } else if (elapsed_ns(locked_at) >= SURLOCK_HOLD_NS) {
            return SURLOCK_OK;
        }

        if (elapsed_ns(start) >= SURLOCK_TIMEOUT_NS)
            return fail(SURLOCK_ERR_TIMEOUT);
    }
}
