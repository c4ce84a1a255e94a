# Bring-up code

`haifrac.c` and `haifrac.h` are C99 and use only `<math.h>` and `<stdint.h>`, so they can be built
into firmware as they are. The code reaches the registers through a port of three functions and a
context pointer, which the firmware points at its bus and the tests point at the loop model.

## Frequency word

The output is fref (N + X / (M - a)) with fref = 50 MHz, M = 2^20 and a = 3, so one step of X is
47.684 Hz. `haifrac_word_for` takes N as the whole part of the target ratio and rounds the fraction
to the nearest X. A fraction that rounds up to M - a carries into N with X = 0, because FRAC refuses
M - a and above. The modulator moves the division ratio by -3 to +4 about N, and the divider takes 8
to 31, so words with N outside 11 to 26 are refused. This judges the rounded word, so a target
less than half a step below 11 fref becomes 11 + 0 and is taken, while one less than half a step
below 27 fref becomes 27 + 0 and is refused.

| Target | N | X | Word frequency | Error |
|---|---|---|---|---|
| 640 MHz | 12 | 838858 | 639 999 980.926 Hz | -19.074 Hz |
| 819.2 MHz | 16 | 402652 | 819 199 998.474 Hz | -1.526 Hz |
| 960 MHz | 19 | 209715 | 960 000 019.074 Hz | +19.074 Hz |
| 1.25 GHz | 25 | 0 | 1 250 000 000 Hz | 0 (outside the specified range) |

A target outside 640 to 960 MHz is not refused. Its word is written and calibration decides
whether some band reaches it, which is the only way a request beyond every band can reach the
calibration error.

`build/bin/haifracword TARGET` prints the word for a target given in Hz or with a unit (`819.2M`,
`1.25G`). It exits with 1 and a message on a target that is refused.

## Sequence

`haifrac_set_frequency` runs the whole bring-up:

1. clears a stale word error, writes NINT and FRAC, and reads STATUS to make sure the word was taken;
2. writes CTRL = enable | modulator enable, then the same with start, which runs the band search
   and releases the loop;
3. reads STATUS every microsecond until lock or the calibration error.

A refused target returns before any register is touched. The loop is left as it stands on every
outcome, so STATUS can still be read after an error.

The logic raises the calibration error by itself when lock is not seen 20 us after release, at
most 33.2 us after the start (5 us of start-up wait, 1 us of preset and at most 7.2 us of search
come first). The code gives up after `HAIFRAC_LOCK_TIMEOUT_US` (50 us) of waiting, so a time-out
means that the logic did not answer, for example with no reference clock. The time is counted in
calls of the port's wait function, which must therefore wait at least as long as asked.

## Results

| Result | Value | Meaning |
|---|---|---|
| `HAIFRAC_OK` | 0 | locked |
| `HAIFRAC_OUTSIDE_RANGE` | 1 | locked, or word given, but the target is outside 640 to 960 MHz |
| `HAIFRAC_BAD_TARGET` | -1 | zero, negative, not a number or infinite |
| `HAIFRAC_BAD_RATIO` | -2 | word with N below 11 or from 27 up |
| `HAIFRAC_BAD_PORT` | -3 | port or one of its functions missing |
| `HAIFRAC_WORD_REFUSED` | -4 | word error in STATUS after FRAC was written |
| `HAIFRAC_CALIBRATION_ERROR` | -5 | calibration error in STATUS (no band reaches the target, or lock failed) |
| `HAIFRAC_LOCK_TIMEOUT` | -6 | neither lock nor the calibration error within the time-out |

The outcome structure returns the word, its frequency, the last STATUS, the band and the time
waited.

## Tests

| Test | What it runs |
|---|---|
| `test_sw_word` | known words, rounding at both ends of X and the carry, the ratio limits on both sides, bad targets, the range warning |
| `test_sw_sequence` | the sequence against a scripted register block: write order, lock, error, time-out, refused targets |
| `test_sw_cli` | `haifracword` run as a program, good and bad input and exit codes |
| `test_bringup_model` | the bring-up against the loop model with the logic bench's made-up band table (`tests/cases/logic.params`) and a start-up in the chip's shape (`tests/cases/startup_chip.txt`, ring dead for 1.2 us after EN, settled at 3.6 us): lock at 640, 819.2 and 960 MHz with the mean output within 100 ppm over the next 10 us, lock with the range warning at 1.1 GHz, which band 0 of that table reaches, and the calibration error at 1.25 GHz, beyond every band. With the same start-up 5.8 us late (`tests/cases/startup_late.txt`), so that the ring is still dead when the search's first count opens, each of 640, 819.2 and 960 MHz must end in the calibration error or in success within 100 ppm |

In the loop model with that table and the chip's start-up (`build/tests/test_bringup_model`), the
lock flag rose 19.0 us after the start at 640, 819.2 and 960 MHz and 20.5 us after it at 1.1 GHz,
and the calibration error for 1.25 GHz was read 14.1 us after the start, with the search ended at
band 0. With the late start-up, 640 MHz ended in band 7 instead of 13 and returned the calibration
error 14.1 us after the start, while 819.2 and 960 MHz, whose bands lie on the fast side of band 8,
locked in their usual bands within 2 ppm.
