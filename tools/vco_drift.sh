#!/usr/bin/env bash
# Oscillator code drift over temperature
# Usage: tools/vco_drift.sh RUN_DIR [CORNER...]   (CORNER: tt, slow or fast; tt if none is given)
set -euo pipefail

run=${1:?usage: vco_drift.sh RUN_DIR [CORNER...]}
shift
corners=("$@")
(( ${#corners[@]} )) || corners=(tt)
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
mkdir -p "$run"
run=$(cd "$run" && pwd)

temps=(-40 27 125)
modes=(low high)
sweep=(0.3 0.4 0.5 0.6 0.7 0.8 0.9)
declare -A channel=([low]=2500 [high]=3400)
declare -A mode_number=([low]=0 [high]=1)
declare -A stop=([low]=12e-9 [high]=10e-9)
declare -A window=([low]=7e-9 [high]=5.5e-9)
declare -A freq pick first last

# Write one deck folder for a mode, vctrl and code range
make_deck() {
  local dir=$1 mode=$2 celsius=$3 vc=$4 first=$5 last=$6
  local folder=$dir/${mode}_v$vc
  mkdir -p "$folder"
  ln -sf ../header.spice ../cells.spice ../vco.sp "$folder"/
  cp "$dir/.spiceinit" "$folder"/
  sed "s/^\.param mode=.*/.param mode=${mode_number[$mode]} tc=$celsius vc=$vc cfirst=$first clast=$last/" \
    "$root/benches/vco_drift.cir" > "$folder/deck.cir"
  rm -f "$folder"/code*.txt
  echo "$folder"
}

# Frequency in MHz of one code from crossings over the last window, or nan
# The mode is told by the tanks' relative phase, as in bench_vco: the correlation of the two tank voltages over
# whole cycles must be above +0.5 in the low mode (in phase) and below -0.5 in the high mode (opposed).
frequency() {
  local file=$1 mode=$2
  [ -s "$file" ] || { echo nan; return; }
  awk -v t0="$(awk -v s="${stop[$mode]}" -v w="${window[$mode]}" 'BEGIN { print s - w }')" -v mode="$mode" '
    $1 >= t0 {
      time[points] = $1; tank1[points] = $2; tank2[points] = $4
      if (points++ == 0) { high = $2; low = $2 }
      if ($2 > high) high = $2
      if ($2 < low) low = $2
      if (inside && previous < 0 && $2 >= 0) {
        crossing = previous_time - previous * ($1 - previous_time) / ($2 - previous)
        if (count++ == 0) { first = crossing; first_index = points - 1 }
        last = crossing; last_index = points - 1
      }
    }
    { previous = $2; previous_time = $1; inside = ($1 >= t0) }
    END {
      if (high - low < 0.05 || count < 3) { print "nan"; exit }
      for (i = first_index + 1; i <= last_index; i++) {
        dt = time[i] - time[i - 1]
        cross += tank1[i] * tank2[i] * dt; square1 += tank1[i]^2 * dt; square2 += tank2[i]^2 * dt
      }
      correlation = (square1 > 0 && square2 > 0) ? cross / sqrt(square1 * square2) : 0
      if ((mode == "low" && correlation <= 0.5) || (mode == "high" && correlation >= -0.5)) { print "nan"; exit }
      printf "%.2f\n", (count - 1) / (last - first) / 1e6
    }' "$file"
}

# Run two decks side by side and collect their codes
run_pair() {
  local corner=$1 celsius=$2 pids=() folder spec mode vc first last code f
  local specs=("${@:3}")
  for spec in "${specs[@]}"; do
    read -r folder mode vc first last <<< "$spec"
    (cd "$folder" && ngspice -b deck.cir > deck.log 2>&1) &
    pids+=($!)
  done
  for index in "${!pids[@]}"; do
    read -r folder mode vc first last <<< "${specs[$index]}"
    wait "${pids[$index]}" || echo "vco_drift: ngspice failed in $folder" >&2
    for (( code = first; code <= last; code++ )); do
      f=$(frequency "$folder/code$code.txt" "$mode")
      freq[$corner,$celsius,$mode,$vc,$code]=$f
      printf 'vco_drift: %s %4s C %-4s code %2d vctrl %s V: %s MHz\n' "$corner" "$celsius" "$mode" "$code" "$vc" "$f"
    done
  done
}

# Vctrl at which a code reaches a frequency, by linear interpolation along its tuning curve
reach() {
  local target=$1 corner=$2 celsius=$3 mode=$4 code=$5 curve= vc
  for vc in "${sweep[@]}"; do
    curve+="$vc ${freq[$corner,$celsius,$mode,$vc,$code]} "
  done
  awk -v target="$target" -v curve="$curve" 'BEGIN {
    n = split(curve, item, " ") / 2
    for (i = 1; i <= n; i++) {
      v[i] = item[2 * i - 1]
      f[i] = item[2 * i]
      if (f[i] == "nan") { print "missing"; exit }
    }
    if (target < f[1]) { printf "below %.1f V by %.1f MHz\n", v[1], f[1] - target; exit }
    if (target > f[n]) { printf "above %.1f V by %.1f MHz\n", v[n], target - f[n]; exit }
    for (i = 1; i < n; i++)
      if (target <= f[i + 1]) {
        printf "%.3f V (%.0f MHz/V)\n", v[i] + (v[i + 1] - v[i]) * (target - f[i]) / (f[i + 1] - f[i]),
          (f[i + 1] - f[i]) / (v[i + 1] - v[i])
        exit
      }
  }'
}

# Bank step in MHz at a code, from its neighbours at 27 C and 0.6 V
step_at() {
  local below=$(( $3 > 0 ? $3 - 1 : $3 )) above=$(( $3 < 15 ? $3 + 1 : $3 ))
  awk -v a="${freq[$1,27,$2,0.6,$below]}" -v b="${freq[$1,27,$2,0.6,$above]}" -v n=$(( above - below )) \
    'BEGIN { printf "%.2f", (a - b) / n }'
}

# Slope in MHz/V of a code's curve between two vctrl points
slope() {
  awk -v a="${freq[$1,$2,$3,$5,$4]}" -v b="${freq[$1,$2,$3,$6,$4]}" -v low="$5" -v high="$6" \
    'BEGIN { printf "%.1f", (b - a) / (high - low) }'
}

for corner in "${corners[@]}"; do
  # Prepare one folder a temperature, with the corner's models and supplies
  for celsius in "${temps[@]}"; do
    dir=$run/$corner/t$celsius
    source "$root/tools/dev_env.sh" "$corner" "$dir"
    sed -i "s/^\.temp .*/.temp $celsius/" "$dir/header.spice"
    cp "$root/circuits/levels/vco.sp" "$dir/vco.sp"
    osdi=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi
    printf 'osdi %s\n' "$osdi/psp103.osdi" "$osdi/psp103_nqs.osdi" "$osdi/r3_cmc.osdi" "$osdi/mosvar.osdi" \
      > "$dir/.spiceinit"
  done
  echo "vco_drift: corner $corner, vdd25 $SIGNOFF_VDD25 V, temperatures ${temps[*]} C"

  # Tune every code at 0.6 V in both modes
  for celsius in "${temps[@]}"; do
    dir=$run/$corner/t$celsius
    specs=()
    for mode in "${modes[@]}"; do
      specs+=("$(make_deck "$dir" "$mode" "$celsius" 0.6 0 15) $mode 0.6 0 15")
    done
    run_pair "$corner" "$celsius" "${specs[@]}"
  done

  # Pick the code nearest each channel at each temperature
  for mode in "${modes[@]}"; do
    for celsius in "${temps[@]}"; do
      best=
      for (( code = 0; code < 16; code++ )); do
        f=${freq[$corner,$celsius,$mode,0.6,$code]}
        [ "$f" = nan ] && continue
        if [ -z "$best" ] || awk -v a="$f" -v b="${freq[$corner,$celsius,$mode,0.6,$best]}" -v c="${channel[$mode]}" \
            'BEGIN { exit !((a - c)^2 < (b - c)^2) }'; then
          best=$code
        fi
      done
      pick[$corner,$mode,$celsius]=${best:?no code oscillates in the $mode mode at $celsius C}
      echo "vco_drift: $corner $mode mode at $celsius C picks code $best (${freq[$corner,$celsius,$mode,0.6,$best]} MHz at 0.6 V)"
    done
  done

  # Tune the picked codes over vctrl at every temperature
  for mode in "${modes[@]}"; do
    first[$mode]=15
    last[$mode]=0
    for celsius in "${temps[@]}"; do
      code=${pick[$corner,$mode,$celsius]}
      if (( code < first[$mode] )); then first[$mode]=$code; fi
      if (( code > last[$mode] )); then last[$mode]=$code; fi
    done
  done
  for celsius in "${temps[@]}"; do
    dir=$run/$corner/t$celsius
    for mode in "${modes[@]}"; do
      for pair in "0.3 0.9" "0.4 0.8" "0.5 0.7"; do
        specs=()
        for vc in $pair; do
          specs+=("$(make_deck "$dir" "$mode" "$celsius" $vc "${first[$mode]}" "${last[$mode]}") $mode $vc ${first[$mode]} ${last[$mode]}")
        done
        run_pair "$corner" "$celsius" "${specs[@]}"
      done
    done
  done

  # Report the drift of the 27 C code from -40 to 125 C
  for mode in "${modes[@]}"; do
    code=${pick[$corner,$mode,27]}
    step=$(step_at "$corner" "$mode" "$code")
    echo "vco_drift: $corner $mode code $code at 27 C: step $step MHz," \
      "Kvco $(slope "$corner" 27 "$mode" "$code" 0.3 0.9) MHz/V over 0.3 to 0.9 V"
    for points in "0.3 0.3 0.4" "0.6 0.5 0.7" "0.9 0.8 0.9"; do
      read -r vc low high <<< "$points"
      kvco=$(slope "$corner" 27 "$mode" "$code" "$low" "$high")
      awk -v cold="${freq[$corner,-40,$mode,$vc,$code]}" -v hot="${freq[$corner,125,$mode,$vc,$code]}" \
        -v step="$step" -v kvco="$kvco" -v corner="$corner" -v mode="$mode" -v code="$code" -v vc="$vc" 'BEGIN {
        if (cold == "nan" || hot == "nan") { printf "vco_drift: %s %s code %d at %s V: drift missing\n", corner, mode, code, vc; exit }
        d = hot - cold
        printf "vco_drift: %s %s code %d at %s V: %.1f MHz at -40 C, %.1f MHz at 125 C, drift %+.1f MHz, %+.3f steps," \
          " local Kvco %.1f MHz/V, %+.3f V\n", corner, mode, code, vc, cold, hot, d, d / step, kvco, d / kvco
      }'
    done

    # Reach of a code from its search point, picked at one temperature and run at another
    # The search point is the 0.6 V frequency, or the middle of the 0.3 and 0.9 V frequencies for comparison.
    for pair in "-40 -40" "27 27" "125 125" "-40 125" "125 -40"; do
      read -r from to <<< "$pair"
      code=${pick[$corner,$mode,$from]}
      step=$(step_at "$corner" "$mode" "$code")
      awk -v centre="${freq[$corner,$from,$mode,0.6,$code]}" -v bottom="${freq[$corner,$to,$mode,0.3,$code]}" \
        -v top="${freq[$corner,$to,$mode,0.9,$code]}" -v step="$step" \
        -v middle="$(awk -v a="${freq[$corner,$from,$mode,0.3,$code]}" -v b="${freq[$corner,$from,$mode,0.9,$code]}" \
          'BEGIN { print (a + b) / 2 }')" 'BEGIN {
        printf "vco_drift: '"$corner $mode code $code picked at $from C, run at $to C"': reach from 0.6 V %.3f steps down," \
          " %.3f up, from the middle %.3f down, %.3f up\n", (centre - bottom) / step, (top - centre) / step,
          (middle - bottom) / step, (top - middle) / step
      }'
    done

    # Check that the channel stays inside 0.3 to 0.9 V when the temperature moves
    for pair in "-40 125" "125 -40"; do
      read -r from to <<< "$pair"
      code=${pick[$corner,$mode,$from]}
      echo "vco_drift: $corner $mode code $code picked at $from C: ${channel[$mode]} MHz at" \
        "$(reach "${channel[$mode]}" "$corner" "$from" "$mode" "$code"), at $to C" \
        "$(reach "${channel[$mode]}" "$corner" "$to" "$mode" "$code")"
    done
  done
done
echo "vco_drift: done"
