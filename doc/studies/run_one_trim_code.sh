#!/usr/bin/env bash
set -euo pipefail

repo=$(cd "$(dirname "$0")/../.." && pwd)
: "${PDK_ROOT:?PDK_ROOT must name the kit root}"
export PDK=ihp-sg13g2
# The deck sets num_threads=1 itself, because ngspice's cktsetup overrides this variable. It stays
# for any other OpenMP code.
export OMP_NUM_THREADS=1

deck=$repo/doc/studies/one_trim_code.sp
spiceinit=$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit
temp_c=85
# corners as in cornerMOSlv.lib without mos_
corners=("$@")
[ ${#corners[@]} -gt 0 ] || corners=(ff tt)
levels=(028 027 015)
vins=(060 035 085)
commit=$(git -C "$repo" rev-parse --short HEAD 2>/dev/null || echo unknown)
dirty=$(git -C "$repo" status --porcelain -- doc/studies cells siklet 2>/dev/null || true)
[ -z "$dirty" ] || commit="$commit+uncommitted"

num='^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$'
fails=0
miss() { echo "FAIL [$corner]: $*"; fails=$((fails + 1)); }

# FIGURE CHECKS
# check NAME fails unless the log holds exactly one line 'NAME = number'. It must run in this shell,
# not in a subshell, so that a miss counts.
check() {
  local lines v
  lines=$(grep -E "^$1 = " "$log" || true)
  if [ "$(printf '%s\n' "$lines" | grep -c .)" -ne 1 ]; then miss "figure $1 missing or repeated"; return; fi
  v=${lines#"$1 = "}
  [[ $v =~ $num ]] || miss "figure $1 unparsed: '$v'"
}
# number of a figure that check has passed
val() { grep -E "^$1 = " "$log" | head -1 | sed "s/^$1 = //"; }

# RUN PER CORNER
for corner in "${corners[@]}"; do
  f0=$fails
  [[ $corner =~ ^[a-z]{2}$ ]] || {
    miss "corner name not as in cornerMOSlv.lib (tt, ff, ss, sf, fs); usage: $0 [corner ...], default ff tt"
    continue
  }
  run=$repo/build/studies/one_trim_code/${corner}_${temp_c}c
  log=$run/one_trim_code.log
  rm -rf "$run"
  mkdir -p "$run"
  (cd "$repo" && python3 -m siklet build --out "$run" cells/hold_switch.yaml) > "$run/build.log" 2>&1 \
    || { miss "siklet build failed, see $run/build.log"; continue; }
  [ -f "$run/spice/hold_switch.spice" ] || { miss "no spice/hold_switch.spice"; continue; }
  cp "$spiceinit" "$run/.spiceinit"
  sed -e "s/^\.lib cornerMOSlv\.lib mos_ff\$/.lib cornerMOSlv.lib mos_${corner}/" \
      -e "s/^\.param temp_c = 85\$/.param temp_c = ${temp_c}/" "$deck" > "$run/one_trim_code.sp"
  grep -qx ".lib cornerMOSlv.lib mos_${corner}" "$run/one_trim_code.sp" || { miss "corner line not set"; continue; }
  grep -qx ".param temp_c = ${temp_c}" "$run/one_trim_code.sp" || { miss "temperature line not set"; continue; }
  {
    echo "deck = doc/studies/one_trim_code.sp"
    echo "corner = mos_${corner}"
    echo "temp_c = ${temp_c}"
    echo "commit = ${commit}"
    echo "date = $(date -u +%Y-%m-%dT%H:%M:%SZ)"
    echo "ngspice = $(ngspice --version 2>/dev/null | grep -o 'ngspice-[0-9]*' | head -1)"
  } > "$run/run.txt"

  rc=0
  (cd "$run" && ngspice -b one_trim_code.sp > one_trim_code.log 2>&1) || rc=$?
  [ "$rc" -eq 0 ] || miss "ngspice exit code $rc"

  # simulator log (DR5), where a fallback transient op or failed stepping fails the run
  grep -q 'Transient op started' "$log" && miss "log shows 'Transient op started'"
  grep -qi 'stepping failed' "$log" && miss "log shows failed stepping"
  grep -qi 'error' "$log" && miss "log shows an error: $(grep -i -m1 'error' "$log")"
  grep -qi 'warning' "$log" && miss "log shows a warning: $(grep -i -m1 'warning' "$log")"
  grep -qiE 'timestep too small|aborted' "$log" && miss "log shows an aborted analysis"

  for f in temp_c vdd_v xcheck_i_h_fa_op xcheck_dv_op_mv xcheck_dv_tran_mv xcheck_i_h_fa_tran xcheck_err_mv \
           xcheck_i_h_fa_op_abstol1e15; do
    check "$f"
  done
  [ "$(val temp_c)" = "$temp_c" ] || miss "deck ran at another temperature"
  [ "$(val vdd_v)" = "1.2" ] || miss "deck ran at another VDD"
  for dn in "${levels[@]}"; do for dp in "${levels[@]}"; do for v in "${vins[@]}"; do
    for f in vos0_mv slope_fa_per_mv i_h_fa_at_code droop_mv_at_code droop_signed_mv_at_code i_h_fa_at_plan_code; do
      check "${f}_dn${dn}_dp${dp}_vin${v}"
    done
  done; done; done
  [ "$fails" -eq "$f0" ] || continue
  dv_op=$(val xcheck_dv_op_mv)
  dv_tran=$(val xcheck_dv_tran_mv)
  i_op=$(val xcheck_i_h_fa_op)
  i_tight=$(val xcheck_i_h_fa_op_abstol1e15)
  # transient droop against op leakage x t / C, within 30% plus 0.05 mV
  awk -v a="$dv_tran" -v b="$dv_op" 'BEGIN { d = a - b; if (d < 0) d = -d; m = b < 0 ? -b : b; exit !(d <= 0.3 * m + 0.05) }' \
    || miss "transient droop $dv_tran mV against op $dv_op mV"
  # default options against abstol = gmin = 1e-15 at the same point, within 1% plus 0.01 fA
  awk -v a="$i_op" -v b="$i_tight" 'BEGIN { d = a - b; if (d < 0) d = -d; m = b < 0 ? -b : b; exit !(d <= 0.01 * m + 0.01) }' \
    || miss "op current $i_op fA with default options against $i_tight fA with abstol 1e-15"

  # figures and summary table
  grep -E '^[a-z][a-z0-9_]* = ' "$log" > "$run/figures.txt" || true
  echo "[$corner] run folder build/studies/one_trim_code/${corner}_${temp_c}c, commit $commit"
  printf '%-4s %-6s %10s %16s %16s %18s\n' dn_dp vin vos0_mv slope_fa_per_mv i_h_fa_at_code droop_mv_at_code
  for d in 028 015; do for v in "${vins[@]}"; do
    printf '%-4s %-6s %10s %16s %16s %18s\n' "$d" "$v" \
      "$(val vos0_mv_dn${d}_dp${d}_vin${v})" "$(val slope_fa_per_mv_dn${d}_dp${d}_vin${v})" \
      "$(val i_h_fa_at_code_dn${d}_dp${d}_vin${v})" "$(val droop_mv_at_code_dn${d}_dp${d}_vin${v})"
  done; done
done

if [ "$fails" -ne 0 ]; then echo "one_trim_code: FAIL ($fails checks)"; exit 1; fi
echo "one_trim_code: PASS (checks only; the figures are the study's result)"
