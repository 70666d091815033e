#!/usr/bin/env bash
# control logic closed around the model at the committed fit of every corner, then the reset test
set -euo pipefail
root=$PWD
run=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$run"

die() { echo "$(basename "$0"): $*" >&2; exit 1; }

make -s -C "$root" build/bin/yanvel-logic-bench > "$run/make.log" 2>&1 ||
  die "cannot build the logic bench, see $run/make.log"

# corners of the locked limits
mapfile -t corners < <(awk -F'"' '/^\[\[corner\]\]/ { take = 1 } take && $1 ~ /^name *= *$/ { print $2; take = 0 }' \
  "$root/signoff/yanvel.limits.toml")
[ "${#corners[@]}" -gt 0 ] || die "no corners in signoff/yanvel.limits.toml"
fits=()
for corner in "${corners[@]}"; do
  fit=$root/model/fits/$corner.fit
  [ -r "$fit" ] || die "no committed fit for $corner ($fit)"
  fits+=("$fit")
done

"$root/build/bin/yanvel-logic-bench" "${fits[@]}" > "$run/cases.log" || die "the logic bench stopped, see $run/cases.log"
cat "$run/cases.log"
grep -Eq '^failures = [0-9]+$' "$run/cases.log" || die "no failures line from the logic bench"
grep -Eq '^cases = [0-9]+$' "$run/cases.log" || die "no cases line from the logic bench"

[ -r "$root/benches/logic_reset.sh" ] || die "no reset test, benches/logic_reset.sh is missing"
(cd "$root" && SIGNOFF_DIR=$run bash benches/logic_reset.sh) > "$run/reset.log" 2>&1 ||
  die "the reset test failed, see $run/reset.log"
grep -E '^unknown_outputs = [0-9]+$' "$run/reset.log" || die "no unknown_outputs line from the reset test, see $run/reset.log"
