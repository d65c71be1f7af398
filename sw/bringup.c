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

int surlock_bringup(unsigned ratio)
{
    int code = ratio_code(ratio);
    uint16_t status;
    unsigned poll;

    if (code < 0)
        return SURLOCK_ERR_RATIO;

    if (surlock_write(SURLOCK_DIVIDE, (uint16_t)code) != SURLOCK_OK)
        return SURLOCK_ERR_BUS;

    /* CAL clears the status of any earlier search */
    if (surlock_write(SURLOCK_CTRL, SURLOCK_CTRL_ENABLE | SURLOCK_CTRL_CAL) != SURLOCK_OK)
        return SURLOCK_ERR_BUS;

    for (poll = 0; poll < SURLOCK_POLL_LIMIT; poll++) {
        if (surlock_read(SURLOCK_STATUS, &status) != SURLOCK_OK)
            return SURLOCK_ERR_BUS;
        if (status & SURLOCK_STATUS_REF_LOST)
            return SURLOCK_ERR_REF;
        if (status & SURLOCK_STATUS_CAL_FAIL)
            return SURLOCK_ERR_CAL;
        if (status & SURLOCK_STATUS_LOCKED)
            return SURLOCK_OK;
    }
    return SURLOCK_ERR_TIMEOUT;
}
