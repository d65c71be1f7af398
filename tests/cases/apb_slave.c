/* ============================================================================
 * apb_slave.c   APB slave that clocks the bus master shim in a test
 * ============================================================================ */

#include <stdio.h>
#include <stdlib.h>
#include <string.h>

#include "ngspice/cmtypes.h"
#include "ngspice/cosim.h"

enum { IN_PCLK, IN_PRESETN, IN_PRDATA, IN_PREADY = IN_PRDATA + 16, IN_PSLVERR, IN_COUNT };
enum { OUT_PSEL, OUT_PENABLE, OUT_PWRITE, OUT_PADDR, OUT_PWDATA = OUT_PADDR + 4, OUT_DONE = OUT_PWDATA + 16, OUT_COUNT };

static unsigned char pins[OUT_COUNT];
static unsigned registers[8];

static void accept_output(struct co_info *info, unsigned int index, Digital_t *value)
{
    (void)info;
    if (index < OUT_COUNT)
        pins[index] = value->state == ONE;
}

static unsigned vector(unsigned first, unsigned width)
{
    unsigned bit, value = 0;

    for (bit = 0; bit < width; bit++)
        value = (value << 1) | pins[first + bit];
    return value;
}

static void set_input(struct co_info *info, unsigned index, unsigned value)
{
    Digital_t level = { value ? ONE : ZERO, STRONG };

    (*info->in_fn)(info, index, &level);
}

/* apb_slave STEPS LOCK_AFTER_READS WAIT_STATES REFUSED_ADDRESS CYCLES,
 * with the master's steps separated by commas */
int main(int argc, char **argv)
{
    static const char *steps[4];
    struct co_info info;
    unsigned lock_after, waits, refused, cycles, cycle, reads = 0, waited = 0, bit, count = 0;
    char *word;

    if (argc < 6)
        return 2;
    for (word = strtok(argv[1], ","); word && count < 4; word = strtok(NULL, ","))
        steps[count++] = word;
    lock_after = (unsigned)strtoul(argv[2], NULL, 0);
    waits = (unsigned)strtoul(argv[3], NULL, 0);
    refused = (unsigned)strtoul(argv[4], NULL, 0);
    cycles = (unsigned)strtoul(argv[5], NULL, 0);

    memset(&info, 0, sizeof info);
    *(unsigned *)&info.sim_argc = count;
    *(const char *const **)&info.sim_argv = steps;
    info.out_fn = accept_output;
    Cosim_setup(&info);
    if (info.in_count != IN_COUNT || info.out_count != OUT_COUNT)
        return 3;

    set_input(&info, IN_PRESETN, 1);
    for (cycle = 0; cycle < cycles && !pins[OUT_DONE]; cycle++) {
        unsigned access = pins[OUT_PSEL] && pins[OUT_PENABLE];
        unsigned address = vector(OUT_PADDR, 4) & 7u;
        unsigned ready = !access || waited >= waits;
        unsigned error = access && address == refused;
        unsigned data = registers[address];

        /* the slave's answer, valid before the rising edge */
        if (address == 4 && reads >= lock_after)
            data = 0x3;
        for (bit = 0; bit < 16; bit++)
            set_input(&info, IN_PRDATA + bit, (data >> (15 - bit)) & 1u);
        set_input(&info, IN_PREADY, ready);
        set_input(&info, IN_PSLVERR, error);
        if (pins[OUT_PSEL] && !pins[OUT_PENABLE])
            printf("setup %u %u\n", pins[OUT_PWRITE], address);

        /* rising edge: the slave takes the access, then the master moves */
        if (access && ready) {
            if (pins[OUT_PWRITE] && !error)
                registers[address] = vector(OUT_PWDATA, 16);
            if (!pins[OUT_PWRITE] && address == 4)
                reads++;
            printf("access %u %u %u %u %u\n", pins[OUT_PWRITE], address, pins[OUT_PWRITE] ? vector(OUT_PWDATA, 16) : data, error,
                   cycle);
            waited = 0;
        } else if (access) {
            waited++;
        }
        info.vtime = cycle * 20e-9;
        set_input(&info, IN_PCLK, 1);
        (*info.step)(&info);
        set_input(&info, IN_PCLK, 0);
        (*info.step)(&info);
    }
    printf("cycles %u done %u\n", cycle, pins[OUT_DONE]);
    if (info.cleanup)
        (*info.cleanup)(&info);
    return 0;
}
