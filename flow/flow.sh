#!/usr/bin/env bash
# =============================================================================
# flow.sh : jardq_ctrl from RTL to routed layout
# =============================================================================
set -u -o pipefail
export LC_ALL=C

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd -P)
work=$root/build/flow
config=$root/flow/config.mk
stages=(synth floorplan place cts grt route finish)
stage_timeout=${FLOW_STAGE_TIMEOUT:-10800}

# CI ends at global routing, because detailed routing alone costs more CPU
# than the rest of a run (FLOW_LAST=grt); a designer runs the whole flow.
last=${FLOW_LAST:-finish}

log=$work/flow.log
status_file=$work/status
last_file=$work/last_stage
cpu_file=$work/cpu.txt
stamp=$work/inputs.sha256
times_file=$work/.times

# ------------------------------------------------------------ clean start ----
mkdir -p "$work" || { echo "flow: cannot create $work" >&2; exit 1; }
rm -rf -- "$work"/logs "$work"/objects "$work"/reports "$work"/results
rm -f -- "$log" "$status_file" "$last_file" "$cpu_file" "$stamp" "$stamp.run"

leave() {
    rm -f -- "$stamp.run" "$times_file"
    echo "$1" > "$status_file"
    echo "flow: status $1, log in $log"
    exit "$1"
}

fail() {
    echo "flow: $*" | tee -a "$log" >&2
    leave 1
}

# ------------------------------------------------------------ environment ----
# A calling make passes its flags and command-line variables (CORNER of the
# project's Makefile) on in MAKEFLAGS, and the project's venv Python lacks the
# yaml module that the flow's own scripts import. Both are kept out.
unset MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES MAKEFILES PYTHONPATH VIRTUAL_ENV
clean_path=
IFS=: read -r -a path_entries <<< "$PATH"
for entry in "${path_entries[@]}"; do
    [[ -n $entry && -f $entry/../pyvenv.cfg ]] && continue
    clean_path=${clean_path:+$clean_path:}$entry
done
export PATH=$clean_path

# ----------------------------------------------------------------- checks ----
[[ -n ${FLOW_HOME:-} ]]            || fail "FLOW_HOME is not set"
[[ -f $FLOW_HOME/Makefile ]]       || fail "no ORFS Makefile in FLOW_HOME ($FLOW_HOME)"
[[ -f $config ]]                   || fail "no flow configuration $config"
[[ -f $root/flow/constraint.sdc ]] || fail "no constraints $root/flow/constraint.sdc"
for tool in make yosys openroad klayout sha256sum timeout awk; do
    command -v "$tool" > /dev/null || fail "$tool not found on PATH"
done
[[ $stage_timeout =~ ^[1-9][0-9]*$ ]] || fail "FLOW_STAGE_TIMEOUT must be a whole number of seconds"
case $last in
    grt)    stages=(synth floorplan place cts grt); database=5_1_grt.odb ;;
    finish) database=6_final.odb ;;
    *)      fail "FLOW_LAST must be grt or finish, not $last" ;;
esac

orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$config" WORK_HOME="$work")

# ------------------------------------------------------------ input stamp ----
# Hashed before the run, and kept only if no input moved while it ran.
rtl_files=$("${orfs[@]}" -s print-VERILOG_FILES 2>> "$log" | sed -n 's/^VERILOG_FILES: //p')
[[ -n $rtl_files ]] || fail "could not read VERILOG_FILES from $config"
inputs=()
for file in $rtl_files; do
    [[ -f $file ]] || fail "no RTL file $file"
    inputs+=("$(realpath --relative-to="$root" "$file")")
done
while IFS= read -r file; do
    inputs+=("$file")
done < <(cd "$root" && find flow -type f | sort)
(cd "$root" && sha256sum -- "${inputs[@]}") > "$stamp.run" || fail "cannot hash the inputs"

# --------------------------------------------------------------- CPU time ----
# Bash's own times, read in this shell, since a subshell starts from zero.
read_cpu() {
    awk 'NR == 2 && /^[0-9]+m[0-9.]+s [0-9]+m[0-9.]+s$/ {
             split($0, part, /[ms ]+/)
             printf "%.2f\n", part[1] * 60 + part[2] + part[3] * 60 + part[4]
             found = 1
         }
         END { exit !found }' "$times_file"
}

# ----------------------------------------------------------------- stages ----
# Each stage runs under timeout in its own process group, which an interrupt
# of this script takes down with it.
child=
trap '[[ -n $child ]] && kill -TERM -- "-$child" 2> /dev/null; wait; fail "interrupted"' INT TERM HUP

status=0
: > "$cpu_file"
for stage in "${stages[@]}"; do
    echo "flow: $stage" | tee -a "$log"
    times > "$times_file"
    before=$(read_cpu) || fail "cannot read the CPU time before $stage"

    timeout "$stage_timeout" "${orfs[@]}" "$stage" >> "$log" 2>&1 &
    child=$!
    wait "$child"
    status=$?
    child=

    times > "$times_file"
    after=$(read_cpu) || fail "cannot read the CPU time after $stage"
    awk -v stage="$stage" -v before="$before" -v after="$after" \
        'BEGIN { printf "%-10s %8.1f\n", stage, after - before }' >> "$cpu_file"

    if (( status == 124 )); then
        echo "flow: $stage timed out after $stage_timeout s" | tee -a "$log" >&2
        break
    elif (( status != 0 )); then
        echo "flow: $stage failed with status $status" | tee -a "$log" >&2
        break
    fi
done
total=$(awk '{ sum += $2 } END { printf "%.1f", sum }' "$cpu_file")
printf '%-10s %8.1f\n' total "$total" >> "$cpu_file"
tee -a "$log" < "$cpu_file"

# ---------------------------------------------------------------- results ----
results=$work/results/asap7/jardq_ctrl/base
outputs=("$database")
[[ $last == finish ]] && outputs+=(6_final.gds)
if (( status == 0 )); then
    for file in "${outputs[@]}"; do
        [[ -s $results/$file ]] || { echo "flow: no $file" | tee -a "$log" >&2; status=1; }
    done
fi
if (( status == 0 )); then
    if (cd "$root" && sha256sum --quiet -c "$stamp.run") >> "$log" 2>&1; then
        mv -- "$stamp.run" "$stamp"
        echo "$last" > "$last_file"
    else
        echo "flow: inputs changed while the flow ran" | tee -a "$log" >&2
        status=1
    fi
fi
leave "$status"
