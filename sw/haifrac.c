#include "haifrac.h"

#include <math.h>
#include <stddef.h>

int haifrac_word_for(double target_hz, struct haifrac_word *word)
{
    struct haifrac_word nearest;
    double ratio, whole, steps;

    if (!isfinite(target_hz) || target_hz <= 0.0)
        return HAIFRAC_BAD_TARGET;

    /* a ratio just under 11 can still round up to 11, so only what is clear of it is cut here */
    ratio = target_hz / HAIFRAC_FREF_HZ;
    if (ratio < HAIFRAC_RATIO_MIN - 1.0 || ratio >= HAIFRAC_RATIO_LIMIT)
        return HAIFRAC_BAD_RATIO;

    whole = floor(ratio);
    steps = floor((ratio - whole) * HAIFRAC_MODULUS + 0.5);
    nearest.nint = (unsigned)whole;
    nearest.frac = (uint32_t)steps;

    /* FRAC takes at most M - a - 1, so a fraction that rounds up to M - a carries into NINT */
    if (nearest.frac >= HAIFRAC_MODULUS) {
        nearest.nint += 1;
        nearest.frac = 0;
    }

    if (nearest.nint < HAIFRAC_RATIO_MIN || nearest.nint >= HAIFRAC_RATIO_LIMIT)
        return HAIFRAC_BAD_RATIO;

    if (word)
        *word = nearest;

    if (target_hz < HAIFRAC_RANGE_LOW_HZ || target_hz > HAIFRAC_RANGE_HIGH_HZ)
        return HAIFRAC_OUTSIDE_RANGE;
    return HAIFRAC_OK;
}

double haifrac_word_frequency(const struct haifrac_word *word)
{
    return HAIFRAC_FREF_HZ * (word->nint + (double)word->frac / HAIFRAC_MODULUS);
}

int haifrac_set_frequency(const struct haifrac_port *port, double target_hz,
                          struct haifrac_outcome *outcome)
{
    struct haifrac_outcome result = {{0, 0}, 0.0, 0, 0, 0};
    const uint32_t control = HAIFRAC_CTRL_ENABLE | HAIFRAC_CTRL_MODULATOR;
    int verdict;

    if (!port || !port->write || !port->read || !port->wait_us) {
        verdict = HAIFRAC_BAD_PORT;
        goto done;
    }

    verdict = haifrac_word_for(target_hz, &result.word);
    if (verdict < 0)
        goto done;
    result.frequency_hz = haifrac_word_frequency(&result.word);

    /* word */
    port->write(port->context, HAIFRAC_STATUS, HAIFRAC_STATUS_WORD_ERROR);
    port->write(port->context, HAIFRAC_NINT, result.word.nint);
    port->write(port->context, HAIFRAC_FRAC, result.word.frac);
    result.status = port->read(port->context, HAIFRAC_STATUS);
    if (result.status & HAIFRAC_STATUS_WORD_ERROR) {
        verdict = HAIFRAC_WORD_REFUSED;
        goto done;
    }

    /* calibration, then release */
    port->write(port->context, HAIFRAC_CTRL, control);
    port->write(port->context, HAIFRAC_CTRL, control | HAIFRAC_CTRL_START);

    /* wait for lock */
    for (;;) {
        result.status = port->read(port->context, HAIFRAC_STATUS);
        if (result.status & HAIFRAC_STATUS_CAL_ERROR) {
            verdict = HAIFRAC_CALIBRATION_ERROR;
            break;
        }
        if (result.status & HAIFRAC_STATUS_LOCK)
            break;
        if (result.waited_us >= HAIFRAC_LOCK_TIMEOUT_US) {
            verdict = HAIFRAC_LOCK_TIMEOUT;
            break;
        }
        port->wait_us(port->context, HAIFRAC_POLL_US);
        result.waited_us += HAIFRAC_POLL_US;
    }

done:
    result.band = (result.status >> HAIFRAC_STATUS_BAND_SHIFT) & HAIFRAC_STATUS_BAND_MASK;
    if (outcome)
        *outcome = result;
    return verdict;
}

const char *haifrac_result_text(int result)
{
    switch (result) {
    case HAIFRAC_OK:
        return "ok";
    case HAIFRAC_OUTSIDE_RANGE:
        return "target outside the specified 640 to 960 MHz";
    case HAIFRAC_BAD_TARGET:
        return "target is not a positive finite frequency";
    case HAIFRAC_BAD_RATIO:
        return "ratio below 11 or from 27 up, which the divider cannot take";
    case HAIFRAC_BAD_PORT:
        return "register port is incomplete";
    case HAIFRAC_WORD_REFUSED:
        return "FRAC word refused by the register block";
    case HAIFRAC_CALIBRATION_ERROR:
        return "calibration error: no band reaches the target or lock failed";
    case HAIFRAC_LOCK_TIMEOUT:
        return "no lock and no calibration error within the time-out";
    default:
        return "unknown result";
    }
}
