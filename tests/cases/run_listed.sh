#!/usr/bin/env bash
# Runs one of the project's own cases at one corner: tests/cases/run_listed.sh CASE CORNER OUT_DIR
# (CASE: comparator_counter or amp_recovery). A case that misses stays in as a listed miss: the
# runner's exit code 3 is a miss, and passes here only if signoff/pending lists it as
# "miss/CASE/CORNER" with its reason (CI prints that list). A miss not listed fails, and so does a
# listed miss that passes now (its row must go). Any other exit code (a run that could not be
# judged) fails as it is.
set -u -o pipefail
case_name=${1:?usage: run_listed.sh CASE CORNER OUT_DIR}
corner=${2:?usage: run_listed.sh CASE CORNER OUT_DIR}
out=${3:?usage: run_listed.sh CASE CORNER OUT_DIR}
here=$(cd "$(dirname "$0")" && pwd)
pending=$here/../../signoff/pending
[ -f "$pending" ] || { echo "signoff/pending is missing" >&2; exit 1; }
[ -x "$here/run_$case_name.sh" ] || { echo "no runner tests/cases/run_$case_name.sh" >&2; exit 1; }
listed=$(grep -E "^miss/$case_name/$corner[[:space:]]" "$pending" || true)
"$here/run_$case_name.sh" "$corner" "$out"
code=$?
if [ $code -eq 3 ]; then
    [ -n "$listed" ] || { echo "$case_name $corner: a miss that signoff/pending does not list" >&2; exit 1; }
    echo "$case_name $corner: listed miss ($listed)"
    exit 0
fi
if [ $code -eq 0 ] && [ -n "$listed" ]; then
    echo "$case_name $corner passes now: take its row out of signoff/pending" >&2
    exit 1
fi
exit $code
