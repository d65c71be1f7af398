/* ============================================================================
 * fake_bus.c   Register file stand-in for testing the bring-up code
 * ============================================================================ */

#include <stdio.h>
#include <stdlib.h>
#include <string.h>

#include "bringup.h"

static uint16_t registers[8];
static unsigned reads, status_after, status_value, refuse_address = 99;

int surlock_bus_read(unsigned address, uint16_t *value)
{
    if (address == SURLOCK_STATUS && ++reads >= status_after)
        registers[SURLOCK_STATUS] = (uint16_t)status_value;
    *value = registers[address & 7u];
    return 0;
}

int surlock_bus_write(unsigned address, uint16_t value)
{
    printf("write %u %u\n", address, value);
    if (address == refuse_address)
        return 1;
    registers[address & 7u] = value;
    return 0;
}

/* fake_bus RATIO STATUS_VALUE AFTER_READS [REFUSED_ADDRESS] */
int main(int argc, char **argv)
{
    if (argc < 4)
        return 2;
    status_value = (unsigned)strtoul(argv[2], NULL, 0);
    status_after = (unsigned)strtoul(argv[3], NULL, 0);
    if (argc > 4)
        refuse_address = (unsigned)strtoul(argv[4], NULL, 0);
    int result = surlock_bringup((unsigned)strtoul(argv[1], NULL, 0));

    printf("result %d reads %u\n", result, reads);
    return 0;
}
