#!/usr/bin/env bash
# Band table of the ring alone on a 1.40 V supply with its 20 uA bias current. Run by signoff as a
# command bench, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD.
set -euo pipefail
root=$(pwd)
source "$root/benches/vco_common.sh"
cd "${SIGNOFF_DIR:?}"

vco_swing=1.40
vco_vctrl_points=(0.45 1.30)
vco_settle_points=(45 18)
# the ring alone on ideal sources has no regulator to settle, so its runs start from the operating point
vco_warm_ns=0

# the band bits keep the corner's supply, as the logic drives them
vco_blocks() {
    echo "vreg vreg 0 $vco_swing"
    echo "viring vreg vreg_ring 0"
    echo "iib 0 ib_ring 20u"
    echo "xring vreg_ring 0 vctrl ib_ring 0 b3 b2 b1 b0 ckint ring"
    echo "* the level shifter's input gates"
    echo "cckr ckint 0 5f"
}

vco_table bands.txt points.txt

# Overlap of adjacent codes b and b+1: band b+1 at 1.30 V less band b at 0.45 V, as a share of the
# larger of their two spans. A pair out of order counts as minus its largest excess at either end.
awk '
    $2 == 0.45 { low[$1] = $3 }
    $2 == 1.30 { high[$1] = $3 }
    END {
        for (band = 0; band < 16; band++) {
            if (!(band in low) || !(band in high)) { print "error: band " band " is missing" > "/dev/stderr"; exit 1 }
            printf "band%d_0p45_mhz = %.3f\nband%d_1p30_mhz = %.3f\n", band, low[band], band, high[band]
        }
        f_low = low[0]; f_high = high[0]
        for (band = 0; band < 16; band++) {
            if (low[band] < f_low) f_low = low[band]
            if (high[band] > f_high) f_high = high[band]
        }
        for (band = 0; band < 15; band++) {
            span = high[band] - low[band]
            if (high[band + 1] - low[band + 1] > span) span = high[band + 1] - low[band + 1]
            inversion = high[band + 1] - high[band]
            if (low[band + 1] - low[band] > inversion) inversion = low[band + 1] - low[band]
            if (inversion >= 0)
                overlap = -100 * inversion / span
            else
                overlap = 100 * (high[band + 1] - low[band]) / span
            if (band == 0 || overlap < worst) { worst = overlap; worst_band = band }
        }
        printf "f_low_mhz = %.3f\nf_high_mhz = %.3f\n", f_low, f_high
        printf "overlap_pct = %.3f\noverlap_band = %d\n", worst, worst_band
        printf "bank_span = %.4f\n", high[0] / high[15]
    }' bands.txt

awk '{ if (NR == 1 || $4 > most) most = $4 } END { printf "ring_current_ma = %.4f\n", most }' points.txt
