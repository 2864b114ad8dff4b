# Stand-in signoff for tests/test_claim_flow.py, run in a copy of the project as `signoff sim CONFIG BENCH ... -j N
# --out OUT [--corner A,B] [--samples N] [--at NAME=V1,V2]`. It saves a run for every corner, --at value and sample,
# named as signoff names them, with figures that hold every limit, and ends with signoff's closing line.
# ugf follows the square root of the input pair's fingers in the copied sizes, so a halved pair reads about 0.7 of it.
# Each deck carries its figures as comments, and claim_ngspice_card.sh prints them back in the card view.
# CLAIM_FLOW_CALLS, if set, names a file that gets one line for each call.

if [ -n "$CLAIM_FLOW_CALLS" ]; then
    echo "signoff $(pwd) $*" >>"$CLAIM_FLOW_CALLS"
fi

stop() {
    echo "stand-in signoff: $*" >&2
    exit 2
}

# ARGUMENTS
[ "$1" = sim ] || stop "only sim is stood in for, not $1"
config=$2
shift 2
benches= out= corners= samples=0 at=
while [ $# -gt 0 ]; do
    case $1 in
        -j) shift 2 ;;
        --out) out=$2; shift 2 ;;
        --corner) corners=$(echo "$2" | tr , ' '); shift 2 ;;
        --samples) samples=$2; shift 2 ;;
        --at)
            [ -z "$at" ] || stop "takes one --at only"
            at=$2
            shift 2 ;;
        -*) stop "has no option $1" ;;
        *) benches="$benches $1"; shift ;;
    esac
done
[ -n "$out" ] || stop "needs --out"
[ -n "$benches" ] || stop "needs a bench"
case $at in
    *=*) ;;
    *) stop "needs --at NAME=VALUES, not '$at'" ;;
esac
case $config in
    *ota1.toml|*ota1_crossings.toml) ;;
    *) stop "has no configuration $config" ;;
esac
swept=${at%%=*}
values=$(echo "${at#*=}" | tr , ' ')

# The corners of spuds.claim.EXTRACTED stand in for each configuration's own.
[ -n "$corners" ] || corners="tt ss_cold ff_hot ss_hot_lv ss_hot_lv_low fs_hot_lv"

# INPUT PAIR
sizes=design/ota1/sizes.toml
[ -f "$sizes" ] || stop "finds no $sizes in $(pwd)"
pair=$(sed -n '/^\[device\.pair\]/,/^\[/s/^fingers = \([0-9][0-9]*\).*$/\1/p' "$sizes" | head -n 1)
[ -n "$pair" ] || stop "finds no fingers of device.pair in $sizes"

# FIGURES
# Samples 1, 2 and 3 step the figures by 0, +1 and -1 spreads, and so on round.
figures() {
    awk -v bench="$1" -v corner="$2" -v value="$3" -v sample="$4" -v pair="$pair" 'BEGIN {
        step = sample ? sample % 3 - 1 : 0
        ugf = 5.2
        if (corner == "ss_cold") ugf = 4.8
        if (corner == "ss_hot_lv") ugf = 4.6
        if (corner == "ss_hot_lv_low") ugf = 4.7
        ugf *= sqrt(pair / 16)
        if (bench == "ac") {
            printf "dc_gain_db = %.10e\n", 70 + 0.5 * step
            printf "ugf_mhz = %.10e\n", ugf + 0.05 * step
            printf "phase_margin_deg = %.10e\n", 70 + 0.4 * step
        } else if (bench == "settle") {
            printf "settling_error_pct = %.10e\n", 0.02 * (1 + 0.05 * step)
            printf "supply_current_ua = %.10e\n", 7 + 0.05 * step
        } else {
            printf "supply_current_ua = %.10e\n", value < 1.8 ? 4.5 : 5
        }
    }'
}

save() {
    bench=$1 corner=$2 value=$3 sample=$4
    run=${corner}_${swept}_$value
    [ "$sample" -eq 0 ] || run=${run}_sample_$sample
    folder=$out/spec/$bench/$run
    mkdir -p "$folder"
    found=$(figures "$bench" "$corner" "$value" "$sample")
    {
        echo "* Stand-in signoff deck, bench $bench, run $run"
        echo ".include cells.spice"
        echo ".include \"$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice\""
        echo "$found" | sed 's/^/* figure /'
        echo ".end"
    } >"$folder/run.sp"
    echo "* Stand-in signoff cells of bench $bench" >"$folder/cells.spice"
    {
        echo "Note: Compatibility modes selected: hs a"
        if [ "$claim_signoff_fault" = error_sample ] && [ "$run" = ss_cold_dcm_-0.05_sample_2 ] && [ "$bench" = ac ]; then
            echo "Error: no such vector vout"
        fi
        echo "$found"
    } >"$folder/run.log"
}

# RUNS
# signoff empties its output first, so no earlier run is read as this one's.
rm -rf "$out/spec"
mkdir -p "$out/spec"
for bench in $benches; do
    case $bench in
        ac|settle) [ "$swept" = dcm ] || stop "sweeps dcm on bench $bench, not $swept" ;;
        startup) [ "$swept" = vdd ] || stop "sweeps vdd on bench startup, not $swept" ;;
        *) stop "has no bench $bench" ;;
    esac
    for corner in $corners; do
        for value in $values; do
            sample=0
            while [ "$sample" -le "$samples" ]; do
                save "$bench" "$corner" "$value" "$sample"
                sample=$((sample + 1))
            done
        done
    done
done

# CLOSING LINE
[ "$claim_signoff_fault" = no_closing ] || echo "Not a sign-off. Extracted netlists; runs in $out/spec"
[ "$claim_signoff_fault" = exit_2 ] && exit 2
exit 0
