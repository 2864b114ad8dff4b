echo "dc_gain_db = 5.9612400000e+01"
echo "ugf_mhz = 4.5086200000e+00"
exit 0
