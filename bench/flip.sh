# ----------------------------------------------------------------------------
# flip.sh : decision flip and trim code from swept clocks
# ----------------------------------------------------------------------------
# Sourced after bench/lib.sh. The bench defines flip_sweep RUN CODE LOW_NS
# HIGH_NS PERIODS, which runs the ramp and sampler at trim CODE under a clock
# swept from LOW_NS to HIGH_NS and leaves the figures of hmeas flip in RUN.meas.

FLIP_SKIP=3              # periods left out while a sweep starts
FLIP_MOVES=3             # window moves allowed when the flip lies outside
FLIP_RATIO=1.0047        # trim law, flip period ratio a code, until measured
FLIP_WIDE_CODE=64
FLIP_WIDE_LOW=6.5        # ns
FLIP_WIDE_HIGH=15
FLIP_WIDE_PERIODS=32
FLIP_FINE_SPAN=0.05      # fine window, either side of the predicted flip
FLIP_FINE_PERIODS=40
FLIP_LAW_CODES=16        # codes between the passes before the law is measured

# ----------------------------------------------------------------------------
# Swept clock
# ----------------------------------------------------------------------------
# The clock runs at a 32nd of a frequency that moves linearly in time, so a
# sweep of n periods from f1 to f2 lasts 64 n / (f1 + f2).

# sweep_law LOW_NS HIGH_NS PERIODS: twin_f0 and twin_chirp of the sweep
sweep_law() {
    awk -v low="$1" -v high="$2" -v n="$3" 'BEGIN {
        f1 = 32 / (low * 1e-9); f2 = 32 / (high * 1e-9)
        printf "twin_f0 = %.9g twin_chirp = %.9g\n", f1, (f2 - f1) * (f1 + f2) / (64 * n) }'
}

# sweep_time LOW_NS HIGH_NS PERIODS: length of the sweep in seconds
sweep_time() {
    awk -v low="$1" -v high="$2" -v n="$3" 'BEGIN {
        f1 = 32 / (low * 1e-9); f2 = 32 / (high * 1e-9)
        printf "%.6g\n", 64 * n / (f1 + f2) }'
}

# ----------------------------------------------------------------------------
# Flip at one code
# ----------------------------------------------------------------------------

# flip_search RUN CODE LOW_NS HIGH_NS PERIODS: flip period in ns
flip_search() {
    local run=$1 code=$2 low=$3 high=$4 periods=$5 move side window
    for ((move = 0; move <= FLIP_MOVES; move++)); do
        flip_sweep "${run}_$move" "$code" "$low" "$high" "$periods" || return 1
        side=$(value flip_side "$SIGNOFF_DIR/${run}_$move.meas") || return 1
        if [ "$side" = 0 ]; then
            value flip_ns "$SIGNOFF_DIR/${run}_$move.meas" || return 1
            return 0
        fi

        # Every decision on one side: the window moves its own width that way
        window=$(awk -v low="$low" -v high="$high" -v side="$side" 'BEGIN {
            width = high / low
            if (side > 0) { low = high / 1.02; high = low * width } else { high = low * 1.02; low = high / width }
            printf "%.6g %.6g\n", low, high }') || return 1
        read -r low high <<< "$window"
        echo "flip: $run at code $code missed its window, moving to $low to $high ns" >&2
    done
    echo "flip: $run at code $code found no flip in $FLIP_MOVES moves" >&2
    return 1
}

# ----------------------------------------------------------------------------
# Trim code
# ----------------------------------------------------------------------------

# nearest_code CODE FLIP_NS RATIO TARGET_NS: code whose flip lies nearest TARGET_NS
nearest_code() {
    awk -v code="$1" -v flip="$2" -v ratio="$3" -v target="$4" 'BEGIN {
        code = int(code + log(target / flip) / log(ratio) + 0.5)
        if (code < 0) code = 0
        if (code > 127) code = 127
        print code }'
}

# flip_trim TARGET_NS: sets flip_code and flip_ns (the fine pass), and
# trim_code and trim_ns (the code nearest TARGET_NS, its flip from the law)
flip_trim() {
    local target=$1 coarse predicted low high ratio
    coarse=$(flip_search flip_wide "$FLIP_WIDE_CODE" "$FLIP_WIDE_LOW" "$FLIP_WIDE_HIGH" \
        "$FLIP_WIDE_PERIODS") || return 1

    flip_code=$(nearest_code "$FLIP_WIDE_CODE" "$coarse" "$FLIP_RATIO" "$target") || return 1
    predicted=$(awk -v p="$coarse" -v r="$FLIP_RATIO" -v d="$(( flip_code - FLIP_WIDE_CODE ))" \
        'BEGIN { print p * r ^ d }') || return 1
    low=$(awk -v p="$predicted" -v s="$FLIP_FINE_SPAN" 'BEGIN { printf "%.6g", p * (1 - s) }') || return 1
    high=$(awk -v p="$predicted" -v s="$FLIP_FINE_SPAN" 'BEGIN { printf "%.6g", p * (1 + s) }') || return 1
    flip_ns=$(flip_search flip_fine "$flip_code" "$low" "$high" "$FLIP_FINE_PERIODS") || return 1

    # The coarse pass resolves about 2.5%, so the law is measured only
    # across enough codes
    ratio=$(awk -v a="$coarse" -v b="$flip_ns" -v d="$(( flip_code - FLIP_WIDE_CODE ))" \
        -v r="$FLIP_RATIO" -v n="$FLIP_LAW_CODES" \
        'BEGIN { print (d >= n || d <= -n) ? exp(log(b / a) / d) : r }') || return 1
    trim_code=$(nearest_code "$flip_code" "$flip_ns" "$ratio" "$target") || return 1
    trim_ns=$(awk -v p="$flip_ns" -v r="$ratio" -v d="$(( trim_code - flip_code ))" \
        'BEGIN { printf "%.6g", p * r ^ d }') || return 1
}
