#!/usr/bin/env bash
# ==================================================================
# run.sh  Flip-flop load and clock slew sweep at tt, ss and ff
# ==================================================================
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
bench=$root/benches/dffdrive
out=$root/build/dffdrive
report=$bench/report.txt
points=$bench/points.txt
lutile=${LUTILE:-$root/build/target/release/lutile}
jobs_max=2
export OMP_NUM_THREADS=1
PDK_ROOT=${PDK_ROOT:-/opt/pdk}

cell=${1:-lu_rzdff_1}
netlist=${2:-$root/build/extracted/$cell.spice}
ports="CLK D D_N Q Q_N VPWR VGND VPB VNB"

corners=(tt ss ff)
declare -A supply=([tt]=1.80 [ss]=1.60 [ff]=1.95)
declare -A temperature=([tt]=25 [ss]=100 [ff]=100)

# ------------------------------------------------------------------
# Grid and step
# ------------------------------------------------------------------
# Loads in fF, clock slews (20 % to 80 %) in ps. A slew of 1.2 ns would
# need a ramp of the whole 2 ns high phase, so the grid stops at 1.0 ns.
loads=(2 5 8 12 16 20 24 30 40 60)
slews=(40 100 250 400 500 600 700 850 1000)
parts=("2 5 8 12 16" "20 24 30 40 60")
figure_slew=40
figure_load=5

# Every grid point is run twice, at the bench's maximum step and at half
# of it, and no pass/fail entry may differ between the two.
declare -A step=([grid]=10 [halfstep]=5)
sets=(grid halfstep)

# pass limits, percent of VDD
high_limit=90
low_limit=10

started=$(date +%s)

nanoseconds() { awk -v p="$1" 'BEGIN { printf "%g", p/1000 }'; }
ns() { echo "$(nanoseconds "$1") ns"; }

if [[ "${parts[*]}" != "${loads[*]}" || " ${loads[*]} " != *" $figure_load "* ||
      " ${slews[*]} " != *" $figure_slew "* ]]; then
    echo "run.sh: the parts must hold every load once, and the figures' load and slew must be grid points" >&2
    exit 1
fi

# ------------------------------------------------------------------
# Netlist and tool
# ------------------------------------------------------------------
if [[ ! -x $lutile ]]; then
    echo "run.sh: no lutile at $lutile, which writes the limits (cargo build --release)" >&2
    exit 1
fi
if [[ ! -f $netlist ]]; then
    echo "run.sh: no netlist $netlist" >&2
    exit 1
fi
netlist=$(cd "$(dirname "$netlist")" && pwd)/$(basename "$netlist")
found=$(awk -v cell="$cell" 'tolower($1) == ".subckt" && $2 == cell { $1 = ""; $2 = ""; print; exit }' "$netlist" | xargs)
if [[ $found != "$ports" ]]; then
    echo "run.sh: $netlist: .subckt $cell has ports '${found:-none}', expected '$ports'" >&2
    exit 1
fi
models=$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
if [[ ! -f $models ]]; then
    echo "run.sh: no model library $models" >&2
    exit 1
fi

# ------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------
# Each rewritten line is looked for afterwards, so a template that no
# longer matches stops the run before ngspice starts.
decks=()
for corner in "${corners[@]}"; do
    dir=$out/$corner
    mkdir -p "$dir"
    printf '%s\n' 'set ngbehavior=hsa' 'set ng_nomodcheck' 'set num_threads=1' > "$dir/.spiceinit"
    for set_name in "${sets[@]}"; do
        for index in "${!parts[@]}"; do
            deck=${set_name}_$((index + 1))
            sed -e "s|^\.lib .*/sky130\.lib\.spice tt\$|.lib $models $corner|" \
                -e "s|^\.param vdd=1\.80 tempc=25\$|.param vdd=${supply[$corner]} tempc=${temperature[$corner]}|" \
                -e "s|^\.include .*\$|.include $netlist|" \
                -e "s|^\(XDUT .* 0 VPWR 0\) lu_rzdff_1\$|\1 $cell|" \
                -e "s|^let maxstep = .*\$|let maxstep = ${step[$set_name]}p|" \
                -e "s|^set loads = .*\$|set loads = ( ${parts[$index]} )|" \
                -e "s|^set slews = .*\$|set slews = ( ${slews[*]} )|" \
                "$bench/dffdrive.sp" > "$dir/$deck.sp"
            for line in ".lib $models $corner" \
                        ".param vdd=${supply[$corner]} tempc=${temperature[$corner]}" \
                        ".include $netlist" \
                        "XDUT     CLK D D_N Q Q_N VPWR 0 VPWR 0 $cell" \
                        "let maxstep = ${step[$set_name]}p" \
                        "set loads = ( ${parts[$index]} )" \
                        "set slews = ( ${slews[*]} )"; do
                if ! grep -qxF -- "$line" "$dir/$deck.sp"; then
                    echo "run.sh: '$line' not written to $dir/$deck.sp" >&2
                    exit 1
                fi
            done
            rm -f "$dir/$deck.log" "$dir/$deck.status"
            decks+=("$corner/$deck")
        done
    done
done

# ------------------------------------------------------------------
# ngspice runs, two at a time
# ------------------------------------------------------------------
running=0
for run in "${decks[@]}"; do
    if (( running >= jobs_max )); then
        wait -n
        running=$((running - 1))
    fi
    (
        cd "$out/$(dirname "$run")" || exit 1
        deck=$(basename "$run")
        ngspice -b "$deck.sp" > "$deck.log" 2>&1
        echo $? > "$deck.status"
    ) &
    running=$((running + 1))
    echo "started $run"
done
wait

# ------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------
failures=0
number='^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$'
declare -A level
declare -A verdict
for corner in "${corners[@]}"; do
    for set_name in "${sets[@]}"; do
        for index in "${!parts[@]}"; do
            deck=${set_name}_$((index + 1))
            log=$out/$corner/$deck.log
            status=$(cat "$out/$corner/$deck.status" 2>/dev/null || echo missing)
            if [[ $status != 0 ]]; then
                echo "FAIL $corner/$deck: ngspice exit status $status" >&2
                failures=$((failures + 1))
            fi
            if grep -qiE 'error|failed' "$log" 2>/dev/null; then
                echo "FAIL $corner/$deck: errors in $log" >&2
                grep -iE 'error|failed' "$log" | head -5 >&2
                failures=$((failures + 1))
            fi
            for load in ${parts[$index]}; do
                for slew in "${slews[@]}"; do
                    point=${load}f_${slew}p
                    for name in high_min_pct low_max_pct rest_max_pct; do
                        value=$(sed -n "s/^${name}_$point = \(.*\)\$/\1/p" "$log" 2>/dev/null | tail -1)
                        if ! [[ $value =~ $number ]]; then
                            echo "FAIL $corner/$deck: ${name}_$point missing or unreadable ('$value')" >&2
                            failures=$((failures + 1))
                            value=
                        fi
                        level[$set_name/$corner/$name/$point]=$value
                    done
                    high=${level[$set_name/$corner/high_min_pct/$point]}
                    low=${level[$set_name/$corner/low_max_pct/$point]}
                    rest=${level[$set_name/$corner/rest_max_pct/$point]}
                    if [[ -z $high || -z $low || -z $rest ]]; then
                        verdict[$set_name/$corner/$point]=none
                    elif awk -v h="$high" -v l="$low" -v r="$rest" -v hl=$high_limit -v ll=$low_limit \
                            'BEGIN { exit !(h > hl && l < ll && r < ll) }'; then
                        verdict[$set_name/$corner/$point]=pass
                    else
                        verdict[$set_name/$corner/$point]=fail
                    fi
                done
            done
        done
    done
done

if (( failures > 0 )); then
    echo "run.sh: $failures failures, no maps written" >&2
    exit 1
fi

# ------------------------------------------------------------------
# Step check
# ------------------------------------------------------------------
changed=0
shift_all=0
shift_pass=0
shift_where=
for corner in "${corners[@]}"; do
    for load in "${loads[@]}"; do
        for slew in "${slews[@]}"; do
            point=${load}f_${slew}p
            before=${verdict[grid/$corner/$point]}
            after=${verdict[halfstep/$corner/$point]}
            if [[ $before != "$after" ]]; then
                echo "FAIL step: $corner $load fF $slew ps is $before at ${step[grid]} ps, $after at ${step[halfstep]} ps" >&2
                changed=$((changed + 1))
            fi
            for name in high_min_pct low_max_pct rest_max_pct; do
                moved=$(awk -v a="${level[grid/$corner/$name/$point]}" -v b="${level[halfstep/$corner/$name/$point]}" \
                    'BEGIN { d = a - b; printf "%.2f", (d < 0 ? -d : d) }')
                if awk -v d="$moved" -v s="$shift_all" 'BEGIN { exit !(d > s) }'; then
                    shift_all=$moved
                    shift_where="$corner, $load fF, $(ns "$slew"), $before at both steps"
                fi
                if [[ $before == pass && $after == pass ]] &&
                   awk -v d="$moved" -v s="$shift_pass" 'BEGIN { exit !(d > s) }'; then
                    shift_pass=$moved
                fi
            done
        done
    done
done

# ------------------------------------------------------------------
# Points and limits
# ------------------------------------------------------------------
# The points are written under build/ and replace the committed ones only
# with the report, so the two always come from the same run.
{
    echo "# points.txt  generated by benches/dffdrive/run.sh, do not edit"
    echo "# corner, load (fF), clock slew (ns) and verdict at the ${step[grid]} ps step"
    for corner in "${corners[@]}"; do
        for slew in "${slews[@]}"; do
            for load in "${loads[@]}"; do
                printf '%-6s %4s %6s  %s\n' "$corner" "$load" "$(nanoseconds "$slew")" "${verdict[grid/$corner/${load}f_${slew}p]}"
            done
        done
    done
} > "$out/points.txt"

if ! limits=$("$lutile" sweep "$out/points.txt" --slew "$(nanoseconds "$figure_slew")" --load "$figure_load"); then
    echo "run.sh: lutile sweep found no limits in ${out#"$root"/}/points.txt, no report written" >&2
    exit 1
fi

# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------
relative=${netlist#"$root"/}
{
    echo "report.txt  generated by benches/dffdrive/run.sh, do not edit"
    echo "Cell $cell, netlist $relative, $(ngspice -v 2>&1 | sed -n 's/^\*\* \(ngspice-[0-9.]*\) .*/\1/p'),"
    echo "models sky130A/libs.tech/combined/sky130.lib.spice."
    echo
    echo "1. Conditions"
    echo "-------------"
    echo
    echo "CLK has a 4 ns period and 50 % duty, its edges straight ramps of slew / 0.6"
    echo "centred on the 50 % times. One rail of D and D_N rises 150 ps after each CLK"
    echo "rise (50 ps ramp) and falls 70 ps after the next CLK fall. After one cycle with"
    echo "neither rail high, D is 1, 0, 0, 1, 1. Q and Q_N carry equal loads, and are"
    echo "judged in the five high phases that show these bits."
    echo
    echo "A grid point passes when, in every judged cycle, the rail that must rise is above"
    echo "$high_limit % of VDD where CLK starts to fall, the other rail stays below $low_limit % of VDD from"
    echo "the start of the CLK rise to the end of the CLK fall, and both are below $low_limit % of VDD"
    echo "where CLK starts to rise again. Every point was run with a maximum step of ${step[grid]} ps"
    echo "and again with ${step[halfstep]} ps. The slowest slew is 1 ns, because a 1.2 ns slew would"
    echo "take the whole 2 ns high phase for its ramp."
    echo
    echo "2. Limits"
    echo "---------"
    echo
    echo "The table gives the largest load at a clock slew of $(ns $figure_slew), and the slowest"
    echo "clock slew at a load of $figure_load fF, at which Q and Q_N are still correct, as"
    echo "lutile sweep reads them from the grid points in points.txt."
    echo
    printf '%s\n' "$limits"
    echo
    echo "3. Maps"
    echo "-------"
    echo
    echo "Each map gives the result of every grid point at one corner."
    for corner in "${corners[@]}"; do
        echo
        echo "$corner (${supply[$corner]} V, ${temperature[$corner]} C)"
        printf '%-18s' "slew \\ load (fF)"
        printf ' %5s' "${loads[@]}"
        printf '\n'
        for slew in "${slews[@]}"; do
            printf '%-18s' "$(ns "$slew")"
            for load in "${loads[@]}"; do
                printf ' %5s' "${verdict[grid/$corner/${load}f_${slew}p]}"
            done
            printf '\n'
        done
    done
    echo
    echo "4. Step"
    echo "-------"
    echo
    if (( changed == 0 )); then
        echo "Halving the maximum step from ${step[grid]} ps to ${step[halfstep]} ps changed no map entry."
    else
        echo "Halving the maximum step from ${step[grid]} ps to ${step[halfstep]} ps changed $changed map entries."
    fi
    echo "A judged level moved by at most $shift_pass % of VDD at the points that pass at both"
    echo "steps, and by at most $shift_all % of VDD at any point ($shift_where)."
} > "$report.new"

cat "$report.new"
elapsed=$(( $(date +%s) - started ))
echo
echo "run time $elapsed s"

if (( changed > 0 )); then
    rm -f "$report.new"
    echo "run.sh: $changed map entries move with the step" >&2
    exit 1
fi
mv "$report.new" "$report"
cp "$out/points.txt" "$points"
echo "run.sh: every run gave its figures, report in ${report#"$root"/}, points in ${points#"$root"/}"
