#ifndef HAIFRAC_H
#define HAIFRAC_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* frequency plan */
#define HAIFRAC_FREF_HZ 50000000.0
#define HAIFRAC_MODULUS 1048573u /* M - a, with M = 2^20 and a = 3 */
#define HAIFRAC_RATIO_MIN 11u    /* lowest NINT whose word the divider can take */
#define HAIFRAC_RATIO_LIMIT 27u  /* first NINT that it cannot */
#define HAIFRAC_RANGE_LOW_HZ 640e6
#define HAIFRAC_RANGE_HIGH_HZ 960e6

/* The logic raises the calibration error when lock is not seen 20 us after release, which
   comes 12 to 13.2 us after start. The bring-up polls for 50 us, so its own time-out means that
   the logic never answered (no reference, no register port), not that the loop was slow. */
#define HAIFRAC_LOCK_TIMEOUT_US 50u
#define HAIFRAC_POLL_US 1u

/* register addresses */
enum haifrac_register {
    HAIFRAC_CTRL = 0,
    HAIFRAC_NINT = 1,
    HAIFRAC_FRAC = 2,
    HAIFRAC_BAND = 3,
    HAIFRAC_ICP = 4,
    HAIFRAC_BANDTOL = 5,
    HAIFRAC_STATUS = 6
};

/* CTRL bits */
#define HAIFRAC_CTRL_ENABLE (1u << 0)
#define HAIFRAC_CTRL_START (1u << 1)
#define HAIFRAC_CTRL_MANUAL_BAND (1u << 2)
#define HAIFRAC_CTRL_MODULATOR (1u << 3)

/* STATUS bits; lost lock, calibration error and word error are sticky, cleared by writing 1 */
#define HAIFRAC_STATUS_LOCK (1u << 0)
#define HAIFRAC_STATUS_LOST_LOCK (1u << 1)
#define HAIFRAC_STATUS_CAL_DONE (1u << 2)
#define HAIFRAC_STATUS_CAL_ERROR (1u << 3)
#define HAIFRAC_STATUS_WORD_ERROR (1u << 4)
#define HAIFRAC_STATUS_BAND_SHIFT 8u
#define HAIFRAC_STATUS_BAND_MASK 0xfu

/* Zero is success, a positive value is a warning that still went ahead, a negative value is an
   error. */
enum haifrac_result {
    HAIFRAC_OK = 0,
    HAIFRAC_OUTSIDE_RANGE = 1,
    HAIFRAC_BAD_TARGET = -1,
    HAIFRAC_BAD_RATIO = -2,
    HAIFRAC_BAD_PORT = -3,
    HAIFRAC_WORD_REFUSED = -4,
    HAIFRAC_CALIBRATION_ERROR = -5,
    HAIFRAC_LOCK_TIMEOUT = -6
};

struct haifrac_word {
    unsigned nint;
    uint32_t frac;
};

/* The same bring-up runs on silicon and against the model through this port. wait must let at
   least the given time pass on the reference clock, because the time-out counts its calls. */
struct haifrac_port {
    void *context;
    void (*write)(void *context, unsigned address, uint32_t value);
    uint32_t (*read)(void *context, unsigned address);
    void (*wait_us)(void *context, unsigned microseconds);
};

struct haifrac_outcome {
    struct haifrac_word word;
    double frequency_hz;
    uint32_t status;
    unsigned band;
    unsigned waited_us;
};

/* The word nearest the target: X is rounded to the nearest step, and a fraction that rounds up
   to M - a carries into NINT. A word with NINT outside 11 to 26 is refused (HAIFRAC_BAD_RATIO),
   so a target within half a step below 11 fref is taken as 11 and one within half a step below
   27 fref is refused. A target outside 640 to 960 MHz gives its word and HAIFRAC_OUTSIDE_RANGE. */
int haifrac_word_for(double target_hz, struct haifrac_word *word);

/* mean output frequency of a word, fref (NINT + FRAC / (M - a)) */
double haifrac_word_frequency(const struct haifrac_word *word);

/* Computes the word, writes NINT and FRAC, enables the loop and the modulator, starts a
   calibration and polls STATUS until lock, the calibration error or the time-out. A refused
   target writes no register. HAIFRAC_OUTSIDE_RANGE is returned when a target outside the
   specified range still locks. outcome may be null. */
int haifrac_set_frequency(const struct haifrac_port *port, double target_hz,
                          struct haifrac_outcome *outcome);

const char *haifrac_result_text(int result);

#ifdef __cplusplus
}
#endif

#endif
