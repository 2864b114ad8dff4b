# Stand-in ngspice for tests/test_refine.py: a figure that is not a number.
echo "dc_gain_db = 7.0e+01"
echo "ugf_mhz = five"
echo "phase_margin_deg = 7.0e+01"
echo "settling_error_pct = 1.0e-02"
echo "supply_current_ua = 5.0e+00"
exit 0
