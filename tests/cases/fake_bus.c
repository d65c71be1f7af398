/* ============================================================================
 * fake_bus.c   Register file stand-in for testing the bring-up code
 * ============================================================================ */

#include <stdio.h>
#include <stdlib.h>
#include <string.h>

#include "bringup.h"

/* Each access takes three PCLK cycles at 50 MHz */
#define ACCESS_NS 60u
#define STEPS     16

static uint16_t registers[8];
static unsigned reads, refuse_address, steps;
static unsigned step_value[STEPS], step_read[STEPS];

/* The clock starts just below its wrap, so every run of over 65 us crosses it */
static uint32_t now_ns = 0xffff0000u;

uint32_t surlock_time_ns(void)
{
    return now_ns;
}

/* STATUS takes each step's value from that step's read on */
int surlock_bus_read(unsigned address, uint16_t *value)
{
    unsigned step;

    now_ns += ACCESS_NS;
    if (address == SURLOCK_STATUS) {
        reads++;
        for (step = 0; step < steps; step++)
            if (reads >= step_read[step])
                registers[SURLOCK_STATUS] = (uint16_t)step_value[step];
    }
    *value = registers[address & 7u];
    return 0;
}

/* Writes to STATUS leave it to the steps, as the logic would while REF is stopped */
int surlock_bus_write(unsigned address, uint16_t value)
{
    now_ns += ACCESS_NS;
    printf("write %u %u\n", address, value);
    if (address == refuse_address)
        return 1;
    if (address != SURLOCK_STATUS)
        registers[address & 7u] = value;
    return 0;
}

/* fake_bus RATIO REFUSED_ADDRESS VALUE@READ... */
int main(int argc, char **argv)
{
    uint32_t start = now_ns;
    char *end;
    int index, result;

    if (argc < 4 || argc - 3 > STEPS)
        return 2;
    refuse_address = (unsigned)strtoul(argv[2], &end, 0);
    if (*end)
        return 2;
    for (index = 3; index < argc; index++) {
        step_value[steps] = (unsigned)strtoul(argv[index], &end, 0);
        if (*end != '@')
            return 2;
        step_read[steps] = (unsigned)strtoul(end + 1, &end, 0);
        if (*end)
            return 2;
        steps++;
    }

    result = surlock_bringup((unsigned)strtoul(argv[1], NULL, 0));
    printf("result %d reads %u ns %u\n", result, reads, now_ns - start);
    return 0;
}
