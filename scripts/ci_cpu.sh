#!/usr/bin/env bash
# .ci/run on a clean clone of HEAD with a timing wrapper ahead of every simulation and layout
# tool; the tool log and the table of scripts/cpu_table.py land in OUT
set -euo pipefail
root=$(git -C "$(dirname "$0")/.." rev-parse --show-toplevel)
out=$(realpath -m "${1:-build/ci_cpu}")
rm -rf "$out"
mkdir -p "$out/wrap" "$out/home"

# WRAPPERS
for tool in ngspice magic netgen klayout openroad yosys iverilog vvp; do
    real=$(command -v "$tool") || { echo "missing tool: $tool" >&2; exit 1; }
    cat > "$out/wrap/$tool" <<WRAP
#!/usr/bin/env bash
/usr/bin/time -f "%U %S %e" -o "$out/wrap/.time.\$\$" "$real" "\$@"
status=\$?
echo "$tool|\$PWD|\$(tail -n 1 "$out/wrap/.time.\$\$")|\$*" >> "$out/tools.log"
rm -f "$out/wrap/.time.\$\$"
exit \$status
WRAP
    chmod +x "$out/wrap/$tool"
done

# CLEAN CLONE
git clone -q "$root" "$out/clone"
cd "$out/clone"
set +e
CI=true HOME="$out/home" PATH="$out/wrap:$PATH" /usr/bin/time -f "%U %S %e" -o "$out/total.time" \
    bash .ci/run > "$out/ci.log" 2>&1
status=$?
set -e
python3 "$root/scripts/cpu_table.py" "$out/tools.log" > "$out/table.md"
echo "ci: exit $status, user, system and wall time $(cat "$out/total.time")"
exit $status
