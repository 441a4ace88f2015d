#!/usr/bin/env bash
# a missed bug is listed and does not fail the run; a patch that does not apply does
set -uo pipefail
cd "$(dirname "$0")/../.."

patches=(tests/faults/pytest/*.patch)
[ -e "${patches[0]}" ] || { echo "fault-tests: no patch under tests/faults/pytest"; exit 1; }

scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
caught=0
missed=()
broken=0

# tracked and new files of the working tree, without build output
copy_tree() {
  mkdir -p "$1"
  git ls-files -z --cached --others --exclude-standard | tar -c --null -T - -f - | tar -x -C "$1" -f -
}

measure_tests() {
  (cd "$1" && python3 -m pytest -q -x -p no:cacheprovider tests/test_measure_*.py) > "$1.log" 2>&1
}

# the unpatched copy must pass, or every patch would look caught
copy_tree "$scratch/clean"
if ! measure_tests "$scratch/clean"; then
  echo "fault-tests: the measurement tests fail on the unpatched tree"
  tail -20 "$scratch/clean.log"
  exit 1
fi

for patch in "${patches[@]}"; do
  name=$(basename "$patch" .patch)
  copy="$scratch/$name"
  copy_tree "$copy"

  if ! patch -s -p1 -d "$copy" < "$patch"; then
    echo "fault-tests: $name: the patch does not apply"
    broken=1
    continue
  fi

  measure_tests "$copy"
  status=$?
  case $status in
    0) echo "fault-tests: $name: MISSED (listed)"; missed+=("$name") ;;
    1) echo "fault-tests: $name: caught"; caught=$((caught + 1)) ;;
    *) echo "fault-tests: $name: pytest could not run (exit $status)"; tail -20 "$copy.log"; broken=1 ;;
  esac
  rm -rf "$copy"
done

echo "fault-tests: ${#patches[@]} patches, $caught caught, ${#missed[@]} missed${missed:+ (${missed[*]})}"
exit $broken
