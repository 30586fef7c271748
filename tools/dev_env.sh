#!/usr/bin/env bash
# Corner environment for bench work outside signoff
# Usage: source tools/dev_env.sh CORNER DIR [SEED]   (CORNER: tt, slow, fast or a crossing below)
# A SEED makes a mismatch sample at tt, with the header that signoff writes for its samples.
corner=${1:?corner}
dir=${2:?run folder}
seed=${3:-}
mkdir -p "$dir"
name=$corner rc=
case $corner in
  tt)   mos=mos_tt; rc=typ; hbt=hbt_typ; dio=dio_tt; vdd=1.2;  vdd25=2.5;   temp=27;  proc=tt ;;
  slow) mos=mos_ss; rc=wcs; hbt=hbt_wcs; dio=dio_ss; vdd=1.14; vdd25=2.375; temp=125; proc=ss ;;
  fast) mos=mos_ff; rc=bcs; hbt=hbt_bcs; dio=dio_ff; vdd=1.26; vdd25=2.625; temp=-40; proc=ff ;;

  # Crossings, which pass the transistor corner's name to the benches because some settings are keyed on it
  slow_cold)              name=slow; mos=mos_ss; res=res_wcs; cap=cap_wcs; hbt=hbt_wcs; dio=dio_ss; vdd=1.14; vdd25=2.375; temp=-40; proc=ss ;;
  fast_hot_low)           name=fast; mos=mos_ff; res=res_bcs; cap=cap_bcs; hbt=hbt_bcs; dio=dio_ff; vdd=1.14; vdd25=2.375; temp=125; proc=ff ;;
  fast_mos_slow_passives) name=fast; mos=mos_ff; res=res_wcs; cap=cap_wcs; hbt=hbt_bcs; dio=dio_ff; vdd=1.26; vdd25=2.625; temp=-40; proc=ff ;;
  slow_mos_fast_passives) name=slow; mos=mos_ss; res=res_bcs; cap=cap_bcs; hbt=hbt_wcs; dio=dio_ss; vdd=1.14; vdd25=2.375; temp=125; proc=ss ;;
  *) echo "dev_env: unknown corner $corner" >&2; return 1 ;;
esac
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
if [ -n "$rc" ]; then
  res=res_$rc; cap=cap_$rc
fi
title=$corner
if [ -n "$seed" ]; then
  [ "$corner" = tt ] || { echo "dev_env: mismatch samples run at tt only" >&2; return 1; }
  mos=mos_tt_mismatch; res=res_typ_mismatch; cap=cap_typ_mismatch; hbt=hbt_typ_mismatch
  title="tt sample $seed"
fi
cat > "$dir/header.spice" <<HDR
* $title
.lib $models/cornerMOSlv.lib $mos
.lib $models/cornerMOShv.lib $mos
.lib $models/cornerRES.lib $res
.lib $models/cornerCAP.lib $cap
.lib $models/cornerHBT.lib $hbt
.lib $models/cornerDIO.lib $dio
.include $models/sg13g2_bondpad.lib
.option seed=${seed:-1}
.temp $temp
.param vdd=$vdd
.param vdd25=$vdd25
HDR
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cat "$root"/circuits/*.sp > "$dir/cells.spice"
export SIGNOFF_CORNER=$name SIGNOFF_PROCESS=$proc SIGNOFF_VDD=$vdd SIGNOFF_VDD25=$vdd25 SIGNOFF_TEMP=$temp
export SIGNOFF_SEED=$seed SIGNOFF_DIR=$(cd "$dir" && pwd)
export SIGNOFF_HEADER=$SIGNOFF_DIR/header.spice SIGNOFF_NETLIST=$SIGNOFF_DIR/cells.spice

# Links that the plain decks of benches/ include, for runs by hand in this folder
ln -sfn "$root/circuits/levels" "$dir/levels"
ln -sfn "$root/benches/inc" "$dir/inc"
ln -sfn "$root/benches/models" "$dir/models"
ln -sfn "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" "$dir/sg13g2_stdcell.spice"

# Load the kit's OSDI modules once, with the lines that the bench program writes
osdi=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi
printf 'osdi %s\n' "$osdi/psp103.osdi" "$osdi/psp103_nqs.osdi" "$osdi/r3_cmc.osdi" "$osdi/mosvar.osdi" > "$dir/.spiceinit"
