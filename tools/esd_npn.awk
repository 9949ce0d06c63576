# Place the parasitic npn_05v5 across each string diode of ant_esd
# Each string diode is n+ (emitter) in a p-well (base) inside the deep n-well at
# VDD (collector). One 1 x 1 um npn is repeated for each um2 of junction, so each
# copy keeps its own mismatch draw.
BEGIN { IGNORECASE = 1 }

/^\.ends/ && inside {
  for (i = 1; i <= count; i++)
    for (j = 1; j <= copies[i]; j++)
      printf "XQ%d_%d VDD %s %s VSS sky130_fd_pr__npn_05v5_W1p00L1p00\n", i, j, anode[i], cathode[i]
  inside = 0
}

{ print }

/^\.subckt ant_esd / { inside = 1 }

inside && /diode_pw2nd_05v5/ {
  area = 0
  for (k = 1; k <= NF; k++)
    if ($k ~ /^(area|a)=/) { split($k, value, "="); area = value[2] + 0 }
  if (area <= 0) { print "no area on " $1 > "/dev/stderr"; exit 1 }
  count++
  anode[count] = $2
  cathode[count] = $3
  copies[count] = int(area + 0.5)
}
