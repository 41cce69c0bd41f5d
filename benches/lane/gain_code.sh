#!/usr/bin/env bash
# ============================================================================
# gain_code.sh   gain code that training left on the model
# ============================================================================
set -euo pipefail

[ $# -eq 3 ] || { echo "usage: gain_code.sh model|lane TRAIN_LOG FIT" >&2; exit 2; }
mode=$1 log=$2 fit=$3
case $mode in model|lane) ;; *) echo "gain_code.sh: mode must be model or lane" >&2; exit 2 ;; esac
for file in "$log" "$fit"; do
    [ -r "$file" ] || { echo "gain_code.sh: cannot read $file" >&2; exit 1; }
done

# code of the train log, the last line of that name
lines=$(grep -cE '^gain_code = ' "$log" || true)
if [ "$lines" -gt 0 ]; then
    code=$(awk '$1 == "gain_code" && $2 == "=" {v = $3} END {print v}' "$log")
    [[ "$code" =~ ^[0-7]$ ]] || { echo "gain_code.sh: gain_code '$code' in $log is not 0 to 7" >&2; exit 1; }
    echo "$code"
    exit 0
fi

# No code in the log. A fit without gain codes leaves the lane at code 3. A
# model bench on a fit with gain codes trained at the fit's reference code,
# but the lane needs the code that the logic chose.
reference=$(awk '$1 == "gain_reference" {print $2}' "$fit")
if [ -z "$reference" ]; then
    echo 3
elif [ "$mode" = model ] && [[ "$reference" =~ ^[0-7]$ ]]; then
    echo "gain_code.sh: $log holds no gain_code, so the model stayed at the fit's reference code $reference" >&2
    echo "$reference"
else
    echo "gain_code.sh: $log holds no gain_code, and $fit has gain codes" >&2
    exit 1
fi
