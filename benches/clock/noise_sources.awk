# ============================================================================
# noise_sources.awk   seeded channel-noise B sources of the clock path
# ============================================================================
# usage: awk -f noise_sources.awk -v kt=J -v gamma= -v step=PS -v samples=N
#            -v devices=FILE -v resistance=FILE -v table=FILE UNIT_SAMPLES

# Each unit sample becomes a current of variance 2kT g / dt, held to straight
# lines between samples. Device d takes the unit samples from
# (d - 1) * samples + 1 on, whether or not its source is written.

BEGIN {
    while ((getline line < devices) > 0) {
        split(line, f, " "); count++
        path[count] = f[1]; drain[count] = f[2]; source[count] = f[3]; active[count] = f[4]
    }
    while ((getline line < resistance) > 0) { split(line, f, " "); ohms[f[2]] = f[3] }

    # conductance rows: time, then gm and gds of each device in list order
    getline line < table
    while ((getline line < table) > 0) {
        rows++; n = split(line, f, " "); column = 1
        for (d = 1; d <= count; d++) {
            leaf = path[d]; sub(/.*\./, "", leaf)
            if (leaf ~ /^r/) {
                if (!(path[d] in ohms)) { print "no resistance of " path[d] > "/dev/stderr"; exit 1 }
                g[d, rows] = 1 / ohms[path[d]]
                continue
            }
            gm = f[++column]; gds = f[++column]
            gm = gamma * (gm < 0 ? -gm : gm); gds = gds < 0 ? -gds : gds
            g[d, rows] = gm > gds ? gm : gds
        }
        if (column != n) { print "conductance row " rows " has " n " fields, expected " column > "/dev/stderr"; exit 1 }
    }
    if (count == 0 || rows != samples) { print "conductance rows " rows + 0 ", expected " samples > "/dev/stderr"; exit 1 }
}

{ unit[++drawn] = $1 }

END {
    if (drawn != count * samples) { print "drew " drawn " samples, expected " count * samples > "/dev/stderr"; exit 1 }
    for (d = 1; d <= count; d++) {
        if (!active[d]) continue
        name = path[d]; gsub(/\./, "_", name)
        printf "Bnz_%s %s %s I = pwl(time*1e12, 0, 0", name, drain[d], source[d]
        for (j = 2; j <= samples; j++) {
            if (j % 8 == 2) printf "\n+"
            printf ", %d, %.4e", (j - 1) * step, sqrt(2 * kt * g[d, j] / (step * 1e-12)) * unit[(d - 1) * samples + j]
        }
        printf ")\n"
    }
}
