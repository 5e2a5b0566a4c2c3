#!/usr/bin/env bash
# ==================================================================
# run.sh  Schematic sizing runs at tt, ss and ff
# ==================================================================
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
benches=$root/benches/sizing
out=$root/build/sizing
jobs_max=2
export OMP_NUM_THREADS=1

corners=(tt ss ff)
decks=(mux_sizing inv_sizing dff_sizing)
declare -A supply=([tt]=1.80 [ss]=1.60 [ff]=1.95)
declare -A temperature=([tt]=25 [ss]=100 [ff]=100)
declare -A cell=([mux_sizing]=lu_dcvsmux2_1 [inv_sizing]=lu_inv_1 [dff_sizing]=lu_rzdff_1)

# ------------------------------------------------------------------
# Expected figures
# ------------------------------------------------------------------
mux_sizing_figures=(
    eval_ready_2f eval_ready_3f eval_ready_4f eval_ready_6f eval_ready_8f eval_ready_10f
    rtz_ready_2f rtz_ready_3f rtz_ready_4f rtz_ready_6f rtz_ready_8f rtz_ready_10f
    arrival_sel_late_3f arrival_sel_late_10f arrival_data_late_3f arrival_data_late_10f
    arrival_charge_fall0_3f arrival_charge_fall200_3f arrival_charge_3f
    charge_v0 charge_v1 charge_v2 charge_v3 charge_v4 charge_v5 charge_v6 charge_v7
    charge_mean charge_min charge_max charge_spread_pct charge_vector_spread_pct
    charge_mean_charge_fall0_3f charge_mean_charge_fall200_3f charge_mean_charge_3f
    precharge_d precharge_d_n precharge_c1 precharge_c2 precharge_c3 precharge_c4
    droop_ready_2f droop_ready_3f droop_ready_4f droop_ready_6f droop_ready_8f droop_ready_10f
    droop_sel_late_3f droop_sel_late_10f droop_data_late_3f droop_data_late_10f
    droop_charge_fall0_3f droop_charge_fall200_3f droop_charge_3f
    droop_pct droop_v0 droop_v1 droop_v2 droop_v3 droop_v4 droop_v5 droop_v6 droop_v7
    hold_float_half_reached hold_float_d_min_pct
    hold_held_min_pct hold_low_output_max_pct hold_false_count
)
dff_sizing_figures=(
    dff_wrong_bits dff_tcq dff_rtz dff_capture_margin dff_master_margin dff_low_output_pct
    dff_charge_mean dff_charge_spread_pct
    hold_high_ys_max_pct hold_high_ys_n_min_pct hold_high_sm_n_min_pct
    hold_low_m_min_pct hold_low_m_n_max_pct
)
inv_sizing_figures=(
    inv_tphl inv_tplh inv_tf inv_tr inv_skew_pct
    inv_tphl_wn050 inv_tplh_wn050 inv_skew_pct_wn050
    inv_tphl_wn055 inv_tplh_wn055 inv_skew_pct_wn055
)

# ------------------------------------------------------------------
# Decks against the cell sources
# ------------------------------------------------------------------
# Every device of the cell must appear in its deck's subcircuit as X plus
# its name, with the same terminals, model, W and L, and no other device.
for deck in "${decks[@]}"; do
    python3 - "$benches/$deck.sp" "$root/cells/${cell[$deck]}.toml" "${cell[$deck]}" <<'CHECK' || exit 1
import re
import sys
import tomllib

deck_path, source_path, name = sys.argv[1:]
with open(source_path, "rb") as source:
    devices = tomllib.load(source)["circuit"]["devices"]

values = {}
body = []
inside = False
for line in open(deck_path):
    words = line.split()
    if not words or words[0].startswith("*"):
        continue
    if words[0].lower() == ".param":
        values.update(re.findall(r"(\w+)=([-+.\w]+)", line))
    elif words[0].lower() == ".subckt" and words[1] == name:
        inside = True
        values.update(re.findall(r"(\w+)=([-+.\w]+)", line))
    elif words[0].lower() == ".ends":
        inside = False
    elif inside:
        body.append(words)

def value(text):
    text = text.strip("{}")
    return float(values.get(text, text))

found = {}
for words in body:
    terminals = dict(zip("dgsb", words[1:5]))
    sizes = dict(word.split("=", 1) for word in words[6:])
    found[words[0][1:]] = dict(terminals, model=words[5], w=value(sizes["w"]), l=value(sizes["l"]))

errors = []
for device in devices:
    wanted = dict((key, device[key]) for key in "dgsb")
    wanted.update(model="sky130_fd_pr__" + device["model"], w=device["w"], l=device["l"])
    have = found.pop(device["name"], None)
    if have is None:
        errors.append(f"{device['name']} missing")
        continue
    for key, expected in wanted.items():
        actual = have[key]
        same = abs(actual - expected) < 1e-9 if key in ("w", "l") else actual.upper() == expected.upper()
        if not same:
            errors.append(f"{device['name']} {key} is {actual}, {expected} in the source")
errors += [f"{extra} not in the source" for extra in found]
for error in errors:
    print(f"run.sh: {name}: {error}", file=sys.stderr)
sys.exit(1 if errors else 0)
CHECK
done

# ------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------
# The corner lives on the .lib line and the vdd/tempc line of each deck,
# so both are rewritten and checked before any run starts.
for corner in "${corners[@]}"; do
    dir=$out/$corner
    mkdir -p "$dir"
    printf '%s\n' 'set ngbehavior=hsa' 'set ng_nomodcheck' 'set num_threads=1' > "$dir/.spiceinit"
    for deck in "${decks[@]}"; do
        sed -e "s|^\(\.lib .*/sky130\.lib\.spice\) tt\$|\1 $corner|" \
            -e "s|^\.param vdd=1\.80 tempc=25\$|.param vdd=${supply[$corner]} tempc=${temperature[$corner]}|" \
            "$benches/$deck.sp" > "$dir/$deck.sp"
        if ! grep -q "sky130\.lib\.spice $corner\$" "$dir/$deck.sp" ||
           ! grep -q "^\.param vdd=${supply[$corner]} tempc=${temperature[$corner]}\$" "$dir/$deck.sp"; then
            echo "run.sh: corner lines not found in $deck.sp" >&2
            exit 1
        fi
        rm -f "$dir/$deck.log" "$dir/$deck.status"
    done
done

# ------------------------------------------------------------------
# ngspice runs, two at a time
# ------------------------------------------------------------------
running=0
for deck in "${decks[@]}"; do
    for corner in "${corners[@]}"; do
        if (( running >= jobs_max )); then
            wait -n
            running=$((running - 1))
        fi
        (
            cd "$out/$corner" || exit 1
            ngspice -b "$deck.sp" > "$deck.log" 2>&1
            echo $? > "$deck.status"
        ) &
        running=$((running + 1))
        echo "started $deck at $corner"
    done
done
wait

# ------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------
failures=0
number='^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$'
for corner in "${corners[@]}"; do
    for deck in "${decks[@]}"; do
        log=$out/$corner/$deck.log
        status=$(cat "$out/$corner/$deck.status" 2>/dev/null || echo missing)
        if [[ $status != 0 ]]; then
            echo "FAIL $deck $corner: ngspice exit status $status" >&2
            failures=$((failures + 1))
        fi
        if grep -qiE 'error|failed' "$log"; then
            echo "FAIL $deck $corner: errors in $log" >&2
            grep -iE 'error|failed' "$log" | head -5 >&2
            failures=$((failures + 1))
        fi
        declare -n figures=${deck}_figures
        for name in "${figures[@]}"; do
            value=$(sed -n "s/^$name = \(.*\)\$/\1/p" "$log" | tail -1)
            if ! [[ $value =~ $number ]]; then
                echo "FAIL $deck $corner: $name missing" >&2
                failures=$((failures + 1))
            fi
        done
        unset -n figures
    done
done

# ------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------
for deck in "${decks[@]}"; do
    declare -n figures=${deck}_figures
    printf '\n%-28s %12s %12s %12s\n' "$deck" "${corners[@]}"
    for name in "${figures[@]}"; do
        printf '%-28s' "$name"
        for corner in "${corners[@]}"; do
            value=$(sed -n "s/^$name = \(.*\)\$/\1/p" "$out/$corner/$deck.log" | tail -1)
            printf ' %12s' "${value:--}"
        done
        printf '\n'
    done
    unset -n figures
done

if (( failures > 0 )); then
    echo "run.sh: $failures failures" >&2
    exit 1
fi
echo "run.sh: every run passed"
