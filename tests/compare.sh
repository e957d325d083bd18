# Figure against a reference
# Sourced by the second simulations. within LABEL TOLERANCE REFERENCE FIGURE WORDS NONE prints
# WORDS, the two figures and how far the figure lies off the reference, and returns 1 when that is
# more than TOLERANCE percent either way. NONE says what a reference of zero or less means, which
# also fails.
within() {
    awk -v label="$1" -v tolerance="$2" -v reference="$3" -v figure="$4" -v words="$5" -v none="$6" 'BEGIN {
        if (reference <= 0) {
            printf "%s: FAIL, %s\n", label, none
            exit 1
        }
        deviation = 100 * (figure - reference) / reference
        printf "%s: %s, off by %+.2f%%\n", label, words, deviation
        if (deviation > tolerance || deviation < -tolerance) {
            printf "%s: FAIL, more than %g%% apart\n", label, tolerance
            exit 1
        }
        printf "%s: PASS, within %g%%\n", label, tolerance
    }'
}
