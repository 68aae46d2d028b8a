# Steps shared by the Icarus benches

# Check the tools
require_tools() {
    for tool in "$@"; do
        if ! command -v "$tool" >/dev/null; then
            echo "error: $tool not found" >&2
            exit 2
        fi
    done
}

# Print the figure from a finished run only
# Require the closing line as well as a zero exit, so that a run cut short
# never passes on a figure printed before it stopped.
print_figure() {
    local status=$1 log=$2 closing=$3 figure=$4 figures
    sed 's/^/  /' "$log" | grep -v "^  $figure = " || true
    if [ "$status" -ne 0 ] || ! grep -q "^$closing\$" "$log"; then
        echo "error: the bench did not finish (vvp exit $status), see $log" >&2
        exit 1
    fi
    figures=$(grep -E "^$figure = [0-9]+\$" "$log" || true)
    if [ "$(printf '%s\n' "$figures" | grep -c .)" -ne 1 ]; then
        echo "error: no single $figure line in $log" >&2
        exit 1
    fi
    echo "$figures"
}
