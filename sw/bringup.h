/* ============================================================================
 * bringup.h   surlock register map and bring-up entry point
 * ============================================================================ */

#ifndef SURLOCK_BRINGUP_H
#define SURLOCK_BRINGUP_H

#include <stdint.h>

/* ----------------------------------------------------------------------------
 * Registers (word addresses)
 * ---------------------------------------------------------------------------- */

#define SURLOCK_CTRL             0u
#define SURLOCK_DIVIDE           1u
#define SURLOCK_BAND             2u
#define SURLOCK_TRIM             3u
#define SURLOCK_STATUS           4u
#define SURLOCK_COUNT            5u

#define SURLOCK_CTRL_ENABLE      0x0001u
#define SURLOCK_CTRL_CAL         0x0002u
#define SURLOCK_CTRL_MANUAL      0x0004u

#define SURLOCK_STATUS_LOCKED    0x0001u
#define SURLOCK_STATUS_CAL_DONE  0x0002u
#define SURLOCK_STATUS_CAL_FAIL  0x0004u
#define SURLOCK_STATUS_LOST      0x0008u
#define SURLOCK_STATUS_REF_LOST  0x0010u
#define SURLOCK_STATUS_PENDING   0x0020u

/* ----------------------------------------------------------------------------
 * Result codes
 * ---------------------------------------------------------------------------- */

#define SURLOCK_OK               0
#define SURLOCK_ERR_RATIO        (-1)
#define SURLOCK_ERR_BUS          (-2)
#define SURLOCK_ERR_CAL          (-3)
#define SURLOCK_ERR_REF          (-4)
#define SURLOCK_ERR_TIMEOUT      (-5)
#define SURLOCK_ERR_LOST         (-6)

/* ----------------------------------------------------------------------------
 * Times (ns)
 * ---------------------------------------------------------------------------- */

/* Past the logic's own time-out of 256 windows (164 us) after a search of
 * up to 5 us, with the hold that follows the latest lock. */
#define SURLOCK_TIMEOUT_NS       250000u

/* 16 windows of 640 ns, and the status crossing's delay at 25 MHz PCLK */
#define SURLOCK_HOLD_NS          10600u

/* ----------------------------------------------------------------------------
 * Platform
 * ---------------------------------------------------------------------------- */

/* Bus access. Each returns 0, or nonzero on an error response. */
int surlock_bus_read(unsigned address, uint16_t *value);
int surlock_bus_write(unsigned address, uint16_t value);

/* Free-running time in ns; only differences are used, so it may wrap. */
uint32_t surlock_time_ns(void);

int surlock_read(unsigned address, uint16_t *value);
int surlock_write(unsigned address, uint16_t value);
int surlock_bringup(unsigned ratio);

#endif
