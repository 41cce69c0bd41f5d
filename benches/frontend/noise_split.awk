# ============================================================================
# noise_split.awk   front-end output noise densities grouped by source
# ============================================================================
# Usage: awk -v out=DIR -f noise_split.awk noise_devices.raw
# Writes DIR/noise_GROUP.dat (frequency, density in V/rtHz) for each group.

function fail(message) {
    print "noise_split.awk: " message > "/dev/stderr"
    failed = 1
    exit 1
}

# group of one noise source, "" when it belongs to none
function group_of(source,    parts, count, last, stage) {
    count = split(source, parts, ".")
    last = parts[count]
    if (source ~ /(^|\.)xbias\./) return "bias"
    if (source ~ /(^|\.)xctle[12]\./) {
        stage = (source ~ /(^|\.)xctle1\./) ? "ctle1" : "ctle2"
        if (last ~ /^rl/) return stage "_load"
        if (last ~ /^nin/ || last ~ /^rdeg/) return stage "_pair"
        if (last ~ /^ntail/) return stage "_tail"
        return ""
    }
    if (source ~ /(^|\.)xterm\./) {
        if (last ~ /^r/) return "termination"
        if (last ~ /^n/) return "switches"
        return ""
    }
    if (source ~ /(^|\.)xch\./ || source ~ /^rtx/) return "termination"
    if (source ~ /^nl[pn][0-9]+$/) return "slicer_load"
    return ""
}

BEGIN {
    if (out == "") fail("no output folder given (-v out=DIR)")
    split("termination switches ctle1_load ctle1_pair ctle1_tail ctle2_load ctle2_pair ctle2_tail bias slicer_load", order, " ")
    number = "^[-+]?[0-9]*\\.?[0-9]+([eE][-+]?[0-9]+)?$"
}

# ----------------------------------------------------------------------------
# Header
# ----------------------------------------------------------------------------

/^Plotname:/ { plot = $0; next }
/^Flags:/ { flags = $2; next }
/^No\. Variables:/ { variables = $3; next }
/^No\. Points:/ { points = $3; next }
/^Variables:/ { listing = 1; next }
/^Values:/ { listing = 0; values = 1; point = -1; next }
listing { name[$1] = $2; next }

# ----------------------------------------------------------------------------
# Values, an index line with the frequency and one line a variable
# ----------------------------------------------------------------------------

values && NF == 0 { next }
values && NF == 2 {
    if (point >= 0 && column != variables) fail("point " point " holds " column " of " variables " values")
    point = $1
    if ($2 !~ number) fail("frequency '" $2 "' is not a number")
    value[point, 0] = $2
    column = 1
    next
}
values && NF == 1 {
    if ($1 !~ number) fail("value '" $1 "' is not a number")
    value[point, column++] = $1
    next
}
values { fail("unreadable line " NR) }

END {
    if (failed) exit 1
    if (plot !~ /Noise Spectral Density/) fail("no noise density plot in the file")
    if (flags != "real") fail("the densities are not real")
    if (point + 1 != points || points < 2) fail("read " point + 1 " of " points " frequency points")
    if (column != variables) fail("the last point holds " column " of " variables " values")
    if (name[0] != "frequency") fail("the first variable is not frequency")

    # A source's own density is its total. Its generators (_id, _1overf,
    # _thermal ...) carry its name and a suffix and are skipped.
    for (k = 1; k < variables; k++) known[name[k]] = 1
    total = -1
    for (k = 1; k < variables; k++) {
        if (name[k] == "onoise_spectrum") { total = k; continue }
        if (name[k] !~ /^onoise_/) continue
        count = split(name[k], parts, "_")
        generator = 0
        prefix = parts[1]
        for (j = 2; j < count; j++) { prefix = prefix "_" parts[j]; if (prefix in known) generator = 1 }
        if (generator) continue
        source = substr(name[k], 8)
        group = group_of(source)
        if (group == "") fail("noise source " source " belongs to no group")
        member[k] = group
        sources++
    }
    if (total < 0) fail("no onoise_spectrum in the file")
    if (sources == 0) fail("no noise sources in the file")

    # Powers add. Their sum must give the total at every point.
    for (p = 0; p < points; p++) {
        sum = 0
        for (k in member) { power[p, member[k]] += value[p, k] ^ 2; sum += value[p, k] ^ 2 }
        whole = value[p, total] ^ 2
        if (sum > whole * (1 + 1e-6) || sum < whole * (1 - 1e-6))
            fail(sprintf("sources give %.6g V^2/Hz against the total %.6g at %s Hz", sum, whole, value[p, 0]))
    }
    for (g = 1; g in order; g++) {
        file = out "/noise_" order[g] ".dat"
        print "frequency density" > file
        for (p = 0; p < points; p++) printf "%s %.9e\n", value[p, 0], sqrt(power[p, order[g]]) > file
        close(file)
    }
}
