#!/usr/bin/env bash
# Encoder check runner
set -u

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
build="${ENCODER_BUILD:-$root/build/encoder}"
bench="${1:-}"

case "$bench" in
    tb)     source="$root/tb/encoder_tb.sv";    figures="failures vectors" ;;
    reset)  source="$root/tb/encoder_reset.sv"; figures="unknown_outputs" ;;
    *)
        echo "usage: encoder_check.sh tb|reset" >&2
        exit 2
        ;;
esac

for tool in iverilog vvp yosys "${PYTHON:-python3}"; do
    if ! command -v "$tool" >/dev/null; then
        echo "encoder_check: $tool not found" >&2
        exit 1
    fi
done

mkdir -p "$build"

# Compile to a private name, then move it in place
# Other runs may be reading the same image, so it is never rewritten in place.
compile() {
    local output="$1"
    shift
    local scratch
    scratch="$(mktemp "$build/.compile.XXXXXX")"
    if ! iverilog -g2012 -o "$scratch" "$@"; then
        rm -f "$scratch"
        echo "encoder_check: compilation failed" >&2
        exit 1
    fi
    mv -f "$scratch" "$output"
}

# Synthesise the gate netlist of the converter benches
gates="$build/encoder_gates_$bench.v"
if ! "${PYTHON:-python3}" "$root/scripts/encoder_xspice.py" --verilog "$gates"; then
    echo "encoder_check: synthesis failed" >&2
    exit 1
fi

image="$build/encoder_$bench"
echo "encoder_check: compiling $image"
compile "$image" "$root/rtl/encoder.sv" "$gates" "$source"

echo "encoder_check: running $bench"
log="$(mktemp)"
trap 'rm -f "$log"' EXIT
timeout 120 vvp -n "$image" >"$log" 2>&1
status=$?
cat "$log"
if [ "$status" -ne 0 ]; then
    echo "encoder_check: simulation exited with status $status" >&2
    exit 1
fi

# Require every figure line
for name in $figures; do
    if ! grep -Eq "^$name = [0-9]+$" "$log"; then
        echo "encoder_check: missing $name line" >&2
        exit 1
    fi
done
