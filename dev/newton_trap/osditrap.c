/* osditrap: a diagnostic preload library for ngspice with the kit's OSDI models (review R-15).
 *
 * ngspice loads each compiled Verilog-A model (.osdi) with dlopen. This library stands in
 * front of dlopen, and for every OSDI descriptor it finds, replaces the model's eval entry
 * with a wrapper that reads the Newton iterate the model is handed (OsdiSimInfo.prev_solve
 * at the instance's nodes) before calling the model. It writes to TRAP_OUT (default
 * trap.log):
 *   BAD ...  an instance evaluated at a node voltage outside +-TRAP_VLIM volts (or NaN),
 *            in a transient at or after TRAP_T0 seconds; at most TRAP_MAX such lines;
 *   TR  ...  every evaluation of the instances whose name contains TRAP_TRACE (after TRAP_T0).
 * Each line gives the time point, the model, the instance and all its node voltages.
 * It changes nothing in the simulation. Only the descriptor fields up to eval are used, laid
 * out as in ngspice's src/osdi/osdi.h (OSDI 0.5); with the kit's .osdi files and this
 * machine's ngspice 45 the instance names and node voltages it printed were the deck's.
 * Build: cc -O1 -shared -fPIC -o osditrap.so osditrap.c -ldl (dev/newton_trap/trace.sh). */
#define _GNU_SOURCE
#include <dlfcn.h>
#include <math.h>
#include <stdint.h>
#include <stdio.h>
#include <stdlib.h>
#include <string.h>
#include <sys/mman.h>
#include <unistd.h>

typedef struct { char **names; double *vals; char **names_str; char **vals_str; } SimParas;
typedef struct {
    SimParas paras; double abstime; double *prev_solve; double *prev_state; double *next_state;
    uint32_t flags;
} SimInfo;
typedef struct { char *name; char *units; char *residual_units; uint32_t offs[4]; _Bool is_flow; } Node;
typedef uint32_t (*EvalFn)(void *handle, void *inst, void *model, SimInfo *info);
typedef struct {
    char *name; uint32_t num_nodes; uint32_t num_terminals; Node *nodes;
    uint32_t num_jacobian_entries; void *jacobian_entries;
    uint32_t num_collapsible; void *collapsible; uint32_t collapsed_offset;
    void *noise_sources; uint32_t num_noise_src;
    uint32_t num_params; uint32_t num_instance_params; uint32_t num_opvars; void *param_opvar;
    uint32_t node_mapping_offset; uint32_t jacobian_ptr_resist_offset;
    uint32_t num_states; uint32_t state_idx_off; uint32_t bound_step_offset;
    uint32_t instance_size; uint32_t model_size;
    void *access; void *setup_model; void *setup_instance;
    EvalFn eval;
} Descriptor;
typedef struct { uint32_t kind; char *name; } Handle;   /* ngspice's OsdiNgspiceHandle */
enum { ANALYSIS_TRAN = 8192, NSLOT = 16 };

static EvalFn orig[NSLOT];
static Descriptor *desc[NSLOT];
static int nslot, nbad, maxbad = 50;
static double t0 = 0, vlim = 10;
static const char *trace;
static FILE *out;

static uint32_t wrap(int s, void *h, void *inst, void *model, SimInfo *info)
{
    Descriptor *d = desc[s];
    if ((info->flags & ANALYSIS_TRAN) && info->abstime >= t0) {
        const char *name = ((Handle *)h)->name;
        uint32_t *map = (uint32_t *)((char *)inst + d->node_mapping_offset);
        int bad = 0;
        for (uint32_t i = 0; i < d->num_nodes; i++)
            if (!(fabs(info->prev_solve[map[i]]) <= vlim)) bad = 1;   /* NaN counts as bad */
        int tr = trace && strstr(name, trace);
        if ((bad && nbad < maxbad) || tr) {
            nbad += bad;
            fprintf(out, "%s t=%.9e %s %s:", bad ? "BAD" : "TR", info->abstime, d->name, name);
            for (uint32_t i = 0; i < d->num_nodes; i++)
                fprintf(out, " %s=%.6g", d->nodes[i].name, info->prev_solve[map[i]]);
            fputc('\n', out);
            fflush(out);
        }
    }
    return orig[s](h, inst, model, info);
}

#define W(n) static uint32_t w##n(void *h, void *i, void *m, SimInfo *f) { return wrap(n, h, i, m, f); }
W(0) W(1) W(2) W(3) W(4) W(5) W(6) W(7) W(8) W(9) W(10) W(11) W(12) W(13) W(14) W(15)
static EvalFn wrappers[NSLOT] = {w0, w1, w2, w3, w4, w5, w6, w7, w8, w9, w10, w11, w12, w13, w14, w15};

void *dlopen(const char *file, int flags)
{
    static void *(*real)(const char *, int);
    if (!real) {
        const char *e;
        real = (void *(*)(const char *, int))dlsym(RTLD_NEXT, "dlopen");
        if ((e = getenv("TRAP_T0"))) t0 = atof(e);
        if ((e = getenv("TRAP_VLIM"))) vlim = atof(e);
        if ((e = getenv("TRAP_MAX"))) maxbad = atoi(e);
        trace = getenv("TRAP_TRACE");
        out = fopen((e = getenv("TRAP_OUT")) ? e : "trap.log", "w");
        if (!out) out = stderr;
    }
    void *h = real(file, flags);
    if (!h || !file || !strstr(file, ".osdi")) return h;
    char *ds = dlsym(h, "OSDI_DESCRIPTORS");
    uint32_t *n = dlsym(h, "OSDI_NUM_DESCRIPTORS"), *size = dlsym(h, "OSDI_DESCRIPTOR_SIZE");
    if (!ds || !n || !size) return h;
    long page = sysconf(_SC_PAGESIZE);
    for (uint32_t i = 0; i < *n && nslot < NSLOT; i++) {
        Descriptor *d = (Descriptor *)(ds + (size_t)i * *size);
        /* the descriptors may sit in relocated read-only data: open their page for writing */
        uintptr_t a = (uintptr_t)&d->eval & ~(uintptr_t)(page - 1);
        if (mprotect((void *)a, 2 * page, PROT_READ | PROT_WRITE) != 0) continue;
        desc[nslot] = d;
        orig[nslot] = d->eval;
        d->eval = wrappers[nslot++];
        fprintf(out, "wrapped %s from %s\n", d->name, file);
    }
    return h;
}
