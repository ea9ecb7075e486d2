# Test stand-in for ngspice: runs the real ngspice, then damages reads.txt (or STAND_IN_FILE) of the sessions named.
# There is no shebang, so that the line above comes first. The shell that hrcells starts runs a
# file without one as a script of its own.

set -e
: "${STAND_IN_NGSPICE:?names the real ngspice}" "${STAND_IN_SESSION:?names the session to damage}"
"$STAND_IN_NGSPICE" "$@"

# STAND_IN_SESSION may name several sessions, each matched against the session's own folder name,
# because the test's folder above it can hold any of the words
folder="${PWD##*/}"
hit=no
for session in $STAND_IN_SESSION; do
  case "$folder" in
    *"$session"*) hit=yes ;;
  esac
done
[ "$hit" = yes ] || exit 0

# zero: every figure of every row after its first field, in each of the files named that this
# session wrote
if [ "$STAND_IN_DAMAGE" = zero ]; then
  for file in ${STAND_IN_FILE:-reads.txt}; do
    [ -e "$file" ] || continue
    [ -s "$file" ]
    awk '{ for (i = 2; i <= NF; i++) $i = "0"; print }' "$file" > "$file.zero"
    mv "$file.zero" "$file"
  done
  exit 0
fi

# strikes.txt: its fourth row, the third run of the first search (garble replaces its last field)
if [ "${STAND_IN_FILE:-reads.txt}" = strikes.txt ]; then
  [ "$(wc -l < strikes.txt)" -ge 4 ]
  case "$STAND_IN_DAMAGE" in
    garble) sed -i '4s/[^ ]*$/0.8a12/' strikes.txt ;;
    drop) sed -i '4d' strikes.txt ;;
    *) echo "stand-in: unknown damage '$STAND_IN_DAMAGE'" >&2; exit 1 ;;
  esac
  exit 0
fi

# row 3 of reads.txt (the applied words) or of another row file
file="${STAND_IN_FILE:-reads.txt}"
grep -q '^3 ' "$file"
case "$STAND_IN_DAMAGE" in
  garble) sed -i 's/^3 .*/3 0.8a12 0.1/' "$file" ;;
  drop) sed -i '/^3 /d' "$file" ;;
  *) echo "stand-in: unknown damage '$STAND_IN_DAMAGE'" >&2; exit 1 ;;
esac
