# ----------------------------------------------------------------------------
# settle_check.awk : logic released into SETTLE during cold start
# ----------------------------------------------------------------------------
# Reads the cold start's wrdata table of the logic pins, with vdd set by -v.

BEGIN {
    split("time v(en) v(lrel) v(lset) v(pre) v(cpen) v(b0) v(b1) v(b2) v(b3) v(b4)", list, " ")
    for (i in list) wanted[list[i]] = 1
    if (vdd <= 0) { print "settle_check.awk needs -v vdd=VOLTS" > "/dev/stderr"; failed = 1; exit 1 }
}

NR == 1 {
    for (i = 1; i <= NF; i++) column[$i] = i
    for (name in wanted) if (!(name in column)) missing = missing " " name
    if (missing != "") { print "logic table lacks" missing > "/dev/stderr"; failed = 1; exit 1 }
    fields = NF
    next
}

NF != fields { garbled = 1 }

{
    for (i = 1; i <= NF; i++)
        if ($i !~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/) garbled = 1
    t = $column["time"]

    if (enable == "" && $column["v(en)"] > vdd / 2) enable = t
    if (release == "" && $column["v(lrel)"] > vdd / 2) release = t
    if ($column["v(lset)"] > vdd / 2) settling = 1

    if (t < 5e-9) next
    if ($column["v(pre)"] < 0.9 * vdd || $column["v(b4)"] < 0.9 * vdd) wrong = 1
    if ($column["v(cpen)"] > 0.1 * vdd) wrong = 1
    for (b = 0; b < 4; b++) if ($column["v(b" b ")"] > 0.1 * vdd) wrong = 1
    rows++
}

END {
    if (failed) exit 1
    if (garbled) { print "logic table has a garbled line" > "/dev/stderr"; exit 1 }
    if (rows < 100 || enable == "") { print "logic table is short or has no enable" > "/dev/stderr"; exit 1 }
    if (wrong) print "logic pins left the codes of SETTLE" > "/dev/stderr"
    print "logic_settle = " ((settling && !wrong) ? 1 : 0)
    if (release != "") printf "logic_release_us = %.4f\n", (release - enable) * 1e6
}
