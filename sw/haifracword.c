#include "haifrac.h"

#include <stdio.h>
#include <stdlib.h>
#include <string.h>

static const char usage[] =
    "usage: haifracword TARGET\n"
    "TARGET is in Hz, or carries a unit: 819.2M, 819.2MHz, 1.25G, 50000k\n";

static int parse_target(const char *text, double *target_hz)
{
    static const struct {
        const char *name;
        double scale;
    } units[] = {{"", 1.0},     {"Hz", 1.0},    {"k", 1e3},    {"kHz", 1e3},
                 {"M", 1e6},    {"MHz", 1e6},   {"G", 1e9},    {"GHz", 1e9}};
    char *end;
    double value;
    size_t i;

    value = strtod(text, &end);
    if (end == text)
        return 0;
    for (i = 0; i < sizeof units / sizeof units[0]; ++i) {
        if (strcmp(end, units[i].name) == 0) {
            *target_hz = value * units[i].scale;
            return 1;
        }
    }
    return 0;
}

int main(int argc, char **argv)
{
    struct haifrac_word word;
    double target_hz, frequency_hz;
    int result;

    if (argc != 2 || strcmp(argv[1], "-h") == 0 || strcmp(argv[1], "--help") == 0) {
        fputs(usage, argc == 2 ? stdout : stderr);
        return argc == 2 ? 0 : 2;
    }

    if (!parse_target(argv[1], &target_hz)) {
        fprintf(stderr, "error: '%s' is not a frequency\n%s", argv[1], usage);
        return 1;
    }

    result = haifrac_word_for(target_hz, &word);
    if (result < 0) {
        fprintf(stderr, "error: %s: %s\n", argv[1], haifrac_result_text(result));
        return 1;
    }

    frequency_hz = haifrac_word_frequency(&word);
    printf("nint = %u\n", word.nint);
    printf("frac = %lu\n", (unsigned long)word.frac);
    printf("frequency_hz = %.4f\n", frequency_hz);
    printf("error_hz = %.4f\n", frequency_hz - target_hz);

    if (result == HAIFRAC_OUTSIDE_RANGE)
        fprintf(stderr,
                "warning: %s is outside the specified 640 to 960 MHz, and only calibration "
                "can tell whether a band reaches it\n",
                argv[1]);
    return 0;
}
