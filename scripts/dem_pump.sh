#!/usr/bin/env bash
# DEM charge pump on the nominal chain: DEM running, and frozen in each phase
set -euo pipefail
corner=${1:-ff_hot}
out=build/dem_pump
mkdir -p "$out"

# freeze the divider's output at each level in copies of the top level and the chain deck
for phase in low high; do
  level=VSS
  [ "$phase" = high ] && level=DVDD
  sed "s/^xshiftdem AVDD DVDD VSS dem_seq /xshiftdem AVDD DVDD VSS $level /" spice/sopfscvfront.spice \
    > "$out/sopfscvfront_$phase.spice"
  grep -q "^xshiftdem AVDD DVDD VSS $level " "$out/sopfscvfront_$phase.spice"
  sed "s|^.include spice/sopfscvfront.spice|.include $out/sopfscvfront_$phase.spice|" benches/chain.sp \
    > "$out/chain_$phase.sp"
done

# one configuration with the three chains as benches
{
  echo 'include = "signoff/sopfscvfront.toml"'
  echo 'name = "dem_pump"'
  for phase in low high; do
    printf '\n[[bench]]\nname = "chain_%s"\ndeck = "%s/chain_%s.sp"\npost = "python3 scripts/post.py chain"\nminutes = 40\n' \
      "$phase" "$out" "$phase"
  done
} > "$out/dem_pump.toml"

echo "running the chain with DEM running and frozen at $corner"
signoff sim "$out/dem_pump.toml" chain chain_low chain_high --corner "$corner" --at sign=1 --at slope=1 \
  -j 3 --out "$out/runs" | tee "$out/dem_pump.log"
