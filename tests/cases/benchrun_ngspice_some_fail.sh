dcm=$(sed -n 's/^\.param dcm = //p' deck.sp | tail -n 1)
case "$dcm" in
  -0.05)
    echo "Error: a measure failed, so no figure is printed"
    exit 1;;
  0)
    echo "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"
    exit 0;;
  0.05)
    echo "dc_gain_db = nan"
    echo "ugf_mhz = nan"
    echo "phase_margin_deg = nan"
    echo "settling_error_pct = nan"
    echo "supply_current_ua = nan"
    exit 0;;
esac
echo "dc_gain_db = 6.0e+01"
echo "ugf_mhz = 5.0e+00"
echo "phase_margin_deg = 7.0e+01"
echo "settling_error_pct = 1.0e-02"
echo "supply_current_ua = 1.0e+01"
exit 0
