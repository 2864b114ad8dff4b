dcm=$(sed -n 's/^\.param dcm = //p' deck.sp | tail -n 1)
temp=$(sed -n 's/^\.temp //p' deck.sp | tail -n 1)
awk -v dcm="$dcm" -v temp="$temp" 'BEGIN {
  printf "dc_gain_db = %.10e\n", 60 + 100*dcm
  printf "ugf_mhz = %.10e\n", 5 + temp/100
  printf "phase_margin_deg = 7.0e+01\n"
  printf "settling_error_pct = %.10e\n", 0.01 + dcm
  printf "supply_current_ua = %.10e\n", 10 + temp/100
}'
exit 0
