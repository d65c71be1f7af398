/* ============================================================================
 * cosim_master.c   Bring-up code as APB master under d_cosim
 * ============================================================================ */

#define _XOPEN_SOURCE 700

#include <stdio.h>
#include <stdlib.h>
#include <string.h>
#include <ucontext.h>

#include "ngspice/cmtypes.h"
#include "ngspice/cosim.h"

#include "bringup.h"

/* ----------------------------------------------------------------------------
 * Port order of the d_cosim instance
 * ---------------------------------------------------------------------------- */

enum { IN_PCLK, IN_PRESETN, IN_PRDATA, IN_PREADY = IN_PRDATA + 16, IN_PSLVERR, IN_COUNT };
enum { OUT_PSEL, OUT_PENABLE, OUT_PWRITE, OUT_PADDR, OUT_PWDATA = OUT_PADDR + 4, OUT_DONE = OUT_PWDATA + 16, OUT_COUNT };

enum phase { IDLE, SETUP, ACCESS };

#define STACK_BYTES (256 * 1024)

struct master {
    struct co_info *info;
    ucontext_t      simulator, program;
    char           *stack;
    unsigned char   in[IN_COUNT];
    unsigned char   out[OUT_COUNT];
    unsigned char   last_pclk;
    int             started, finished;
    enum phase      phase;
    int             pending, write;
    unsigned        address;
    uint16_t        wdata, rdata;
    int             error;
};

/* the instance whose bring-up code is running */
static struct master *bus;

/* ----------------------------------------------------------------------------
 * Pins
 * ---------------------------------------------------------------------------- */

static void drive(struct master *m, unsigned index, unsigned value)
{
    Digital_t level = { value ? ONE : ZERO, STRONG };

    if (m->out[index] == value)
        return;
    m->out[index] = (unsigned char)value;
    (*m->info->out_fn)(m->info, index, &level);
}

/* Vectors are listed most significant bit first */
static void drive_vector(struct master *m, unsigned first, unsigned width, unsigned value)
{
    unsigned bit;

    for (bit = 0; bit < width; bit++)
        drive(m, first + bit, (value >> (width - 1 - bit)) & 1u);
}

static unsigned read_vector(const struct master *m, unsigned first, unsigned width)
{
    unsigned bit, value = 0;

    for (bit = 0; bit < width; bit++)
        value = (value << 1) | m->in[first + bit];
    return value;
}

/* ----------------------------------------------------------------------------
 * Bus access for the bring-up code
 * ---------------------------------------------------------------------------- */

static int transfer(int write, unsigned address, uint16_t wdata, uint16_t *rdata)
{
    struct master *m = bus;

    m->pending = 1;
    m->write = write;
    m->address = address;
    m->wdata = wdata;
    swapcontext(&m->program, &m->simulator);

    if (write && !m->error)
        printf("bus write %u 0x%04x at %.9e s\n", address, wdata, m->info->vtime);
    if (rdata)
        *rdata = m->rdata;
    return m->error;
}

int surlock_bus_read(unsigned address, uint16_t *value)
{
    return transfer(0, address, 0, value);
}

int surlock_bus_write(unsigned address, uint16_t value)
{
    return transfer(1, address, value, NULL);
}

uint32_t surlock_time_ns(void)
{
    return (uint32_t)(uint64_t)(bus->info->vtime * 1e9 + 0.5);
}

/* ----------------------------------------------------------------------------
 * Program: the steps given in sim_args, in order
 * ---------------------------------------------------------------------------- */

/* "enable" writes CTRL.ENABLE alone, "divide=N" writes DIVIDE for ratio N,
 * and a bare ratio runs the bring-up code for it. "retry=N" runs the
 * bring-up for ratio N only when the last one returned an error, as a caller
 * does after LOST. */
static void program(void)
{
    struct master *m = bus;
    unsigned index;
    int last = SURLOCK_OK;

    for (index = 0; index < m->info->sim_argc; index++) {
        const char *word = m->info->sim_argv[index];

        if (strcmp(word, "enable") == 0) {
            if (surlock_write(SURLOCK_CTRL, SURLOCK_CTRL_ENABLE) != SURLOCK_OK)
                printf("master: enable refused\n");
        } else if (strncmp(word, "divide=", 7) == 0) {
            unsigned ratio = (unsigned)strtoul(word + 7, NULL, 10);
            unsigned code = ratio == 24 ? 0u : ratio == 28 ? 1u : ratio == 32 ? 2u : 3u;

            if (surlock_write(SURLOCK_DIVIDE, (uint16_t)code) != SURLOCK_OK)
                printf("master: divide %u refused\n", ratio);
        } else if (strncmp(word, "retry=", 6) == 0) {
            unsigned ratio = (unsigned)strtoul(word + 6, NULL, 10);

            if (last != SURLOCK_OK) {
                last = surlock_bringup(ratio);
                printf("bringup %u returned %d at %.9e s\n", ratio, last, m->info->vtime);
            }
        } else {
            unsigned ratio = (unsigned)strtoul(word, NULL, 10);

            last = surlock_bringup(ratio);
            printf("bringup %u returned %d at %.9e s\n", ratio, last, m->info->vtime);
        }
        fflush(stdout);
    }
    m->finished = 1;
    drive(m, OUT_DONE, 1);
    swapcontext(&m->program, &m->simulator);
}

static void resume(struct master *m)
{
    if (m->finished)
        return;
    bus = m;
    swapcontext(&m->simulator, &m->program);
}

/* ----------------------------------------------------------------------------
 * APB phases, advanced on each rising PCLK edge
 * ---------------------------------------------------------------------------- */

static void clock_edge(struct master *m)
{
    if (!m->in[IN_PRESETN])
        return;

    switch (m->phase) {
    case SETUP:
        drive(m, OUT_PENABLE, 1);
        m->phase = ACCESS;
        return;
    case ACCESS:
        if (!m->in[IN_PREADY])
            return;
        m->rdata = (uint16_t)read_vector(m, IN_PRDATA, 16);
        m->error = m->in[IN_PSLVERR];
        m->phase = IDLE;
        drive(m, OUT_PSEL, 0);
        drive(m, OUT_PENABLE, 0);
        resume(m);
        break;
    case IDLE:
        if (!m->started) {
            m->started = 1;
            resume(m);
        }
        break;
    }

    if (m->pending) {
        m->pending = 0;
        drive(m, OUT_PSEL, 1);
        drive(m, OUT_PWRITE, (unsigned)m->write);
        drive_vector(m, OUT_PADDR, 4, m->address);
        drive_vector(m, OUT_PWDATA, 16, m->write ? m->wdata : 0);
        m->phase = SETUP;
    }
}

/* ----------------------------------------------------------------------------
 * d_cosim interface
 * ---------------------------------------------------------------------------- */

static void accept_input(struct co_info *info, unsigned int index, Digital_t *value)
{
    struct master *m = (struct master *)info->handle;

    if (index < IN_COUNT && value->state != UNKNOWN)
        m->in[index] = value->state == ONE;
}

static void step(struct co_info *info)
{
    struct master *m = (struct master *)info->handle;

    if (m->in[IN_PCLK] && !m->last_pclk)
        clock_edge(m);
    m->last_pclk = m->in[IN_PCLK];
}

static void cleanup(struct co_info *info)
{
    struct master *m = (struct master *)info->handle;

    if (!m->finished)
        printf("bringup unfinished at %.9e s\n", info->vtime);
    fflush(stdout);
    free(m->stack);
    free(m);
    if (bus == m)
        bus = NULL;
}

void Cosim_setup(struct co_info *info)
{
    struct master *m = calloc(1, sizeof *m);

    if (!m || !(m->stack = malloc(STACK_BYTES))) {
        fprintf(stderr, "master: no memory\n");
        exit(1);
    }
    m->info = info;

    getcontext(&m->program);
    m->program.uc_stack.ss_sp = m->stack;
    m->program.uc_stack.ss_size = STACK_BYTES;
    m->program.uc_link = NULL;
    makecontext(&m->program, program, 0);

    info->handle = m;
    info->in_count = IN_COUNT;
    info->out_count = OUT_COUNT;
    info->inout_count = 0;
    info->step = step;
    info->in_fn = accept_input;
    info->cleanup = cleanup;
    info->method = After_input;
}
