/* ------------------------------------------------------------------------
 * fill_realloc.c : realloc that fills new memory with 64-bit ones
 * ------------------------------------------------------------------------
 * Loaded with LD_PRELOAD. Memory that realloc adds is undefined, so a
 * program that reads it before writing it may see anything; this one
 * makes it read state ONE and strength STRONG, the leftover that made
 * d_cosim drop an output edge. */

#define _GNU_SOURCE
#include <dlfcn.h>
#include <malloc.h>
#include <stdint.h>
#include <string.h>

static void *(*real_realloc)(void *, size_t);

void *realloc(void *old, size_t size)
{
    size_t before, after, at;
    uint64_t one = 1;
    unsigned char *fresh;

    if (!real_realloc)
        real_realloc = (void *(*)(void *, size_t))dlsym(RTLD_NEXT, "realloc");
    before = old ? malloc_usable_size(old) : 0;
    fresh = real_realloc(old, size);
    if (!fresh)
        return fresh;
    after = malloc_usable_size(fresh);
    for (at = (before + 7) & ~(size_t)7; at + 8 <= after; at += 8)
        memcpy(fresh + at, &one, 8);
    return fresh;
}
